bias_off: lux_bias with the preamplifier and the floating-gate pair on it, running, then powered down by EN
* IBIAS comes from the host's PMOS mirror of the mode benches. EN falls at 20 us with the mirrors' gates and
* VR at their running levels, and the current left is read from 700 to 800 us, about as long after the fall
* as the powerdown bench's first state.

* supplies, the preamplifier on its own
vdd vdd 0 {vdd}
vpreamp preamp_supply 0 {vdd}
.include $ROOT/benches/hostbias.inc

* EN high, then low
ven en_source 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
ren en_source en 1k

* reset switches closed and every plate on VSS, as in power-down
vrst rst_source 0 {vdd}
rrst rst_source rst 1k
xcore 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rst vr da dd tail 0 lux_fgcore
xpre da dd tail vbn vbp preamp_supply 0 lux_preamp
xbias en ibias vbn vbp vr vdd 0 lux_bias

* the latch as load, held in its reset
vclk clk_source 0 {vdd}
rclk clk_source clk 1k
xlatch dd da clk q qb vdd 0 lux_latch
.ic v(q)=0 v(qb)={vdd}

.save i(vdd) i(vpreamp) i(vhostbias) v(vbn) v(vr)

.control
set num_threads=1
tran 1u 800u

* running, then powered down
meas tran irun avg i(vpreamp) from=15u to=19u
meas tran vbn_off find v(vbn) at=700u
meas tran vr_off find v(vr) at=700u
meas tran ivdd avg i(vdd) from=700u to=800u
meas tran ipreamp avg i(vpreamp) from=700u to=800u
meas tran ipin avg i(vhostbias) from=700u to=800u
if irun > -100n
  echo "bias_off: the tail drew under 100 nA before EN fell"
  quit 1
end

let tail_run_na = -irun * 1e9
let vdd_off_na = -(ivdd + ipreamp) * 1e9
let ibias_off_na = -ipin * 1e9
let off_na = vdd_off_na + ibias_off_na
echo "tail_run_na = $&tail_run_na"
echo "vbn_off_v = $&vbn_off"
echo "vr_off_v = $&vr_off"
echo "vdd_off_na = $&vdd_off_na"
echo "ibias_off_na = $&ibias_off_na"
echo "off_na = $&off_na"
.endc
.end
