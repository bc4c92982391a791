noise: input-referred noise of the preamp at the null, an estimate from .noise with the converter's drivers
.include $ROOT/benches/frontend.inc

* input at mid-range, plate on IN
* The 1 MOhm is the stack's, so its noise is the sensor's and is left out.
vin in_source 0 dc 0.6 ac 1
rin in_source in 1meg noisy=0
cin in 0 4p

* reset switches held barely on
* With RST at VDD the switch's 2 kOhm puts the gates' corner near 17 MHz, above the preamp's band, so the
* preamp filters the kT/C and the gain from IN never reaches a times the preamp's. Instead RST is the gate of
* a replica of the switch that carries 1 nA from VR, which makes each switch about UT / 1 nA = 26 MOhm and
* its corner about 1 kHz at every corner. The noise it leaves on each gate is still kT/C_T.
irst vdd rst_bias 1n
xrst_replica rst_bias rst_bias xfront.vr 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrst rst_bias rst_fg 1k

* logic drives, as during sampling
vsample sample_source 0 {vdd}
rsample sample_source sample 1k
vhalfn halfn_source 0 0
rhalfn halfn_source halfn 1k
vdacn dacn_source 0 {vdd}
rdacn0 dacn_source dacn0 1k
rdacn1 dacn_source dacn1 1k
rdacn2 dacn_source dacn2 1k
rdacn3 dacn_source dacn3 1k
rdacn4 dacn_source dacn4 1k
rdacn5 dacn_source dacn5 1k
rdacn6 dacn_source dacn6 1k
rdacn7 dacn_source dacn7 1k

* latch held in its reset as the preamp's load
vclk clk_source 0 {vdd}
rclk clk_source clk 1k

* SR stage starts reset
.nodeset v(cmp)=0 v(xfront.cmpb)={vdd}

* KLU breaks .noise
.option sparse

.save v(in) v(xfront.da) v(xfront.dd) v(xfront.vr) v(xfront.xcore.fga) v(xfront.xcore.fgd)

.control
set num_threads=1

* both gates must sit on VR, or the switches do not hold them
op
let fga_mv = -100
let fgd_mv = -100
let fga_mv = (v(xfront.xcore.fga) - v(xfront.vr)) * 1000
let fgd_mv = (v(xfront.xcore.fgd) - v(xfront.vr)) * 1000
if abs(fga_mv) gt 1 or abs(fgd_mv) gt 1
  echo "noise: the gates are not held at VR"
  quit 1
end

* midband gain from IN to the preamp's output
ac dec 20 1 1g
let gain = mag((v(xfront.dd) - v(xfront.da)) / v(in))
let midband_gain = vecmax(gain)
let edge = midband_gain / sqrt(2)
let corner_low = -100
let corner_high = -100
meas ac corner_low when gain=$&edge rise=1 > /dev/null
meas ac corner_high when gain=$&edge fall=last > /dev/null
if corner_low lt 0 or corner_high lt 0
  echo "noise: the band edges were not found"
  quit 1
end

* The switch's corner must sit well above the 1 Hz start, so that the whole kT/C is counted, and well
* below the preamp's, so that the gain has a flat top.
if corner_low lt 20 or corner_high lt 100 * corner_low
  echo "noise: the switch's corner is not between 20 Hz and a hundredth of the preamp's band"
  quit 1
end
set midband = $&midband_gain

* output noise over the preamp's band and far beyond
* A .save list leaves .noise with nothing to write, so it is lifted here. The analysis keeps only its spectra.
save all
noise v(xfront.dd,xfront.da) vin dec 20 1 1g
setplot noise2
let output_noise_mv = -100
let output_noise_mv = onoise_total * 1000
if output_noise_mv le 0
  echo "noise: no output noise"
  quit 1
end
let noise_mv = output_noise_mv / $midband

echo "noise_mv = $&noise_mv"
echo "output_noise_mv = $&output_noise_mv"
echo "midband_gain = $midband"
.endc
.end
