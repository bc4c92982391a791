* Two copies of the front end: one sampled 0 V, one 1.2 V.
* After the MSB trial their active gates sit near VR + 0.27 V and VR - 0.27 V, the widest spread of a search.

vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100
iibias_low vdd ibias_low 100n
ribias_low vdd ibias_low 1g
cibias_low ibias_low 0 1p
iibias_high vdd ibias_high 100n
ribias_high vdd ibias_high 1g
cibias_high ibias_high 0 1p

* logic drives, as from the kit's cells
* The latch is held in its reset.
vrst rst_source 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
rrst rst_source rst_fg 1k
vsample sample_source 0 pwl(0 {vdd} 150u {vdd} 150.005u 0)
rsample sample_source sample 1k
vhalfn halfn_source 0 pwl(0 0 150u 0 150.005u {vdd})
rhalfn halfn_source halfn 1k
vmsb msb_source 0 pwl(0 {vdd} 150u {vdd} 150.005u 0)
rmsb msb_source dacn7 1k
vrest rest 0 {vdd}
vclk clk 0 {vdd}

* input sources, 1 MOhm in parallel with 4 pF
vlow low_source 0 0
rlow low_source in_low 1meg
clow in_low 0 4p
vhigh high_source 0 1.2
rhigh high_source in_high 1meg
chigh in_high 0 4p

* The trims sit at code 0: every offset trim plate on VSS, PG3 on PIN and the other gain plates on VSS.
xlow vdd vdd 0 vref ibias_low vdd in_low clk rst_fg sample halfn rest rest rest rest rest rest rest dacn7
+ rest rest rest rest rest rest 0 0 0 rest cmp_low lux_frontend
xhigh vdd vdd 0 vref ibias_high vdd in_high clk rst_fg sample halfn rest rest rest rest rest rest rest dacn7
+ rest rest rest rest rest rest 0 0 0 rest cmp_high lux_frontend

.options gmin=1e-12
* Gear, because the trapezoidal rule rings from point to point on the gates after the plates' step, by up
* to 0.13 mV at 1.2 ms, which lands in a difference of two points.
.options method=gear
.csparam cunit={sw_cap_mim_ca * (3 + sw_cap_mim_dw * 1e6) * (3 + sw_cap_mim_dw * 1e6)}

.save v(xlow.xcore.fga) v(xlow.xcore.fgd) v(xlow.pin) v(xlow.pb7) v(xlow.ph)
.save v(xhigh.xcore.fga) v(xhigh.xcore.fgd) v(xhigh.pin) v(xhigh.pb7) v(xhigh.ph)

.control
set num_threads=1
tran 1u 1.25m 0 5u

* a: gate step over the plates' step at the MSB trial
* droop: change of the gates' difference from 0.2 to 1.2 ms, referred to the input through a
foreach copy low high
  meas tran fg0 find v(x{$copy}.xcore.fga) at=140u
  meas tran fg1 find v(x{$copy}.xcore.fga) at=200u
  meas tran pin0 find v(x{$copy}.pin) at=140u
  meas tran pin1 find v(x{$copy}.pin) at=200u
  meas tran msb0 find v(x{$copy}.pb7) at=140u
  meas tran msb1 find v(x{$copy}.pb7) at=200u
  meas tran half0 find v(x{$copy}.ph) at=140u
  meas tran half1 find v(x{$copy}.ph) at=200u
  let plates = (pin1 - pin0) + (msb1 - msb0) / 2 + (half1 - half0) / 512
  let attenuation = (fg1 - fg0) / plates
  let spreadnow = v(x{$copy}.xcore.fga) - v(x{$copy}.xcore.fgd)
  meas tran diff0 find spreadnow at=200u
  meas tran diff1 find spreadnow at=1.2m
  let droop = (diff1 - diff0) / attenuation * 1000
  let current = (diff1 - diff0) / 1m * (256 * cunit / attenuation) * 1e15
  let spread = diff0 * 1000
  echo "attenuation = $&attenuation"
  echo "fg_spread_mv = $&spread"
  echo "fg_current_fa = $&current"
  echo "droop_mv = $&droop"
end
.endc
