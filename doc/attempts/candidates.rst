Gain candidates
===============

Three structures for the gain rows, each within the specification's topology (bulk-driven pair,
mirror-loaded first stage, Miller common-source output stage) and each adding a structure of its
own. They are designs on paper for review before anything is built. No candidate circuit has
been simulated. The changed leaf cells, with the reason for every size, are in
``candidate_1.spice``, ``candidate_2.spice`` and ``candidate_3.spice``.

The predictions came from ``make predict`` at commit f0c0253 and were written to ``predictions.txt`` beside this
file. They start from the first circuit's operating points (``gain_budget`` bench, schematic
netlists, four corners) and replace what each candidate changes with figures from ``make
characterise``. The mirror's conductance on ``o1`` is read from the table's mirror output
structures, which simulate the first circuit's mirror, the self-cascode mirror and the low-voltage cascode
alone, with an ideal bench source on the diode side, at 20 and 30 uA and at ``o1`` from 0.15 to
0.4 V. The plain mirror in that table gives the same conductance as the first circuit's operating
points (7.8 against 7.8 uS, and 11.5 against 11.6 uS, at ff_1p32V_85C), so we trust it. The
driver's gm and gds come from the single-device table. We expect the predictions to hold to about
3 dB, and they do not give the phase margin, for which we name the poles that move.

========================== ========== ========== ========== ==========
Figure                     First      Cand. 1    Cand. 2    Cand. 3
                           circuit
========================== ========== ========== ========== ==========
Gain at 0.1 V, worst       32.5       33.6       40.1       51.0
Gain at 0.6 V, worst       53.1       50.1       62.2       59.5
Gain at the top, worst     39.7       36.1       50.3       50.5
Least s - m at 1.08 V      0.252      0.172      0.334      0.486
Mirror pole (MHz)          15.5-18.1  30.9-36.2  45.8-56.6  45.8-56.6
Offset sigma (mV)          1.13       about 1.4  about 2.0  about 1.9
Supply current (uA)        204        204        209        209
Power-down current (nA)    118        118        about 121  about 121
========================== ========== ========== ========== ==========

Gains in dB at the worst corner for each input, which is ff_1p32V_85C in every column but one.
The first circuit's column is the budget's own figure. Its offset, supply and power-down figures
come from ``signoff run`` on the schematic, and the candidates' are estimates worked out below.

Candidate 1: self-cascode mirror
--------------------------------

Each mirror device becomes a composite: an upper 40/1 um device over a lower 20/4 um device on
the shared gate ``m``, with the degeneration halved to 0.05 V (rppd 1/9.5 um). The lower device has
one eighth of the upper's W/L, so that it runs below saturation and the upper device shields it
from ``o1``. Only ``input_core`` changes.

The structure table shows that this lead does not pay in this kit. The long lower device has a
lower VT than the short upper one, so the inner node sits 75 to 123 mV above the degeneration
instead of UT ln 9 (57 mV at 27 C), and the composite's VGS puts ``m`` at 0.41 to 0.44 V. The
composite needs ``o1`` above about 0.3 V before it beats the plain mirror. At the typical and slow
corners it halves the mirror's conductance (1.8 to 2.7 uS against 3.2 to 4.4 uS), and at
ff_1p32V_85C, where ``o1`` is 0.27 to 0.34 V, it raises it to 11.7 and 18.4 uS in the middle and
at the top of the range.

============= =============== ============ ============= ======
Input         Worst corner    First stage  Second stage  Sum
============= =============== ============ ============= ======
0.1 V         ff_1p32V_85C    31.1         2.6           33.6
0.6 V         ff_1p32V_85C    21.5         28.5          50.1
VDD - 0.15 V  ff_1p32V_85C    15.7         20.4          36.1
============= =============== ============ ============= ======

At 1.08 V ``s - m`` falls to 0.172 V at the bottom at ss_1p08V_m20C, below the 0.2 V that M2
needs, so ``vg`` would have to rise by 0.03 V there, which the top margin at ss_1p08V_85C (0.236 V)
can give. ``s - o1`` and ``vdd - s`` are unchanged. The mirror pole rises to 31 to 36 MHz
with the smaller gate area (120 against 160 um2 a side) and the halved degeneration. The offset
comes to about 1.4 mV: the composite carries 8/9 of its VT mismatch in the 80 um2 lower device,
0.56 mV between the two composites and 1.0 mV at the well. Supply, power-down and wake do not
change, since no current or switched node is added.

Rows it would miss. Both gain rows, at ff_1p32V_85C, by 10 dB at 0.6 V and 14 to 17 dB over the
range. The bound is the stack under ``o1`` at the fast hot corner, where the driver's VGS leaves
less than the composite needs. We keep it as the record of the plan's first lead and do not
propose it for the build.

Candidate 2: low-voltage cascode on the mirror output
-----------------------------------------------------

The mirror goes back to two plain 80/2 um devices with no degeneration, and an 80/2 um lv NMOS
cascode MC4 goes between M4 and ``o1``. Its gate ``vc`` is made so that M4's drain sits at the
diode's own VGS, so M3 and M4 work at the same VDS at every corner and gds4 is divided by the
cascode's gm/gds (22 to 31 at 0.15 to 0.2 V). The output stage, the pair and the replica are
those of the first circuit.

``vc`` comes from a new branch in ``bias_reference``: one more 16/1 um unit of the reference
(MPC, 5 uA on ``vbp``) feeds a diode-connected 20/2 um copy of the cascode (MCR) stacked on a
diode-connected 20/2 um copy of M3 (MRB) on ``vsr``. Both copies run at the density of the devices
that they copy, and MCR's bulk is on vss like the cascode's, so the cascode's source lands on the
diode's VGS. ``vc`` is about 0.6 V at ss_1p08V_m20C, which leaves about 0.5 V across MPC. In
power-down ``vbp`` goes to vdd, which turns MPC off, and a new switch MPV holds ``vc`` at vss as
MPG holds ``vg``. ``vc`` becomes a port of ``bias_reference`` and ``input_core``, with a 30 fF wire
load at the amplifier level.

``vg`` need not be raised. With the degeneration gone ``m`` falls by about 0.1 V, to 0.15 to 0.26
V, and ``o1`` stays the driver's VGS, so the replica of the first circuit keeps ``s - o1`` as it
was and gives ``s - m`` more room. We did not use the hv NMOS as the cascode, although the table
gives it up to 4 times the lv device's gm/gds at 0.15 to 0.2 V. Its VGS of about 0.7 V at
ss_1p08V_m20C, with the body effect of a source at ``m``, would put ``vc`` near 1.0 V and leave
its unit no headroom at 1.08 V. We did not cascode the diode side either: that cascode would need
VGS3 above VDS3 plus its own VDS,sat, about 0.23 V, and M3 has only 0.14 V of VGS at
ff_1p32V_85C.

============= =============== ============ ============= ======
Input         Worst corner    First stage  Second stage  Sum
============= =============== ============ ============= ======
0.1 V         ff_1p32V_85C    37.5         2.6           40.1
0.6 V         ss_1p08V_m20C   32.9         29.3          62.2
VDD - 0.15 V  ff_1p32V_85C    29.9         20.4          50.3
============= =============== ============ ============= ======

The mirror's conductance on ``o1`` falls to 0.4 to 0.95 uS at the typical and slow corners and to
0.9 to 2.3 uS at ff_1p32V_85C, so M1's gds1 now sets most of the first stage's output
conductance. At 1.08 V ``s - m`` is 0.334 V at ss_1p08V_m20C and 0.452 V at ss_1p08V_85C at the
bottom, and ``s - o1`` (0.201 and 0.272 V) and ``vdd - s`` (0.329 and 0.236 V) are unchanged. The
cascode has 0.10 to 0.13 V at ss_1p08V_m20C, where ``m`` is highest, and the structure table
includes that.

Without degeneration the mirror pole rises to 46 to 57 MHz. The unity-gain frequency is that of
the first circuit, so this is 4 times it or more at ss_1p08V_m20C, ss_1p08V_85C and tt_1p20V_27C,
and 3.4 times at ff_1p32V_85C (15.8 MHz). The cascode adds a node at M4's drain with about 0.8 mS
over 0.25 pF, near 500 MHz.

Without degeneration the mirror's VT mismatch reaches the well multiplied by gm3 / gmb2, about
3.9 at the typical corner, which gives 1.7 mV from the mirror and about 2.0 mV in all with the
pair's 0.80 mV and 0.61 mV for the rest (the measured 1.13 mV less the two computed shares).
That is inside the specification's 3 mV and the budget's 2.2 mV target, with less margin than
the first circuit had. The cascode's own mismatch is divided by its gain, and the mismatch of the two copies
moves M4's drain by about 0.9 mV, which is 0.2 mV at the well. The supply current grows by MPC's
5 uA to about 209 uA, and the power-down current by one off unit and one off switch, a few nA.
At wake ``vc`` starts from vss and is charged by 5 uA into about 0.5 pF of gate, roughly 60 ns.
Until then MC4 is off and ``o1`` rises, which turns the driver on and holds ``out`` low as in
power-down, so we expect the wake to grow by about 0.1 us.

Rows it may miss. open_loop_gain is predicted 2.2 dB above its limit at ss_1p08V_m20C and 2.5 dB
above it elsewhere, which is about the prediction's uncertainty. gain_over_range is missed at 0.1 V at every corner but
ss_1p08V_m20C (40.1 dB at ff_1p32V_85C, 41.1 at ss_1p08V_85C, 45.7 at tt_1p20V_27C). The bound there
is the second stage at VDS = 0.1 V: the driver at 2 to 3 uA per square is in triode, and the
pair alone stops the first stage at 37 to 41 dB.

Candidate 3: candidate 2 with the output stage in weak inversion and o1 re-centred
-------------------------------------------------------------------------------------

The driver becomes 120/0.2 um, 600 squares at 120 uA or 0.2 uA per square, so it runs in weak
inversion (gm/ID 19 to 24). At L = 0.2 um the halo raises its VGS to 0.28 V at ff_1p32V_85C and
0.47 V at ss_1p08V_m20C, close to what the 60/1 um driver needs at 2 uA per square, so ``o1``
stays where the cascode has room. Its gm/gds at VDS = 0.1 V is 5.2 at ff_1p32V_85C and 8.9 at
ss_1p08V_m20C, against 1.5 and 8.7 today, which lifts the second stage at the bottom from 2.6 to
13.5 dB at the fast hot corner. In the middle of the range it gives up 2 to 3.3 dB, because the
short channel has gm/gds of only 19 to 23 at 0.6 V.

Because ``o1`` is the driver's VGS, the replica that makes ``vg`` now copies the driver instead of
the mirror diode: MRN (40/2 um) becomes MRD, a 10/0.2 um copy of the driver at its density, on
``rr``. The level shift RS becomes 17 kohm (rppd 1/66 um), so ``s`` sits 0.28 V above ``o1`` at the
bottom at every corner. This raises ``vg`` by 0.15 V at ss_1p08V_m20C and lowers it by 0.06 V at
ff_1p32V_85C. The pair becomes 250/2 um and its quarter copy MRP 62.5/2 um, which lowers gds1 to
0.5 to 0.8 times, and hardly at all at 0.1 V at the fast hot corner, where ``s - o1`` falls from
0.34 to 0.28 V. The replica keeps the first circuit's currents (15 uA from three units of the
reference), and ``vc`` is made as in candidate 2, so every current is still a copy of the
reference's.

============= =============== ============ ============= ======
Input         Worst corner    First stage  Second stage  Sum
============= =============== ============ ============= ======
0.1 V         ff_1p32V_85C    37.5         13.5          51.0
0.6 V         ff_1p32V_85C    34.3         25.2          59.5
VDD - 0.15 V  ff_1p32V_85C    30.0         20.5          50.5
============= =============== ============ ============= ======

At 1.08 V ``s - o1`` is 0.28 V at the bottom at every corner, ``s - m`` is 0.486 V at
ss_1p08V_m20C and 0.493 V at ss_1p08V_85C, and ``vdd - s`` at the top is 0.177 V at
ss_1p08V_m20C and 0.198 V at ss_1p08V_85C. The top margin is what limits a larger ``s - o1``. The
cascode has 0.18 to 0.21 V at ss_1p08V_m20C and 0.11 to 0.19 V at ff_1p32V_85C.

The mirror pole is that of candidate 2, 46 to 57 MHz. The unity-gain frequency at 0.1 V input
rises at the fast hot corner, from 10.7 MHz to about 15 MHz, because the second stage now has
gain there, so the pole is 3.5 times it there. The second pole rises more: the driver's gm at
0.1 V output goes from 1.5 to 3.3 mS and its gate capacitance (0.42 pF today) about halves, so
gm6 / (CL + C1 + C1 CL / Cc) goes from about 34 to 82 MHz. We therefore expect the least phase
margin over the range to stay above today's 63 degrees, but the range bench must show it at all
four corners.

The offset is about 1.9 mV: the pair's share falls to 0.56 mV with twice the area, the mirror's
is that of candidate 2, and the driver's mismatch is divided by the first stage's gain. The
supply current is that of candidate 2, 209 uA, and in power-down ``o1`` and ``out`` are both held
at vss, so the short driver has no VDS and adds no leakage. The pair's gates put twice the area
on ``vg``, so the wake may take 0.1 to 0.3 us longer at ss_1p08V_m20C than today's 0.74 us, on top
of candidate 2's 0.1 us, which still leaves room under 2 us. The wells double in area, so their
estimated wire loads grow from 0.22 to about 0.35 pF each.

Rows it may miss. open_loop_gain is predicted 0.5 dB short at ff_1p32V_85C (59.5 dB) and 2 to 4
dB above the limit elsewhere. gain_over_range is predicted 0.5 to 1.0 dB above its limit at
ff_1p32V_85C. Both are inside the prediction's uncertainty. The bounds that would then limit it
are at the fast hot corner: the stack under ``o1`` (the driver's VGS of 0.26 to 0.34 V over ``m``
at 0.15 V leaves the cascode near its VDS,sat), the short driver's gm/gds of 19 at 0.6 V in the
middle of the range, and the driver's gm/gds at VDS = 0.1 V (5 against a weak-inversion ceiling
of 18) at the bottom.

Choice for the build
--------------------

Candidate 1 is refuted by the structure table and is not proposed. Candidate 2 meets the gain at
0.6 V on paper by 2 dB and leaves the bottom of the range to the output stage. Candidate 3 is the only
one predicted near both rows at every corner, and it is the one we propose to build, with
candidate 2 as the step that isolates the cascode. Its weak points are both at ff_1p32V_85C, and
the first runs of the build should be the range and loop benches there. The mirror pole reaches
4 times the unity-gain frequency at three corners and 3.4 to 3.5 times at ff_1p32V_85C, which the
review must accept or reject; the first circuit has 1.0 times there.
