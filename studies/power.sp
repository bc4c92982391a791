power: lux_adc's power by block over the second of two conversions, 0.690 then 0.530 V
* The front end and the logic are wired here as lux_adc wires them, with a 0 V ammeter on each supply.
.include $ROOT/spice/lux_frontend.spice

xfront vdd_frontend vdd_preamp 0 vref ibias bias_en in latch_clk rst_fg sample halfn dacn0 dacn1 dacn2 dacn3
+ dacn4 dacn5 dacn6 dacn7 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 gain0 gain1 gain2 gain3 cmp lux_frontend
xsar clk rst_n vdd vdd zero trim_os0 trim_os1 trim_os2 trim_os3 trim_os4 trim_os5 trim_g0 trim_g1 trim_g2 trim_g3
+ cmp rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 trimn0 trimn1 trimn2 trimn3 trimn4
+ trimn5 gain0 gain1 gain2 gain3 bias_en latch_clk d0 d1 d2 d3 d4 d5 d6 d7 eoc vdd_logic 0 lux_sar
.include $ROOT/benches/untrimmed.inc

* supplies, bias and ammeters
vdd vdd 0 {vdd}
vpreamp vdd vdd_preamp 0
vfrontend vdd vdd_frontend 0
vlogic vdd vdd_logic 0
vibias vdd vdd_ibias 0
vref vref_source 0 {vref}
rref vref_source vref 100
iibias vdd_ibias ibias 100n
ribias vdd_ibias ibias 1g
cibias ibias 0 1p

* input as in part 4 of the conversion bench
vin in_source 0 pwl(0 0.690 0.600m 0.690 0.601m 0.530)
rin in_source in 1meg
cin in 0 4p

* clock and reset as in benches/converter.inc
vclk clk_source 0 pulse(0 {vdd} 50u 5n 5n 49.995u 100u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 40u 0 40.005u {vdd})
rrst rst_source rst_n 1k

* the host's registers on D and EOC, on their own supply
vhost host 0 {vdd}
xhost0 0 d0 0 0 host host q0 sky130_fd_sc_hd__dfxtp_1
xhost1 0 d1 0 0 host host q1 sky130_fd_sc_hd__dfxtp_1
xhost2 0 d2 0 0 host host q2 sky130_fd_sc_hd__dfxtp_1
xhost3 0 d3 0 0 host host q3 sky130_fd_sc_hd__dfxtp_1
xhost4 0 d4 0 0 host host q4 sky130_fd_sc_hd__dfxtp_1
xhost5 0 d5 0 0 host host q5 sky130_fd_sc_hd__dfxtp_1
xhost6 0 d6 0 0 host host q6 sky130_fd_sc_hd__dfxtp_1
xhost7 0 d7 0 0 host host q7 sky130_fd_sc_hd__dfxtp_1
xhost8 0 eoc 0 0 host host q8 sky130_fd_sc_hd__dfxtp_1

* step control and breakpoints of benches/converter.inc, whose comments say why
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=2
vsteps steps 0 pulse(0 1 49u 0.9u 0.009u 0.09u 50u)
rsteps steps 0 1meg
vafter1 after1 0 pulse(0 1 50.0005u 1n 1.5n 3n 50u)
rafter1 after1 0 1meg
vafter2 after2 0 pulse(0 1 50.001u 1n 2n 4n 50u)
rafter2 after2 0 1meg

.ic v(cmp)=0 v(xfront.cmpb)={vdd}

.csparam vsupply={vdd}
.csparam vreference={vref}
.save v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save i(vdd) i(vref) i(vpreamp) i(vfrontend) i(vlogic) i(vibias)

.control
set num_threads=1
tran 10u 2.25m

let half = vsupply / 2
let lsb = 1.2 / 256

* both conversions must end 1 ms apart
let tfirst = -1
let tsecond = -1
meas tran tfirst when v(eoc)=$&half rise=1
meas tran tsecond when v(eoc)=$&half rise=2
if tfirst < 0
  echo "power: EOC did not rise for the first conversion"
  quit 1
end
if tsecond < 0
  echo "power: EOC did not rise for the second conversion"
  quit 1
end
if abs(tsecond - tfirst - 1m) > 1u
  echo "power: the second EOC came $&tsecond s, not 1 ms after the first"
  quit 1
end

* second code, read half a period after EOC
let tread = tsecond + 50u
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran dbit find v(d$bit) at=$&tread
  if dbit > half
    let code = code + weight
  end
  let weight = weight * 2
end
let error = code - 0.530 / lsb
echo "code = $&code"
echo "error_lsb = $&error"

* average power of each block
meas tran ipreamp avg i(vpreamp) from=$&tfirst to=$&tsecond
meas tran ifrontend avg i(vfrontend) from=$&tfirst to=$&tsecond
meas tran ibiascurrent avg i(vibias) from=$&tfirst to=$&tsecond
meas tran ilogic avg i(vlogic) from=$&tfirst to=$&tsecond
meas tran ivref avg i(vref) from=$&tfirst to=$&tsecond
meas tran ivdd avg i(vdd) from=$&tfirst to=$&tsecond
let preamp = ipreamp * vsupply * 1e6
let frontend = ifrontend * vsupply * 1e6
let bias = ibiascurrent * vsupply * 1e6
let logic = ilogic * vsupply * 1e6
let reference = -ivref * vreference * 1e6
let total = -(ivdd * vsupply + ivref * vreference) * 1e6
let blocks = preamp + frontend + bias + logic + reference
echo "power_preamp_uw = $&preamp"
echo "power_frontend_uw = $&frontend"
echo "power_ibias_uw = $&bias"
echo "power_vref_uw = $&reference"
echo "power_logic_uw = $&logic"
echo "power_uw = $&total"
echo "power_blocks_uw = $&blocks"
if abs(blocks - total) > 0.01 * abs(total)
  echo "power: the blocks add up to $&blocks uW, not the total of $&total uW"
  quit 1
end
.endc
.end
