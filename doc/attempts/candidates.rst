Gain candidates
===============

Three structures for the gain rows, each within the specification's topology (bulk-driven pair,
mirror-loaded first stage, Miller common-source output stage) and each adding a structure of its
own. They are designs on paper for review before anything is built. No candidate circuit has
been simulated. The predictions come from ``make predict``, which reads the first circuit's
operating points from the ``gain_budget`` bench (schematic netlists, four corners) and the device
table of ``make characterise``, and writes them to ``predictions.txt`` beside this file. The
changed leaf cells, with the reason for every size, are in ``candidate_1.spice``,
``candidate_2.spice`` and ``candidate_3.spice``.

The prediction replaces the mirror's output conductance and the driver's gm and gds with those of
the new structure, taken from the device table at the new operating point, and keeps every other
conductance of the budget. We expect it to hold to about 3 dB. It does not predict the phase
margin, so for that we give the poles that move.

========================== ========== ========== ========== ==============
Figure                     First      Cand. 1    Cand. 2    Cand. 3
                           circuit
========================== ========== ========== ========== ==============
Gain at 0.1 V, worst       32.5       40.4       51.2       52.0
Gain at 0.6 V, worst       53.1       61.7       60.6       60.5
Gain at the top, worst     39.7       52.3       52.9       51.0
Mirror pole (MHz)          15.5-18.1  30.9-36.2  30.9-36.2  45.8-56.6
Offset sigma (mV)          1.13       1.42       1.31       1.88
Supply current (uA)        204        204        204        209
Power-down current (nA)    118        118        118        about 121
========================== ========== ========== ========== ==============

Gains in dB at the worst corner for each input. The first circuit's column is the budget's own
figure. The offset, supply and power-down figures of the first circuit come from ``signoff run``
on the schematic, and the candidates' are estimates worked out below.

Candidate 1: self-cascode mirror
--------------------------------

Each mirror device becomes a composite: an upper 40/1 um device over a lower 20/4 um device on
the shared gate ``m``. The lower device has one eighth of the upper's W/L, so it runs in triode
and the inner node sits UT ln 9 above its source, 48 mV at -20 C and 68 mV at 85 C. The upper
device shields the lower one from ``o1``, which divides the lower device's conductance by the
upper one's gm/gds. The degeneration is halved to 0.05 V (rppd 1/9.5 um, 2.5 kohm) to pay for the
inner node. Only ``input_core`` changes, and ``vg`` and every bias stay as they are.

The composite's output conductance is G gds / (G + gds + n gm) for the upper device, where G is
the lower device's drain conductance I / (8 UT) divided by 1 + I (9 / 8 UT) R. This gives 0.55 to
1.5 uS against 3.2 to 11.6 uS today, so the first stage rises to 32 to 38 dB and M1 now sets half to
four fifths of the conductance on ``o1``.

============= =============== ============ ============= ======
Input         Worst corner    First stage  Second stage  Sum
============= =============== ============ ============= ======
0.1 V         ff_1p32V_85C    37.8         2.6           40.4
0.6 V         ss_1p08V_m20C   32.4         29.3          61.7
VDD - 0.15 V  ff_1p32V_85C    31.9         20.4          52.3
============= =============== ============ ============= ======

At 1.08 V, ``m`` rises by 25 to 40 mV because the composite's VGS is that of a device of 4.4
squares, and ``o1`` does not move. ``s - m`` is 0.224 V and ``s - o1`` 0.201 V at the bottom at
ss_1p08V_m20C, and ``vdd - s`` is 0.236 V at the top at ss_1p08V_85C. The upper device keeps 0.13
V of VDS at the top at ff_1p32V_85C, against a VDS,sat of 0.15 V, which is the weakest point of
the mirror.

The mirror's gate area falls from 160 to 120 um2 a side and its degeneration halves, so the
mirror pole rises to 31 to 36 MHz. That is 4 times the unity-gain frequency only at
ss_1p08V_m20C (7.7 to 9 MHz), and 2.1 times at ff_1p32V_85C (15.8 MHz). The output stage is
unchanged, so the second pole is too, and the margin should not fall below today's.

The composite carries its VT mismatch 8/9 in the lower device (80 um2) and 1/9 in the upper one.
That gives 0.56 mV between the two composites, or 1.0 mV at the well after the halved
degeneration, against 0.52 mV today. With the pair's 0.80 mV and 0.61 mV for the rest (the
measured 1.13 mV less the two computed shares), the offset comes to about 1.4 mV. Supply current,
power-down current and wake are unchanged: no current is added, the new nodes are internal to the
mirror, and ``m`` carries less gate than before.

Rows it may miss. open_loop_gain is predicted 1.7 dB above its limit, so it may be missed if the
composite is weaker than the table promises. gain_over_range is missed at every corner but the
slow cold one, by 5 to 10 dB at 0.1 V. The bound there is the second stage at VDS = 0.1 V: the
driver at 2 to 3 uA per square is in triode (gm6 / gds6 of 1.5 at ff_1p32V_85C), and no first
stage with this pair can make up the rest, since the pair alone stops at 37 to 41 dB there.

Candidate 2: candidate 1 with the output stage in weak inversion and o1 re-centred
-------------------------------------------------------------------------------------

The driver becomes 120/0.2 um, 600 squares at 120 uA or 0.2 uA per square, so it runs in weak
inversion (gm/ID 19 to 24). At L = 0.2 um the halo raises its VGS to 0.28 V at ff_1p32V_85C and
0.47 V at ss_1p08V_m20C, close to what the 60/1 um driver needs at 2 uA per square, so ``o1``
stays where the composite mirror has room. Its gm/gds at VDS = 0.1 V is 5.2 at ff_1p32V_85C and
8.9 at ss_1p08V_m20C, against 1.5 and 8.7 today, which lifts the second stage at the bottom from
2.6 to 13.5 dB at the fast hot corner. In the middle of the range it gives up 2 to 3.3 dB, because the
short channel has gm/gds of only 19 to 23 at 0.6 V.

Because ``o1`` is the driver's VGS, the replica that makes ``vg`` now copies the driver instead of
the mirror diode: MRN (40/2 um) becomes MRD, a 10/0.2 um copy of the driver at its density, on
``rr``. The level shift RS becomes 17 kohm (rppd 1/66 um), so ``s`` sits 0.28 V above ``o1`` at the
bottom at every corner, which raises ``vg`` by 0.15 V at ss_1p08V_m20C and lowers it by 0.06 V at
ff_1p32V_85C. The pair becomes 250/2 um, and its quarter copy MRP 62.5/2 um. This lowers gds1 to
0.5 to 0.8 times, and hardly at all at 0.1 V at the fast hot corner, where ``s - o1`` falls from
0.34 to 0.28 V. The replica
keeps the first circuit's currents (15 uA from three units of the reference), so every current is
still a copy of the reference's.

============= =============== ============ ============= ======
Input         Worst corner    First stage  Second stage  Sum
============= =============== ============ ============= ======
0.1 V         ss_1p08V_85C    36.5         14.7          51.2
0.6 V         ff_1p32V_85C    35.4         25.2          60.6
VDD - 0.15 V  ff_1p32V_85C    32.5         20.5          52.9
============= =============== ============ ============= ======

At 1.08 V, ``s - o1`` is 0.28 V at the bottom at every corner, ``s - m`` is 0.376 V at
ss_1p08V_m20C and 0.339 V at ss_1p08V_85C, and ``vdd - s`` at the top is 0.177 V at ss_1p08V_m20C
and 0.198 V at ss_1p08V_85C. The top margin is what limits a larger ``s - o1``.

The mirror pole is that of candidate 1, 31 to 36 MHz, short of 4 times the unity-gain frequency
except at ss_1p08V_m20C. The unity-gain frequency at 0.1 V input rises at the fast hot corner,
from 10.7 MHz to about 15 MHz, because the second stage now has gain there. The second pole
rises more: the driver's gm at 0.1 V output goes from 1.5 to 3.3 mS and its gate capacitance
(0.42 pF today) about halves, so gm6 / (CL + C1 + C1 CL / Cc) goes from about 34 to 82 MHz. We
therefore expect the least margin over the range to stay above today's 63 degrees, but the range
bench must show it at all four corners.

Offset is about 1.3 mV: the pair's share falls to 0.56 mV with twice the area, and the driver's
mismatch is divided by the first stage's gain. The supply current stays at 204 uA, since no
branch is added. In power-down ``o1`` and ``out`` are both held at vss, so the short driver has no
VDS and adds no leakage. The pair's gates carry twice the area on ``vg``, so the wake may take
0.1 to 0.3 us longer at ss_1p08V_m20C than today's 0.74 us, which still leaves room under 2 us.
The wells also double in area, so their estimated wire loads grow from 0.22 to about 0.35 pF each.

Rows it may miss. Both gain rows are predicted to pass, open_loop_gain by 0.6 dB at
ff_1p32V_85C and gain_over_range by 1.2 dB at ss_1p08V_85C, both inside the prediction's
uncertainty. The bounds that would then limit it are the pair's gmb2 / gds1 (39 to 41 dB at the
hot corners with the longer pair) and the driver's gm/gds at VDS = 0.1 V and 85 C (5 against a
weak-inversion ceiling of 18). At the top at ff_1p32V_85C the composite's upper device has 0.126
V against a VDS,sat of 0.150 V, so that point rests on ``o1`` being no lower than predicted.

Candidate 3: low-voltage cascode on the mirror output
-----------------------------------------------------

The mirror goes back to two plain 80/2 um devices with no degeneration, and an 80/2 um lv NMOS
cascode MC4 goes between M4 and ``o1``. Its gate ``vc`` is made so that M4's drain sits at the
diode's own VGS, so M3 and M4 work at the same VDS at every corner and gds4 is divided by the
cascode's gm/gds of 20 to 30. The output stage, the replica (``vg`` raised by 0.15 V at
ss_1p08V_m20C) and the 250/2 um pair are those of candidate 2.

``vc`` comes from a new branch in ``bias_reference``: one more 16/1 um unit of the reference
(MPC, 5 uA on ``vbp``) feeds a diode-connected 20/2 um copy of the cascode (MCR) stacked on a
diode-connected 20/2 um copy of M3 (MRB) on ``vsr``. Both copies run at the density of the devices
they copy, and MCR's bulk is on vss like the cascode's, so the cascode's source lands on the
diode's VGS. ``vc`` is about 0.6 V at ss_1p08V_m20C, which leaves about 0.5 V across MPC. In power-down
``vbp`` goes to vdd, which turns MPC off, and a new switch MPV holds ``vc`` at vss as MPG holds
``vg``. ``vc`` becomes a port of ``bias_reference`` and ``input_core``, with a 30 fF wire load at
the amplifier level.

We did not use the hv NMOS as the cascode, although the device table gives it 1 to 4 times the
lv device's gm/gds at 0.15 to 0.2 V. Its VGS of about 0.7 V at ss_1p08V_m20C, with the body effect
of a source at ``m``, would put ``vc`` near 1.0 V and leave its PMOS unit no headroom at 1.08 V.
We did not cascode the diode side either. That cascode would need VGS3 above VDS3 plus its own
VDS,sat, about 0.23 V, and the mirror device has only 0.14 V of VGS at ff_1p32V_85C.

============= =============== ============ ============= ======
Input         Worst corner    First stage  Second stage  Sum
============= =============== ============ ============= ======
0.1 V         ff_1p32V_85C    38.5         13.5          52.0
0.6 V         ff_1p32V_85C    35.3         25.2          60.5
VDD - 0.15 V  ff_1p32V_85C    30.6         20.5          51.0
============= =============== ============ ============= ======

At 1.08 V, ``m`` falls to the undegenerated VGS of M3, so ``s - m`` is 0.47 V at the bottom at
both slow corners. ``s - o1`` and ``vdd - s`` are those of candidate 2. The cascode's VDS is ``o1 -
m``, 0.16 to 0.19 V at ss_1p08V_m20C and 0.14 to 0.20 V at ss_1p08V_85C, but only 0.10 V at the top
at ff_1p32V_85C, where ``o1`` is lowest and its VDS,sat is 0.15 V.

Without degeneration the mirror pole rises to 46 to 57 MHz. That meets 4 times the unity-gain
frequency at ss_1p08V_m20C, ss_1p08V_85C and tt_1p20V_27C, and gives 3.4 times at
ff_1p32V_85C. The second pole is that of candidate 2, and the cascode adds a node at M4's drain
with about 0.8 mS over 0.25 pF, near 500 MHz.

Without degeneration the mirror's VT mismatch reaches the well multiplied by gm3 / gmb2, about
3.9 at the typical corner, which gives 1.7 mV from the mirror and about 1.9 mV in all with the
longer pair. That is within the specification's 3 mV and above the 1.3 to 1.4 mV of the other
two. The cascode's own mismatch is divided by its gain. The mismatch of the two copies moves M4's
drain by about 0.9 mV, which is 0.2 mV at the well. The supply current grows by MPC's 5 uA to about 209 uA. The power-down
current grows by one off unit and one off switch, a few nA. ``vc`` starts from vss at wake and is
charged by 5 uA into about 0.5 pF of gate, roughly 60 ns, during which MC4 is off and ``o1`` rises,
which turns the driver on and holds ``out`` low as in power-down. We expect the wake to grow by
about 0.1 us beyond candidate 2's.

Rows it may miss. gain_over_range is predicted 1.0 dB above its limit at the top at
ff_1p32V_85C, and open_loop_gain 0.5 dB above it at ff_1p32V_85C. The bound is the stack under
``o1`` at the fast hot corner: ``o1`` is the driver's VGS there (0.26 V at the top), M4's drain
must sit at ``m`` (0.16 V), and the cascode then has less than its VDS,sat. A driver with more VGS
at ff_1p32V_85C costs gain at 0.1 V, and a lower ``m`` needs a denser mirror and more offset.

Choice for the build
--------------------

Candidate 1 alone cannot meet gain_over_range, since the output stage limits the bottom of the
range. Candidates 2 and 3 predict nearly the same worst gains, 51 dB over the range and 60.5 dB
at 0.6 V, both within the prediction's uncertainty of the limits. Candidate 2 needs no new bias
and keeps the offset at 1.3 mV, and candidate 3 has the better mirror pole at the cost of
offset and a cascode bias. We propose candidate 2 for the build, with candidate 3 as the
fallback if the review holds the mirror pole at 4 times the unity-gain frequency at every corner.
Neither reaches 4 times at ff_1p32V_85C, and neither did the first circuit.
