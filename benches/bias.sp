bias: lux_bias and lux_preamp on the floating-gate pair, reset level and tail

* supplies and bias current
* The preamp has a supply of its own, whose current is the tail current.
vdd vdd 0 {vdd}
vpreamp preamp_supply 0 {vdd}
iibias vdd ibias 100n
ribias vdd ibias 1g
cibias ibias 0 1p

* reset held, input plate on VSS
vrst rst_source 0 {vdd}
rrst rst_source rst 1k
vpin pin_source 0 0
rpin pin_source pin 1k

* every other plate on VSS, the trim plates among them
xcore pin 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rst vr da dd tail 0 lux_fgcore
xpre da dd tail vbn vbp preamp_supply 0 lux_preamp
xbias vdd ibias vbn vbp vr vdd 0 lux_bias

* the latch as load, held in its reset
* Its SR stage is set, since a plain operating point leaves it balanced half-way and drawing current.
vclk clk_source 0 {vdd}
rclk clk_source clk 1k
xlatch dd da clk q qb vdd 0 lux_latch
.ic v(q)=0 v(qb)={vdd}

.save v(vr) v(tail) v(xbias.cascode) i(vpreamp)

.control
set num_threads=1
tran 0.1u 20u 0 0.5u

let supply = -i(vpreamp)

* operating point with both gates on VR
let vr_v = -1
let tail_vds_v = -1
let itail = -1
let branch_vds_v = -1
meas tran vr_v find v(vr) at=15u
meas tran tail_vds_v find v(tail) at=15u
meas tran itail find supply at=15u
meas tran branch_vds_v find v(xbias.cascode) at=15u
if vr_v <= 0 | tail_vds_v <= 0 | itail <= 0 | branch_vds_v <= 0
  echo "bias: operating point not measured"
  quit 1
end

let tail_ua = itail * 1e6

echo "vr_v = $&vr_v"
echo "tail_vds_v = $&tail_vds_v"
echo "tail_ua = $&tail_ua"

* the cascoded branch's V_DS, which should follow the tail's
echo "branch_vds_v = $&branch_vds_v"
.endc
.end
