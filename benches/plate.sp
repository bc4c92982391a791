lux_plate input plate settling across the range, switch overlap and plate drivers

xplate sample halfn dacn_odd dacn_odd dacn_off dacn_odd dacn_off dacn_odd dacn6 dacn7 trimn0 trimn1 trimn2
+ trimn3 trimn4 trimn5 gain0 gain1 gain2 gain3 in pin ph pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pt0 pt1 pt2 pt3 pt4 pt5
+ pg0 pg1 pg2 pg3 vref vdd 0 lux_plate

* plate loads, the drawn core from its extraction
* VR is held, and the pair sits on it so that it carries no current.
xcore pin ph pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pg0 pg1 pg2 pg3 pt0 pt1 pt2 pt3 pt4 pt5 rst vr vr vr vr 0 lux_fgcore
vvr vr 0 0.8

* routes from the drivers to the core's ports, as lux_frontend estimates them
cwire_pin pin 0 10f
cwire_ph ph 0 10f
cwire_pb0 pb0 0 10f
cwire_pb1 pb1 0 10f
cwire_pb2 pb2 0 10f
cwire_pb3 pb3 0 10f
cwire_pb4 pb4 0 10f
cwire_pb5 pb5 0 10f
cwire_pb6 pb6 0 10f
cwire_pb7 pb7 0 10f
cwire_pt0 pt0 0 10f
cwire_pt1 pt1 0 10f
cwire_pt2 pt2 0 10f
cwire_pt3 pt3 0 10f
cwire_pt4 pt4 0 10f
cwire_pt5 pt5 0 10f
cwire_pg0 pg0 0 10f
cwire_pg1 pg1 0 10f
cwire_pg2 pg2 0 10f
cwire_pg3 pg3 0 10f

* supplies
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100

* stack stand-in, 1 MOhm with 4 pF, stepping while the plate is on VSS
* Levels 0, 0.3, 0.6, 0.9, 1.1 and 1.2 V, one for each 1 ms conversion
vsource source 0 pwl(0 0 1.1m 0 1.101m 0.3 2.1m 0.3 2.101m 0.6 3.1m 0.6 3.101m 0.9 4.1m 0.9 4.101m 1.1
+ 5.1m 1.1 5.101m 1.2)
rsource source in 1meg
csource in 0 4p

* logic from the bench, SAMPLE high for the last 200 us of each 1 ms
vsample sample_source 0 pulse(0 {vdd} 800u 3n 3n 200u 1m)
rsample sample_source sample 1k

* reset switches, closed from the start and while the plate sits on IN, as in the converter
* They open 10 us after the plate is read, so that the gates float whenever the DAC plates move. A gate
* held through the switch would keep current flowing in every plate for microseconds after an edge.
* The repeat starts where the switches are open, so that the waveform has no step where it wraps.
vrst rst_source 0 pwl(0 {vdd} 150u {vdd} 150.003u 0 800u 0 800.003u {vdd} 960u {vdd} 960.003u 0 1800u 0
+ 1800.003u {vdd} 1960u {vdd} 1960.003u 0 r=960.003u)
rrst rst_source rst 1k

* DAC plates, the MSB trial at 200 us of each 1 ms with HALFN high, then the code from 300 us
* Each conversion ends on the code of the level it sampled, as the SAR's would (0, 0, 0.3, 0.6, 0.9 and 1.1 V
* give codes 0, 0, 64, 128, 192 and 235), so the gate is back near VR when every plate returns to its reset
* level as SAMPLE rises. With every bit set on a low level, the gate fell 0.58 V at that edge and pulled IN
* below VSS through C_IN, which stopped ngspice at ss_cold. PB7 stays high after the MSB trial of the fourth
* conversion, which gives the drivers' settling.
vhalfn halfn_source 0 pulse(0 {vdd} 200u 3n 3n 600u 1m)
rhalfn halfn_source halfn 1k
vdacn7 dacn7_source 0 pwl(0 {vdd} 0.2m {vdd} 0.200003m 0 0.3m 0 0.300003m {vdd} 1.2m {vdd} 1.200003m 0
+ 1.3m 0 1.300003m {vdd} 2.2m {vdd} 2.200003m 0 2.3m 0 2.300003m {vdd} 3.2m {vdd} 3.200003m 0 3.8m 0
+ 3.800003m {vdd} 4.2m {vdd} 4.200003m 0 4.8m 0 4.800003m {vdd} 5.2m {vdd} 5.200003m 0 5.8m 0 5.800003m {vdd})
rdacn7 dacn7_source dacn7 1k
vdacn6 dacn6_source 0 pwl(0 {vdd} 2.3m {vdd} 2.300003m 0 2.8m 0 2.800003m {vdd} 4.3m {vdd} 4.300003m 0
+ 4.8m 0 4.800003m {vdd} 5.3m {vdd} 5.300003m 0 5.8m 0 5.800003m {vdd})
rdacn6 dacn6_source dacn6 1k
* bits 5, 3, 1 and 0, set only in code 235
vdacn_odd dacn_odd_source 0 pwl(0 {vdd} 5.3m {vdd} 5.300003m 0 5.8m 0 5.800003m {vdd})
rdacn_odd dacn_odd_source dacn_odd 1k
* bits 4 and 2, clear in every code
vdacn_off dacn_off_source 0 {vdd}
rdacn_off dacn_off_source dacn_off 1k

* trims at code 0, as the logic leaves them with its trim inputs low
* Every offset trim plate stays on VSS, PG3 follows PIN, and the other gain plates stay on VSS.
vtrimn trimn_source 0 {vdd}
rtrimn0 trimn_source trimn0 1k
rtrimn1 trimn_source trimn1 1k
rtrimn2 trimn_source trimn2 1k
rtrimn3 trimn_source trimn3 1k
rtrimn4 trimn_source trimn4 1k
rtrimn5 trimn_source trimn5 1k
vgain gain_source 0 0
rgain0 gain_source gain0 1k
rgain1 gain_source gain1 1k
rgain2 gain_source gain2 1k
vgain3 gain3_source 0 {vdd}
rgain3 gain3_source gain3 1k

* tight tolerance, since the error is read in tens of microvolts
.option reltol=1e-5
.csparam vsupply={vdd}
.save v(pin) v(source) v(pb7) v(ph) v(vref) v(sample) v(rst) v(xcore.fga) i(vref) @m.xplate.xtgn.msky130_fd_pr__nfet_01v8[id]
+ @m.xplate.xtgp.msky130_fd_pr__pfet_01v8[id] @m.xplate.xgnd.msky130_fd_pr__nfet_01v8[id]
+ @d.xplate.xtgpwell.dsky130_fd_pr__model__parasitic__diode_pd2nw[id]

.control
set num_threads=1
tran 100n 6m

* A transient that stops early still leaves vectors to measure, and the overlap would then read 0.
let t_end = time[length(time)-1]
if t_end lt 5.999m
  echo "plate: the transient stopped at $&t_end s"
  quit 1
end

* plate error 150 us after SAMPLE rises
let plate_offset = v(pin) - v(source)
let k = 0
while k lt 6
  let when_read = 950u + k*1m
  let offset = -100
  meas tran offset find plate_offset at=$&when_read
  let offset_mv = offset*1000
  echo "plate_error_mv = $&offset_mv"
  let k = k + 1
end

* leakage of the PMOS well on IN before the plate is read, and its shift of IN through the source's 1 MOhm
* The diode's current holds its charging current, whose step-to-step noise is near 1 nA, so it is averaged
* over the 100 us before each read. Most of what remains is the simulator's gmin of 1 pS across the junction.
let well_current = @d.xplate.xtgpwell.dsky130_fd_pr__model__parasitic__diode_pd2nw[id]
let well_peak = 0
let k = 0
while k lt 6
  let window_start = 850u + k*1m
  let window_end = 950u + k*1m
  meas tran well_average avg well_current from=$&window_start to=$&window_end
  if abs(well_average) gt well_peak
    let well_peak = abs(well_average)
  end
  let k = k + 1
end
let well_current_pa = well_peak*1e12
let well_error_lsb = well_peak*1meg / (1.2/256)
echo "well_current_pa = $&well_current_pa"
echo "well_error_lsb = $&well_error_lsb"

* time with both the gate and the grounding NMOS above 1 uA
let gate_current = abs(@m.xplate.xtgn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xplate.xtgp.msky130_fd_pr__pfet_01v8[id])
let ground_current = abs(@m.xplate.xgnd.msky130_fd_pr__nfet_01v8[id])
let both = (gate_current gt 1u) * (ground_current gt 1u)
let overlap = integ(both)
let overlap_ns = overlap[length(overlap)-1]*1e9
echo "overlap_ns = $&overlap_ns"

* PB7 and PH within 0.1 mV of their rail after the edge at 200 us of the fourth conversion
let pb7_settle = -100
let ph_settle = -100
meas tran vref_level find v(vref) at=590u
let near_vref = vref_level - 0.1m
meas tran pb7_settle when v(pb7)=$&near_vref rise=1 td=3.2m
meas tran ph_settle when v(ph)=0.1m fall=1 td=3.2m
let settle = pb7_settle
if ph_settle gt pb7_settle
  let settle = ph_settle
end
let settle_ns = (settle - 3.2m)*1e9
echo "driver_settle_ns = $&settle_ns"

* static current from VREF with code 235 on the plates, then with every plate at its reset level
meas tran plates_high avg i(vref) from=5.4m to=5.59m
meas tran plates_low avg i(vref) from=5.85m to=5.94m
let static_na = abs(plates_high)*1e9
if abs(plates_low)*1e9 gt static_na
  let static_na = abs(plates_low)*1e9
end
echo "vref_static_na = $&static_na"
.endc

.end
