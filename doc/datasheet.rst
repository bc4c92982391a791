lux_adc datasheet
=================

lux_adc is an 8-bit digitizer for the open-circuit voltage of a stack of three photodiodes, over 0 to 1.2 V at
1 kS/s from a 10 kHz clock, in SKY130. It is a charge-redistribution SAR whose summing node is the floating
gate of the comparator's input transistor, so its gain rests on the ratio of the input capacitor to the DAC's
units. One LSB is 4.6875 mV.

Error budget
------------

The untrimmed error of a conversion is the sum of the contributions below. Each is given in LSB at each
corner of the specification, tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C), and
each names the run that gave it and what was simulated. "Extracted core" means the floating-gate core from
its layout with wiring capacitance, and the other blocks from their schematics with estimated wire loads.
Runs under build/signoff/ are those of ``make check``; the figures are from the sign-off run of this design
state. The last column gives the error at tt after the trim (Trim, below). Its sum takes the offset trim with
TRIM_G at 0, where the offset term becomes the zero's residual after the trim. Its last two rows are the
residuals that the trim bench reads on the transistors at the internal zero and at the reference level, with
both codes as the procedure finds them.

.. list-table::
   :header-rows: 1
   :widths: 24 9 9 9 11 38

   * - Contribution (LSB)
     - tt
     - ss_cold
     - ff_hot
     - tt, trimmed
     - Run, and what it simulates
   * - Quantisation
     - ±0.50
     - ±0.50
     - ±0.50
     - ±0.50
     - The half unit centres each code on its ideal input. The model's ramp on the extracted core at tt
       (``make ramp``) gives -0.59 to +0.48 LSB over the span, which includes the gain and DNL below.
   * - Offset, three sigma
     - ±1.27
     - ±1.02
     - ±1.07
     - 0 to +0.50
     - Offset bench on the extracted core with schematic blocks. At tt 100 fixed-seed samples
       (``make offset_samples``, sigma 1.98 mV, doc/offset_tt.txt), at ss_cold and ff_hot 30 samples from
       ``signoff sim signoff/lux_adc.toml offset --corner ss_cold,ff_hot --samples 30`` (1.59 and 1.68 mV,
       run build/runs/offset_corners).
       Without mismatch the offset is -0.10 to -0.13 mV, under 0.03 LSB. After the trim the zero reads
       within one offset step, 0 to 0.5 LSB (trim bench).
   * - Gain from the extracted ratios, at full scale
     - -0.11
     - -0.09
     - -0.13
     - -0.11
     - core_ratio row of ``make check`` (-0.043, -0.037 and -0.051 %), from the extracted core's netlist.
   * - Gain from C_IN against the DAC, three sigma at full scale
     - ±0.10
     - ±0.10
     - ±0.10
     - ±0.10
     - The random draw of each MIM unit as the linearity bench takes it (0.149 % a unit from 0.47 % um). The
       error at code D has a sigma of s (D + D²/256)^½ units, 22.6 s at full scale. Worked out by hand, not
       simulated. The kit's larger figure, 2.8 % um, would give ±0.64.
   * - Droop over the search
     - ±0.012
     - ±0.010
     - ±0.014
     - ±0.012
     - core_droop row of lux_fgcore's sign-off (0.055, 0.047 and 0.065 mV over 1 ms), extracted core.
   * - Noise, three sigma
     - ±0.15
     - ±0.12
     - ±0.18
     - ±0.15
     - Noise bench of ``make check`` (0.23, 0.18 and 0.28 mV rms), an estimate from ``.noise`` on the
       extracted core, since ngspice has no periodic noise analysis.
   * - Sum of the above
     - ±2.14
     - ±1.84
     - ±1.99
     - -0.87 to +1.26
     - Worst-case sum.
   * - Limit of the specification
     - ±2
     - ±4
     - ±4
     - ±2
     - The typical row holds at tt, and the corner row at every corner.
   * - Converter over mismatch
     - -1.07 to +0.93
     - not run
     - not run
     - zero 0 to +0.50, reference -0.13 to +0.37
     - ``make mismatch``, eight voltages over 10 fixed-seed samples, every block as transistors with the
       extracted core (runs build/mismatch/runs and build/mismatch/part3, doc/mismatch.rst), run before the
       logic was co-simulated. Trimmed: ``make trim_samples``, 10 samples, each with its own trim (run
       build/trim/samples).
   * - Converter without mismatch
     - -0.47 to +0.33
     - -0.47 to +0.33
     - -0.47 to +0.33
     - zero 0 to +0.50, reference +0.12 to +0.24
     - Conversion bench of ``make check``, eight voltages, every analog block as transistors with the
       extracted core and the logic co-simulated from its gate netlist. The codes are the same at all three
       corners, and the same as with the logic on transistors (doc/cosim_check.txt). Trimmed: trim bench of
       ``make check``, whose reference is the stack at 10 uA.

The offset dominates, and with the gain from C_IN against the DAC it is one of two contributions that grow with
mismatch. Over 100 samples at tt its sigma is 1.98 mV, and the upper end of that sigma's 95 % confidence
interval is 2.30 mV (1.16 times, doc/offset_tt.txt). The worst-case sum at tt is then 2.14 LSB, or 2.35 LSB
with the bound, so it no longer fits the typical limit of 2 LSB. Within the sum the offset may take 1.13 LSB,
which a sigma of 1.76 mV would just meet at three sigma. A part whose offset lies beyond 2.67 sigma, about
0.8 % of parts, can therefore miss the typical limit at the worst input, and the sum makes that an upper
bound, since it also takes the quantisation and the noise at their worst. The corner limit of 4 LSB keeps a
margin of about 2 LSB. The specification's typical row holds the transistors without mismatch, where the
error is -0.47 to +0.33 LSB, and over 10 mismatch samples the error stays within -1.07 and +0.93 LSB. The
offset trim takes the offset term out, and the worst-case sum at tt is then -0.87 to +1.26 LSB.

The first 30 of the 100 samples give a sigma of 1.59 mV, where the 30 samples of ``make check`` now give
1.64 mV. The sign-off's samples moved from 1.65 to 1.59 mV when the power-down devices were added and to
1.64 mV when the trim's devices were, most likely because the added devices shift the order of the mismatch
draws. The 100 samples were run before the trim.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply for the analog blocks and the logic
   * - VREF
     - input
     - 1.2 V
     - DAC reference
   * - IBIAS
     - input
     - 100 nA into the pin
     - bias current
   * - IN
     - input
     - 0 to 1.2 V
     - anode of the photodiode stack
   * - CLK
     - input
     - VDD logic
     - 10 kHz clock
   * - RST_N
     - input
     - VDD logic
     - asynchronous reset, active low
   * - EN
     - input
     - VDD logic
     - enable; low powers the IP down and holds D
   * - START
     - input
     - VDD logic
     - conversion request, sampled on the rising edge of CLK
   * - ZERO
     - input
     - VDD logic
     - high holds the input plate on VSS through the reset, so a conversion reads the converter's own zero;
       static, low in use
   * - TRIM_OS[5:0]
     - input
     - VDD logic
     - offset trim, two's complement, 0.5 LSB a step from -16 to +15.5 LSB; static
   * - TRIM_G[3:0]
     - input
     - VDD logic
     - gain trim, two's complement, one unit of C_IN (0.39 %) a step from -8 to +7 units; static
   * - D[7:0]
     - output
     - VDD logic
     - result of the last conversion
   * - EOC
     - output
     - VDD logic
     - high for one period after D changes

Sequence
--------

A conversion takes ten clock periods. In periods 0 and 1 the reset switches hold both floating gates at VR
while the input plate sits on IN, and the switches open on the falling edge of period 1, which is the
sampling instant. On the rising edge of period 2 the input plate moves to VSS together with the MSB trial,
and the bits are then tried from bit 7 down. The latch decides on each falling edge and the logic registers
the decision on the next rising edge. D loads and EOC rises on the rising edge that starts the next
conversion, and EOC stays high for one period. With EN and START high the converter runs freely while RST_N is high. RST_N low holds
it in period 0, and after its release the first EOC comes on the twelfth rising edge.

The host should register D on the rising edge that ends the EOC period. The input must settle within the
150 us that the input plate spends on IN before each sampling instant.

Modes
-----

EN and START each pass a synchronizer, a rising-edge stage and then a falling-edge stage. With both high the
converter runs freely as above. With EN high and START low it idles, powered down, and each rising edge that
sees START high requests one conversion. The front end wakes at the next rising edge, which starts period 0,
and EOC rises ten periods later, on the eleventh edge after the one that saw START. The front end powers down
again on that edge. START must be low by the tenth edge, or a second conversion follows straight away, so
single requests can come at up to 909 S/s.

.. list-table::
   :header-rows: 1

   * - EN
     - START
     - Mode
   * - low
     - either
     - power-down, D held
   * - high
     - high
     - free-running, 1 kS/s
   * - high
     - low
     - idle, powered down as with EN low
   * - high
     - pulse
     - one conversion for each request

Powered down, the bias's input path is open, the NMOS mirrors' gates sit on VSS and the PMOS mirrors' on VDD,
so the preamplifier's tail and the VR feed carry nothing. The latch is held in reset, every plate sits on VSS,
and VR is pulled up to VDD with the floating gates on it through the reset switches, which lets VR settle
quickly when the replica pulls it back. The sequencer's clock is gated off, and only the synchronizers see
CLK. EN low clears its synchronizer, so it powers the front end down at once, with CLK running or stopped,
even in the middle of a search, and a host may stop CLK as it drops EN. The next rising edge of CLK returns
the sequencer to period 0, so that conversion gives no EOC and is never resumed, D keeps the last result, and
the first conversion after EN rises is as right as any other. In reset with EN low the sequencer's clock is
shut as well and the latch held, so a host that holds EN low through RST_N draws the power-down current.

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Event
     - Timing
     - Source
   * - START
     - sampled at a rising edge of CLK; it must not change from 0.27 to 0.83 ns after the edge at the pins (a
       setup of -0.27 ns and a hold of 0.83 ns, the widest of the flow's three corners). A change before that
       window is taken at that edge and one after it at the next, so a host flip-flop on CLK with a
       clock-to-output delay over 0.83 ns may drive it.
     - flow bench, routed lux_sar
   * - RST_N low
     - resets the logic at once, and powers the front end down if EN is low
     - RTL
   * - RST_N release
     - takes three edges of CLK: two rising edges, then the falling edge after them releases the logic; with
       EN and START high the first EOC comes at the twelfth rising edge
     - RTL, logic bench
   * - EN fall
     - powers the front end down at once, with CLK running or stopped: BIAS_EN falls 1.4 ns after EN at
       tt
     - powerdown bench, logic on transistors
   * - EN rise
     - passes both synchronizer stages; with START high the first EOC comes at the eleventh rising edge after
       the one that sees EN high, 12 periods after EN rises
     - wake bench

The powerdown bench reads three power-down states in turn, each with EN low: CLK stopped from the instant EN
fell, CLK running, and RST_N low with CLK running. The table gives the highest of the three for each supply.

The IBIAS pin draws nothing in power-down, so a host's current source rises to its own supply there. The
benches of this section feed the pin from a PMOS mirror set to 100 nA, as a host would.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Power-down current (nA)
     - tt
     - ss_cold
     - ff_hot
   * - VDD, logic
     - 3.02
     - 2.01
     - 20.08
   * - VDD, analog blocks
     - 0.99
     - 0.90
     - 1.30
   * - VREF
     - 0.021
     - 0.019
     - 0.030
   * - IBIAS
     - 0.008
     - 0.006
     - 0.030
   * - Total
     - 3.65
     - 2.58
     - 21.03
   * - Running current, for comparison
     - 933
     - 914
     - 967

The powerdown bench wakes the converter by EN with START high, stops CLK at the instant EN falls in
period 4 of the search, and averages each supply over one clock period in each state: 0.75 ms after the
fall with CLK stopped, then with CLK running again from the period after the edge that drops the interrupted
search, then 42 us after RST_N falls (powerdown bench of ``make check``, schematic front end and logic on
transistors with the extracted core). The analog blocks' highest figure is the first state's, where they
still settle from the search, and the logic's and the total's are the third state's. BIAS_EN falls 1.4 ns
after EN at tt, 2.5 ns at ss_cold and 1.1 ns at ff_hot, with no clock edge. The kit's flip-flops set the
floor at ff_hot, where they leak up to 20.1 nA. The project's rows hold the total to 5 nA at tt and ss_cold
and to a tenth of the running current at ff_hot, and the bias with its loads alone to 2 nA at every corner
(bias_off bench, 1.01 nA at tt, 0.93 nA at ss_cold and 1.27 nA at ff_hot).

A single conversion of 0.290 V from idle and back takes 1.53 nJ at tt, from START's rise to the return to
power-down, and the same run reads the idle power over one clock period before the wake, 10.0 nW (single
bench of ``make check``, schematic front end and logic on transistors with the extracted core). At 10 S/s the
average power is then 25.1 nW at tt, against a goal of 30 nW. The same sequence with the logic co-simulated
gives code 62 at each corner (single_cosim bench of ``make check``). At ss_cold and ff_hot the energy was last
read with the logic on transistors in the fresh-clone CI run on 32fe21b, before the trim's cells and drivers
were added: 1.34 nJ and 1.76 nJ, with 6.7 nW and 45.7 nW of idle power.

.. image:: average_power.png

The curve is P = P_off + E f at tt from those two figures (doc/single_tt.txt, drawn by
scripts/datasheet_plots.py). It counts the power-down power within each conversion's window twice, which adds
0.1 nW at 10 S/s. Up to 909 S/s the conversions are requested singly, a limit set by the 11 periods from a
request to EOC that the logic bench counts around the model, and with START held high the converter
draws 1.65 uW at 1 kS/s.

The first conversion after a power-down of 205 us converts 0.910 V to code 194 at every corner, -0.13 LSB
(wake bench of ``make check``, schematic front end and extracted core, logic co-simulated). EOC comes 12
periods after EN rises there.

Trim
----

A one-point trim takes out the converter's own offset, and the gain of the converter with the stack on IN,
from conversions that a tester makes at a single light level. Two codes set it, both static inputs that the
host drives from its own register.

The offset trim acts on the dummy floating gate. Six plates of 0.5, 1, 2, 4, 8 and 16 units, taken out of the
dummy array's grounded units so that both gates keep the same capacitance, each have a plate inverter on VREF.
A plate whose bit of TRIM_OS is set moves at the edge that starts the search, bits 0 to 4 from VSS up to VREF
and the sign bit from VREF down to VSS, so the dummy gate moves by the code times half a unit. The code then
moves by 0.5 LSB a step of TRIM_OS, from -16 to +15.5 LSB, and a larger TRIM_OS gives a larger code. The gain
trim acts on the input side. C_IN keeps 248 units on the input plate, and four more plates of 8, 4, 2 and 1
units either follow it through a transmission gate or rest on VSS. The plate of 8 units follows while bit 3 of
TRIM_G is low and the others while their bit is high, so code 0 gives C_IN its 256 units and each step moves
it by one unit, 0.39 % of the gain. The dummy array holds seven more grounded units, so that both gates still
match.

ZERO holds the input plate on VSS through the reset. The conversion then reads the converter's own zero with no
light, and that is why a single light level serves for both codes: the offset is found first without light,
and the reference light then sets only the gain.

Procedure
~~~~~~~~~

1. Hold ZERO high and TRIM_G at 0. Convert once at TRIM_OS = -32, then at each next code up, until the code
   reads 1 or more. Set TRIM_OS one step below that code. This takes at most 64 conversions, and the
   internal zero then reads between 0 and 0.5 LSB.
2. Take ZERO low and light the stack at the reference level, whose ideal reading x (the stack's voltage over
   4.6875 mV) the tester knows. With TRIM_OS as found, convert once at TRIM_G = -8, then at each next code
   up, until the code reads floor(x) + 1 or more, at TRIM_G = G. That reading lies between floor(x) + 0.5
   and one gain step, s = x / 256 LSB, above it. Set TRIM_G = G + round((x - floor(x) - 0.5 - s/2) / s).
   This takes at most 16 conversions.
3. Store both codes and drive them on TRIM_OS and TRIM_G with ZERO low.

The trim bench takes the stack at 10 uA as the reference, 0.401 V or 85.5 LSB at 27 C. At 1 uA the stack
gives only 0.226 V, where a gain step is worth 0.19 LSB (design notes). A code that reads beyond either
range, TRIM_OS at -32 already reading 1 or TRIM_G at -8 already reading floor(x) + 1, means that the part
lies outside the trim's range.

Residuals
~~~~~~~~~

The trim bench finds both codes on the model at tt, with the offset, attenuation and droop from block runs at
that corner and the capacitances of the extracted core. It then converts the internal zero and the reference
level on the transistors with those codes, one conversion a run. A conversion of the zero clamps at code 0,
so each residual is read from both sides of a transition. For the zero, TRIM_OS is stepped by one code (0.5
LSB) a run from the code found until the first code reads 1. For the reference, IN is stepped by 1/8 LSB a
run until the code reaches the next one above x. The residual lies within the bracket between the last two
runs, and the table gives the end of the bracket that lies farther from zero. A trim is done once, at test, so
ss_cold and ff_hot keep the codes found at tt, which benches/trim_tt.txt records, and each corner's reference
is the stack's own voltage at 10 uA there.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Trim bench, schematic blocks and extracted core
     - tt
     - ss_cold
     - ff_hot
   * - Codes (TRIM_OS, TRIM_G)
     - 1, -1 (found)
     - 1, -1 (from tt)
     - 1, -1 (from tt)
   * - Zero, bracket on the transistors (LSB)
     - 0 to 0.5
     - 0.5 to 1
     - 0.5 to 1
   * - Reference, bracket on the transistors (LSB)
     - 0.117 to 0.242
     - -0.544 to -0.419
     - 0.399 to 0.524
   * - Reference level
     - 0.401 V, 85.5 LSB
     - 1.100 V, 234.7 LSB
     - 0.009 V, 1.9 LSB
   * - Zero and reference on the model (LSB)
     - +0.47 and +0.07
     - +0.49 and -0.55
     - +0.45 and +0.44
   * - Limit of the project's rows
     - within 0.5
     - within 1
     - within 1

The figures come from the trim bench of ``make check`` at the three corners, in a fresh-clone CI run.
At 85 C the stack's voltage at 10 uA falls to 9 mV, so there the reference reads close to the zero.

Over 10 fixed-seed mismatch samples at tt (``make trim_samples``, run build/trim/samples), each sample's
trim found its own codes, TRIM_OS from -1 to 2 and TRIM_G from -1 to 0. On the transistors the zero's bracket
was 0 to 0.5 LSB in every sample after the trim, against brackets from -1 to -0.5 up to 0.5 to 1 LSB before
it, and the reference read -0.13 to +0.37 LSB after the trim against -0.63 to +0.62 LSB before it. On the
model the zero moved from -0.54 to +0.57 LSB before the trim to +0.06 to +0.46 LSB after it.

The steps of both codes hold over their whole ranges in every one of 30 mismatch samples of the model on the
extracted core (trim_steps bench of ``make check``). An offset step is 0.485 to 0.515 LSB and a gain step
0.378 to 0.421 %, and with each unit's draw scaled to the kit's larger MIM figure 0.410 to 0.601 LSB and 0.367
to 0.442 %. Without mismatch an offset step is 0.4965 to 0.5013 LSB and a gain step 0.379 to 0.417 %
(``signoff sim signoff/lux_adc.toml trim_steps --samples 0``, run build/runs/i12_trim_steps_b). The gain step is
0.39 % of the present C_IN, so it falls from 0.40 % at code -8 to 0.38 % at +7, and the step into code 0
is the largest because the three smaller gain plates come out 0.7 % small in the extraction.

A gain step is worth about 1 LSB at full scale, whatever the reference. The zero's residual of up to 0.5 LSB
also passes into the gain code, since the reference's reading holds it too. With the stack modelled here the
converter's own gain error is about 0.1 LSB at full scale, below what a gain step resolves, and after the
trim at tt the model reads -0.67 LSB near full scale against -0.13 LSB before it. TRIM_G is therefore meant
for a stack whose own spread moves the reading by more than a gain step, and with TRIM_G at 0 the offset trim
alone takes the offset term out of the error budget (the trimmed column at the top).

Transfer curve
--------------

The model is a real-number SystemVerilog module (model/lux_adc_model.sv) driven by lux_sar's RTL. Its
capacitances come from the extracted core's netlist, and its offset, attenuation and droop from a trip-point
run and a leakage run at the same corner. At tt the model bench converts the eight bench voltages with the
transistors, the logic co-simulated, and with the model, both in the same run, and the two give the same code on all eight
(model_agreement 0 LSB, ``make check``).

.. image:: transfer.png

The transfer curve is the model's ramp at tt on the extracted core without mismatch (``make ramp``), with the
transistors' eight codes from the conversion bench. Its error stays within -0.59 and +0.48 LSB over the span,
except at the two ends, where the code clamps.

.. image:: error_corners.png

The eight voltages convert to the same codes at tt, ss_cold and ff_hot (conversion bench of ``make check``,
extracted core).

Linearity
---------

The linearity bench draws the kit's MIM mismatch for each of the 30 fixed-seed samples on the extracted core,
reads back every unit's value, and converts a ramp of 1/64 LSB steps with the model. Over the 30 samples the
worst DNL lies between -0.094 and -0.016 LSB, and no code is missing (``make check``).

.. image:: dnl_histogram.png

The kit also holds a larger MIM mismatch figure, 2.8 % um in the ngspice model of its reference library,
against the 0.47 % um that the sign-off simulates. With each unit's draw scaled to that figure, the worst
DNL of the 30 samples lies between -0.454 and +0.217 LSB, still within 0.5 LSB, and no code is missing. The
same run checks the sign-off's draw itself. The spread of the 1218 unit draws of a sample was 0.141 to
0.155 %, with a mean of 0.1487 % over the 30 samples, against 0.47 % um over 3.15 um, or 0.1492 %. Each unit
of the extracted core therefore gets its own draw.

.. image:: offset_histogram.png

The input-referred offset of the 30 samples at tt (offset bench of ``make check``) has a sigma of 1.64 mV,
against the specification's 3 mV.

Power
-----

The converter draws 1.65 uW at tt, 1.8 V and 27 C at 1 kS/s, reference charge included (power bench of
``make check``, which runs the conversion bench's part 3 with the logic on transistors, against 6 uW). Less
the logic's core, which the co-simulated conversion bench leaves out, it draws 1.42 to 1.84 uW over the eight
voltages and the three corners, the most at ff_hot. The preamplifier's 0.5 uA tail takes about half of it.

.. image:: power_breakdown.png

The split comes from one run of ``make power`` at tt (doc/power_tt.txt), which puts an ammeter on each
block's supply. The extracted core takes no current of its own. The plate drivers' share sits in the
front end's VDD and in VREF.

Layout
------

The floating-gate core is drawn, and the other blocks are schematics. The core measures 341 x 86 um
(29,210 um2), and its DRC is clean and its LVS matches in lux_fgcore's sign-off.

.. image:: lux_fgcore_layout.png
