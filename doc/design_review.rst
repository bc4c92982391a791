Design review
=============

The architecture was reviewed before any design work by working concrete cases through it by hand: headroom,
range and start-up at the worst corner, the logic's sequence, and the run time of the longest bench. Each fault
below was shown by arithmetic on the kit's models and fixed in the architecture before the first circuit. The
last column names the run in this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With plain diode loads the pair and its loads both sit in weak inversion at 0.25 uA, so the
       preamplifier's gain is near 1 and the latch's few millivolts of offset refer to about 12 mV at the
       input. An identical second NMOS stage has no tail headroom at ss_cold.
     - serious
     - Split loads. A long PMOS current source carries about 85 % of each half's current and a PMOS diode
       the rest, for a gain of at least 6 at every corner, and the diodes keep at least 10 % of the current.
     - offset bench (``preamp_gain`` at every corner, ``diode_share`` over 30 samples) and the
       ``preamp_gain`` and ``diode_share`` rows and their ``_mismatch`` twins
   * - R2
     - Short load devices, chosen for headroom, mismatch by 4 to 8 mV each and refer to 10 to 23 mV at the
       input through a gain near 1.
     - serious
     - The current sources that carry most of the current are long, at least 30 um2 each, in strong
       inversion. The diodes' mismatch is divided by the gain. Offset budget 2.2 mV.
     - offset bench, 30 samples at tt (``offset_sigma``)
   * - R3
     - A 0.42/1 um reset switch carries only 6 to 9 nA at ss_cold and 1.62 V. It can't sink the charge that
       the recovering stack pushes onto the FG during reset, which leaves the FG 15 to 28 mV above VR at the
       sampling instant and reads up to 50 LSB low after a large rising step.
     - serious
     - Reset switch 2/0.5 um, which carries well over 100 nA with VR on its source at ss_cold and 1.62 V.
       VR near 0.78 V there. The conversion bench steps its input both ways across the range.
     - conversion and stack benches at ss_cold, which print ``fg_reset_mv`` and ``dummy_reset_mv`` at every
       sampling edge
   * - R4
     - A PMOS-input StrongARM pulls both outputs low while CLK is high. A NAND SR latch reads that as set
       and reset together, so the code sticks at 0 or 255.
     - serious
     - NOR SR latch, which holds while both of its inputs are low. The StrongARM resets while CLK is high.
     - latch bench (+0.5 mV and -0.5 mV, kit flip-flop behind a clock buffer) at every corner, row
       ``latch_decisions``, and the conversion bench
   * - R5
     - VR from a diode replica standing on a replica tail has a current source above and below it, so the
       node between them is undefined and a few percent of mismatch moves VR to a rail.
     - serious
     - VR from a self-cascode. The replica half-pair, diode-connected, stands on a wider device with the same
       gate, so one current and one width ratio set the tail's V_DS.
     - bias bench at every corner and over 30 samples (rows ``tail_headroom`` and
       ``tail_headroom_mismatch``), and at the cross corners by ``make cross``
   * - R6
     - At the low capacitance corner C_IN is 1.93 pF, so 5 pF of leakage budget gives 2.6 mV of droop against
       the 2.3 mV limit. A bench that raises gmin for convergence would fail the row for a simulator setting.
     - moderate
     - Budget 3 pA of differential leakage. The droop bench keeps gmin at 1e-12 S, and every transistor has
       junction areas.
     - droop bench at ff_hot, 1.62 and 1.98 V, which prints ``fg_current_fa``
   * - R7
     - Without a half unit the search truncates, and quantisation alone gives -0.07 to -0.93 LSB on the eight
       bench voltages.
     - moderate
     - A half unit on the active FG sits at VREF during reset and drops to VSS with the input plate. It is
       one 1.37 x 1.37 um unit, because two units in series would leave a node with no DC path.
     - conversion bench at tt (code 79 at 0.370 V); the model's ramp in the datasheet's transfer curve
   * - R8
     - About 1300 BSIM4 devices over 8.1 ms take 6 to 13 minutes a corner, and faults that rerun the error
       rows at every corner would multiply that.
     - moderate
     - The conversion bench saves only what it measures, and planted faults aim at short benches and LVS.
       Since case L1 each run converts two voltages and takes 6 to 8 minutes, inside the 10-minute budget.
     - run times in the README

Second review
-------------

A second reading of the architecture, against the specification alone, found one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The conversion and offset benches could pass on the schematic core, whose ratios are exact, while the
       drawn metal adds unequal coupling to C_IN's units and the DAC's. Two percent more on C_IN reads about
       5 LSB high at 1.15 V.
     - serious
     - The core's cell entry names its layout, so the sign-off extracts it and every bench that holds the
       core simulates the extracted netlist. A missing layout fails them.
     - conversion, stack, offset, droop and noise benches on the extracted core; the ``core_ratio`` and
       ``core_carry`` rows

Review of the first landing
---------------------------

The landed converter was read again as a whole: every netlist, the benches, one conversion's waveforms and a
fresh-clone CI run. The search converged as planned, and held-out inputs, a cross corner and a reset in
mid-search gave the expected codes. These cases were found.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - One conversion run over all eight voltages took 33 minutes a corner, which held CI at 40 minutes
       before the drawn core and the faults were added.
     - serious
     - Each run converts two voltages from power-up, four parts for the conversion rows and three for the
       stack. The step control runs at trtol's default with gear and the clock-edge breakpoints, and
       ``make steps`` compares it once with the tight setting at all three corners.
     - ``make steps`` (design notes) and the run times in the README
   * - L2
     - The analog blocks and their wire estimates were wired in three places, so drawing the core would
       need three matching edits.
     - moderate
     - One subcircuit, lux_frontend, holds the blocks and the wires between them. The top, the front-end
       include of the benches and the hold deck of the droop benches instantiate it.
     - every analog bench
   * - L3
     - The nets between lux_sar's kit cells carried no wire load.
     - moderate
     - The netlist generator adds 1.5 fF plus 1 fF for each input pin to every net.
     - generator tests; conversion bench codes and EOC spacing
   * - L4
     - At ff, 85 C and 1.62 V, 6 of 30 samples had a preamplifier gain below 6.
     - moderate
     - The bias branch that feeds the PMOS mirror lost 3 % of its current as its V_DS fell on the low supply.
       It now has a cascode gated by VR, VR has its own mirror, and the load diodes are 1.78 um wide. The
       least gain of 30 samples there is 6.60.
     - ``preamp_gain_low_supply`` row (30 samples at ff_hot and 1.62 V); ``make cross``
   * - L5
     - The input gate's PMOS has its n-well on IN, and the well's diode was not in the schematic.
     - moderate
     - lux_plate carries the kit's n-well diode on IN, sized for a 9 x 2 um well. The plate bench prints the
       well's current (1.6 pA at ff_hot) and its effect on the code (0.0003 LSB).
     - plate bench
   * - L6
     - VR took 40 to 75 us to recover after each reset against an aim of 20 us.
     - minor
     - VR is common to both gates, so what counts is their difference 1 us before each sampling edge. The
       conversion and stack benches print it over one LSB at the gate, and rows hold it within 0.1 LSB.
     - ``reset_spread`` and ``reset_spread_stack`` rows

Review of the drawn-core plan
-----------------------------

The plan for drawing the core was read against the kit's files before any layout.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The kit holds two MIM mismatch figures, 0.47 % um in the models that the sign-off simulates and
       2.8 % um in the ngspice model of its reference library. Under the larger a 2 x 2 um unit gives 0.23 LSB
       of DNL sigma at code 127, and most 30-sample sets would miss the DNL row.
     - serious
     - Unit of 3 x 3 um (0.15 LSB sigma) and a half unit of 2.08 x 2.075 um. C_IN is 5.1 pF.
     - every row rerun at three corners; the stack bench at ss_cold and 100 nA; the linearity bench over
       30 samples, with the ``dnl`` row on the sign-off's draw and ``dnl_wide`` on the larger figure
   * - D2
     - With every bus under every column, each bus couples to the gate by the same amount whatever its bit,
       which takes DNL to about -1 LSB at code 127.
     - serious
     - Buses on metal 1 under a VSS metal 2 shield, opened at each unit's own via stack, and the gate's
       metal 4 on the capm footprints. Tracks run in order of weight, and each hole reaches only its own
       track (design notes).
     - ``core_carry`` row, all three corners
   * - D3
     - Four parts alone still left about 200 core-minutes and a stack run over the 10-minute cap.
     - moderate
     - Stack in three parts, a faster step setting checked against the tight one, and a timed CI.
     - run times in the README
   * - D4
     - A capm plate can only be reached from metal 4, so ring units need VSS on metal 4, and Magic and
       KLayout disagree on via spacing round capm.
     - moderate
     - Each ring unit strapped to VSS on its own tab, a gap in the ring for the gate's exit, and the
       stricter rule of the two decks drawn.
     - DRC in both decks and LVS of lux_fgcore

The signed-off converter was reviewed once more by reading its netlists, benches, model and datasheet, and by
converting inputs, supplies, clocks and interruptions that no bench of the project uses on the extracted core
at tt, ss_cold and ff_hot. Every one of those codes was the nearest one, so they needed no repair. The
cases below did.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The plate bench loaded the drivers with the 2 x 2 um core of the first plan (C_IN about 2.4 pF, PB7
       1.18 pF), and lux_plate.spice's comments rested on those loads. The drawn core puts 5.35 pF on PIN
       towards the gate, 0.27 pF of it wiring, and 2.68 pF on PB7, so plate_settling and plate_overlap
       guarded a circuit that no longer existed. At ss_cold the bench's own stimulus then stopped the run.
     - moderate
     - The bench holds the extracted core, its conversions end on their own codes (design notes), and the
       comments give the present loads. plate_error stays within 11.2 uV and the overlap is 0 ns at all
       three corners, and the driver settles PB7 in 1.2 us at tt and 2.9 us at ss_cold.
     - plate bench at tt, ss_cold and ff_hot (``signoff sim signoff/lux_adc.toml plate``) and the four
       crossings of ``make cross``
   * - V2
     - The model bench averaged the leakage run's two ends, -0.064 and +0.065 mV over 1 ms at ff_hot, so the
       model's droop was zero by construction, while the real leakage changes sign with the gate's distance
       from VR.
     - minor
     - The model takes the droop rate on the line through the two ends, each at its gate level, and steps
       it through the search. At tt the ends are -0.054 mV/ms with the gate 290 mV above the dummy and
       +0.055 mV/ms at 292 mV below it.
     - model bench, model_agreement 0 LSB on the eight voltages at tt, and the model's pytest cases of
       the droop
   * - V3
     - The datasheet's typical budget summed to 1.83 LSB with the offset at three times the sigma of 30
       samples. The 95 % upper bound of a sigma from 30 samples is 1.34 times higher, and the budget had no
       term for the random mismatch of C_IN against the DAC.
     - serious
     - Offset over 100 fixed-seed samples at tt (``make offset_samples``): 1.98 mV, with a 95 % upper bound
       of 2.30 mV. The random gain term is 0.10 LSB at three sigma with the simulated MIM figure and 0.64 LSB
       with the kit's larger one. The worst-case sum at tt is then 2.14 LSB, or 2.35 LSB at the bound,
       which the datasheet states. It stays listed as open, since the specification's typical row is on
       the untrimmed error. With the offset trimmed the sum is -0.87 to +1.26 LSB.
     - doc/offset_tt.txt, the datasheet's error budget, and scripts/offset_budget.py with its tests
   * - V4
     - Hold was timed only at ss at -40 C and ff at 100 C. The fast, cold corner, where the cells are
       fastest, was not timed.
     - moderate
     - The flow repairs and times ff at -40 C and 1.95 V as a third corner. Routed, hold has 0.157 ns there,
       the worst of the three, on the reset synchronizer.
     - flow bench, setup_slack and hold_slack

The power modes were reviewed after they landed, by reading their RTL, the bias, the mode benches and the
documents, and by running sequences that no bench used on the extracted core. A one-period START pulse from a
host flip-flop on CLK, 1.5 ns after the edge, gave one conversion with EOC on the eleventh edge at tt,
ss_cold and ff_hot. A wake into a conversion at 1.19 V gave -0.87 LSB at ss_cold and +0.13 LSB at ff_hot,
and EN low for 30 us across one edge in mid-search dropped that conversion and left the next two exact. None
of those needed a repair. The cases below did.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - EN reached the front end only through clocked flip-flops. A host that drops EN and stops CLK at the
       same instant left the front end running: at tt, 0.5 ms after such a stop, VDD gave 789 nA with
       BIAS_EN still high. Read from the RTL, the interrupted search then resumed when CLK restarted with EN
       high, and EOC flagged a code that carried the droop of the whole stop.
     - serious
     - EN low clears both stages of its synchronizer through their reset pins, with no clock, and the plates
       take the search register's bits only while powered. BIAS_EN falls within a few gate delays of EN, and
       the first edge after a restart sees the synchronizer clear and drops the search. EN's rise still
       passes both stages.
     - logic bench (EN low with CLK stopped, then a restart with EN high: the front end down at once, and
       the first EOC 11 periods after the restart with a new code), tests/sar_tb.sv, and the powerdown bench
       (BIAS_EN low 1 us after EN falls with CLK stopped, and the current held to the powerdown rows)
   * - M2
     - The single bench stopped 58 us after the first EOC, so its search for a second EOC could never find
       one, and its energy window would not have counted a second wake either.
     - moderate
     - The run goes on two periods past EOC and fails if BIAS_EN rises a second time after one START pulse.
     - single bench at tt with the logic on transistors, and the same sequence co-simulated (single_cosim)
       at tt, ss_cold and ff_hot
   * - M3
     - In reset the sequencer's clock gate was open and the latch clocked, so with RST_N and EN both low 25
       flip-flops and the unbiased latch switched every period: 6.97 nA at tt and 5.24 nA at ss_cold,
       against 3.69 and 2.69 nA in power-down and the 5 nA of the powerdown rows.
     - moderate
     - In reset with EN low the sequencer's clock gate is shut, and LATCH_CLK is held high through the whole
       reset, so only the synchronizers see CLK.
     - powerdown bench, third state (RST_N low with EN low), rows ``powerdown_current`` at tt and ss_cold
       and ``powerdown_ratio`` at ff_hot, and tests/sar_tb.sv

The runs that cover M1 to M3 are the logic bench, tests/sar_tb.sv, and the powerdown and single benches of
the sign-off run of ``make check`` that ``.ci/run`` made on a fresh clone, where all of them passed. There the
powerdown bench read at most 3.55 nA at tt and 2.50 nA at ss_cold over its three states, and 0.022 of the
running current at ff_hot, with BIAS_EN low 1.1 to 2.5 ns after EN fell with CLK stopped. The single bench
found no second rise of BIAS_EN at any corner. The flow, rerun on the changed logic, routed it with no
violation, 3.88 ns of setup slack at its slow corner and 0.138 ns of hold slack at its fast and fast-cold
corners.
