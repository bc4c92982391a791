# lux_sar onto sky130_fd_sc_hd at tt, called by scripts/synth_sar.ys (or yosys -q -c scripts/synth_sar.tcl)
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth_sar: PDK_ROOT is not set"
    exit 1
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $liberty]} {
    puts stderr "synth_sar: no Liberty file at $liberty"
    exit 1
}

# abc writes its temporary files under TMPDIR
set ::env(TMPDIR) /tmp
file mkdir build/sar

# generic synthesis
# The Liberty is read as blackboxes too, so that check knows which cell pins drive.
read_liberty -lib $liberty
read_slang rtl/lux_sar.sv
synth -top lux_sar -flatten
check -assert -noinit
select -assert-none {t:$_DLATCH*} {t:$_SR_*} {t:$dlatch*}

# cell mapping
# Power-gating and probe cells carry pins that the converter never supplies, so we keep them out.
set excluded {-dont_use *lpflow* -dont_use *probe* -dont_use *conb*}
dfflibmap -liberty $liberty {*}$excluded
abc -liberty $liberty {*}$excluded
opt_clean -purge

# A port-to-port connection would become an assign statement, so a buffer takes its place.
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert -noinit

tee -o build/sar/lux_sar.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nodec -nohex build/sar/lux_sar.v
