droop: floating gates held after the MSB trial for 1 ms, input at both ends of the range
.include $ROOT/spice/lux_adc.spice

* Two copies of the core with their plate drivers, preamplifier and bias: one sampled 0 V, one 1.2 V.
* After the MSB trial their active gates sit near VR + 0.27 V and VR - 0.27 V, the widest spread of a search.

vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100
iibias vdd ibias 100n
ribias vdd ibias 1g
cibias ibias 0 1p

* logic drives, as from the kit's cells
vrst rst_source 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
rrst rst_source rst_fg 1k
vsample sample_source 0 pwl(0 {vdd} 150u {vdd} 150.005u 0)
rsample sample_source sample 1k
vhalfn halfn_source 0 pwl(0 0 150u 0 150.005u {vdd})
rhalfn halfn_source halfn 1k
vmsb msb_source 0 pwl(0 {vdd} 150u {vdd} 150.005u 0)
rmsb msb_source dacn7 1k
vrest rest 0 {vdd}

* input sources, 1 MOhm in parallel with 4 pF
vlow low_source 0 0
rlow low_source in_low 1meg
clow in_low 0 4p
vhigh high_source 0 1.2
rhigh high_source in_high 1meg
chigh in_high 0 4p

xlcore pinl phl pbl0 pbl1 pbl2 pbl3 pbl4 pbl5 pbl6 pbl7 rst_fg vrl dal ddl taill 0 lux_fgcore
xlpre dal ddl taill vbnl vbpl vdd 0 lux_preamp
xlbias ibias vbnl vbpl vrl vdd 0 lux_bias
xlplate sample halfn rest rest rest rest rest rest rest dacn7 in_low pinl phl pbl0 pbl1 pbl2 pbl3 pbl4 pbl5
+ pbl6 pbl7 vref vdd 0 lux_plate

iibias2 vdd ibias2 100n
ribias2 vdd ibias2 1g
cibias2 ibias2 0 1p
xhcore pinh phh pbh0 pbh1 pbh2 pbh3 pbh4 pbh5 pbh6 pbh7 rst_fg vrh dah ddh tailh 0 lux_fgcore
xhpre dah ddh tailh vbnh vbph vdd 0 lux_preamp
xhbias ibias2 vbnh vbph vrh vdd 0 lux_bias
xhplate sample halfn rest rest rest rest rest rest rest dacn7 in_high pinh phh pbh0 pbh1 pbh2 pbh3 pbh4 pbh5
+ pbh6 pbh7 vref vdd 0 lux_plate

.options gmin=1e-12
.csparam cunit={sw_cap_mim_ca * (2 + sw_cap_mim_dw * 1e6) * (2 + sw_cap_mim_dw * 1e6)}

.save v(xlcore.fga) v(xlcore.fgd) v(pinl) v(pbl7) v(phl)
.save v(xhcore.fga) v(xhcore.fgd) v(pinh) v(pbh7) v(phh)

.control
set num_threads=1
tran 1u 1.25m 0 5u

* a: gate step over the plates' step at the MSB trial
* droop: change of the gates' difference from 0.2 to 1.2 ms, referred to the input through a
foreach copy l h
  meas tran fg0 find v(x{$copy}core.fga) at=140u
  meas tran fg1 find v(x{$copy}core.fga) at=200u
  meas tran pin0 find v(pin{$copy}) at=140u
  meas tran pin1 find v(pin{$copy}) at=200u
  meas tran msb0 find v(pb{$copy}7) at=140u
  meas tran msb1 find v(pb{$copy}7) at=200u
  meas tran half0 find v(ph{$copy}) at=140u
  meas tran half1 find v(ph{$copy}) at=200u
  let plates = (pin1 - pin0) + (msb1 - msb0) / 2 + (half1 - half0) / 512
  let attenuation = (fg1 - fg0) / plates
  let spreadnow = v(x{$copy}core.fga) - v(x{$copy}core.fgd)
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
.end
