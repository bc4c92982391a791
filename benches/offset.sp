offset: input-referred trip point of the floating-gate comparator, driven as in the converter
.include $ROOT/benches/frontend.inc

* input, sampled at 0.6 V, then ramped through the trip
* IN steps 20 mV down just after the sampling instant and ramps 40 mV up over 1 ms, which moves the plate
* 0.4 mV between decisions.
.param clock_start=120u period=10u ramp_start=150u ramp_stop=1150u
vin in_source 0 pwl(0 0.6 102u 0.6 102.01u 0.58 {ramp_start} 0.58 {ramp_stop} 0.62)
rin in_source in 1meg
cin in 0 4p

* logic drives
* Reset opens at 100 us, the sampling instant. The plate stays on IN and every DAC plate on VSS.
vrst rst_source 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
rrst rst_source rst_fg 1k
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

* latch clock, one decision every 10 us from 120 us
* The preamp settles in about 1 us, so each decision sees a still input and none of the last kickback.
vclk clk_source 0 pulse({vdd} 0 {clock_start} 3n 3n {period/2} {period})
rclk clk_source clk 1k

* SR stage starts reset
* A plain operating point leaves it balanced half-way.
.ic v(cmp)=0 v(xfront.cmpb)={vdd}

* tight truncation and tolerance for the latch
* With the defaults a decision can come out wrong at 15 mV across the latch's inputs, and at reltol 1e-3
* the trip still wanders by a decision or two.
.option reltol=1e-4 trtol=1

.csparam vsupply={vdd}
.csparam clock_start={clock_start}
.csparam period={period}
.csparam ramp_start={ramp_start}
.csparam ramp_stop={ramp_stop}

.save v(xfront.pin) v(cmp) v(rst_fg) v(xfront.da) v(xfront.dd) v(xfront.xcore.fga) v(xfront.xcore.fgd) i(vpreamp)
.save @m.xfront.xpreamp.xsourcea1.msky130_fd_pr__pfet_01v8[id] @m.xfront.xpreamp.xsourcea2.msky130_fd_pr__pfet_01v8[id]
.save @m.xfront.xpreamp.xsourced1.msky130_fd_pr__pfet_01v8[id] @m.xfront.xpreamp.xsourced2.msky130_fd_pr__pfet_01v8[id]
.save @m.xfront.xpreamp.xdiodea.msky130_fd_pr__pfet_01v8[id] @m.xfront.xpreamp.xdioded.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
tran 0.2u 1160u 0 1u

let half = vsupply / 2
let low_level = 0.1 * vsupply
let high_level = 0.9 * vsupply
let fgdiff = v(xfront.xcore.fga) - v(xfront.xcore.fgd)
let outdiff = v(xfront.dd) - v(xfront.da)
let sourcea = @m.xfront.xpreamp.xsourcea1.msky130_fd_pr__pfet_01v8[id] + @m.xfront.xpreamp.xsourcea2.msky130_fd_pr__pfet_01v8[id]
let sourced = @m.xfront.xpreamp.xsourced1.msky130_fd_pr__pfet_01v8[id] + @m.xfront.xpreamp.xsourced2.msky130_fd_pr__pfet_01v8[id]
let diodea = @m.xfront.xpreamp.xdiodea.msky130_fd_pr__pfet_01v8[id]
let dioded = @m.xfront.xpreamp.xdioded.msky130_fd_pr__pfet_01v8[id]
let supply = i(vpreamp)

* sampling instant, and the plate just before it
* The switches' charge and the edge's feedthrough pull both gates down once the switches are off, and through
* C_IN the plate dips about 0.3 mV for a few microseconds. Read at the edge, that dip would pass for offset.
let sampled_at = -100
meas tran sampled_at when v(rst_fg)=$&half fall=1 > /dev/null
if sampled_at lt 0
  echo "offset: the reset switches never opened"
  quit 1
end
let t_sampled = sampled_at - 1e-7
let pin_sampled = -100
meas tran pin_sampled find v(xfront.pin) at=$&t_sampled > /dev/null
if pin_sampled lt -50
  echo "offset: plate not read at the sampling instant"
  quit 1
end

* decisions
* Each is read 0.2 us before the next falling edge, when the SR stage holds it through the latch's reset.
let count = floor((ramp_stop - clock_start) / period + 0.5) + 1
let ramp_first = floor((ramp_start - clock_start) / period + 0.5)
let first_one = -1
let last_zero = -1
let k = 0
while k lt count
  let when = clock_start + (k + 1) * period - 2e-7
  let level = -100
  meas tran level find v(cmp) at=$&when > /dev/null
  if level lt -50
    echo "offset: decision $&k not read"
    quit 1
  end
  if level gt low_level and level lt high_level
    echo "offset: the latch left decision $&k unresolved"
    quit 1
  end
  if level gt half
    if first_one lt 0
      let first_one = k
    end
  else
    let last_zero = k
  end
  let k = k + 1
end

if first_one lt 0
  echo "offset: Q never rose, so no trip was found"
  quit 1
end
if first_one lt ramp_first
  echo "offset: Q was not low at the ramp's start"
  quit 1
end
if last_zero eq count - 1
  echo "offset: Q was low again at the ramp's end, so no trip was found"
  quit 1
end
let below = first_one - 4
let above = last_zero + 4
if below lt ramp_first or above gt count - 1
  echo "offset: the trip is too near an end of the ramp to read the gain"
  quit 1
end

* trip, midway between the plate at the last low and the first high decision
let t_zero = clock_start + last_zero * period
let t_one = clock_start + first_one * period
let pin_zero = -100
let pin_one = -100
meas tran pin_zero find v(xfront.pin) at=$&t_zero > /dev/null
meas tran pin_one find v(xfront.pin) at=$&t_one > /dev/null
if pin_zero lt -50 or pin_one lt -50
  echo "offset: plate not read at the trip"
  quit 1
end

* Decisions that keep changing sides over more than 1 mV mean a latch with memory or a loose simulation.
if abs(pin_one - pin_zero) gt 1e-3
  echo "offset: decisions change sides over more than 1 mV of the ramp"
  quit 1
end
let offset_mv = ((pin_zero + pin_one) / 2 - pin_sampled) * 1000

* gain, read in the latch's reset four decisions either side of the trip
let t_below = clock_start + below * period - 2e-7
let t_above = clock_start + above * period - 2e-7
let fg_below = -100
let fg_above = -100
let out_below = -100
let out_above = -100
meas tran fg_below find fgdiff at=$&t_below > /dev/null
meas tran fg_above find fgdiff at=$&t_above > /dev/null
meas tran out_below find outdiff at=$&t_below > /dev/null
meas tran out_above find outdiff at=$&t_above > /dev/null
if fg_below lt -50 or fg_above lt -50 or out_below lt -50 or out_above lt -50
  echo "offset: gain not read"
  quit 1
end
let fg_step = fg_above - fg_below
if fg_step lt 0.3m
  echo "offset: the active gate did not follow the ramp"
  quit 1
end
let preamp_gain = (out_above - out_below) / fg_step

* diode share at the trip, over the last 2 us of the latch's reset
* Averaged, since the supply's reading rings with the trapezoidal rule after each latch edge.
let t_null = clock_start + first_one * period - 2e-7
let t_from = t_null - 2e-6
let itail = -100
let ia = -100
let id = -100
let isa = -100
let isd = -100
meas tran itail avg supply from=$&t_from to=$&t_null > /dev/null
meas tran ia avg diodea from=$&t_from to=$&t_null > /dev/null
meas tran id avg dioded from=$&t_from to=$&t_null > /dev/null
meas tran isa avg sourcea from=$&t_from to=$&t_null > /dev/null
meas tran isd avg sourced from=$&t_from to=$&t_null > /dev/null
if itail le 0 or ia le 0 or id le 0 or isa le 0 or isd le 0
  echo "offset: preamp currents not read"
  quit 1
end

* The device currents must add up to the supply's, or they are not the devices we think.
if abs(ia + isa + id + isd - itail) gt 0.01 * itail
  echo "offset: load currents do not add up to the tail current"
  quit 1
end
let sharea = ia / (ia + isa)
let shared = id / (id + isd)
let diode_share = sharea
if shared lt sharea
  let diode_share = shared
end

* attenuation, gate step over plate step across the 20 mV input step
let t_before = sampled_at + 1e-6
let t_after = ramp_start - 2e-7
let fg_before = -100
let fg_after = -100
let pin_before = -100
let pin_after = -100
meas tran fg_before find v(xfront.xcore.fga) at=$&t_before > /dev/null
meas tran fg_after find v(xfront.xcore.fga) at=$&t_after > /dev/null
meas tran pin_before find v(xfront.pin) at=$&t_before > /dev/null
meas tran pin_after find v(xfront.pin) at=$&t_after > /dev/null
if fg_before lt -50 or fg_after lt -50 or pin_before lt -50 or pin_after lt -50
  echo "offset: attenuation not read"
  quit 1
end
let plate_step = pin_after - pin_before
if abs(plate_step) lt 10m
  echo "offset: the plate did not follow the input step"
  quit 1
end
let attenuation = (fg_after - fg_before) / plate_step

echo "offset_mv = $&offset_mv"
echo "preamp_gain = $&preamp_gain"
echo "diode_share = $&diode_share"
echo "attenuation = $&attenuation"
.endc
.end
