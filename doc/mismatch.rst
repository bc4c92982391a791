Mismatch of the whole converter
===============================

``make mismatch`` converts the eight bench voltages in their four parts over 10 fixed-seed mismatch samples at
tt, with the core simulated from its extraction and the other blocks from their schematics
(studies/lux_adc_mismatch.toml). Each sample draws the kit's mismatch for every transistor and MIM unit, so the
offset, the capacitor ratios and the logic's flip-flops all move together. The datasheet's error budget reads
these figures.

The figures below come from the run of the present design (trtol=2, the reset released on the falling clock
edge): the command of ``make mismatch`` with 8 cores in place of its 5 (run build/mismatch/runs), in which parts
1, 2 and 4 finished in all 10 samples and part 3 finished in 8, and part 3 again with 6 cores (run
build/mismatch/part3), which finished in all 10. Samples 4 and 8 of part 3 had not finished inside the
sign-off's 10 minutes with the 8 cores full; the same fixed seeds give the same draw, and the 8 samples that
finished in both runs gave the same codes in both.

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
     - 215 to 216
     - -0.47 to +0.53
   * - 0.210
     - 45
     - 44 to 45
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

Over the 80 conversions the error stays within -1.07 and +0.93 LSB, inside the 2 LSB of the typical row. A
sample moves its codes together, as an offset does: sample 7 reads one code high at 0.690 and 0.530 V, and
sample 8 one code low at 0.050, 0.210, 0.370 and 0.530 V. Every first EOC came at 1.150 ms, in every sample
and part, and the nominal runs of the same study gave the codes of the conversion bench.
