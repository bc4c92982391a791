Design notes
============

Each entry is a failure that we met while designing, with its cause and the fix that went in.

Self-cascode gave almost no tail headroom
-----------------------------------------

The first VR generator stood the diode-connected replica on a wider device, as first planned, and the tail's
V_DS came out under 20 mV. In weak inversion the middle node of a self-cascode sits near
UT ln(1 + S_replica / S_bottom), so a wide bottom device makes it small. We turned the ratio round (replica
1/2, bottom 1/20, both with the gate on VR) and run the replica at about 6.5 times the pair's current density,
which adds its higher V_GS. The tail now keeps 0.14 V at ss_cold and 0.20 V at ff_hot (bias bench).

Latch SR stage leaked at ff_hot
-------------------------------

With 0.15 um gates the NOR SR latch and the reset devices drew tens of nanoamperes at ff_hot, which showed as
67 nW in the latch bench. All of them now have L = 0.5 um, and the bench reads 7 nW there.

SR stage starts half-way
------------------------

A plain operating point leaves the NOR SR latch balanced between the rails, where it draws 10 to 60 uA of
crowbar current until the first decision. Every bench that contains the latch sets its outputs with ``.ic``,
and the conversion bench measures power only between its first and last EOC.

Kit flip-flops toggled on the wrong edge
----------------------------------------

In the first whole-converter runs the period counter skipped or repeated periods, and the falling-edge flop
that opens the reset switches changed on a rising edge. The kit's cell netlists carry no parasitics, so the
flip-flops' inner nodes are a fraction of a femtofarad. When the integrator entered a clock edge straight from
a step of a microsecond, Newton settled those latches in the wrong state within the first step. The converter
benches now use gear integration with a charge tolerance of 1e-16 C, and a step-control source puts
breakpoints 1 us, 100 ns, 10 ns and 1 ns ahead of every clock edge. The logic alone then runs its whole
sequence correctly, and the conversion bench also checks that every EOC comes exactly 1 ms after the last.

Input plate gate too weak at ss_cold
------------------------------------

With its n-well on VDD, the transmission gate's PMOS had 249 kOhm at 0.9 V in at ss_cold and 1.62 V, where
the body effect holds both of its devices near threshold. Tying the well to IN removes the body effect and
brings the worst case to 55 kOhm, a time constant of 0.13 us on C_IN. The well stays reverse-biased, since
the plate never rises above IN. The drawn plate must keep that well apart from the other PMOS wells.

Noise bench read the switch, not the preamplifier
-------------------------------------------------

Holding RST at VDD for the ``.noise`` operating point leaves each reset switch at about 2 kOhm, which puts the
gates' corner near 17 MHz, above the preamplifier's band. The gain from IN then never reached its midband
value and the estimate read 3.1 mV. The bench now drives RST from a replica of the switch carrying 1 nA from
VR, so each switch is about 26 MOhm and the corner sits near 1 kHz. The integrated switch noise is still
kT/C_T.

Offset bench read a false offset at the sampling edge
-----------------------------------------------------

Reading the plate voltage at the reset edge itself caught a 0.28 mV dip from the switches turning off, which
read as 0.27 mV of offset with no mismatch. The reference is now read 0.1 us before the edge. At the
simulator's default tolerances the latch also decided wrongly with 15 mV across its inputs, so the offset
bench sets ``reltol=1e-4`` and ``trtol=1``.
