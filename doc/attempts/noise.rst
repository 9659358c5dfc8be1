Noise candidates
================

The folded stage of commit 7ccc828 meets every locked row with margin, and gives 69.8 nV/rtHz at
100 kHz against the specification's stretch limit of 40 nV/rtHz. Every source is referred to the
input through gmb of a pair device, about a fifth of its gm, so the pair, the mirror and the
sinks all count about five times. This note keeps the current budget of two candidate plans, their
predictions, the choice and the records of what was built.

The landed circuit
------------------

The split below is the noise bench at tt_1p20V_27C and 0.6 V on the schematic, read per device
from the noise run's own vectors (channel thermal noise as white, the flicker terms as flicker),
each referred to the input.

========== ============ ============ ======================================
Device     White (nV)   Flicker (nV) Note
========== ============ ============ ======================================
M1, M2     23.5 each    20.8 each    250/1 um at 25 uA, gm/ID 23, gmb/gm 0.22
MP3, MP4   10.4 each    27.5 each    8/0.5 um at 5 uA, 4 um2 of gate
MN1, MN2   15.1 each    8.3 each     57.6/6 um at 30 uA
total      69.8 nV/rtHz
========== ============ ============ ======================================

The pair's white noise falls as its gmb per ampere rises and its flicker noise as the square root
of its area, the mirror's flicker noise with its gate area, and every other source shrinks as gmb1
grows. The sinks' white noise rises with their gm, which grows with their current, so they are
run at about 3 uA a square in strong inversion.

Current budget
--------------

Branch currents at tt_1p20V_27C, in uA. The reference's branches are whole units of 5 uA.

=============================== ======= ====== ======
Branch                          Landed  Plan 1 Plan 2
=============================== ======= ====== ======
tail into the pair              50      100    100
mirror and cascodes             10      10     10
output stage (M7)               90      60     60
reference core (MPA, MPB)       20      20     20
``vg`` replica (MPR)            15      15     15
``vc`` stack (MPC)              10      5      5
``vbn`` diode (MPN)             15      15     15
``vbo`` diode (MPO)             10      5      5
start-up, leakage, holds        9       9      9
supply, measured                229     239    239
=============================== ======= ====== ======

Both plans double the tail and the sinks (55 uA each, eleven 6.4/4 um fingers at the sinks'
density), lengthen the mirror to 8/1 um, and pay for the tail with a third of the output stage
and one unit each from the ``vc`` and ``vbo`` branches. CC grows to 50 x 50 um (about 3.7 pF) and
RZ falls to 16 squares, since gmb1 more than doubles. The plans differ only in the pair:

- Plan 1: M1 and M2 at 750/1 um in 24 fingers (W/L 750, 0.067 uA a square), deep in weak
  inversion, so that gmb per ampere rises as well as the current.
- Plan 2: M1 and M2 at 500/1 um in 16 fingers, the fourth review's estimate (pair at 50 uA a side
  and 500 um2 a device).

Neither plan closes at 230 uA with the noise at 36 nV or less (U3). The output stage cannot give
more than a third of its current, since its second pole sets the phase margin at
ff_1p32V_85C, and the reference's ``vg`` replica and ``vbn`` branch set the wake.

Predictions
-----------

The noise split is scaled from the landed split: the pair's white noise as the inverse of gmb per
ampere (weak inversion, gm/ID from 23 to 27 for Plan 1 and 25 for Plan 2), its flicker noise as the
inverse square root of the area, the mirror's flicker noise with its area and the current noise of
every other device over the new gmb1 (twice the current times the ratio of gm/ID, 2.35 for Plan 1
and 2.17 for Plan 2), with the 4.1 nV of the bench's 1 kohm source added. The paper figures are
about 5 nV under the trial runs, mostly because the pair's white noise per ampere falls less than
its gm/ID rises. The split of the trial runs was first read with the channel's thermal and
flicker terms alone, which left a fifth of the power out (X6 of the design review). The table gives
Plan 1's split as the noise bench now prints it, every part of every device counted. The loop, range, wake, frame, input current, budget and
model figures are trial runs of each plan's netlists on the schematic with `signoff sim` at the
five corners (not kept, not recorded), since the bulk-driven pair's gmb/gm, the replica's level
and the fold node's capacitance do not scale by a rule we trust. The records below are the runs
that count.

======================================================== ================ ================
Figure                                                   Plan 1           Plan 2
======================================================== ================ ================
noise at 100 kHz, tt, paper (white, flicker of a pair    33.7 (14.2,      37.7 (15.3,
device, nV)                                              12.0)            14.7)
paper, white and flicker of a sink and a mirror device   8.7, 7.2 and     9.4, 7.8 and
(nV)                                                     4.4, 8.3         4.8, 8.9
noise at 100 kHz, tt, trial run                          38.7             42.5
split in the trial run: pair, sinks, mirror, each (nV)   21.9, 13.0, 9.3  see its record
supply at tt, trial run                                  239 uA           239 uA
UGB at ss_1p08V_m20C and ff_1p32V_85C, 0.6 V             5.7, 18.2 MHz    5.4, 17.3 MHz
least phase margin over the range, same corners          71.4, 62.1 deg   79.6, 72.3 deg
sinks' and cascodes' margin past VDS,sat, ss_1p08V_m20C  58 and 335 mV    58 and 335 mV
least distance of a fold node from ``s`` on a step       0 (collapses)    0 (collapses)
supply rejection at 100 kHz and 1 MHz, tt, paper         -40 and -20 dB   -40 and -19 dB
wake, worst corner (ss_1p08V_m20C, top of the range)     1.60 us          1.57 us
overshoot, wake and steps, worst                         7.1 mV           5.6 mV
offset sigma at tt (model)                               1.02 mV          1.15 mV
input current at 85 C, worst (ff_1p32V_85C)              0.80 uA          0.75 uA
======================================================== ================ ================

The supply rejection is predicted as 1/|T| with CC on ``o1``, the loop gain at 1 MHz being the
unity-gain bandwidth over 1 MHz. Taking CC off ``o1`` needs a compensating cascode at 1.5 to 2
times gmb1 at every corner (V1). With gmb1 at 260 to 500 uS that is at least 20 uA a side at
ff_1p32V_85C even in weak inversion, about 40 uA more at tt with the mirror raised to match, and
the mirror's noise current grows with it (V2). Neither plan has that current under 250 uA, so CC
stays on ``o1`` in both and the rejection targets of -40 dB at 100 kHz and -30 dB at 1 MHz stand
as listed misses.

The wake is slower than the landed 0.96 us in both plans because ``vbn`` now charges eleven-finger
sinks from the same 15 uA and CC is 2.5 times larger. Neither plan cures the fold's collapse by
itself. The cure is planned beside them and must cost no more than a few microamperes (U1, U2).

Choice
------

Plan 1 is chosen. It is the only one of the two under the specification's stretch limit on noise,
with 1.3 nV of room in the trial run, and it meets every locked row in the trial runs: the least
unity-gain bandwidth at 0.6 V input is 5.7 MHz against 5 MHz and the least phase margin over the
range 62.1 deg against 55 deg. Plan 2 settles cleanly (no fall, 5.6 mV of overshoot at worst) with ten more
degrees of phase margin at the fast hot corner, but gives 42.5 nV. The noise row is the
specification's, so it comes first, and the targets of our own that Plan 1 misses (the bandwidth
target of 8 MHz, the supply target of 230 uA, the noise target of 36 nV, the wake target of 1.0
us, the overshoot and fall targets) stand in ``signoff/pending`` with the records that tried
them.

Review and build
----------------

Plan 1 was given to a reviewer who had no part in it, with the specification, the plan and the
netlists only, and asked to break it at the worst corner. Its findings X1 to X6 are in the design
review with the runs that cover them. Before the build the replica MRP was made 93.75/1 um (X4) and
CG grew to 80 um square against the wider gates' kick on ``vg`` (X1). The redrawn core put 196 fF
on each input well (X5). After the first sign-off RX grew from 176 to 186 squares, so that the
sinks keep 55 mV past VDS,sat at every corner and input.

Records
-------

Each attempt below was recorded by ``record.sh`` from commit c8bbcd5 with its patch, at the five
corners on the schematic, with 100 offset samples at the typical corner. Each record exits 1, since
``signoff sim`` judges the supply row at every corner that it is given, and the specification sets
it at the typical corner only, where each record gives 239 to 240 uA. Figures are the worst over
the corners and inputs, and the noise and supply are at tt_1p20V_27C.

=========================== =========== ======= ========== ========= ========= ========= =========
Record                      Noise       Supply  Least UGB  Least PM  Wake      Wake fall Step
                            (nV/rtHz)   (uA)    (MHz)      (deg)     (us)      (mV)      (mV)
=========================== =========== ======= ========== ========= ========= ========= =========
``noise_adopted.txt``       38.7        239.3   5.87       62.0      1.50      5.57      8.45
``noise_pair500.txt``       42.5        239.2   5.54       71.9      1.46      0         0.39
``noise_clamps.txt``        39.0        239.7   5.86       70.2      1.03      0         26.7
``noise_vbn_kick.txt``      38.7        239.3   5.87       62.0      1.48      5.63      8.06
=========================== =========== ======= ========== ========= ========= ========= =========

The narrower pair of Plan 2 settles cleanly and keeps ten more degrees at the fast hot corner, but
misses the specification's stretch limit on noise. The diode clamps remove the wake's fall and take
half a microsecond off the wake, but they conduct at the hot corners, cost 3.2 dB of gain at 0.6 V
and overshoot the falling step by 26.7 mV. The capacitor from en lifts ``vbn`` early and leaves
``vbn`` settling 74 to 102 ns after ``vbp``, later than without it. In every record the fold
nodes come within 0.8 to 8 mV of ``s`` at the wake, against our target of 0.1 V. The adopted circuit
is the only one under the stretch limit on noise with every locked row met, so it stays, and the
targets it misses stand in ``signoff/pending`` with these records.
