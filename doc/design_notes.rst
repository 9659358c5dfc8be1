Design notes
============

The follower is a two-stage amplifier in unity gain. A bulk-driven pair of sg13_lv_pmos devices
(M1, M2) takes the input on its n-wells, with the gates held at ``vg``, and a PMOS tail (MT) feeds
it. The pair's drains fold into two NMOS sinks (MN1, MN2) through hv NMOS cascodes (MC1, MC2), and a
PMOS mirror (MP3, MP4) on top turns the two branches into one output on ``o1``. The second stage is
a PMOS driver (M6) in weak inversion with an hv NMOS load (M7), compensated by a MIM capacitor (CC)
with an rppd nulling resistor (RZ). A constant-gm reference sets every current and makes ``vg`` from
a replica of the pair, the cascode bias ``vc``, the sink bias ``vbn`` and the load bias ``vbo``.

The folded stage replaced a mirror-loaded first stage whose gain was bounded by M1's own output
conductance, which met both gain rows by less than 0.25 dB and gave 59.7 dB at ff_1p08V_85C. The
candidates, their predictions and the records of what was built are in the note Margin candidates
beside the records in ``doc/attempts``. The folded stage then gave 69.8 nV/rtHz at 100 kHz, and the
noise plan doubled the tail and made the pair three times wider, which brought the noise under the
specification's stretch limit of 40 nV/rtHz. Its two plans, their predictions and the records are
in the note Noise candidates. The input core (tail, pair, sinks, cascodes, mirror and the
power-down holds) is drawn in Magic, and every follower bench simulates its extracted netlist.
Figures below name the run that made them. The datasheet gives the user's view.

Sizing
------

Input core
~~~~~~~~~~

============= ======================== =================================================================
Device        Size                     Reason
============= ======================== =================================================================
MT            320/1 um, 20 fingers     twenty reference units of 16/1 um, 100 uA, which halves the
                                       pair's white noise power against 50 uA
M1, M2        750/1 um, 24 fingers     W/L of 750 at 50 uA puts them deep in weak inversion, so that
                                       gmb per ampere rises with the width, and 750 um2 holds their
                                       flicker noise to 12 nV a device at 100 kHz
MN1, MN2      70.4/4 um, 11 fingers    55 uA at 3 uA a square, in strong inversion for little gm per
                                       ampere, and 282 um2, whose offset share the larger gmb1 divides
MC1, MC2      hv 25/1 um, 4 fingers    hv, so that they leak nothing at VGS = 0 in power-down, with
                                       gm/gds near 100. 1 um keeps their gate off the fold nodes
MP3, MP4      8/1 um, 4 fingers        5 uA, 1 um for half the flicker noise of 0.5 um, with the
                                       mirror pole near 54 MHz at the slow cold corner
MSD           1/0.13 um                holds ``s`` at vss in power-down
MF1, MF2      1/0.13 um                hold the fold nodes at vss in power-down, so that no p+ node of
                                       the pair sits above its well
============= ======================== =================================================================

The sinks carry 55 uA and the pair 50 uA a side, so 5 uA flows through each cascode into the mirror.
The fold nodes sit at the level ``x`` of the cascode bias, 0.19 to 0.32 V over the corners, which
leaves the sinks 56 to 108 mV past their VDS,sat (``make budget`` on the schematic of commit
c8bbcd5). The pair's drains are the fold
nodes, so ``s`` sits 0.245 V or more above them at the bottom of the range, and its well junctions
are forward biased less than in the first circuit, where ``s`` had to clear a driver's VGS.

Output stage
~~~~~~~~~~~~

============= ======================== =================================================================
Device        Size                     Reason
============= ======================== =================================================================
M6            100/0.3 um, 10 fingers   60 uA at 0.18 uA a square, in weak inversion, for gm and gm/gds
                                       with 0.15 V across it at the top of the range
M7            hv 192/1 um, 12 fingers  twelve copies of MOB, 60 uA, hv for gm/gds above 100. A third
                                       of the landed current went to the tail
CC            MIM 50 x 50 um           about 3.7 pF against the doubled gmb1, 5.6 MHz or more at every
                                       corner at 0.6 V input
RZ            rppd 1/16 um             about 4.2 kohm, its zero in the left half plane near the
                                       unity-gain frequency. 20.5 um gave 51.4 degrees at the bottom of
                                       the range at ff_1p32V_85C, 16 um gives 60
MH            2/0.13 um                holds ``out`` at vss in power-down
MO            1/0.13 um                holds ``o1`` at vdd, driver off, while en = 0
MOA           1/0.13 um                holds ``o1`` at vdd while pd = 1, when the head switch leaves
                                       ``va`` low
============= ======================== =================================================================

``o1`` sits at vdd less the driver's VSG, 0.59 to 0.96 V, so the mirror output MP4 keeps 0.35 V or
more across it.

Reference
~~~~~~~~~

The constant-gm core is unchanged: MPA and MPB (two 16/1 um units each, 10 uA), MN1 and MN2 (8 to
1), R1 (rppd 1/40 um, 10.4 kohm), the start-up branch (MS1 to MS3) and the switches on en and pd.
Each bias below is a branch of whole reference units into a copy of the devices that it biases.

============= ======================== =================================================================
Device        Size                     Reason
============= ======================== =================================================================
MPR           48/1 um, 3 fingers       15 uA into the replica of ``vg``, of which 5 uA pass MRP
MRP           93.75/1 um, 3 fingers    0.8 of a pair device's density at 5 uA (X4), with its well on
                                       ``rc``, the pair's well at the lowest input
RS, RR        rppd 1/110, 1/38 um      put the replica's source, and so ``s``, a fixed step above
                                       ``vsr`` at the lowest input
MNS           2/1 um                   the replica's 5 uA sink
CG            MIM 80 x 80 um           about 9.6 pF on ``vg`` against the wide pair's gate, which holds
                                       the tail saturated through a full-range step (X1)
MPC           16/1 um                  5 uA into the ``vc`` stack
MCB           hv 25/1 um               a cascode at the density of MC1 and MC2, so the fold nodes sit
                                       at ``x``
RX            rppd 1/176 um to vss     ``x`` near 0.23 V at the typical corner, the sinks' VDS
MPN           48/1 um, 3 fingers       15 uA, which charge the sinks' gates at wake
MNB           19.2/4 um, 3 fingers     three fingers of the sinks' 6.4/4 um at their density
MPO, MOB      16/1 um, hv 16/1 um      5 uA into one finger of the load's kind, ``vbo``
MPV, MPW, MPX 1/0.13 um                hold ``vc``, ``vbn`` and ``vbo`` low on pd
============= ======================== =================================================================

Results
-------

The sign-off of commit c8bbcd5 (``make datasheet``, which runs ``signoff run`` on both
configurations) gives the figures below at the five corners, with the redrawn input core extracted
and the reference and output stage on their schematics. Both configurations end SIGNOFF PASS, the
three planted faults of the follower are caught and so is the layout fault of the core.

======================= ============ ========================== ====================
Row                     Limit        Worst                      Corner
======================= ============ ========================== ====================
open_loop_gain          60 dB        79.76 dB                   ff_1p08V_85C
gain_over_range         50 dB        62.88 dB                   ff_1p32V_85C
unity_gain_bandwidth    5 MHz        5.80 MHz                   ss_1p08V_m20C
phase_margin            55 deg       72.3 deg                   ff_1p32V_85C
stability               55 deg       60.2 deg                   ff_1p32V_85C
offset_sigma            3 mV         1.11 mV (100 samples)      tt_1p20V_27C
core_offset_sigma       3 mV         1.05 mV (core alone)       tt_1p20V_27C
supply_current          250 uA       239.3 uA                   tt_1p20V_27C
powerdown_current       300 nA       141.5 nA                   ff_1p32V_85C
wake_settling           2 us         1.540 us                   ss_1p08V_m20C
startup                 2 us         0.427 us                   ss_1p08V_m20C
function                2 us         1.540 us                   ss_1p08V_m20C
model_ugb               15 %         2.41 %                     ff_1p32V_85C
input_noise (stretch)   40 nV/rtHz   38.7 nV/rtHz               tt_1p20V_27C
======================= ============ ========================== ====================

The same run prints the targets of the margin and noise plans and the other rows of our own:

======================= ===================== =============================== ========
Row                     Target                Worst                           Status
======================= ===================== =============================== ========
gain_target             63 dB                 79.76 dB, ff_1p08V_85C          met
range_target            53 dB                 62.88 dB, ff_1p32V_85C          met
bandwidth_target        8 MHz                 5.80 MHz, ss_1p08V_m20C         missed
stability_band          60 deg, least         60.2 deg, ff_1p32V_85C          met
stability_band_top      80 deg, largest       84.5 deg, ss_1p08V_85C          missed
offset_target           2 mV                  1.11 mV                         met
core_offset_target      2 mV, core alone      1.05 mV                         met
noise_target            36 nV/rtHz            38.7 nV/rtHz                    missed
supply_target           230 uA                239.3 uA                        missed
powerdown_target        150 nA                141.5 nA                        met
input_current_target    1 uA at 85 C          1.04 uA, ff_1p32V_85C           missed
gain_mismatch           60 dB, 20 samples     79.01 dB, ff_1p08V_85C          met
tail_headroom           0 V                   0.035 V, ff_1p08V_85C           met
wake_target             1 us                  1.632 us, ss_1p08V_m20C         missed
wake_overshoot          5 mV                  6.74 mV, tt_1p20V_27C           missed
step_overshoot          5 mV                  11.81 mV, ff_1p08V_85C          missed
wake_fall               0 mV                  4.27 mV, ff_1p32V_85C           missed
fold_margin_wake        0.1 V                 1.0 mV, ss_1p08V_m20C           missed
fold_margin_frame       0.1 V                 1.0 mV, ss_1p08V_m20C           missed
bias_order              0 ns                  95.1 ns, ff_1p32V_85C           missed
supply_rejection_100k   -40 dB                -35.6 dB, ss_1p08V_m20C         missed
supply_rejection_1meg   -30 dB                -15.8 dB, ss_1p08V_m20C         missed
model_noise             within 10 %           -0.78 %, ff_1p32V_85C           met
output_noise            beside kT/C           174 uV against 28.8 uV          printed
======================= ===================== =============================== ========

The misses stand in ``signoff/pending`` with the records that tried them. The rows above the
noise plan's were met by the folded stage of commit 7ccc828. The wider pair cost the bandwidth
target and the top of the phase band, since its bulk transconductance spreads 3.2 times over the
corners and the wide pair's drains lower the fold pole. The wake is slower because CC is 2.5 times
larger and the wake step lifts ``vg`` through the wider gates (X3 of the design review). The
overshoots and the wake's fall come from the fold's collapse, which no cure has yet prevented
(see Wake and large steps and the failures below).

The rows of our own that the measurement work added were first run on the folded stage of commit
7ccc828, with the core extracted and the transients at their new steps (``signoff sim
signoff/follower.toml wake frame startup range supply_rejection noise --corner
tt_1p20V_27C,ss_1p08V_m20C -j 2``). The wake's figures are given at 0.1 V, 0.6 V and VDD - 0.15 V.

===================== ============== ============================= =============================
Row                   Target         tt_1p20V_27C                  ss_1p08V_m20C
===================== ============== ============================= =============================
wake_overshoot        5 mV           0.08, 8.06, 3.37 mV           10.18, 10.68, 8.46 mV
wake_fall             0 mV           0, 2.02, 3.30 mV              0, 0, 0 mV
step_overshoot        5 mV           0.0017 mV                     0.31 mV
fold_margin_wake      0.1 V          2.5, 1.8, 1.3 mV              1.6, 0.9, 0.7 mV
fold_margin_frame     0.1 V          1.8 mV                        0.9 mV
bias_order            0 ns           87.5, 87.9, 95.7 ns           85.8, 85.2, 85.5 ns
stability_band        60 deg         77.7 deg                      78.3 deg
stability_band_top    80 deg         84.6 deg                      83.5 deg
supply_rejection_1k   none           -75.5 dB                      -76.7 dB
supply_rejection_100k -40 dB         -41.2 dB                      -38.7 dB
supply_rejection_1meg -30 dB         -21.3 dB                      -18.8 dB
output_noise          none           272.1 uV                      231.0 uV
sample_ktc            none           28.8 uV                       26.4 uV
===================== ============== ============================= =============================

Gain
----

The first circuit, a mirror-loaded first stage with a low-voltage cascode and a driver in weak
inversion, was reached in six recorded attempts (``gain_attempt_*.txt``, ``adopted.txt``). Its
first stage stopped at gmb2 over M1's own gds, 33.6 to 40.6 dB, and the cascode under the NMOS
driver's VGS had 11 mV past VDS,sat at the fast hot corners, so no sizing could give margin. The
folded stage takes M1's drain onto a fold node, where the cascode divides its conductance by about
100, and puts the PMOS driver's input near vdd, where the mirror has room.

``make budget`` runs the ``gain_budget`` bench at the five corners on the schematic and prints each
stage's gain, every conductance on ``o1`` and ``out``, every device's VDS against its VDS,sat and
each reference device's margin. The figures below are from the circuit of commit c8bbcd5, the wide
pair, run on the schematic. The budget takes the first stage's transconductance as the mean gmb of
the two pair devices, which is more than the gmb1 that the model fits to the whole first stage, so
its sums run a few dB above the loop bench's gain.

=============== ======= ============ ============= ====== ====== ====== ==============
Corner          Input   First stage  Second stage  s      f      o1     MP4 on ``o1``
=============== ======= ============ ============= ====== ====== ====== ==============
tt_1p20V_27C    0.10    54.9         19.7          0.472  0.250  0.801  74 %
tt_1p20V_27C    0.60    52.5         34.6          0.573  0.247  0.789  76 %
tt_1p20V_27C    1.05    51.0         25.0          0.649  0.245  0.777  76 %
ss_1p08V_m20C   0.10    62.0         24.6          0.446  0.198  0.624  56 %
ss_1p08V_m20C   0.60    59.0         34.4          0.541  0.193  0.614  59 %
ss_1p08V_m20C   0.93    57.5         27.4          0.596  0.190  0.606  60 %
ss_1p08V_85C    0.10    55.1         16.5          0.505  0.255  0.674  73 %
ss_1p08V_85C    0.60    52.8         33.9          0.615  0.254  0.659  73 %
ss_1p08V_85C    0.93    51.4         23.6          0.676  0.251  0.649  74 %
ff_1p32V_85C    0.10    50.2         14.2          0.573  0.322  0.991  87 %
ff_1p32V_85C    0.60    48.1         34.6          0.691  0.324  0.974  87 %
ff_1p32V_85C    1.17    46.2         21.3          0.795  0.321  0.958  86 %
ff_1p08V_85C    0.10    50.7         14.9          0.536  0.283  0.754  84 %
ff_1p08V_85C    0.60    48.2         33.2          0.650  0.282  0.737  83 %
ff_1p08V_85C    0.93    46.8         21.9          0.711  0.280  0.726  83 %
=============== ======= ============ ============= ====== ====== ====== ==============

Gains in dB and voltages in V. The last column is MP4's share of the conductance on ``o1``, which
sets the first stage: 46.2 to 62.0 dB, about 8 to 14 dB more than the folded stage with the narrow
pair gave, since gmb1 more than doubled while the mirror's current stayed at 5 uA. The cascoded
fold node gives the rest of the conductance, 13 to 44 %, most at the slow cold corner. The second
stage is highest in the middle of the range (33.2 to 34.6 dB). At the bottom the load M7 has 0.1 V
across it, under its VDS,sat, and the second stage gives 14.2 to 24.6 dB. At the top the driver M6
has 0.15 V, near its VDS,sat, and gives 21.3 to 27.4 dB. The least gain over the range is therefore
at the ends, 62.9 dB at ff_1p32V_85C with the core extracted (sign-off of commit c8bbcd5), and the
gain at 0.6 V is 79.8 dB or more.

Twenty mismatch samples of the loop at ff_1p08V_85C give 79.01 to 80.81 dB (row gain_mismatch, same
sign-off), so the margin is not spent by mismatch.

Bulk transconductance
---------------------

The plan assumed gmb/gm of 0.13. The project's bench ``bulk_factor`` reads gm and gmb of M1 at its
operating point in the closed-loop follower. In the first circuit the ratio was 0.20 to 0.49 over
the range and the corners, highest at 0.1 V, because ``s`` sat 0.2 to 0.6 V above the wells and
forward biased them. In the folded stage ``s`` sits lower, and the least ratio over the range is
0.190 to 0.214 at the five corners (sign-off of commit d4482a8, and the same in the sign-off of
commit c8bbcd5 with the wide pair). The gmb of a pair device at 0.6 V is 217 to 384 uS for 50 uA
with the wide pair (sign-off of commit c8bbcd5), against 101 to 175 uS for 25 uA before.

Offset
------

The model's offset at the typical corner, 1.03 mV against 1.11 mV from the 100 samples of row
offset_sigma (sign-off of commit c8bbcd5), splits into the sinks MN1 and MN2 (0.59 mV each), the
pair (0.36 mV each) and the mirror MP3 and MP4 (0.22 mV each). The wide pair's larger gmb1 divides
every other device's share. Before the noise plan the model gave 1.71 mV against 1.73 mV, with the
mirror MP3 and MP4 (0.82 mV each), the sinks MN1 and MN2 (0.64 mV each) and the pair (0.62 mV
each), when the mirror was 0.5 um long. The core alone gives 1.05 mV (core_offset_sigma, against
1.65 mV before).

The folded stage has almost no systematic offset. Both fold nodes sit at ``x``, and the mirror's
drains ``m`` and ``o1`` differ by at most 23 mV, which MP4's conductance of under 2 uS turns into
less than 0.15 mV at the input (the offset bench without mismatch gave -0.14 to 0.01 mV on the
folded stage). The settled output lies within 0.37 mV of the input at every corner and level with
the wide pair (row output_error, sign-off of commit c8bbcd5), and the first circuit's small current
into ``o1`` is gone.

Wake and large steps
--------------------

At wake the reference starts by itself, each bias branch charges its own node from whole reference
units in proportion to its load (15 uA into the sinks' gates, 5 uA into ``vc`` and ``vbo``), and
the output slews from vss to the input. With the wide pair the wake takes 0.56 to 1.63 us over the
five corners and three inputs, longest at ss_1p08V_m20C and the top of the range, and the startup
bench gives 0.43 us at worst on its 1 us supply ramp (sign-off of commit c8bbcd5). The folded stage
with the narrow pair woke within 0.999 us. The wide pair's CC is 2.5 times larger, and the wake
step lifts ``vg`` through the wider gates, which the replica's 5 uA then brings back (X3 of the
design review).

While the output slews up, the pair steers the whole tail into f2, whose sink takes only 55 of its
100 uA, so f2 rises towards ``s``, MC2 turns off and the mirror loses its current. When the output
reaches the input, f2 must fall back before the mirror and then ``o1`` recover, and the output
passes its final value meanwhile. A falling step turns the same over onto f1. With 55 uA sinks
against 50 uA halves the collapse starts from about 25 mV of error at the wells (X2), so every step
of the frame collapses the fold. With the core extracted the wake overshoots by up to 6.74 mV at the
typical corner and 0.6 V, the falling steps by up to 11.8 mV at ff_1p08V_85C, and at the fast hot
corners the output falls back by up to 4.27 mV after first entering its band (rows wake_overshoot,
step_overshoot and wake_fall, sign-off of commit c8bbcd5).

The wake and frame benches measure the collapse itself. They save ``s``, ``f1`` and ``f2`` and
print the least of s - f1 and s - f2, the pair's own VDS, from the time at which the tail has
started to the end of the run (rows fold_margin_wake and fold_margin_frame, against 0.1 V). We
take the tail as started once ``s`` has risen to half its settled level, 170 to 300 ns after
enable. Before that every node of the core sits within 35 mV of vss and ``s`` lies up to 26 mV
under the fold nodes with no current flowing, which is no collapse. From the tail's start the
margin falls to 1.0 to 4.6 mV at every corner and input, so the fold node that takes the tail's
current reaches ``s`` at every wake. The frame's least margin is its wake's.

The wake bench also saves ``vbn`` and ``vbp`` and prints the time in which each settles to 1 % of
its level at the enabled operating point (row bias_order, vbn less vbp). ``vbn`` settles 63 to 95 ns
after ``vbp`` at every corner and input, which confirms W1 of the design review, and both fold
nodes sit at ``s`` until it does.

``vg`` carries CG, about 9.6 pF with the wide pair. A full-range step couples the pair's gate to its
wells, and the tail keeps at least 35 mV past its VDS,sat through every step of the frame at every
corner (row tail_headroom), with the least at ff_1p08V_85C (X1 of the design review).

We recorded three variants against these rows on the wide pair (note Noise candidates): the narrower
pair of Plan 2, diode clamps from the fold nodes to vss, and a capacitor from en that lifts ``vbn``
at wake. The adaptive sink and the push-pull driver of ``vg`` in the failures below were tried in
runs that were not kept. None met the targets, and the misses stand in ``signoff/pending``.

Supply rejection
----------------

The bench ``supply_rejection`` drives the closed follower at 0.6 V input through the same 1 kohm
source into the same load as the other benches, puts a small signal on vdd alone and prints the
output over vdd at 1 kHz, 100 kHz and 1 MHz. In the sign-off of commit c8bbcd5 the loop holds the
output to -75.9 dB at 1 kHz at the typical corner, and the rejection falls with the loop gain to
-39.4 dB at 100 kHz and -19.6 dB at 1 MHz. At ss_1p08V_m20C it gives -71.6, -35.6 and -15.8 dB.
``o1`` must follow vdd for the PMOS driver, and it can do so only by charging CC, whose other plate
sits on the quiet output. Taking CC off ``o1`` (indirect compensation) needs a compensating cascode
at 1.5 to 2 times gmb1 (V1), 20 uA or more a side at ff_1p32V_85C with the wide pair, which the
supply limit cannot carry beside the noise plan (V2). CC therefore stays on ``o1``, and our targets
of -40 dB at 100 kHz and -30 dB at 1 MHz are missed at 1 MHz at every corner and at 100 kHz at three
of the five.

Power-down and pin states
-------------------------

In power-down the head switch opens on pd and the foot switch on en, so the reference and every
branch that copies it carry leakage only. MPV, MPW and MPX pull ``vc``, ``vbn`` and ``vbo`` low, MPG
pulls ``vg`` low, MSD, MF1 and MF2 hold ``s`` and both fold nodes at vss, MO and MOA hold ``o1`` at
vdd with the driver off, and MH holds ``out`` at vss. The power-down current is 124.1 nA at
ff_1p32V_85C, and no p+ node of the pair sits more than 0.0031 mV above its well at any corner and
input (row powerdown_forward_bias). The hv cascodes were chosen for this state (see Failures met on
the way).

With en = pd = 1 the follower draws 185 nA at worst (ff_1p32V_85C), and the pair is not forward
biased (0.034 mV at most). With en = pd = 0 it draws 104 nA at worst, but nothing holds ``vg`` and
the pair's sources sit up to 409 mV above their wells (ss_1p08V_m20C), and up to 508 mV at the
crossings. The datasheet's pin rule keeps the pins out of that state. The illegal bench's deck holds
a 1 Tohm shunt on every node, which gives the undriven nodes of en = pd = 0 a defined level, so that
the operating point converges at the slow cold corner.

Layout of the input core
------------------------

The input core is drawn by ``layout/input_core.tcl``, which Magic runs in batch mode from ``make
layout``. Every device comes from the kit's own generators. The script places them in rows inside
a substrate guard ring, 102.52 x 97.36 um in all, joins them with Metal3 buses along each row and
Metal4 straps between the rows, and writes ``build/input_core.gds``. ``make picture`` draws
``doc/input_core.png`` from it.

============ ==================================================================================
Row          Contents
============ ==================================================================================
Mirror       MP3 and MP4, two units each of two 2/1 um fingers in one diffusion, ABBA, with a
             vdd dummy finger at each end
Tail         MT, twenty 16/1 um fingers in one diffusion, with a vdd dummy finger at each end
Pair         M1 and M2, two units each of twelve 31.25/1 um fingers, ABBA, each unit in its own
             n-well island tied by its ring to inp or inn, with a vdd dummy at each end. MSD, MF1
             and MF2 stand in a column beside the row, where the ``s`` and fold buses end
Cascode      MC1 and MC2, two units each of two 6.25/1 um hv fingers, ABBA, each unit in its own
             substrate ring, with an hv dummy at each end
Sinks        MN1 and MN2, eleven 6.4/4 um fingers each in two rows of eleven. The upper row's left
             six fingers and the lower row's right five are MN1, the rest MN2, and a vss dummy in
             a ring of its own closes each end of each row
============ ==================================================================================

Every drain but the last of each sink row is an inner strip shared by two fingers, so the junctions
on the fold nodes, ``o1`` and ``m`` are as small as in one diffusion. The extracted pair devices
carry their drawn areas. Metal2 over each strip covers only the part where its bus crosses, since
Metal2 beside Metal2 down the whole finger put 10 fF more between each fold node and ``s``. Every
port is labelled on Metal3 in the top cell, and so are ``s``, ``f1``, ``f2`` and ``m``, which the
benches probe.

The pair's units have twelve fingers so that the input wells keep little edge. With four-finger
units, as in the previous drawing, six islands a device would give each input 369 fF by the figures
of the section below, against 196 fF. The sinks have eleven fingers a device, an odd number, so a
row of eleven can't end on a vss source at both sides, and the last drain of each row serves one
finger. The end dummies therefore stand in rings of their own, which share a side with the row's
ring. Each device has one finger in every column of the two rows, so both have the same centre along
the rows, and MN1's centre sits 1/11 of the 9 um row pitch (0.82 um) above MN2's. The fold nodes
reach the rows by one Metal4 strap each, 9 um apart and symmetric about the core's axis, and each
sink row's bus runs only from its own drains to its strap.

Our own script ``layout/rules.py`` measures two of the kit's rules on the drawn core. The farthest
N+ point lies 3.64 um from a substrate tie, against 20 um for LU.b. The least space beside a wide
line is 0.60 um on Metal1 and Metal3, against 0.22 and 0.24 um, and no other layer has a wide line
with a neighbour within the rule's reach. The run of ``signoff run signoff/input_core.toml -j 2`` on
commit d966357 finds no DRC error and an LVS match of 24 devices and 10 ports, catches the
merged-wells fault, and gives a core_offset_sigma of 1.05 mV against 1.14 mV on the schematic.

The extracted core holds 726 fF of wiring and gate-edge capacitance. The nodes that set the loop's
poles carry little of it:

======= ============ ===========================================================
Net     In all       Largest parts
======= ============ ===========================================================
f1      85.6 fF      vg 28.5 fF, s 25.2 fF, vss 10.8 fF, vbn 6.3 fF
f2      84.1 fF      vg 28.2 fF, s 25.2 fF, vss 9.6 fF, vbn 6.6 fF
o1      6.0 fF       m 1.9 fF, vc 1.1 fF, f1 1.0 fF
m       15.7 fF      vdd 10.6 fF, o1 1.9 fF
s       202 fF       vg 56.4 fF, vdd 27.5 fF, inn 25.4 fF, inp 25.2 fF
vg      283 fF       inp 81.3 fF, inn 80.8 fF, s 56.4 fF
vbn     137 fF       vss 121 fF
======= ============ ===========================================================

The pair's coupling from each fold node to vg and s along its strips grew with its fingers, at about
1.2 and 1.05 fF a finger as in the previous drawing. The two fold nodes differ by 1.5 fF. With the
previous drawing, the extracted core cost 1.6 to 1.8 degrees of the least phase margin over the
range against the schematic, and added 3.0 mV to the wake overshoot and 5.4 mV to the step overshoot
(``folded.txt`` against the sign-off of commit d4482a8). The follower has not been signed off with
this drawing.

Capacitance of the input wells
------------------------------

Magic extracts no n-well to substrate capacitance on this kit, so each input well keeps an
estimated load in ``spice/amplifier.spice``. The redrawn core keeps the pair's islands: each pair
device is two islands of 18.5 x 33.35 um, 1234 um2 with 207.4 um of edge in all, read from its GDS.
The kit models no plain n-well junction, so we take its isolation box's n-well to substrate junction
at zero bias (0.07013 fF/um2, 0.4713 fF/um of edge and 0.3898 fF/um for the 14.4 um of corners of
each island). That gives 86.54 + 97.75 + 11.23 = 195.5 fF a device, 196 fF in the netlist, the
largest value over the input range.

The extraction holds the core's own wiring. The runs of ``vg``, ``o1``, ``vc`` and ``vbn`` from the
core's edge to the reference and the output stage keep their estimates of about 150 um each (30 fF),
since no top level is drawn. The estimates cover the whole run, so the part inside the core counts
twice.

Corners and crossings
---------------------

Every locked row runs at the five corners, and the offset at 100 samples at the typical corner,
at 0.1 V and VDD - 0.15 V input as well (stretch rows of our own). ``make crossings`` runs the loop,
range, wake, sleep, illegal and 1 us start-up benches at the crossings that the specification's
ranges allow beyond the five corners, with the core extracted, and writes ``crossings/record.txt``
(generated, commit f44a003, whose circuit is that of commit c8bbcd5).

=================== ============ ============ ========== ========== ===========
Crossing            Gain 0.6 V   Gain range   Stability  Wake       Overshoot
=================== ============ ============ ========== ========== ===========
ss_1p32V_m20C       90.4 dB      79.8 dB      73.2 deg   1.39 us    6.1 mV
ff_1p08V_m20C       83.6 dB      74.8 dB      67.0 deg   0.91 us    8.6 mV
sf_1p08V_85C        82.4 dB      66.8 dB      67.2 deg   0.83 us    4.9 mV
fs_1p08V_85C        82.4 dB      67.0 dB      69.2 deg   0.81 us    5.8 mV
ss_1p08V_m20C_bcs   89.9 dB      81.3 dB      58.8 deg   1.35 us    9.0 mV
ff_1p32V_85C_wcs    81.6 dB      64.2 dB      70.8 deg   0.80 us    0.2 mV
=================== ============ ============ ========== ========== ===========

The wake and its overshoot are the worst over the three inputs. Every crossing meets the
specification's 60 dB at 0.6 V and 50 dB over the range with 21 and 14 dB to spare, and the unity-gain
bandwidth at 0.6 V input is 7.46 MHz or more. The least phase margin over the range is 58.8 degrees at
ss_1p08V_m20C_bcs, whose best-case capacitors put a smaller CC against the slow devices' poles,
which meets the specification's 55 degrees and misses our band's 60. The largest is 92.1 degrees at
ff_1p32V_85C_wcs. Every crossing starts up from a 1 us ramp within 0.39 us and draws at most
141.5 nA in power-down. The wake overshoots by up to 9.0 mV at the cold crossings. At
ss_1p08V_m20C_bcs and 0.1 V input the output reaches 0.1 V 0.67 us after enable, falls back to
-5 mV by 1.0 us and settles at 1.35 us (row wake_fall, 104 mV), since the mirror restarts with a
kick after the fold's collapse, the fall of W1 at its largest. It still settles within the 2 us of
the specification.

Noise
-----

The input-referred noise at 100 kHz is 38.7 nV/rtHz at the typical corner (sign-off of commit
c8bbcd5), under the specification's stretch limit of 40 nV/rtHz and over our target of 36. The
folded stage before the noise plan gave 69.8 nV/rtHz: the pair then gave half of the power at
25 uA a side, and the 8/0.5 um mirror a third, mostly flicker noise. The noise plan doubled the
tail, made the pair three times wider so that its gmb per ampere rose as well, lengthened the
mirror to 1 um and gave the sinks 55 uA at their density. The note Noise candidates keeps the
plans, their predictions and the choice. The noise bench splits each device's part into its white
and flicker sources, referred to the input by the run's own gain. At the typical corner and
100 kHz, in the same sign-off:

======== ========== ============== ================
Device   Share      White (nV)     Flicker (nV)
======== ========== ============== ================
M1, M2   32.1 %     18.4           12.0
MN1      11.4 %     10.6           7.7
MN2      11.1 %     10.4           7.6
MP4      6.0 %      5.4            7.8
MP3      5.9 %      5.3            7.7
Rin      1.1 %      4.1            0
======== ========== ============== ================

The model of the same run gives 38.5 nV/rtHz with the same order (21.9, 13.1 and 9.5 nV/rtHz for a
pair device, a sink and a mirror device), 0.55 % under the transistors (row model_noise). The pair
still gives two thirds of the power, and its white part falls only as the square root of its
current, so the target of 36 nV/rtHz would need about 20 uA more in the tail, which the supply
limit does not hold (U3). Before the noise plan, on the folded stage of commit 7ccc828, the split
read:

======== ========== ============== ================
Device   Share      White (nV)     Flicker (nV)
======== ========== ============== ================
M1, M2   24.2 %     27.4           20.8
MP4      18.4 %     11.9           27.5
MP3      18.1 %     11.8           27.3
MN1      7.3 %      17.0           8.3
MN2      7.2 %      16.8           8.2
Rin      0.3 %      4.1            0
======== ========== ============== ================

Densities are in nV/rtHz, one device each. In the folded stage's split the short mirror's noise
was flicker noise by more than two to one, as the model said, and the pair's white part holds its channel's thermal and its induced
gate noise. PSP103 names both its flicker sources (the channel's and the edge's) ``flicker``, and
the kit's rppd names its body's thermal and 1/f sources both ``body``, so the split reads the
parts by their place in the raw file and takes a resistor's second ``body`` as its flicker part.

The noise bench sweeps from 1 kHz to 100 MHz. Integrated over the band, the output carries
174.3 uV rms at the typical corner in the sign-off of commit c8bbcd5 (row output_noise), against
the sample capacitor's kT/C of 28.8 uV at 27 C (row sample_ktc), which the bench works out from the
temperature and the load that the run reads back. The folded stage of commit 7ccc828 gave 272.1 uV,
and ngspice's own integral over the same sweep gave 272.09 uV there. The follower's noise is six
times the sampling noise of its load.

Model
-----

The Python model in ``model/`` is the small-signal model of the follower with the folded first
stage. The first stage drives ``o1`` with

.. code::

    Gm(s) = [gmb1/2 + (gmb1/2 - s Cdb2) / (1 + s/wm)] / (1 + s/wf)

since the half of the signal that M1 carries reaches ``o1`` through its cascode at once, while M2's
half waits for the mirror pole ``wm``, and M2's drain junction (its well is ``out``) feeds the
mirror with the opposite sign. Both halves pass a fold node, whose pole ``wf`` is the cascode's gm
over the node's capacitance. ``o1`` carries G1 and C1, the Miller network is CC in series with RZ,
and the driver sources gm6 into ``out``, which carries G2 and C2 with the sample capacitor. The
model's other nodes are ``inn`` and ``vbo``. M7's gate-drain capacitance moves ``vbo`` with the
output, and the load's current follows it a little. The loop is broken between ``out`` and ``inn``
and its two injections are combined as in the loop bench. The gain is the product of the stage gains
gmb1/G1 and gm6/G2.

The ``model`` bench of ``signoff/follower.toml`` takes every parameter from two block runs at the
same corner, on the same netlists as the other benches (the core extracted).
``benches/blocks/operating.sp`` runs the three blocks with the wire from the core's ``o1`` to the
output stage's ``o1`` cut and every signal port held by a source, finds the ``o1`` at which the
output stage carries its load's current and the ``inn`` at which the core gives it, and saves
every device's gm and current and each block's noise current at 100 kHz.
``benches/blocks/ports.sp`` holds the blocks at those levels, with ``vbo`` cut between the reference
and the output stage, and drives each port in turn. Conductances are read at 1 kHz and
capacitances near the model's own unity-gain frequency. The mirror pole, the fold pole and Cdb2
are fitted to the first stage's transconductance from 20 to 100 MHz by Levy's linear least squares.
The bench then runs the loop and noise benches' decks on the whole follower at the corner and
prints both.

The offset is the root sum of each device's threshold and current-factor mismatch, with the kit's
figures for the lv devices. The pair and the sinks feed the fold nodes and are referred to the well
by a pair device's own gmb, and the mirror, whose currents reach ``o1`` in full, by gmb1. The noise
is the sum over the devices of each block's short-circuit noise current, the first stage's over
``|Gm|`` and the output stage's over the driver and the load on ``o1``.

The table gives the model against the transistors from the model bench in the sign-off of commit
d4482a8 (input core extracted, reference and output stage as schematics). The row model_ugb
allows 15 %, and we aimed at 5 %.

=============  =============  =============  ======  ===========  ===========  ===========
Corner         Gain (dB)      UGB (MHz)      Error   PM (deg)     Noise (nV)   Offset (mV)
=============  =============  =============  ======  ===========  ===========  ===========
tt_1p20V_27C   75.34 / 75.33  12.15 / 12.16  0.03 %  82.8 / 82.2  69.7 / 69.8  1.71
ss_1p08V_m20C  78.55 / 78.54  8.19 / 8.20    0.12 %  82.5 / 82.0  67.4 / 67.6  1.70
ss_1p08V_85C   75.18 / 75.17  10.26 / 10.26  0.04 %  84.6 / 84.1  75.7 / 75.8  1.59
ff_1p32V_85C   73.10 / 73.05  19.37 / 19.33  0.19 %  79.4 / 78.4  66.2 / 66.3  1.54
ff_1p08V_85C   71.41 / 71.36  16.67 / 16.66  0.10 %  78.6 / 77.8  69.0 / 69.1  1.59
=============  =============  =============  ======  ===========  ===========  ===========

Each pair is the model, then the transistors. The model's phase margin is 0.4 to 1.0 degrees high.
At the typical corner it puts the dominant pole at 2.0 kHz, the second pole at 39.5 MHz, the zero of
RZ at -22.8 MHz (left half plane), the fold pole at 81 MHz, the mirror pole at 235 MHz and Cdb2 at
111 fF, with CC at 1.565 pF and RZ at 5.09 kohm.

The model's phase margin is held to the specification's 55 degrees as a row of our own,
model_phase_margin. The fault ``small_miller_cap`` draws CC at 10.7 x 10.7 um, a ninth of its area.
In the fault runs of the same sign-off the transistors then give a phase margin of -13.2 to -6.2
degrees over the five corners and the model -11.3 to -5.0 degrees, so both phase_margin and
model_phase_margin fail.

Transient time step
-------------------

A transient's largest step moves the settling and overshoot figures, and at 5 ns the step
overshoot at ff_1p08V_85C read 10.87 mV against 9.48 mV at 0.125 ns. Each settling deck now uses
the largest step at which halving it moves no printed figure by more than 0.1 mV and no settling
time by more than 1 ns, a thousandth of the wake's target. ``python3 -m measure.time_step`` runs a
bench at a series of largest steps, from copies of its deck in ``build/time_step``, and prints every
figure at every step with the largest change at each halving. Voltage figures count in mV and
times in ns. We ran it on the circuit of commit 7ccc828 with these commands:

.. code::

    python3 -m measure.time_step wake --steps 5,2.5,1,0.75,0.625,0.5,0.375,0.3125,0.25,0.125 \
        --corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p08V_85C --at vin=0.1,0.6,vdd-0.15
    python3 -m measure.time_step frame --steps 5,2.5,1,0.75,0.625,0.5,0.375,0.3125,0.25,0.125 \
        --corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p08V_85C
    python3 -m measure.time_step startup --steps 10,5,2.5,1.25 \
        --corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p08V_85C --at ramp_us=1,100

=================== ================== ================== ==================
Halving             Wake               Frame              Startup
=================== ================== ================== ==================
10 to 5 ns                                                0 mV, 2.94 ns
5 to 2.5 ns         0.791 mV, 10.2 ns  0.321 mV, 1.07 ns  0 mV, 1.29 ns
2.5 to 1.25 ns                                            0 mV, 0.52 ns
1 to 0.5 ns         0.191 mV, 0.54 ns  0.347 mV, 0.54 ns
0.75 to 0.375 ns    0.162 mV, 0.31 ns  0.205 mV, 0.30 ns
0.625 to 0.3125 ns  0.071 mV, 0.21 ns  0.121 mV, 0.21 ns
0.5 to 0.25 ns      0.049 mV, 0.13 ns  0.078 mV, 0.13 ns
0.25 to 0.125 ns    0.013 mV, 0.10 ns  0.023 mV, 0.10 ns
=================== ================== ================== ==================

Each cell is the largest change of a voltage figure and of a time figure over the three corners,
and for the wake over its three inputs. The figures that move most are the overshoots and the
fall:

===================================== ======== ======== ======== ======== ========
Figure                                5 ns     1 ns     0.5 ns   0.25 ns  0.125 ns
===================================== ======== ======== ======== ======== ========
wake_overshoot, tt, 0.6 V (mV)        7.268    7.904    8.063    8.113    8.117
wake_overshoot, ss, 0.6 V (mV)        10.438   10.594   10.681   10.704   10.707
wake_overshoot, ff, 0.6 V (mV)        3.761    5.000    5.093    5.113    5.108
wake_fall, tt, 0.6 V (mV)             2.376    2.083    2.016    1.997    1.993
wake_fall, ff, VDD - 0.15 V (mV)      5.815    5.549    5.534    5.524    5.523
step_overshoot, ff (mV)               10.873   9.926    9.579    9.501    9.478
wake_settling, ss, VDD - 0.15 V (us)  0.9994   1.0090   1.0089   1.0088   1.0089
===================================== ======== ======== ======== ======== ========

Here tt, ss and ff stand for tt_1p20V_27C, ss_1p08V_m20C and ff_1p08V_85C. The wake meets the rule
from 0.625 ns and the frame from 0.5 ns, so both use 0.5 ns. The frame's first event is the wake
bench's wake at 0.6 V, and on one step the two benches print the same figures for it. A step of
0.625 ns would save no time. The startup bench prints settling times only. It meets the rule at 2.5
ns and misses it at 5 ns by 0.29 ns, and its 100 us ramp settles within the band at every step. At
the typical corner a wake run now takes about 9 s against 3 s, a frame run 37 s against 7 s, and the
start-up on its 100 us ramp 52 s against 14 s. The supply, sleep and illegal benches read levels at
the end of their runs and keep their steps.

Failures met on the way
-----------------------

vg collapsed to 33 mV
    This and the next failure were seen in our early sizing runs, a sweep of our own over the four
    corners that was not kept. The first replica used a one-finger 24 um PMOS to copy the 16 um
    fingers of the reference diode, and it gave 2.5 times less current than its width promised. The
    sink of the replica then took more than the replica could pass, and ``vg`` fell to ground. We
    now build every PMOS copy from whole 16/1 um fingers and give the replica 15 uA in and 5 uA out.

Phase margin down to 33 degrees at the fast hot corner
    With a 1 pF Miller capacitor and a 2.6 kohm nulling resistor the unity-gain frequency reached
    about 20 MHz at ff_1p32V_85C, near the mirror pole, and the margin fell to between 33 and 54
    degrees depending on the mirror's length. We raised CC to 1.6 pF and RZ to 5.2 kohm. The least
    margin over the range is now 63 degrees, and the least unity-gain bandwidth 7.7 MHz.

9.1 uA drawn with en = pd = 1
    The start-up device fed current from ``vbp`` into ``vbn``, and the leakage of MN2 (0.34 uA at
    ff_1p32V_85C) pulled ``vbp`` down, so the load mirrored it twelve times. We now feed the
    start-up from the switched supply ``va``, cut branch B with a PMOS switch on pd (MSB) and hold
    ``vbn`` low on pd (MPD). The illegal state now draws 254 nA at the fast hot corner and 9 nA at
    the typical corner.

The pair's source floated 0.47 V above the output's well in power-down
    With ``vg`` held at vdd as the plan said, the tail's leakage had no way out of ``s`` but the
    pair's junctions, and it forward biased them by 0.2 to 0.47 V. The replica's drain, held at vdd
    over a well near 0 V, also conducted 57 nA. We now pull ``vg`` to vss on pd (MPG), so the pair
    drains ``s`` into ``o1``, which is held at vss. The largest forward voltage is now 49 to 102 mV,
    the power-down current at the fast hot corner fell from 149 to 118 nA, and the wake at the slow
    cold corner from 1.22 to 0.74 us.

s - o1 of 0.199 V at the slow cold corner
    The replica's level shift was 26 kohm. We raised RS to 27.6 kohm, which gives 0.20 V or more.

The output sat 5 mV above a 0.1 V input at 85 C
    At 85 C the forward-biased pair draws up to 3.5 uA from the input, which drops 3.5 mV across the
    bench's 1 kohm source. The frame bench compared the output with the source, not with the pin,
    and gave no figure at ff_1p32V_85C. It now compares with the pin voltage of the enabled
    operating point. The output is within 3.3 mV of the input at every level and corner.

Driver width
    The driver's VGS must match the mirror diode's voltage, or the mirror output leaves saturation
    and the output moves off the input. In our sizing sweep a 70 um driver left the output 5.1 mV
    below the input at the top of the range at ff_1p32V_85C. At 60 um the signoff run gives 3.3 mV
    at worst, with 2 dB more gain at 0.6 V and 1 dB less at the range ends.

Metal3 enclosure and area at the bus ends
    The tail's bus for ``s`` and the vbp bus ended at their last via, and the straps to the pair
    hung off the end of the ``s`` bus. The kit's DRC flagged the Metal3 end enclosure of Via2 and
    Via3 and the Metal3 area. Every bus now runs 0.4 um past its outer via.

The resistors of the core were no devices
    Magic leaves EXTBlock out of its GDS for rppd, so LVS found no resistor. The layout script now
    gives EXTBlock as a mask hint on the top cell, over the resistor bodies grown by 0.18 um.

A resistor reached vss only through the substrate
    The top of R4's second segment was tied only to its substrate ring. LVS counts no path through
    the substrate, so a vss bus now ties the ring and the resistor row by metal.

Phase margin down to 57 degrees with the first drawn core
    The first layout put the drains on each unit's outer strips. The extracted node ``m`` carried
    174 fF and ``o1`` 123 fF, and the least phase margin over the range fell from 63 to 57.0
    degrees at ff_1p32V_85C. With the drains on the middle strips, ``m`` carries 98 fF and ``o1``
    48 fF, and the margin is 62.8 degrees. The larger source junction raised the input current at
    85 C from 2.4 to 3.2 uA at the typical corner.

Noise and bulk factor gave no figure on the extracted core
    Both benches named the pair device ``xm1``, and Magic numbers the extracted devices. They now
    find each device's role from the nets that it joins (``measure/devices.py``).

Split resistors 1.4 % long
    Each of R3 and R4 is drawn as two 9.5 um segments, whose second pair of heads adds 1.4 % to the
    resistance. Segments of 9.37 um would match within 0.1 %, but LVS compares the summed length
    with the schematic's 19 um and refused them, so the segments keep 9.5 um.

Cascode out of saturation with a 120/0.2 um driver
    The first weak-inversion driver put ``o1`` at only 0.22 to 0.29 V at ff_1p32V_85C, so MC4 was
    in triode and the gain at 0.6 V was 54.8 dB there. A 0.13 um channel, whose halo raises the
    VGS, gives ``o1`` of 0.30 V.

s - o1 of 0.09 V with the short driver
    With the old replica on a mirror copy, ``s`` no longer tracked ``o1``, and at ss_1p08V_m20C the
    margin fell to 0.09 V and the gain to 39.4 dB. The replica now stacks on a copy of the driver.

A larger level shift drew 9 uA from the input
    RS of 1/95 um raised the gain, but ``s`` then sat so far above the wells at 85 C that the input
    drew 9 uA and the frame's settled output moved more than 5 mV off the input, so it gave no
    figure. RS is 1/68 um.

Noise and gain budget named removed devices
    Both benches probed the degeneration resistors, which left the core. The noise bench finds its
    devices by their nets, and the budget names the device on ``o1`` and the one below it.

Overshoot fixes that moved the fault elsewhere
    A MIM capacitor from ``o1`` to M7's gate removed the step overshoot, but at wake it dragged the
    floating ``o1`` below ground and the wake overshot by 100 mV. A capacitor from ``out`` to the
    tail's gate moved the overshoot to falling steps (up to 87 mV). Holding ``vc`` at vdd in
    power-down made the wake overshoot by up to 716 mV. A wider start-up device won the wake time
    back but raised the power-down current from 118.5 to 122.1 nA, and a shorter MCR sped the wake
    but moved ``vc``, which cost 0.4 dB of gain at the fast hot corner.

Pull-down without a metal path to vss
    MSD's source and ring first reached vss only through the substrate, which LVS refuses. Metal1
    now runs from its source to its ring and from the ring to the guard ring.

Small gate pads on MSD
    The generator's Metal2 gate pads on a 1 um finger are under the Metal2 area rule (M2.d), so
    the layout script widens both to 0.6 x 0.3 um.

Bus end on a via
    The vss bus first ended on the centre of its Via2 at the ring, against M3.c1. It now runs
    0.25 um past it.

Output error at the bottom of the range on the extracted core
    With two-finger pair units, the follower's settled output at 0.1 V input and ss_1p08V_85C lay
    5.42 mV above the pin, against 4.87 mV on the schematic. There ``s`` sits 0.59 V above the
    wells, and the pair's source junctions, 85 um2 a device as drawn against the 56.9 um2 that the
    schematic assumes, conduct enough to move the output. Four-finger units share a source strip
    and bring the junction to 66.25 um2 and the error to 5.06 mV, still over the 5 mV within which
    the frame gives a figure.

Output 5.06 mV off the input on the extracted core
    At ss_1p08V_85C and 0.1 V input the wake, startup and frame benches printed no settling figure,
    because the settled output lay 5.06 mV above the pin. The three terms of the section Systematic
    offset caused it, and the small current into ``o1`` mends it.

The first model missed the unity-gain frequency by 11 %
    With ``vbp`` held inside each block, the model crossed unity at 12.2 MHz at the typical
    corner, against 13.8 MHz on the transistors. A transistor loop with a second reference for the
    output stage gave 12.3 MHz, so the shared ``vbp`` made the difference. ``vbp`` is now a node of
    the model, and the ports run cuts and holds it.

The model's phase rose at low frequency under the Miller fault
    Every coupling through ``vbp`` was first read at the crossing, conductance and capacitance. With
    CC at a ninth of its size the crossing moved to 25 MHz, where the tail reaches ``o1`` with
    360 uS, and that conductance, applied down to 1 kHz, turned the model's phase upwards and gave a
    margin of 364 degrees. The conductances are now read at 1 kHz.

A mirror pole fitted over a wide band
    Fitting the mirror pole and Cdb2 to the first stage over 1 to 100 MHz put the model's crossing
    19 to 112 % high, because the first stage's transconductance falls below gmb1/2 near 50 MHz,
    which the form cannot follow. The fit is now taken at the crossing alone.

The first reading above the range of the fit
    Starting the readings at gmb1/(2 pi CC), 90 MHz under the Miller fault, the first stage fitted
    no mirror pole there and the bench stopped. The readings now start at 1 MHz.


The failures below were met while the folded stage was built, in prototype runs of our own at the
five corners that were not kept, unless a record is named.

lv cascodes leaked 1.3 uA from o1 in power-down
    The first cascodes were lv NMOS devices. At ff_1p32V_85C an lv NMOS conducts at a VGS of about
    0.06 V, so with ``vc`` pulled low the cascodes still passed 1.3 uA from ``o1`` into the held
    fold nodes. hv cascodes leak nothing at VGS = 0, and they have more gm/gds.

The driver drew 7.4 uA with en = pd = 1
    MO holds ``o1`` at vdd on en only, so with both pins high ``o1`` floated and the driver
    conducted at the slow corner. MOA, on the switched supply ``va``, now holds ``o1`` at vdd
    whenever pd is high.

530 nA with en = pd = 0
    With the replica's RR and the cascode bias's RX both returned to vss, the state en = pd = 0
    opened a path through MNS. RR now returns to ``vsr``, the replica's own foot, and RX to vss,
    which also keeps ``vc`` from floating up to 1.3 V in that state.

Sinks out of saturation at the slow cold corner
    RX of 52 um put ``x``, and so the fold nodes, at 0.117 V at ss_1p08V_m20C, under the sinks'
    VDS,sat. RX is 88 um.

Phase margin down to 55 degrees with 50/2 um cascodes
    The first hv cascodes, 50/2 um, put about 0.45 pF of gate on each fold node, whose pole then
    fell near the unity-gain frequency. At 25/1 um the fold pole is at 81 MHz at the typical corner.

Bandwidth down to 5.5 MHz at the slow cold corner
    Lowering ``s`` cut the pair's forward bias and with it gmb, so the unity-gain frequency fell to
    5.5 MHz at ss_1p08V_m20C. The tail grew from 40 to 50 uA and CC shrank to 32 um square.

Offset sigma of 1.91 mV with 4 um sinks
    Sinks of 57.6/4 um gave 1.91 mV with the core extracted. At 6 um they give 1.71 mV.

Overshoot from the fold nodes
    While the output slews, one fold node rises to ``s`` and has to fall back before the mirror
    recovers (see Wake and large steps). A larger CC with a smaller RZ, a clamp between f1 and f2,
    and more or less current in the ``vbn`` and ``vbo`` diodes each gave no gain or made it worse.
    Mirrors of 8/0.5, 12/0.75 and 16/1 um trade offset and noise against the wake. In those runs
    they gave 1.71, 1.45 and 1.35 mV of offset and 9.9, 14.2 and 20.5 mV of wake overshoot, and the
    12/0.75 um mirror 63.5 nV/rtHz of noise against 69. We kept 8/0.5 um. The records
    ``folded_mirror.txt``, ``folded_cascode.txt`` and ``folded_clamp.txt`` keep three of these
    variants.

No operating point in the illegal state at the slow cold corner
    With en = pd = 0 several nodes have no driver, and ngspice found no operating point at
    ss_1p08V_m20C. The illegal bench's deck now adds a 1 Tohm shunt to every node.

The first drawn core cost 2.8 degrees
    The first layout of the folded core put 60 fF of wiring on each fold node, and the least phase
    margin over the range fell by 2.2 to 2.8 degrees against the schematic. Metal2 now covers each
    strip only where its bus crosses, and the fold buses are shorter, which leaves 41.8 and 40.2 fF.

Warnings of rppd vmax in the logs
    Some runs print groups of twelve warnings that an rppd resistor exceeds its vmax. The kit sets
    no vmax, so the model's default of 9.9e9 V applies, and the groups appear only in analyses whose
    direct Newton iteration failed before dynamic gmin stepping, on iterates that diverged. The
    operating points that converged are real, and no figure comes from a diverged iterate.

Fold-node clamps that cost gain or step
    Clamps from each fold node to vss, meant to stop the node rising to ``s``, were tried on the
    schematic at the five corners in runs that were not kept. lv PMOS clamps with the gate on vss
    conducted at the hot corners, where the fold nodes sit at 0.27 to 0.31 V, and took the gain at
    0.6 V to 67.6 dB and the step overshoot to 28 mV. Clamps gated by the other fold node put their
    gates on the fold nodes and raised the step overshoot to 23 mV. hv PMOS clamps stay off at the
    fold node's level, and 4/0.5 um ones removed the wake's fall, but they raised the step
    overshoot (``folded_clamp.txt``), so none was adopted. The device roles of the measurement code
    know no hv PMOS, so the record's patch adds it with the clamps.

make predict read the first circuit's budget
    ``make predict`` ran ``predict.py``, which reads the ``gain_budget`` printout of the first
    circuit and fails on the folded stage's. It now runs ``predict_margin.py``, whose operating
    points are typed in, and the note Gain candidates names the commit that wrote
    ``predictions.txt``.


The failures below were met while the core was redrawn for the wide pair.

The vbn port label landed on a via
    The label sat at the centre of the upper sink row's gate bus, where the row of eleven fingers
    puts a gate via, and Magic moved it from Metal3 to Via2. It now sits between two gate vias, so
    that the port stays labelled on metal.

The core bench gave no figure on the resized sheets
    With the bias levels of the previous sheets, the wider tail gave more current than the sinks
    took, both fold nodes rose to within 7 mV of ``s``, the cascodes and the mirror turned off, and
    the bulk transconductance read about 1e-12 S, so core_offset_sigma had no value, on the
    schematic as well. The bench now takes ``vbn``, ``vc`` and ``o1`` (0.3268, 0.9329 and 0.7887 V)
    from the follower's operating point at 0.6 V with the resized sheets and the redrawn core, which
    a 40 us transient after enable confirms, and its supply check allows for the core's 110 uA.

The failures below were met while the noise plan was sized. Each was seen in trial runs of
``signoff sim`` on the schematic at the five corners, which were not kept, unless a record is named.

The phase margin fell with the pair's width
    With the tail at 100 uA, pairs of 500/1, 625/1, 750/1 and 1000/0.75 um gave 41.3, 39.1, 37.5
    and 35.0 nV/rtHz, and a least phase margin over the range at ff_1p32V_85C of 60.7, 55.5, 51.4
    and 45.8 degrees with RZ of 20.5 squares and a mirror of 8/2 um. The wide pair puts about 0.5 pF of drain junction and
    gate overlap on each fold node, whose pole then falls near 39 MHz while the unity-gain
    frequency at the bottom of the range reaches about 24 MHz. RZ of 16 squares and a mirror of
    8/1 um rather than 8/2 um (whose pole fell to 21 MHz at ss_1p08V_m20C) brought the 750/1 um
    pair back to 62 degrees, and the sign-off gives 60.1 with the core extracted.

Cross-coupled junctions made the margin worse
    Off PMOS devices in each input well with their diffusions on the opposite fold node, meant to
    cancel the feed-forward through M2's drain junction, took 3 to 5 degrees more off the least
    phase margin, since they doubled the junction on each fold node. They were dropped.

A smaller CC took the margin under the specification's limit
    CC of 45 um square gave 6.7 MHz at ss_1p08V_m20C but 53.3 degrees at ff_1p32V_85C at the
    bottom of the range, so CC stays at 50 um square and the bandwidth target of 8 MHz is missed.
    A weak-inversion constant-gm core, meant to hold gmb1 over temperature, narrowed the spread of
    the unity-gain frequency from 3.6 to 3.2 times but drew 254 uA at the typical corner.

More output current did not help the fast hot corner
    Keeping the output stage at 90 uA left the least phase margin at ff_1p32V_85C within a degree,
    since the fold node, not the output, set it, and drew 275 uA. The output stage gave its third to
    the tail.

Diode clamps on the fold nodes cost gain at the hot corners
    lv NMOS diodes of 1 to 4 um wide from each fold node to vss conduct at the fold level of the hot
    corners and took the gain at 0.6 V at ff_1p32V_85C from 81.5 to 69.6 to 77.9 dB (record
    ``noise_clamps.txt`` keeps the 1/1 um pair), as the fourth review foresaw (U2).

The frame bench gave no figure with the extracted core
    The redrawn core holds more than a hundred devices, and ngspice's show command cuts every name
    to 20 characters, so x12 and x120 read alike and the tail's role could not be told. The model
    line of the same output names each instance two characters further, up to a colon, and the
    measurement now takes the name from there. On the schematic the dummies MD1 and MD10 still read
    alike, and a name cut to one already seen is refused only where a role's device could own it.

The small Miller capacitor fault no longer applied
    The patch held the 32 um capacitor of the folded stage. It now draws the 50 um CC at 16.7 um.

The illegal pin states found no operating point at the slow cold corner
    With en = pd = 0 and the wide pair, ngspice fell back to a transient operating point at
    ss_1p08V_m20C despite the 1 Tohm shunts, so the four illegal-state rows gave no figure at that
    corner. The bench now shunts every node with 100 Gohm, which converges there and adds 1 to 4 nA
    to the supply current at the other corners. The undriven nodes sit where the shunts put them, so
    the forward voltage with en = pd = 0 moved from 292 to 271 mV at tt with the shunt, and the
    figures of these states are estimates.

A push-pull driver of vg broke the supply limit
    A flipped voltage follower copying the replica's level into ``vg`` (a sense device and a
    capacitor-coupled hv sink, with a follower pushing current in) returned ``vg`` within 0.1 us of
    a full-range step and gave the tail 0.11 V more margin through the frame at ff_1p08V_85C, but
    its standing current of 9 to 17 uA took the supply to 251 uA at tt, its sink's gate slowed the
    wake to 1.75 us at ss_1p08V_m20C, and the power-down current rose to 179 nA. It was tried on a
    hand-edited netlist of the reference in runs that were not kept, and dropped. CG of 80 um
    square stays, with 37 mV of tail margin left through the frame.

An adaptive sink latched or lingered
    Each fold node got a boost sink driven by a copy of the other side's cascode current above a
    small threshold (a sense cascode of 1/1 um on the fold node, a threshold source of 0.27 uA, a
    PMOS copy and an NMOS boost of 8/0.5 um), tried on a hand-edited netlist of the core in runs that
    were not kept. The two boosts form a common-mode loop. At a copy gain of 64 it latched with both
    boosts at 46 to 50 uA, at 32 it woke cleanly but overshot a falling step by 39 mV, and at 8
    (loop gain 0.45) it cut the wake overshoot at tt from 4.6 to 0.9 mV but found no operating
    point at ss_1p08V_m20C, took 0.4 MHz off the least bandwidth (4.77 MHz in one mismatch sample)
    and only moved the collapse from 55 uA to 65 to 78 uA of pair current. The fold rows did not
    move at all, since they are read from the tail's start at the wake, and both fold nodes sit at
    ``s`` until ``vbn`` settles, 60 to 94 ns after ``vbp``. A capacitor from en to ``vbn``, meant to
    bring ``vbn`` up first, made that lag longer (75 to 122 ns) in the same kind of runs. A cure
    needs ``vbn`` to lead ``vbp`` and a boost that compares the two sides' currents, so that it
    carries the whole 45 uA without a common-mode loop. Neither is built.

Two reference branches leave saturation
    ``make budget`` now prints every reference device's VDS past its VDS,sat at three inputs. On the
    schematic of the circuit of commit c8bbcd5 the replica's sink MNS is 38 mV under its VDS,sat at
    tt, 105 mV under at ss_1p08V_m20C and 17 mV under at ss_1p08V_85C, because ``vg`` sits at 15 to
    150 mV, and MPC, the source of ``vc``, is 30 mV under at ss_1p08V_85C and 15 mV under at
    ff_1p08V_85C, since RX of 186 squares lifts ``vc``. The replica's level then follows the pair's VSG rather than MNS's current, and
    ``vc`` sits a little lower. We kept both branches, since the runs show that every device they
    bias keeps its margin at those corners: the pair's drains stay 0.222 V or more below ``s`` over
    the range (row headroom_drains), the tail keeps its margin through the frame (row
    tail_headroom), and the sinks keep 56 mV or more past VDS,sat (``make budget``). Raising ``vg``
    far enough for MNS would take the same amount from the pair's drain margin at the bottom of the
    range.

The failures below were met while the measurements of our own were extended.

The wake's fall was missed between samples
    The fall took the first sample inside the 0.6 mV band as the output's entry into it. With 5 ns
    steps the output crossed the whole band between two samples at the typical corner and 0.6 V,
    fell more than 2 mV under its final value and came back, and the first sample inside the band
    came after the dip, so the fall printed 0. The entry into the band is now interpolated between
    samples, and the fall is read from the first sample after the entry. The same run then gave
    2.38 mV, and the 0.5 ns step gives 2.02 mV.

Settling interpolated on the wrong side of the final value
    The settling time interpolated the distance from the final value between the last sample
    outside the band and the next. Where those two samples lie on either side of the final value,
    the distance folds at zero and the crossing came late, by 0.05 us in a hand-made case of
    samples 1 us apart. The line between the samples is now cut at the band's edge on the side of
    the sample outside.

A step overshoot of 1.7 uV was not measured
    ``make frame`` printed ``row step_overshoot, not measured`` at the typical corner, since
    signoff takes a figure of 0.0017 mV against a limit of 10 mV for a slip of the unit's prefix.
    The steps at that corner are overdamped, so the figure is right. The wake and frame benches now
    list their overshoot figures in ``as_printed``.

The fold margin read the core before its tail started
    Taken from enable, the least of s - f1 and s - f2 was -16 to -26 mV at every corner and input,
    set in the first 100 to 200 ns, while ``vbp`` still held the tail off and ``s`` sat under the
    fold nodes with no current flowing. That figure could never pass and would hide the collapse
    that it is meant to show. The margin now counts from the time at which ``s`` reaches half its
    settled level.

The top of the stability band could not fail
    The row stability_band held the least phase margin over the range to 60 to 80 degrees, so a
    margin above 80 degrees elsewhere in the range passed. The range bench now prints the largest
    margin as well, and stability_band_top holds it to 80 degrees. It is 84.6 degrees at the
    typical corner.

The sinks had 48.5 mV at the top of the range at ss_1p08V_85C
    With RX of 176 squares ``x`` put the sinks 48.5 mV past their VDS,sat at VDD - 0.15 V at
    ss_1p08V_85C, under the 50 mV that every device of the first stage should keep (``make budget``
    on the schematic). RX of 186 squares lifts ``x`` by about 10 mV and gives 56 mV there, and costs
    the pair 10 mV of its drain margin, which stays above 0.22 V.

The core bench held vg at the narrow pair's level
    ``benches/core.sp`` holds the core's biases at the follower's operating point, and its ``vg`` of
    0.1071 V was read before the replica was made less dense (X4), which lifted ``vg`` to 0.1174 V at
    tt. The bench now takes ``vg`` and ``vc`` (0.9483 V with RX of 186 squares) from the follower's
    operating point with the extracted core again.
