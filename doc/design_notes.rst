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

MSB carry read -0.12 unit on the first drawn core
-------------------------------------------------

The first extraction of lux_fgcore gave a carry excess of -0.123 unit at bit 7, over the 0.1 unit budget,
with bits 4 to 6 each about 0.02 to 0.035 unit heavy. Each unit's shield hole then ran down over all of its
row's metal 1 tracks, and the tracks were in name order, so every bus showed through every hole of every row
that it ran under. A bus then gains coupling by the rows it visits and not by its units, which is the D2 case
on a smaller scale. The tracks now run in order of weight (PIN, PB7 down to PB0, VSS), and each hole reaches
down to its own unit's track only. A bus then shows only through the holes of lighter bits, which adds about
j crossings at carry j. The extracted core gives -0.023 unit worst at tt and -0.028 at ff_hot, and the ratio
of C_IN to the DAC is -0.04 to -0.05 % (core_ratios bench, three corners).

Which capacitance a carry counts
--------------------------------

The terminating unit sits on VSS, so the extracted capacitance from the active gate to VSS holds every wire
that runs over the VSS shield, about 8 units' worth. Counted as the terminating unit's excess, it would shift
every carry by the same 8 units. The terminating unit never switches, so it has no part in a carry's step.
scripts/core_ratios.py therefore takes the carry at bit j as the excess of bit j less the excesses of the bits
below it, takes the DAC's total as its bits plus one extracted unit, and prints the terminating unit's excess
for information only.

Noise bench stopped after the front end moved into one subcircuit
-----------------------------------------------------------------

Once the blocks moved into lux_frontend, the noise bench's ``noise v(dd,da)`` named nodes that no longer
existed at the top. ngspice did not report an unknown node. It stopped with "incomplete CKTunsetup()" after the
AC run. The output now names ``xfront.dd`` and ``xfront.da``.

Latch bench passed with a NAND SR stage
---------------------------------------

Planting the NAND SR stage of review case R4 in a copy, the latch bench still read no error at tt. The kit
flip-flop samples CMP at the rising clock edge, and the StrongARM's outputs reach the NAND stage a few
nanoseconds after it, so the register still caught the decision by a race. In a NAND stage Q and QB both go
high for the rest of the reset half-period, so the bench now also reads Q itself 20 us into each reset phase
and counts a wrong level as an error. The NOR stage holds there, and the planted NAND stage gives 4 errors.

Droop read a step artefact of 0.13 mV
-------------------------------------

With the trapezoidal rule and a 5 us step the gates ring from point to point after the plates' step at the MSB
trial, and the droop figure is a difference of two single points. At ff_hot it read -0.144 mV, of which about
0.13 mV was this ringing. The hold deck that the droop and core_droop benches share now integrates with gear,
and ff_hot reads -0.064 and +0.065 mV. About 90 % of what remains is gmin (1e-12 S) across the 0.29 V between
the gates. With gmin at 1e-13 the differential current is 28 fA, from the reset switches' drain junctions,
which are equal on the two gates and mostly cancel.

Reading the extracted core
--------------------------

The extracted netlist of lux_fgcore (``signoff extract signoff/lux_fgcore.toml``) was read once. The pair keeps
four devices a side, each 4/2 um with its own junction areas, and the reset switches are 2/0.5 um. Every MIM
unit is its own instance with its own w and l (no multiplier), so each draws its own mismatch: 256 on PIN, 128
down to 1 on PB7 to PB0, one on VSS as the terminating unit, one 2.08 x 2.075 um on PH, 512 and one half unit
on the dummy gate, and 194 ring units with both plates on VSS. Magic adds 105 wiring capacitances, the largest
from the gates to VSS (0.72 pF on the dummy, 0.17 pF on the active) and from PIN and PB7 to the active gate
(0.27 and 0.14 pF, about 1.07 fF a unit on each).

Default truncation tolerance lost flip-flop edges at ss_cold and ff_hot
-----------------------------------------------------------------------

With trtol at its default and breakpoints only ahead of each clock edge, the conversion bench ran in 3 to 4
minutes a part and gave the right codes at tt, but at ff_hot every part ended early (first EOC at 0.85 ms,
code 128 for 0.050 V) and at ss_cold part 4 read code 208 for 0.530 V. The period counter had skipped
periods. After the edge the loose tolerance let the step grow while the flip-flops' inner latches were still
switching. trtol=2 cured both cases at 7.1 to 7.5 minutes a run. Eight more breakpoints, 0.5 to 8 ns after
every edge, cured them at the default tolerance in 3.2 to 3.7 minutes with other runs on the machine, but then
tt part 1 read 229 for 1.150 V, with bit 4 lost. The bench now keeps both sets of breakpoints and runs at
trtol=2, which gave 245 there in 6.4 minutes with six other runs on the 8 cores. ``make steps`` compares it
with trtol=0.5 over all four parts at the three corners.

Preamplifier gain fell on the low supply at ff, 85 C
----------------------------------------------------

At ff, 85 C and 1.62 V, 9 of 30 mismatch samples on the extracted core had a preamplifier gain below 6 (least
5.54). A probe of lux_bias with both gates on VR showed the cause. The NMOS branch that feeds the PMOS mirror
had VDD less the mirror's V_SG across it, 0.90 V at 1.98 V and 0.55 V at 1.62 V, and lost 3 % of its current
over that drop while the tail lost 0.4 %. The preamplifier's current sources then carried less, and the
diodes' share rose from 0.153 to 0.176. A longer branch device loses the same 3 % from 8 to 20 um. The branch
now has a cascode gated by VR, which holds it at the tail's V_DS, VR is fed from a mirror of its own so that the
cascode has no state with no current, and the PMOS diodes are narrowed from 2 to 1.78 um to bring the share
back to 0.143 to 0.150. The least gain of 30 samples at that corner is now 6.60, and the row
``preamp_gain_low_supply`` keeps the case in CI. The extra mirror adds 100 nA.

Step control against trtol=0.5
------------------------------

``make steps`` ran the conversion bench's four parts at tt, ss_cold and ff_hot once at the bench's setting
(trtol=2 with breakpoints on both sides of every clock edge) and once at trtol=0.5, on the extracted core with
seven or eight runs sharing the 8 cores, before the SAR's reset release moved to the falling edge. The 24
codes agree exactly, each the nearest code to its voltage, and every EOC comes at 1.150 and 2.150 ms in both,
so the spacing is 1 ms to within 1 ns.

.. list-table::
   :header-rows: 1

   * - Setting
     - Codes (parts 1 to 4)
     - Run time, tt
     - Run time, ss_cold
     - Run time, ff_hot
   * - trtol=2
     - 11 245, 215 45, 79 181, 147 113
     - 469 to 489 s
     - 398 to 458 s
     - 409 to 440 s
   * - trtol=0.5
     - the same
     - 588 to 639 s
     - 645 to 718 s
     - 577 to 745 s

At trtol=2 a run takes 6.6 to 8.2 minutes on a full machine, or 2.9 to 3.6 minutes a simulated millisecond,
against the 7 minutes and 3 minutes aimed at. That miss is listed in signoff/pending.

Reset released inside the flip-flops' removal time
--------------------------------------------------

In 2 of 10 mismatch samples at tt the first EOC came one period early (``make mismatch``). The second stage of
the reset synchronizer rose just after a rising clock edge and released every other flip-flop a few hundred
picoseconds after that same edge, which is within their removal time, and with those samples' mismatch the
period counter counted the edge. A falling-edge stage now follows the synchronizer, so the logic is released
half a period from any rising edge and starts at the same rising edge as before. The same 10-sample run of
part 1 then put every first EOC at 1.150 ms.

Model bench lacked the host's flip-flops
----------------------------------------

The model bench simulates the conversion deck itself, through the header and the netlist that the sign-off
hands to a command. Its first run stopped at once on an unknown subcircuit, sky130_fd_sc_hd__dfxtp_1. The
netlist holds only the kit cells that lux_sar uses, and the host's registers on D and EOC are not among them.
A deck run by the sign-off gets such cells added, and a command must add them itself. The bench now takes each
kit cell that the deck names and the netlist lacks from the kit's library, into a file of its own in the run
folder. The same first run also failed on ``$ROOT``, which ngspice reads from the environment in an included
file, so the bench sets it.

Reset release in the flow's timing
----------------------------------

Before routing, the removal check of the falling-edge reset stage against the flop that opens the reset
switches had 0.04 ns of slack at ss with ideal clocks. Both flops use the falling edge, so the check is a
same-edge one. The flow's hold repair put a delay cell on that path, and routed it has 0.99 ns at ss and
0.43 ns at ff. The flop's input is 0 while the counter is held in period 0, so the release cannot change it
in any case.

A START pulse lost at the clock gate
------------------------------------

The first cut of the sequencer's clock gate opened on the second stage of the START synchronizer. A START
seen at one rising edge reached that stage at the next falling edge, the gate opened after it, and the
sequencer's first edge came a period late, by which time a one-period START pulse had gone, so the wake edge
saw no request and the logic went back to sleep. The gate now opens from the first stage, at the falling edge
that sets the second, and the sequencer wakes on the rising edge after the one that saw START. The logic
bench's single-pulse case covers it.

VR too slow to return after a power-down
----------------------------------------

In the first cut VR was pulled to VSS in power-down. VR and the gates behind the reset switches hold about
23 pF, and the 100 nA feed would need some 160 us to bring them back, longer than the reset phase after a
wake, so the first conversion after EN rose would sample with the gates still rising. VR is now held at VDD
in power-down (Xoffvr), and at the wake the replica pulls it down in strong inversion within a few tens of
microseconds. The replica's path opens at its bottom (Xsink), so the pull-up draws nothing. The wake bench
converts 0.910 V after 205 us of power-down (wake_error).

A measure that finds nothing voided the power-down run
------------------------------------------------------

The powerdown bench measures EOC's first rise to show that no conversion ends once EN is low. In a right run
that measure finds nothing, and a failed measure that other lines use voids the whole run, so the first run
at tt gave no figures. The bench lists that measure (and the single bench its second EOC) as one that may
fail, and each deck then tests the value itself and stops with a message if a conversion did end.

Energy of the single conversion read negative
---------------------------------------------

The first single run at tt printed -1.40 nJ and -15 nW. The deck took the supply's power as minus the
current of the ammeter in series with VDD, but in ngspice an ammeter's current is positive when it flows
from VDD into the IP, and only a supply's own source reads negative. The power is now the
ammeter's current times VDD, less the VREF source's current times VREF, less the host's mirror current times
the pin's voltage.

Power-down power read while the logic was still in reset
--------------------------------------------------------

The single bench then gave 15.0 nW of power-down power at tt, where the powerdown bench had given 6.6 nW.
Its window, 53 to 153 us, lay before the reset synchronizer released the logic at 152 us. In reset the
sequencer's clock gate is open and LATCH_CLK follows CLK, so the window held the clock's switching of the
sequencer and the latch, which the sleeping IP never sees. The window now starts after the falling edge of
252 us, where the idle logic has closed its clock gate, and spans one whole clock period, since the
synchronizers' flip-flops still see every edge of CLK.

Plate bench stopped at ss_cold on its own stimulus
--------------------------------------------------

Loaded with the extracted core, the plate bench stopped at 800 us at ss_cold with a time step too small on
IN. Every conversion of its stimulus set every bit whatever level had been sampled, so after a 0 V sample the
plates ended on code 255 with the gate at 1.385 V. When the plates returned at the next sampling edge the gate
fell 0.58 V and pulled PIN and IN below -0.3 V through C_IN, which forward-biased the junctions on IN at
-40 C. A search ends near the sampled code, which leaves the gate near VR, so each conversion of the bench
now ends on the code of its own level (codes 0, 0, 64, 128, 192 and 235), and the MSB trial is kept in every
one. The same rework fixed the reset waveform, whose repeat began where the waveform was high and left a 3 ns
reset pulse at 1150 us of every conversion, and the deck now fails when its transient ends before 6 ms, since
a stopped run had still printed an overlap of 0 ns.

The plates of a high code return at the same edge as SAMPLE rises, and PIN then floats through the
break-before-make gap and dips to -0.25 V at ff_hot, -0.28 V at tt and -0.34 V at ss_cold for a few
nanoseconds before the transmission gate connects it to IN (plate bench, code 235). That stays below the
junctions' turn-on at these corners, and the plate settles on time.

LATCH_CLK left untimed by the flow
----------------------------------

The first SDC for the modes declared LATCH_CLK a generated clock of CLK. The timing report then listed the
port without an output delay and the flow script stopped, and an output delay on the same port is ignored by
OpenSTA while the port carries a generated clock, so the path from AWAKE would still have gone untimed. The
port is now a plain front-end output with the same 40 us before the falling edge as the others. The OR that
forms LATCH_CLK has no gating check. At the wake AWAKE rises on the same rising edge that CLK brings to that
gate, and CLK arrives first by a flip-flop's clock-to-output delay, about 0.3 ns at the fast, cold corner by
a reading of the flow's report. Were it ever the other way round, LATCH_CLK would dip for a fraction of a
nanosecond at the start of period 0. The latch decides again on every falling edge after that, so such a
decision would be overwritten three times before the MSB is registered.

Conversion runs past their time-out after the modes went in
-----------------------------------------------------------

The first model bench run after EN and START went in stopped on part 2 at the bench's 10-minute time-out, and
part 2 alone then took 9 min 22 s. The logic grew from 26 flip-flops and 65 other cells to 33 and 98 for the
synchronizers, the clock gate and the wake state, and every one of them is simulated as transistors, so each
time point of a conversion run costs more. In the first fresh-clone CI run after the change, with ``make
cross`` on two more cores, the 25 two-conversion runs took 645 to 821 s. The conversion, stack, model and mode
benches now stop a run as hung only after 20 minutes. The 7 minutes that we aim at for such a run stays open
in the list of pending items, and a faster step control would have to be checked with ``make steps`` first.

Co-simulated logic left the gates floating at the operating point
-----------------------------------------------------------------

d_cosim sets each of its outputs to 0 when it loads and moves them only once the transient has begun. With the
gate netlist's own outputs at its ports, the operating point of the first co-simulated conversion run saw
RST_FG, SAMPLE and every DACN low, so both floating gates were open with no DC path, and the Icarus side
reached the reset levels only at the first time step, 100 ns in, with two warnings of an impossible output
delay. The module that d_cosim runs (rtl/lux_sar_cosim.sv) now takes RST_FG, HALFN and DACN out inverted, and
the kit inverter at each pin of spice/lux_sar_cosim.spice undoes that. At the operating point every pin then
sits at the level of a reset with EN low, which is the settled power-down with both gates on VR. The wake
bench starts from exactly that state. The conversion and stack benches wake in the first nanoseconds, 300 us
before their first sampling edge, and a breakpoint source in benches/logic_cosim.inc keeps the first steps
inside the few unit delays that the logic takes to get there.

Co-simulation reversed time at the clock edges
----------------------------------------------

With the breakpoints ahead of the clock edges taken out, every co-simulated conversion run failed with
"time reversal in Icarus Shim VPI". Icarus runs ahead to the end of each step that ngspice tries, and
ngspice then rejected steps across the edges, where the kit cells at the pins and the latch switch. The
breakpoints 1 us to 1 ns ahead of each edge bring the step down before the edge, and no run since has
reversed. The breakpoints after the edge, which the kit's flip-flops needed, made no difference here and were
left out.

Trapezoidal rule moved two codes at ff_hot
------------------------------------------

Co-simulated with the trapezoidal rule and the breakpoints ahead of the edges, a conversion run took 21 to 35
s, but at ff_hot part 1 read code 10 for 0.050 V and part 2 code 216 for 1.010 V, where the transistor runs
give 11 and 215. 1.010 V lies 0.03 LSB and 0.050 V 0.17 LSB from a code transition, so a fraction of a
millivolt of integration error decides them. With gear integration all 24 codes of the three corners agree
with the transistor runs, in 33 to 49 s a run with eight runs on the machine. Both were copies of the
conversion deck with only the step control changed, run by ``signoff sim`` at the three corners (runs
build/exp/run_l and build/exp/run_j, not kept in the project).

Charge tolerance for the transistor flip-flops
----------------------------------------------

The charge tolerance of 1e-16 C that the kit's flip-flops need tripled the time points of a co-simulated run
(15,800 against 6,900 at tt part 1, with breakpoints on both sides of the edges) and changed no code or EOC
time, and the reset spread by under 1e-6 LSB. The co-simulated benches run at the default, and ``make
steps`` compares them with the tight setting. ngspice also caps trtol at 1 whenever XSPICE devices are
present ("Reducing trtol to 1 for xspice 'A' devices"), so the trtol of 2 that the transistor benches use
would have no effect there.

A co-simulation that does not load
----------------------------------

A run whose d_cosim model names a compiled file that does not exist was read once (conversion deck at tt, part
1, 1.25 ms). Icarus prints "Unable to open input file", the instance warns "mismatched XSPICE/co-simulator
input counts: 5/0" and "output counts: 22/0", and every output stays at d_cosim's starting 0. The pins then
hold the power-down levels, no conversion starts, and the bench stops with "EOC did not rise for conversion
1", so the run fails. The same warnings appear when one ngspice session runs a second analysis on the same
instance ("This VVP simulation has already run and can not be reused"), which is why no deck runs an
operating point before its transient.

Step control of the co-simulated benches
----------------------------------------

``make steps`` ran the conversion bench's four parts at tt, ss_cold and ff_hot with lux_sar co-simulated,
once at the bench's setting (gear, the default tolerances, breakpoints ahead of each clock edge) and once with
trtol=0.5 and a charge tolerance of 1e-16 C added, eight runs at a time on the 8 cores (runs build/steps,
schematic blocks with the extracted core). The 24 codes agree exactly, every EOC comes at 1150.01 and
2150.01 us in both, and no run reversed time or warned of an output delay. The reset spread differs by under
1e-5 LSB and the VDD current less the logic's by under 0.8 %.

.. list-table::
   :header-rows: 1

   * - Setting
     - Codes (parts 1 to 4)
     - Run time, tt
     - Run time, ss_cold
     - Run time, ff_hot
   * - the bench's
     - 11 245, 215 45, 79 181, 147 113
     - 45 to 53 s
     - 44 to 51 s
     - 38 to 49 s
   * - tight
     - the same
     - 123 to 133 s
     - 121 to 137 s
     - 102 to 114 s

EN's synchronizer with its first D on VDD
-----------------------------------------

To clear EN's synchronizer with no clock, its two flip-flops took EN low on their reset pins, and the first
stage was first written to load a constant 1, which Yosys tied to VDD. On transistors the powerdown run at tt
then did not finish within its 20 minutes, and the single bench read 23.3 nW of idle power at tt against 9.2
nW before (``signoff sim signoff/lux_adc.toml single --corner tt``, a run not kept). Probe decks of
the single bench's stimulus with the logic's supply apart (ngspice on copies of that run's deck, outside the
project) showed the logic drawing 8.9 nA in reset with EN low, against 1.5 nA at the operating point, from the
first 0.1 us on, and each time point needing about 30 Newton iterations. The same deck with only that
flip-flop's D moved from VDD to EN drew 1.5 nA: a dfrtp_1 with D high and its reset held, with CLK low, leaks
through its master latch. The first stage now samples EN itself, as the reset synchronizer samples RST_N,
which is the same function, since EN is high whenever the reset pin is released. The single bench then read
9.3 nW at tt (run build/runs/i17_single).

The transistor runs and KLU
---------------------------

The powerdown run at tt still did not finish in 20 minutes with this logic. Copies of its deck run by ngspice
alone (outside the project) slowed to steps of a few nanoseconds after a clock edge of the search, with about
28 Newton iterations a time point (ngspice's rusage up to 202.3 us: 77,561 iterations for 2,772 accepted and
956 rejected points), whether the search began at the first edge after the reset or after a wake. A run that
stopped CLK before any search finished, but read 8.9 nA from the logic's supply with CLK stopped and EN low,
while an operating point of the same deck from the same node voltages, and a transient from that point, read
1.57 nA. The logic's drain currents at that time point summed to far less than 8.9 nA. The difference lay in
the KLU solver that the logic's step control chose. A copy of the deck with the default sparse solver found
its operating point with no gmin or source stepping and reached 402.6 us in 253 s at about 3 iterations a
point, where the KLU copy was still at 341 us. We take the cause to be the matrix's conditioning, with the
kit cells' floating inner nodes, which have no junction areas; that was not shown. The step control of the
logic on transistors (benches/logic_cells.inc) now uses the default solver. The powerdown run at tt then took
about 8 minutes and read 1.61 nA from the logic with CLK stopped (run build/runs/i17s_powerdown).

The same run read 6.35 nA with CLK running again. Its window took in the first edge after the restart, where
the sequencer drops the interrupted search and its flip-flops and the plates' drivers switch once, so the
second state is now read from the period after that edge.

The latch clocked in reset
--------------------------

The same runs showed the operating point of the transistor benches failing its gmin stepping and falling to
source stepping, or once to ngspice's transient operating point, which did not finish. With RST_N low and EN
high, LATCH_CLK followed CLK, so at the operating point the StrongARM stage stood open with equal inputs while
the bench's initial condition forced the SR stage behind it. The sequencer ignores the latch in reset, so
LATCH_CLK is now held high through the whole reset as well as in power-down, and every run starts with the
latch in its reset. With the default solver (see the note on KLU above) the operating point of the powerdown bench
converges without gmin or source stepping.

Trim run read past its end
--------------------------

The first run of the trim bench stopped with a failed measure. Its deck ran 1.2 ms, and the code is read 50 us
after EOC, which rose at 1.15001 ms. The deck now runs 1.25 ms, which stays under the 1.5 ms that a transistor
run of the trim may take.

Gain trim at a low reference tilted the zero across the span
-------------------------------------------------------------

With the reference at the stack's 1 uA (0.226 V, code 48 at tt) the procedure found a gain code of -2 on the
model. The internal zero reads between 0 and 0.5 LSB after its trim, 0.47 LSB at tt, and a gain trim that puts
the reference on its ideal reading turns that residual into a slope, which grows by 255/48 at full scale. The
reference is now the stack at 10 uA (0.401 V, code 86 at tt), where the same residual grows only by 255/86 and
one gain step is worth 0.34 LSB at the reference rather than 0.19. The trim bench found a gain code of -1 there
(trim bench at tt, run build/runs/i12_trim5). The model still reads -0.67 LSB near full scale after the trim,
against -0.13 LSB before it, since one gain step is worth about 1 LSB at full scale whatever the reference.

Power runs stopped at their time-out
------------------------------------

With the trim's cells in the logic and its drivers in lux_plate, the power bench's runs with the logic on
transistors took 1135 to 1186 s in a fresh-clone CI run, and in the next such run all four passed the bench's
time-out of 20 minutes and were stopped as hung, which failed the power row. The planted bias fault's
powerdown run at ss_cold had taken 1014 s as well. Both benches now stop a run as hung only after 30 minutes.
The run time itself stays in the pending list (conversion_run_time).

Sign-off too long for two cores
-------------------------------

A fresh-clone CI run on d081449 took 2441 s on 8 cores, and its 308 runs summed to 12,722 s, which
scripts/run_times.py puts at 7,212 s on 2 cores, past CI's two hours. The runs with the logic on the kit's
transistors made 68 % of that sum: the power bench's four parts, the powerdown and single benches at three
corners, and the planted bias fault's powerdown runs. Most of what those runs read, codes, times and the
analog blocks' current, the co-simulated view gives at under a tenth of the cost (doc/cosim_check.txt). We now
run the logic on transistors only where its own current is the figure:

- the power bench at tt on part 3, whose total holds the logic's current,
- the powerdown bench at the three corners, whose three states are mostly the logic's leakage,
- the single bench at tt, for the energy and the idle power.

The single bench's sequence runs co-simulated at every corner as single_cosim, which gives the code, and
the conversion bench prints the converter's power less the logic's core at every part and corner
(power_less_logic). The planted bias fault now fails a row of bias_off, lux_bias with the preamplifier, the
pair and the latch on it, powered down by EN, which runs in a few seconds.

The powerdown bench reads each state over one clock period in place of two, and its run ends after the third
state, so it takes 25 clock edges in place of 29. The state with CLK stopped costs almost nothing, since a
run's time points gather at the clock edges. EN still falls in period 4, so that the search register holds
the same bits as before while CLK is stopped. A first cut that dropped EN in period 3 moved the logic's
leakage at ff_hot by 0.11 nA with CLK stopped, since the register then held one bit fewer. With the step
control below, the bench at the three corners (runs build/exp/pd_final, not kept) read every state's total
within 0.070 nA of the bench before the change at 1e-16 C (d081449), the logic's share within 0.025 nA and
the analog blocks' within 0.047 nA. The analog blocks read more, since their current still settles from the
search and the windows now end earlier. The runs took 284 to 301 s with five runs on the 8 cores, against
about 410 s.
The single bench at tt gave 1.52597 nJ and 9.996 nW of idle power in 347 s, against 1.52612 nJ, 9.995 nW
and 470 s.

The fresh-clone CI run on the change took 1239 s on 8 cores, and its 310 runs summed to 7091 s, about
3898 s on 2 cores. Its longest run was the power bench's, 586 s.

With the bias fault's patch applied to a copy of the project, the powerdown bench at tt read 878.7 nA in
its highest state (``signoff sim signoff/lux_adc.toml powerdown --corner tt`` on the copy, 269 s), so it still
fails there, and bias_off reads 877 nA against 1.01 nA without the patch.

Charge tolerance of the transistor runs
---------------------------------------

Copies of the power bench's deck at tt, part 3, each with its step control changed and nothing else, were run
by ngspice in a scratch folder outside the project (not kept), while five to nine runs shared the 8 cores:

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - Run time
     - Power (uW)
   * - 1e-16 C, as signed off before
     - 24,462
     - 703 s
     - 1.64591
   * - 1e-16 C, device bypass
     - 24,848
     - 547 s
     - 1.64592
   * - 1e-15 C
     - 14,285
     - 474 s
     - 1.64574
   * - 1e-15 C, device bypass
     - 14,463
     - 372 s
     - 1.64583
   * - 1e-14 C, the default
     - 7,305
     - 277 s
     - 1.67031

Each gave codes 79 and 181 with EOC at 1150 and 2150 us. At the default the front end's current read 1.5 %
high, so it is too loose for a power figure. The transistor benches (benches/logic_cells.inc) now run at
1e-15 C. ``make cosim_check`` then gave the same 24 codes and EOC times as the co-simulated view at the three
corners (doc/cosim_check.txt).

Device bypass lost a bit at ss_cold
-----------------------------------

Bypass skips a transistor's evaluation while its terminals move less than the tolerances. In the copies above
it moved the power by under 0.01 % at either tolerance and saved about a fifth of the run time, so we tried it
on the transistor benches. ``make cosim_check`` with bypass then read code 3 for 0.050 V at ss_cold, part 1,
where the co-simulated view and the run without bypass read 11: bit 3 was lost in the first conversion after
the reset, with EOC on time (a run of make cosim_check, not kept). The other 23 codes agreed. Bypass holds a
device's last currents while its voltages stay within the tolerance, which a flip-flop's inner latch near its
switching point may not survive. That was not shown. The transistor benches run without bypass, and the
record in doc/cosim_check.txt is the run without it.
