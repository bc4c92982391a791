Mismatch of the whole converter
===============================

``make mismatch`` converts the eight bench voltages in their four parts over 10 fixed-seed mismatch samples at
tt, with the core simulated from its extraction and the other blocks from their schematics
(studies/lux_adc_mismatch.toml, run build/mismatch/runs). Each sample draws the kit's mismatch for every
transistor and MIM unit, so the offset, the capacitor ratios and the logic's flip-flops all move together.
The datasheet's error budget reads these figures.

.. list-table::
   :header-rows: 1

   * - V_IN (V)
     - Nominal code
     - Codes over the samples
     - Error range (LSB)
   * - 0.050
     - 11
     - 10 to 11
     - -0.67 to +0.33
   * - 1.150
     - 245
     - 245 to 246
     - -0.33 to +0.67
   * - 1.010
     - 215
     - 215 to 216 (9 samples)
     - -0.47 to +0.53
   * - 0.210
     - 45
     - 44 to 45 (9 samples)
     - -0.80 to +0.20
   * - 0.370
     - 79
     - 78 to 79
     - -0.93 to +0.07
   * - 0.850
     - 181
     - 181 to 182
     - -0.33 to +0.67
   * - 0.690
     - 147
     - 147 to 148
     - -0.20 to +0.80
   * - 0.530
     - 113
     - 112 to 114
     - -1.07 to +0.93

Over the 39 runs that finished, the error stays within -1.07 and +0.93 LSB, inside the 2 LSB of the typical
row. A sample moves its codes together, as an offset does: sample 7 reads one code high at 0.690 and 0.530 V,
and sample 8 one code low at 0.050, 0.210, 0.370 and 0.530 V. Part 2 of sample 4 did not finish inside the
sign-off's 10 minutes, because the CI run had started beside it on the same cores, so the two voltages of that
part have 9 samples.

In samples 3 and 6 the first EOC came at 1.05 ms and not 1.15 ms, in every part. The reset synchronizer
released the SAR's flip-flops just after a rising clock edge, within their removal time, and in those samples
the counter already counted that edge. The codes were right, since the whole sequence only started one period
earlier. A falling-edge stage now releases the logic half a period away from the rising edges (design notes).
Part 1 over 10 samples again (build/try/mm_fix, with the new logic netlist, whose extra flip-flop shifts every
sample's draw) put every first EOC at 1.150 ms, with codes 10 to 11 and 245 to 246. The table above is from the
run before that change.
