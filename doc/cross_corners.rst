Cross corners
=============

The sign-off runs the three corners of the specification (tt at 1.8 V and 27 C, ss_cold at 1.62 V and -40 C,
ff_hot at 1.98 V and 85 C). Outside CI, ``make cross`` runs each block's shortest bench and one conversion once
more at four crossings of those ranges, which cross/lux_adc_cross.toml adds to the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold_nominal_rc
     - ss
     - 1.62 V
     - -40 C
     - nominal
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low, as at ff_hot
   * - slow_cold_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - fast_hot_high_rc
     - ff
     - 1.98 V
     - 85 C
     - high

The benches are bias, latch, plate, offset, noise and droop, and the conversion bench converts part 1 (0.050 V,
then 1.150 V). The rows with mismatch samples run their 30 samples at each crossing. The core is simulated from
its extraction and the other blocks from their schematics. Each run sits under build/cross/OUT/spec/BENCH/, and
the tables name it as OUT: RUN. The droop row sweeps the supply by itself, so the cross target runs it at each
corner's own supply. The conversion bench also prints the rows that the specification gives at tt alone
(``error_typical``, ``power``). Their figures are listed here, but at a crossing we judge the error by the
``error`` row.

Every block works at every crossing and every row is met. The figures below are from one run of ``make cross``
(82 minutes, beside a CI run on the same cores) on the design of commit 5e248c3, with EN and START, the
power-down devices in lux_bias and the plate bench loaded by the extracted core. The least gain and diode
share now fall on other samples than in the record before. We have not traced that, but the likely cause is
that the devices added to lux_bias's netlist shift the order of the mismatch draws.

Gain at the fast, hot corner on the low supply
----------------------------------------------

Before the change described here, 9 of 30 mismatch samples at fast_hot_low_supply had a preamplifier gain
below 6 (least 5.54, nominal 6.15). A run of its own at ff and 85 C showed the cause. The NMOS branch that
feeds the PMOS diode of the preamplifier's sources had VDD less that diode's V_SG as its V_DS, 0.90 V at 1.98 V
and 0.55 V at 1.62 V. Its current fell by 3.0 % (105.5 to 102.3 nA) while the tail's fell by 0.4 %, so the
sources carried less and the diodes' share rose from 0.153 to 0.176. A DC sweep showed the same loss of about
1 % for each 0.1 V at lengths of 8, 16 and 20 um, so a longer branch would not have helped.

The branch now has a cascode with its gate on VR and about a pair half's current density, which holds the
branch's V_DS within 7 mV of the tail's at every corner and supply. The branch then carries 0.2001 of the tail's
current at tt, ss_cold and ff_hot, and on 1.62 V at ff and 85 C. VR takes its current from a mirror of its own,
since a VR fed through the cascoded branch would have a state with no current. The PMOS diode is 11 % narrower
than a source unit, which brings the diodes' share to 0.143 to 0.150 at every corner. At fast_hot_low_supply the
least gain of 30 samples was then 6.60 and the nominal 7.06, and in the present record the least is 6.26. The extra mirror adds 100 nA, about 0.18 uW at 1.8 V,
and the conversion bench now reads 1.64 uW at tt (part 1).

slow_cold_nominal_rc
--------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
     - Met
     - Run
   * - tail V_DS, nominal / least of 30 samples
     - 0.145 / 0.141 V
     - ``tail_headroom``, at least 0.12 V
     - yes
     - bias: slow_cold_nominal_rc, _sample_3
   * - branch V_DS, nominal
     - 0.149 V
     - none
     -
     - bias: slow_cold_nominal_rc
   * - VR, nominal
     - 0.740 V
     - none
     -
     - bias: slow_cold_nominal_rc
   * - latch errors on +0.5 and -0.5 mV
     - 0
     - ``latch_decisions``, none
     - yes
     - latch: slow_cold_nominal_rc
   * - latch delay
     - 889 ns
     - none
     -
     - latch: slow_cold_nominal_rc
   * - input plate error after 150 us, worst
     - -5.4 uV
     - ``plate_settling``, within 0.47 mV
     - yes
     - plate: slow_cold_nominal_rc
   * - input gate and grounding NMOS overlap
     - 0 ns
     - ``plate_overlap``, 0 ns
     - yes
     - plate: slow_cold_nominal_rc
   * - offset sigma, 30 samples
     - 1.59 mV
     - ``offset_sigma``, at most 3 mV
     - yes
     - offset: slow_cold_nominal_rc_sample_1 to 30
   * - preamplifier gain, nominal / least of 30 samples
     - 9.42 / 7.93
     - ``preamp_gain``, at least 6
     - yes
     - offset: slow_cold_nominal_rc, _sample_3
   * - diode share, nominal / least of 30 samples
     - 0.143 / 0.115
     - ``diode_share``, at least 0.10
     - yes
     - offset: slow_cold_nominal_rc, _sample_25
   * - input-referred noise, an estimate from .noise
     - 0.189 mV
     - ``noise_stretch``, at most 1 mV
     - yes
     - noise: slow_cold_nominal_rc
   * - droop over 1 ms, worst
     - 0.055 mV
     - ``droop``, within 2.3 mV
     - yes
     - droop_low_supply: slow_cold_nominal_rc_vdd_1.62
   * - conversion error at 0.050 and 1.150 V (codes 11 and 245)
     - +0.33 / -0.33 LSB
     - ``error``, within 4 LSB
     - yes
     - conversion_slow_cold_nominal_rc: slow_cold_nominal_rc_part_1.0
   * - gate difference before sampling, worst
     - 0.0001 LSB
     - ``reset_spread``, within 0.1 LSB
     - yes
     - conversion_slow_cold_nominal_rc: slow_cold_nominal_rc_part_1.0
   * - power
     - 1.44 uW
     - ``power``, at most 6 uW, given at tt
     - yes
     - conversion_slow_cold_nominal_rc: slow_cold_nominal_rc_part_1.0

fast_hot_low_supply
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
     - Met
     - Run
   * - tail V_DS, nominal / least of 30 samples
     - 0.195 / 0.192 V
     - ``tail_headroom``, at least 0.12 V
     - yes
     - bias: fast_hot_low_supply, _sample_3
   * - branch V_DS, nominal
     - 0.202 V
     - none
     -
     - bias: fast_hot_low_supply
   * - VR, nominal
     - 0.641 V
     - none
     -
     - bias: fast_hot_low_supply
   * - latch errors on +0.5 and -0.5 mV
     - 0
     - ``latch_decisions``, none
     - yes
     - latch: fast_hot_low_supply
   * - latch delay
     - 660 ns
     - none
     -
     - latch: fast_hot_low_supply
   * - input plate error after 150 us, worst
     - -11.2 uV
     - ``plate_settling``, within 0.47 mV
     - yes
     - plate: fast_hot_low_supply
   * - input gate and grounding NMOS overlap
     - 0 ns
     - ``plate_overlap``, 0 ns
     - yes
     - plate: fast_hot_low_supply
   * - offset sigma, 30 samples
     - 1.66 mV
     - ``offset_sigma``, at most 3 mV
     - yes
     - offset: fast_hot_low_supply_sample_1 to 30
   * - preamplifier gain, nominal / least of 30 samples
     - 7.06 / 6.26
     - ``preamp_gain``, at least 6
     - yes
     - offset: fast_hot_low_supply, _sample_3
   * - diode share, nominal / least of 30 samples
     - 0.150 / 0.127
     - ``diode_share``, at least 0.10
     - yes
     - offset: fast_hot_low_supply, _sample_25
   * - input-referred noise, an estimate from .noise
     - 0.283 mV
     - ``noise_stretch``, at most 1 mV
     - yes
     - noise: fast_hot_low_supply
   * - droop over 1 ms, worst
     - 0.065 mV
     - ``droop``, within 2.3 mV
     - yes
     - droop_low_supply: fast_hot_low_supply_vdd_1.62
   * - conversion error at 0.050 and 1.150 V (codes 11 and 245)
     - +0.33 / -0.33 LSB
     - ``error``, within 4 LSB
     - yes
     - conversion_fast_hot_low_supply: fast_hot_low_supply_part_1.0
   * - gate difference before sampling, worst
     - 0.00001 LSB
     - ``reset_spread``, within 0.1 LSB
     - yes
     - conversion_fast_hot_low_supply: fast_hot_low_supply_part_1.0
   * - power
     - 1.50 uW
     - ``power``, at most 6 uW, given at tt
     - yes
     - conversion_fast_hot_low_supply: fast_hot_low_supply_part_1.0

slow_cold_low_rc
----------------

Against slow_cold_nominal_rc, the low capacitance moves the attenuation from 0.484 to 0.481, raises the droop
from 0.055 to 0.065 mV and lets the plate drivers settle about 10 % sooner (2313 against 2584 ns). The other figures move by no more
than their last digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
     - Met
     - Run
   * - tail V_DS, nominal / least of 30 samples
     - 0.145 / 0.141 V
     - ``tail_headroom``, at least 0.12 V
     - yes
     - bias: slow_cold_low_rc, _sample_3
   * - branch V_DS, nominal
     - 0.149 V
     - none
     -
     - bias: slow_cold_low_rc
   * - VR, nominal
     - 0.740 V
     - none
     -
     - bias: slow_cold_low_rc
   * - latch errors on +0.5 and -0.5 mV
     - 0
     - ``latch_decisions``, none
     - yes
     - latch: slow_cold_low_rc
   * - latch delay
     - 889 ns
     - none
     -
     - latch: slow_cold_low_rc
   * - input plate error after 150 us, worst
     - -5.0 uV
     - ``plate_settling``, within 0.47 mV
     - yes
     - plate: slow_cold_low_rc
   * - input gate and grounding NMOS overlap
     - 0 ns
     - ``plate_overlap``, 0 ns
     - yes
     - plate: slow_cold_low_rc
   * - offset sigma, 30 samples
     - 1.62 mV
     - ``offset_sigma``, at most 3 mV
     - yes
     - offset: slow_cold_low_rc_sample_1 to 30
   * - preamplifier gain, nominal / least of 30 samples
     - 9.42 / 7.93
     - ``preamp_gain``, at least 6
     - yes
     - offset: slow_cold_low_rc, _sample_3
   * - diode share, nominal / least of 30 samples
     - 0.143 / 0.115
     - ``diode_share``, at least 0.10
     - yes
     - offset: slow_cold_low_rc, _sample_25
   * - input-referred noise, an estimate from .noise
     - 0.195 mV
     - ``noise_stretch``, at most 1 mV
     - yes
     - noise: slow_cold_low_rc
   * - droop over 1 ms, worst
     - 0.065 mV
     - ``droop``, within 2.3 mV
     - yes
     - droop_low_supply: slow_cold_low_rc_vdd_1.62
   * - conversion error at 0.050 and 1.150 V (codes 11 and 245)
     - +0.33 / -0.33 LSB
     - ``error``, within 4 LSB
     - yes
     - conversion_slow_cold_low_rc: slow_cold_low_rc_part_1.0
   * - gate difference before sampling, worst
     - 0.00002 LSB
     - ``reset_spread``, within 0.1 LSB
     - yes
     - conversion_slow_cold_low_rc: slow_cold_low_rc_part_1.0
   * - power
     - 1.44 uW
     - ``power``, at most 6 uW, given at tt
     - yes
     - conversion_slow_cold_low_rc: slow_cold_low_rc_part_1.0

fast_hot_high_rc
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
     - Met
     - Run
   * - tail V_DS, nominal / least of 30 samples
     - 0.200 / 0.196 V
     - ``tail_headroom``, at least 0.12 V
     - yes
     - bias: fast_hot_high_rc, _sample_3
   * - branch V_DS, nominal
     - 0.206 V
     - none
     -
     - bias: fast_hot_high_rc
   * - VR, nominal
     - 0.644 V
     - none
     -
     - bias: fast_hot_high_rc
   * - latch errors on +0.5 and -0.5 mV
     - 0
     - ``latch_decisions``, none
     - yes
     - latch: fast_hot_high_rc
   * - latch delay
     - 684 ns
     - none
     -
     - latch: fast_hot_high_rc
   * - input plate error after 150 us, worst
     - -12.6 uV
     - ``plate_settling``, within 0.47 mV
     - yes
     - plate: fast_hot_high_rc
   * - input gate and grounding NMOS overlap
     - 0 ns
     - ``plate_overlap``, 0 ns
     - yes
     - plate: fast_hot_high_rc
   * - offset sigma, 30 samples
     - 1.66 mV
     - ``offset_sigma``, at most 3 mV
     - yes
     - offset: fast_hot_high_rc_sample_1 to 30
   * - preamplifier gain, nominal / least of 30 samples
     - 7.09 / 6.28
     - ``preamp_gain``, at least 6
     - yes
     - offset: fast_hot_high_rc, _sample_3
   * - diode share, nominal / least of 30 samples
     - 0.150 / 0.129
     - ``diode_share``, at least 0.10
     - yes
     - offset: fast_hot_high_rc, _sample_25
   * - input-referred noise, an estimate from .noise
     - 0.266 mV
     - ``noise_stretch``, at most 1 mV
     - yes
     - noise: fast_hot_high_rc
   * - droop over 1 ms, worst
     - 0.047 mV
     - ``droop``, within 2.3 mV
     - yes
     - droop_high_supply: fast_hot_high_rc_vdd_1.98
   * - conversion error at 0.050 and 1.150 V (codes 11 and 245)
     - +0.33 / -0.33 LSB
     - ``error``, within 4 LSB
     - yes
     - conversion_fast_hot_high_rc: fast_hot_high_rc_part_1.0
   * - gate difference before sampling, worst
     - 0.00006 LSB
     - ``reset_spread``, within 0.1 LSB
     - yes
     - conversion_fast_hot_high_rc: fast_hot_high_rc_part_1.0
   * - power
     - 1.88 uW
     - ``power``, at most 6 uW, given at tt
     - yes
     - conversion_fast_hot_high_rc: fast_hot_high_rc_part_1.0
