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
     - conversion bench at tt (code 79 at 0.370 V)
   * - R8
     - About 1300 BSIM4 devices over 8.1 ms take 6 to 13 minutes a corner, and faults that rerun the error
       rows at every corner would multiply that.
     - moderate
     - The conversion bench saves only what it measures. Planted faults aim at short benches. The budget of
       10 minutes a corner is not met, because the kit's logic cells need fine steps at every clock edge
       (see the design notes).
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
     - Once the core is drawn, its cell entry names the layout, so the sign-off extracts it and the
       conversion, offset and model benches simulate the extracted netlist. A missing layout then fails the
       run.
     - not built yet; listed as pending until the core is drawn
