lux_latch decisions on plus and minus 0.5 mV, registered by a kit flip-flop

* latch and its register
xlatch inp inn clk q qb vlatch 0 lux_latch
xclkbuf clk 0 0 vdd vdd clk_register sky130_fd_sc_hd__clkbuf_1
xregister clk_register q 0 0 vdd vdd decision sky130_fd_sc_hd__dfxtp_1
cdecision decision 0 2f

* supplies
vdd vdd 0 {vdd}
vlatch vlatch 0 {vdd}

* common mode from a PMOS diode at 40 nA, as on the preamplifier's outputs
xdiode cm cm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
icm cm 0 40n

* plus or minus 0.25 mV on each input, through the preamplifier's 1 MOhm and 50 fF
* The sign changes 10 us into each reset phase. Signs in order: + - - + + - + -
vplus drive_p cm pwl(0 0.25m 110u 0.25m 111u -0.25m 310u -0.25m 311u 0.25m 510u 0.25m 511u -0.25m
+ 610u -0.25m 611u 0.25m 710u 0.25m 711u -0.25m)
vminus drive_n cm pwl(0 -0.25m 110u -0.25m 111u 0.25m 310u 0.25m 311u -0.25m 510u -0.25m 511u 0.25m
+ 610u 0.25m 611u -0.25m 710u -0.25m 711u 0.25m)
rinp drive_p inp 1meg
cinp inp 0 50f
rinn drive_n inn 1meg
cinn inn 0 50f

* 10 kHz clock, high first so that the latch starts in reset
vclk clk_source 0 pulse({vdd} 0 50u 3n 3n 50u 100u)
rclk clk_source clk 1k

* Tight tolerances, because at the default reltol the solver's error on each node is near the 0.5 mV that
* the latch must resolve, and the kit flip-flop can step over its own edge at ss_cold.
.option reltol=1e-5
.csparam vsupply={vdd}
.save v(clk) v(q) v(decision) vlatch#branch

.control
set num_threads=1
tran 20n 860u

* decisions read 20 us after each rising edge
compose polarity values 1 0 0 1 1 0 1 0
let half = vsupply/2
let upper = 0.9*vsupply
let lower = 0.1*vsupply
let errors = 0
let worst = 0
let k = 0
while k lt 8
  let when_read = 120u + k*100u
  let level = -100
  meas tran level find v(decision) at=$&when_read
  let wanted = polarity[k] gt 0
  if level lt -50
    let errors = errors + 1
  else
    let high = level gt half
    if high ne wanted
      let errors = errors + 1
    end
  end

  * Q itself must hold the decision through the reset half-period, while both StrongARM outputs are low,
  * because the register's edge and the latch's reset come together
  let held = -100
  meas tran held find v(q) at=$&when_read
  let held_high = held gt half
  if held_high ne wanted
    let errors = errors + 1
  end

  * delay on every decision that flips Q, falling CLK at the latch to Q past 10 or 90 % of VDD
  if k gt 0
    if polarity[k] ne polarity[k-1]
      let start = 40u + k*100u
      let edge = -100
      let settled = -100
      meas tran edge when v(clk)=$&half fall=1 td=$&start
      if polarity[k] gt 0
        meas tran settled when v(q)=$&upper rise=1 td=$&start
      else
        meas tran settled when v(q)=$&lower fall=1 td=$&start
      end
      if edge lt -50 or settled lt edge
        let errors = errors + 1
      else
        let delay = settled - edge
        if delay gt worst
          let worst = delay
        end
      end
    end
  end
  let k = k + 1
end

meas tran supply_current avg i(vlatch) from=100u to=860u
let power_nw = -supply_current*vsupply*1e9
let delay_ns = worst*1e9
echo "latch_errors = $&errors"
echo "latch_delay_ns = $&delay_ns"
echo "latch_power_nw = $&power_nw"
.endc

.end
