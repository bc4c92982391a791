Cross corners
=============

The sign-off runs the three corners of the specification (tt at 1.8 V and 27 C, ss at 1.62 V and -40 C, ff at
1.98 V and 85 C). ``make cross`` runs the bias, latch, plate and offset benches once more outside CI, at ss_cold
and at the fast, hot corner on the low supply (ff, 85 C, 1.62 V), with 30 mismatch samples where a row asks for
them. The figures below are from one such run of the schematic blocks, read off its printed rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff, 85 C, 1.62 V
     - Row
   * - VR, nominal
     - 0.740 V
     - 0.641 V
     -
   * - tail V_DS, nominal / least of 30 samples
     - 0.144 / 0.142 V
     - 0.195 / 0.193 V
     - at least 0.12 V, met
   * - latch errors on +-0.5 mV
     - 0
     - 0
     - 0, met
   * - latch delay
     - 889 ns
     - 660 ns
     -
   * - input plate error after 150 us, worst
     - -3.6 uV
     - -9.5 uV
     - within 0.47 mV, met
   * - transmission gate and grounding NMOS overlap
     - 0 ns
     - 0 ns
     - 0, met
   * - offset sigma, 30 samples
     - 1.94 mV
     - 2.09 mV
     - at most 3 mV, met
   * - preamplifier gain, nominal / least of 30 samples
     - 7.78 / 6.55
     - 6.15 / 5.45
     - at least 6; **missed** by 6 of 30 samples on the low supply
   * - diode share, nominal / least of 30 samples
     - 0.175 / 0.140
     - 0.175 / 0.148
     - at least 0.10, met

The gain miss is open and listed with the other open items. The nominal diode share rises from 0.153 at ff_hot
to 0.175 on 1.62 V, and the nominal gain falls from 6.9 to 6.2, so mismatch takes 6 samples under 6. The
likely cause, which we have not yet isolated in a run of its own, is the NMOS branch that feeds the PMOS
reference diode: on the low supply it has less V_DS and carries less, so the load current sources carry less
and the diodes more. The offset sigma there still meets its row.
