Design notes
============

The follower is a two-stage amplifier in unity gain. A bulk-driven pair of sg13_lv_pmos devices
(M1, M2) takes the input on its n-wells, with the gates held at ``vg``. A PMOS tail (MT) feeds the
pair, and an NMOS mirror (M3, M4) loads it, with a low-voltage cascode (MC4) between the mirror
output and ``o1``. The second stage is an NMOS driver (M6) in weak inversion with a PMOS load (M7),
compensated by a MIM capacitor (CC) with an rppd nulling resistor (RZ). A constant-gm reference
makes ``vbp`` for every PMOS current source, ``vg`` from a replica of the pair stacked on a copy of
the driver, and the cascode bias ``vc``. The input core (tail, pair, mirror, cascode) is drawn in
Magic, and every follower bench simulates its extracted netlist. Figures below name the run that
made them.
The datasheet gives the user's view: pins, pin rule and every row at every corner.

Sizing
------

All PMOS current sources are whole 16/1 um fingers of one unit that carries 5 uA at the typical
corner. The reference diode (MPB) has two units, so the tail's eight units give 40 uA and the load's
24 units give 120 uA. The unit runs near weak inversion, so that the load stays saturated with
0.15 V across it at the top of the input range.

The pair devices are 250/1 um in eight fingers. W/L of 250 keeps them in weak inversion at 20 uA,
and W*L of 250 um2 keeps their share of the offset near 1 mV at the well. The mirror devices are
80/2 um, undegenerated, so that the mirror pole sits at 46 to 55 MHz. The cascode MC4 is 640/4 um,
wide enough to run in weak inversion with about 0.13 V across it at the fast hot corner, and long
for its output resistance. Its bias ``vc`` comes from one reference unit into a quarter-size copy
of MC4 (MCR, 160/4 um) stacked on a quarter-size copy of M3 (MRB, 20/2 um), so that M4's drain sits
near the mirror diode's voltage. Each copy is drawn in the fingers of the device that it copies,
since narrower fingers shifted ``vc`` by 20 mV and gave 6 mV of systematic offset.

The driver M6 is 140/0.13 um at about 0.8 uA a square. In weak inversion it stays out of triode at
0.1 V output, and the halo of the short channel raises its VGS, which sets ``o1``, to 0.30 V at the
fast hot corner, where the cascode needs the room. The replica that makes ``vg`` stacks a quarter of
a pair device (MRP) on a copy of the driver (MRD, 10/0.13 um in two fingers) and the level shift RS
(1/68 um rppd). It places the pair's source ``s`` a fixed step above ``o1`` over process, which keeps
``s - o1`` at 0.21 V or more at 0.1 V input and ``vdd - s`` at 0.17 V or more at VDD - 0.15 V.

CC is 36 um square (about 1.9 pF) and RZ is 1/33 um of rppd (about 8.9 kohm). MSD, a 1/0.13 um
NMOS on pd, holds ``s`` at vss in power-down.

Results
-------

The sign-off of commit 46a53c3 (``make test`` in a fresh clone, which runs ``signoff run`` on both
configurations) gives the figures below, with the input core extracted and the reference and output
stage on their schematics. The worst corner is named.

======================= ============ ========================== ====================
Row                     Limit        Worst                      Corner
======================= ============ ========================== ====================
open_loop_gain          60 dB        60.14 dB                   ff_1p32V_85C
gain_over_range         50 dB        50.21 dB                   ss_1p08V_85C
unity_gain_bandwidth    5 MHz        8.58 MHz                   ss_1p08V_m20C
phase_margin            55 deg       85.2 deg                   ff_1p32V_85C
stability               55 deg       76.3 deg                   ff_1p32V_85C
offset_sigma            3 mV         1.93 mV (100 samples)      tt_1p20V_27C
core_offset_sigma       3 mV         1.88 mV (core alone)       tt_1p20V_27C
supply_current          250 uA       209.2 uA                   tt_1p20V_27C
powerdown_current       300 nA       118.3 nA                   ff_1p32V_85C
wake_settling           2 us         1.45 us                    ss_1p08V_m20C
startup                 2 us         1.06 us                    ss_1p08V_m20C
function                2 us         1.45 us                    ss_1p08V_m20C
======================= ============ ========================== ====================

Both gain rows hold by less than 0.25 dB, and the crossings show the gain at 0.6 V 0.3 dB under
60 dB in the fast corners at 1.08 V (see Corners and crossings).

Bulk transconductance
---------------------

The plan assumed gmb/gm of 0.13. The project's own bench ``bulk_factor`` reads gm and gmb of M1 at
its operating point in the closed-loop follower. The measured ratio is nearly twice the plan's,
because the source-to-well junction is forward biased by 0.2 to 0.6 V over the range:

============== ========= ========= ==============
Corner          0.1 V     0.6 V     VDD - 0.15 V
============== ========= ========= ==============
tt_1p20V_27C    0.361     0.247     0.204
ss_1p08V_m20C   0.304     0.228     0.201
ss_1p08V_85C    0.425     0.272     0.230
ff_1p32V_85C    0.494     0.282     0.211
============== ========= ========= ==============

The table was read on the first circuit. In the adopted circuit the least ratio over the range is
0.211 to 0.238 at the four corners (sign-off of commit 46a53c3).

gmb at 0.6 V is 89 to 161 uS for 20 uA, so the budgets were redone with gmb of about 100 uS. That
halves the mirror's share of the offset at the well and lets the Miller capacitor grow to 1.6 pF,
which buys phase margin. The higher gmb at 0.1 V input raises the unity-gain frequency there by
about 40 %, as the review expected.

Gain
----

The first circuit gave 52.8 dB at 0.6 V and 32.4 dB over the range at ff_1p32V_85C. Its gain budget
(below) showed three limits. The mirror output M4 set the first stage's output conductance even
with its degeneration, so the first stage gave only 19 to 30 dB. The driver, at 2 to 3 uA a square,
was in triode at 0.1 V output in the hot corners, which left the second stage 2.6 to 6 dB there.
At the top of the range the load M7, with 0.15 V across it, took over. ``make characterise``
tabulates the candidate devices at the four corners (``characterise/devices.txt``, generated), and
we sized every attempt from it.

We recorded six attempts. The first three are sizings of the first circuit's structure, recorded
with the gain benches only. Attempts 4 to 6 are three distinct structures from the plan, each given
first to a reviewer who tried to break it (see the design review), mended, then recorded by
``doc/attempts/record.sh``, which runs every bench of the follower at the four corners on the
schematic and the offset at 100 samples. Each record names its commit and patch. Figures are the
worst corner, on the schematic.

============================================================ ============== =============== ========== ============
Attempt                                                      open_loop_gain gain_over_range stability  wake
============================================================ ============== =============== ========== ============
1. First cut, mirror 80/2 um, 0.1 V degeneration             50.8 dB        33.3 dB
2. Degeneration doubled to 0.2 V, driver 40/2 um             54.3 dB        21.5 dB
3. Mirror 160/4 um, driver 120/1 um, load of 16 units        36.6 dB        28.2 dB
First circuit as landed (``landed.txt``)                     52.8 dB        32.5 dB         63.9 deg   0.74 us
4. Self-cascode mirror                                       54.3 dB        34.3 dB         61.9 deg   0.70 us
5. Low-voltage cascode MC4 on the mirror output              62.6 dB        41.3 dB         63.4 deg   0.72 us
6. Attempt 5 with a weak-inversion driver, replica on it     60.2 dB        50.6 dB         70.4 deg   1.35 us
============================================================ ============== =============== ========== ============

The self-cascode mirror gains nothing in this kit. Its long lower device has the lower threshold and
runs in strong inversion, so the inner node sits 70 to 140 mV up and the upper device has no room
under ``o1``. The low-voltage cascode lifts the first stage by 7 to 11 dB and meets the 0.6 V row at
every corner, but leaves the bottom of the range to a driver in triode. Attempt 6 keeps the cascode
and moves the output stage. Its short driver in weak inversion gives 13 to 20 dB at 0.1 V output,
and a ``vg`` replica built on a copy of the driver lets ``s`` follow ``o1`` over process. It is the
only structure that meets both gain rows, and we adopted it with MSD added (``adopted.txt``). The
compensation then grew for the overshoot (``overshoot.txt``), which does not move the gain.

The margins are thin. At ff_1p32V_85C and 0.6 V the driver's VGS of 0.30 V leaves MC4 0.13 V,
about its VDS,sat, over M4's 0.15 V. At the top of the range ``o1`` falls to 0.27 V and MC4 keeps
0.11 V, so the first stage gives only 31.6 dB there and the second stage carries the rest. At the
bottom of the range the first stage (34.6 to 39.4 dB) is near the pair's own bound gmb2/gds1 of
33.6 to 40.6 dB, so no load can give much more there, and the second stage at VDS = 0.1 V and 85 C
is bounded by (exp(0.1/0.03086) - 1)/1.34 = 18.4, or 25.3 dB, of which the driver gives 13.4 to
14.1 dB. The budget's section Bounds works these out.

The costs of attempt 6 against the first circuit, on the schematic: the wake at ss_1p08V_m20C grew
from 0.74 to 1.35 us, because ``vc`` charges the cascode gates from one 5 uA unit. The input
current at 85 C grew from 3.5 to 5.7 uA, because ``s`` sits higher over the wells at the bottom of
the range. The offset sigma grew from 1.13 to 1.77 mV without the degeneration, and the noise at
100 kHz from 50.4 to 54.7 nV/rtHz.

Gain budget
-----------

We split the open-loop gain of the first circuit into its two stages and, within each stage, into
the devices that load its output node. The project bench ``gain_budget`` takes the operating
point of the closed-loop follower at 0.1 V, 0.6 V and VDD - 0.15 V input and prints every
conductance on ``o1`` and ``out``. The first stage's gain is gmb2 over the sum on ``o1``: gds1,
M1's drain junction, gds4 after its degeneration, gds4 / (1 + (gm4 + gmb4 + gds4) R4), and the
power-down switch MO. The second stage's gain is gm6 over the sum on ``out``: gds6, gds7, the
junctions of M2's source and drain to its well (which is ``out``) and the hold switch MH. The
bench also prints the node voltages, each device's VDS against its VDS,sat and the mirror pole.

The figures below come from ``make budget``, which runs ``signoff sim signoff/follower.toml
gain_budget --corner tt_1p20V_27C,ss_1p08V_m20C,ss_1p08V_85C,ff_1p32V_85C --schematic`` on the
schematic netlists. The last column is the loop gain of the ``range`` bench at the same input,
from ``signoff sim signoff/follower.toml range`` at the same corners on the same netlists. The sum
of the two stages agrees with it within 0.4 dB at every point, so the split can be trusted.

Stage gains
~~~~~~~~~~~

Gains in dB.

=============== ======= ============ ============= ====== ===========
Corner          Input   First stage  Second stage  Sum    Range bench
=============== ======= ============ ============= ====== ===========
tt_1p20V_27C    0.10    28.0         10.3          38.3   38.2
tt_1p20V_27C    0.60    25.8         28.9          54.7   54.5
tt_1p20V_27C    1.05    24.4         24.8          49.2   49.1
ss_1p08V_m20C   0.10    26.2         18.5          44.7   44.7
ss_1p08V_m20C   0.60    25.2         29.3          54.5   54.4
ss_1p08V_m20C   0.93    24.5         27.2          51.7   51.6
ss_1p08V_85C    0.10    27.7         5.9           33.6   33.8
ss_1p08V_85C    0.60    25.7         27.8          53.6   53.5
ss_1p08V_85C    0.93    24.5         21.5          46.1   45.9
ff_1p32V_85C    0.10    29.9         2.6           32.5   32.5
ff_1p32V_85C    0.60    24.5         28.5          53.1   52.8
ff_1p32V_85C    1.17    19.4         20.4          39.7   39.4
=============== ======= ============ ============= ====== ===========

The first stage gives only 19 to 30 dB at every point. The second stage gives 28 to 29 dB in the middle of the range, 20 to 27 dB at the top and
only 2.6 to 18.5 dB at the bottom.

Loads on o1
~~~~~~~~~~~

Conductances in uS. M1's drain junction and MO are below 0.2 uS everywhere and are left out.

=============== ======= ====== ====== ====== ============== ========== ==========
Corner          Input   gmb2   gds1   gds4   gds4 degen.    M1 share   M4 share
=============== ======= ====== ====== ====== ============== ========== ==========
tt_1p20V_27C    0.10    165    2.28   15.5   4.26           35 %       65 %
tt_1p20V_27C    0.60    118    1.70   15.8   4.37           28 %       72 %
tt_1p20V_27C    1.05    98     1.48   15.8   4.42           25 %       75 %
ss_1p08V_m20C   0.10    115    2.38   10.9   3.22           43 %       57 %
ss_1p08V_m20C   0.60    88     1.57   11.0   3.28           32 %       68 %
ss_1p08V_m20C   0.93    78     1.35   11.1   3.31           29 %       71 %
ss_1p08V_85C    0.10    146    1.84   13.1   4.00           31 %       67 %
ss_1p08V_85C    0.60    108    1.29   14.6   4.29           23 %       77 %
ss_1p08V_85C    0.93    93     1.15   14.6   4.34           21 %       79 %
ff_1p32V_85C    0.10    233    2.10   18.8   5.29           28 %       71 %
ff_1p32V_85C    0.60    161    1.80   29.2   7.77           19 %       81 %
ff_1p32V_85C    1.17    122    1.59   43.5   11.55          12 %       88 %
=============== ======= ====== ====== ====== ============== ========== ==========

M4 sets the first stage's output conductance at every point, with 57 to 88 % of it after the
degeneration has divided gds4 by 3.4 to 3.8. In the fast hot corner M4's VDS falls to 0.130 V at
the top, below its VDS,sat of 0.150 V, and gds4 rises to 43.5 uS. Even with an ideal mirror the
stage would stop at gmb2 / gds1, which is worked out under Bounds.

Loads on out
~~~~~~~~~~~~

Conductances in uS. MH is below 0.01 uS everywhere and is left out.

=============== ======= ====== ======= ====== ============= ========== ========== ===============
Corner          Input   gm6    gds6    gds7   M2 junctions  M6 share   M7 share   junction share
=============== ======= ====== ======= ====== ============= ========== ========== ===============
tt_1p20V_27C    0.10    1602   481.7   5.4    0.4           99 %       1 %        0 %
tt_1p20V_27C    0.60    1790   54.6    9.6    0.0           85 %       15 %       0 %
tt_1p20V_27C    1.05    1716   36.2    62.4   0.0           37 %       63 %       0 %
ss_1p08V_m20C   0.10    1503   173.5   4.6    0.0           97 %       3 %        0 %
ss_1p08V_m20C   0.60    1542   43.8    9.0    0.0           83 %       17 %       0 %
ss_1p08V_m20C   0.93    1493   31.4    34.0   0.0           48 %       52 %       0 %
ss_1p08V_85C    0.10    1257   588.7   5.0    43.4          92 %       1 %        7 %
ss_1p08V_85C    0.60    1474   49.6    10.2   0.0           83 %       17 %       0 %
ss_1p08V_85C    0.93    1415   36.3    82.1   0.0           31 %       69 %       0 %
ff_1p32V_85C    0.10    1544   1053.0  6.2    86.9          92 %       1 %        8 %
ff_1p32V_85C    0.60    1992   64.1    10.3   0.1           86 %       14 %       0 %
ff_1p32V_85C    1.17    1892   39.4    141.6  0.0           22 %       78 %       0 %
=============== ======= ====== ======= ====== ============= ========== ========== ===============

At 0.1 V output the driver runs at 2 to 3.3 uA per square (120 to 197 uA on 60 squares), so its
VDS,sat is 0.12 to 0.21 V against a VDS of 0.10 V and it is in triode. gm6 / gds6 is then 1.5 at
ff_1p32V_85C and 8.7 at ss_1p08V_m20C. At 85 C M2's source junction to its well is forward biased
by 0.55 to 0.57 V, and M2's junctions add 43 to 87 uS on ``out``. At the top of the range the
load M7 has 0.15 V and carries 52 to 78 % of the conductance. PSP103 reports the junction
conductances of the PMOS with a negative sign, so the bench counts their size.

Operating points
~~~~~~~~~~~~~~~~

Voltages in V. The last three columns give VDS over VDS,sat of M4, M6 and M7.

=============== ====== ====== ====== ====== ====== ====== ======= ============ ============ ============
Corner          Input  s      m      o1     s - m  s - o1 vdd - s M4           M6           M7
=============== ====== ====== ====== ====== ====== ====== ======= ============ ============ ============
tt_1p20V_27C    0.10   0.634  0.321  0.354  0.313  0.280  0.566   0.250/0.121  0.101/0.157  1.099/0.132
tt_1p20V_27C    0.60   0.746  0.320  0.326  0.426  0.420  0.454   0.223/0.121  0.600/0.144  0.600/0.132
tt_1p20V_27C    1.05   0.827  0.318  0.310  0.509  0.517  0.373   0.208/0.121  1.049/0.138  0.151/0.132
ss_1p08V_m20C   0.10   0.591  0.339  0.389  0.252  0.201  0.489   0.315/0.099  0.102/0.123  0.978/0.107
ss_1p08V_m20C   0.60   0.693  0.338  0.367  0.355  0.326  0.387   0.294/0.099  0.602/0.114  0.478/0.107
ss_1p08V_m20C   0.93   0.751  0.337  0.356  0.414  0.395  0.329   0.283/0.099  0.931/0.110  0.149/0.107
ss_1p08V_85C    0.10   0.653  0.312  0.380  0.341  0.272  0.427   0.277/0.141  0.105/0.187  0.975/0.153
ss_1p08V_85C    0.60   0.779  0.326  0.343  0.452  0.435  0.301   0.232/0.142  0.601/0.169  0.479/0.153
ss_1p08V_85C    0.93   0.844  0.325  0.329  0.519  0.515  0.236   0.218/0.142  0.930/0.163  0.150/0.153
ff_1p32V_85C    0.10   0.677  0.287  0.336  0.390  0.341  0.643   0.209/0.147  0.105/0.209  1.215/0.163
ff_1p32V_85C    0.60   0.811  0.310  0.291  0.501  0.520  0.509   0.151/0.150  0.599/0.186  0.721/0.163
ff_1p32V_85C    1.17   0.921  0.309  0.269  0.613  0.652  0.399   0.130/0.150  1.167/0.175  0.153/0.163
=============== ====== ====== ====== ====== ====== ====== ======= ============ ============ ============

Note that ``o1`` is the driver's VGS at its current, not a voltage that the mirror chooses. It is
lowest at ff_1p32V_85C (0.27 to 0.34 V), where it leaves M4 at the edge of saturation, and
highest at ss_1p08V_m20C.

Devices
~~~~~~~

``make characterise`` tabulates gm/gds at VDS of 0.1 to 0.6 V, and gm/ID, VGS and VDS,sat at
0.3 V, for sg13_lv_nmos, sg13_hv_nmos and sg13_lv_pmos of L = 0.5 to 8 um (and 0.2 and 0.3 um
for the lv devices), at 0.1, 0.3, 1 and 3 uA per square and the four corners of the
specification. It also gives the conductance that three mirror output structures put on ``o1``.
It runs plain ngspice sweeps of single devices and of those structures with the kit's corner
libraries, and the table is committed beside its generator. What it shows for the gain:

* The lv NMOS reaches gm/gds of at most 11.6 at VDS = 0.1 V and 85 C, at L = 8 um and 0.1 uA per
  square. At 0.3 uA per square it is 7.0 to 8.7, at 1 uA per square 3.8 to 4.2, and at 3 uA
  per square, near the density of the first circuit's driver, 1.3 to 1.4. At VDS = 0.6 V it is 24 to 73 for L
  of 0.5 um and more.
* The hv NMOS is 2 to 16 times better at VDS of 0.2 V and more, the more so the longer it is,
  and no better at 0.1 V. It needs VGS of 0.44 to 0.69 V at 85 C and 0.64 to 0.76 V at
  ss_1p08V_m20C at 0.1 to 0.3 uA per square.
* The lv PMOS reaches 100 to 1500 at VDS of 0.2 V and more for L of 1 um and more at 0.1 uA
  per square.
* The lv NMOS has very little VGS at ff_1p32V_85C: 0.04 to 0.20 V for L of 1 um and more at 0.1
  to 1 uA per square. The halo of a short channel raises it, to 0.28 V at L = 0.2 um and 0.3 uA
  per square, where gm/gds at VDS = 0.1 V is still 5.2 and gm/ID 18.6.
* Mirror output structures simulated alone (with an ideal source on the diode side) reproduce
  the first circuit's conductance on ``o1`` (7.8 and 11.5 uS at ff_1p32V_85C). The self-cascode
  of the gain plan gains nothing below about 0.3 V on ``o1``: its long lower device has the
  lower VT, so the inner node sits 75 to 123 mV up and the composite needs more room than a plain
  device. A low-voltage cascode that holds M4's drain at the diode's VGS puts 0.4 to 2.3 uS on
  ``o1`` at the voltages that the driver gives.
* The 1/19 um rppd of the degeneration is 4.51 to 5.50 kohm over the corners, and the 32/32 um
  MIM Miller capacitor 1.39 to 1.70 pF.

Bounds
~~~~~~

The worst corners are the hot ones at the bottom of the range and ff_1p32V_85C at the top.

Second stage at VDS = 0.1 V and 85 C. UT = kT/q = 30.86 mV at 358 K, so VDS / UT = 3.24 and
exp(3.24) = 25.6. The lv NMOS table gives gm/ID = 24.2 /V in weak inversion at ff_1p32V_85C,
so n = 1 / (24.2 x 0.03086) = 1.34. A device in weak inversion then has gm/gds of at most
(25.6 - 1) / 1.34 = 18.4, or 25.3 dB, before channel-length modulation and DIBL. The table
measures 11.6 (21.3 dB) for the longest device at the lowest density, and 5.2 to 8.7 (14 to
19 dB) for a driver at 0.3 uA per square. M2's forward-biased junctions (87 uS at
ff_1p32V_85C) load the same node. A second stage of 12 to 15 dB at the bottom is therefore the
practical best, and the first stage must carry 35 to 38 dB there for 50 dB in all. With the
review's 10 dB of second stage it must carry 40 dB.

First stage against the pair. With an ideal mirror the first stage stops at gmb2 / (gds1 +
gjd1). From the budget's conductances this is:

=============== ======= ======= =======
Corner          0.1 V   0.6 V   Top
=============== ======= ======= =======
tt_1p20V_27C    37.2    36.8    36.4
ss_1p08V_m20C   33.6    35.0    35.3
ss_1p08V_85C    37.2    38.4    38.1
ff_1p32V_85C    40.6    39.0    37.7
=============== ======= ======= =======

The 40 dB first stage that the review asks for is out of reach at three corners with the pair at
L = 1 um, whatever the mirror. It is lowest at ss_1p08V_m20C and 0.1 V, where ``s - o1`` is
0.20 V. Doubling the pair's length lowers gds1 to 0.6 times at the same VDS (lv PMOS table) and
raises the ceiling by about 4 dB, and a larger ``s - o1`` raises it further.

First-stage stack at 1.08 V. If ``vg`` moves up by some amount at a corner, ``s`` moves with it
over the whole range, and ``m`` or ``o1`` may rise by as much plus the spare margin at the bottom.
The room is therefore (vdd - s at the top - 0.15 V) + (s - o1 at the bottom - 0.20 V) for ``o1``,
and the same with ``s - m`` for ``m``:

=============== =================== ====================== ====================== =========== ==========
Corner          vdd - s at the top  s - o1 at the bottom   s - m at the bottom    Room, o1    Room, m
=============== =================== ====================== ====================== =========== ==========
ss_1p08V_m20C   0.329               0.201                  0.252                  0.181       0.231
ss_1p08V_85C    0.236               0.272                  0.341                  0.158       0.227
=============== =================== ====================== ====================== =========== ==========

So ``o1`` may rise by 0.16 V and ``m`` by 0.23 V at 1.08 V, but only if ``vg`` moves by its own
amount at each corner. The replica of the first circuit moves ``vg`` by the same amount at every
corner, and then ss_1p08V_85C allows only 0.086 V at the top while ss_1p08V_m20C has no spare
``s - o1`` at the bottom, which limits ``o1`` to 0.087 V and ``m`` to 0.138 V. The 0.15 V of the
gain plan holds only with a replica that follows ``o1``, which is the driver's VGS.

Mirror pole. gm3 / (1 + gm3 R3) over the gate capacitance of M3 and M4 and the drains on ``m``
(1.10 to 1.55 pF) gives 15.5 to 18.1 MHz at every corner and input, against a unity-gain
frequency of 7.7 to 15.8 MHz at 0.6 V (``loop`` bench). The first circuit's mirror pole is
therefore at 1.0 to 2.3 times the unity-gain frequency, not the 4 times that the review asks of
every candidate, and its phase margin of 63 degrees or more rests on the doublet's zero at twice
the pole. Undegenerated, the same mirror would reach 45 to 57 MHz, but its share of the
offset at the well would grow from about 0.5 to 1.7 mV.

Gain attempts 4 to 6
~~~~~~~~~~~~~~~~~~~~

Each attempt below is a patch against the circuit above, recorded by ``doc/attempts/record.sh``
with every bench at the four corners on the schematic netlists. The stage gains come from the
``gain_budget`` bench of the same record. For a cascoded or self-cascode mirror the bench takes
the device on ``o1`` (MC4, or the upper half M4U) as the mirror output and the output resistance
of the device below it (M4, or the lower half M4L) as its degeneration, which is the exact form of
a cascode's output conductance. An undegenerated diode enters the mirror pole with R3 = 0. In
every attempt the two stages add up to the ``loop`` bench's gain at 0.6 V within 0.2 dB. At the
bottom of the range at the hot corners the budget reads up to 2 dB less than the ``range`` bench,
because M2's forward-biased source junction loads ``out`` in a way that the conductance sum
counts in full.

Cells give the first stage plus the second stage in dB, at 0.1 V, 0.6 V and VDD - 0.15 V input.
The mirror pole is taken at 0.6 V and set against four times the unity-gain frequency of the
``loop`` bench at the same corner.

Attempt 4, self-cascode mirror (M3 and M4 each 80/1 um over 40/4 um, no degeneration):

=============== ============= ============= ============= ============ ============
Corner          0.1 V         0.6 V         Top           Pole (MHz)   4 UGB (MHz)
=============== ============= ============= ============= ============ ============
tt_1p20V_27C    28.6 + 10.7   26.4 + 28.9   25.0 + 24.6   12.6         43.3
ss_1p08V_m20C   26.1 + 18.8   25.1 + 29.3   24.3 + 27.1   11.2         30.4
ss_1p08V_85C    28.6 + 6.0    26.5 + 27.8   25.3 + 21.3   10.5         35.9
ff_1p32V_85C    31.4 + 2.8    27.6 + 28.6   24.8 + 19.7   13.0         60.7
=============== ============= ============= ============= ============ ============

The first stage reaches at most 31.4 dB and falls to 24.3 dB at ss_1p08V_m20C at the top, far
from 40 dB. The composite's lower device runs in strong inversion, so the inner node sits high and
the upper device has little room under ``o1``. The pole falls to a quarter of 4 UGB.

Attempt 5, low-voltage cascode MC4 (160/2 um) on the mirror output, mirror 80/2 um undegenerated,
``vc`` from a unit of the reference into copies drawn in the fingers of MC4 and M3:

=============== ============= ============= ============= ============ ============
Corner          0.1 V         0.6 V         Top           Pole (MHz)   4 UGB (MHz)
=============== ============= ============= ============= ============ ============
tt_1p20V_27C    35.5 + 10.5   34.2 + 28.9   32.5 + 24.6   55.5         46.2
ss_1p08V_m20C   32.7 + 18.4   33.4 + 29.3   33.1 + 27.2   54.5         31.4
ss_1p08V_85C    35.4 + 6.0    34.9 + 27.8   33.4 + 21.2   46.4         38.2
ff_1p32V_85C    38.1 + 3.0    34.3 + 28.6   30.4 + 19.3   53.3         67.0
=============== ============= ============= ============= ============ ============

The cascode lifts the first stage by 7 to 11 dB and the gain at 0.6 V to 62.6 dB or more at every
corner. The bottom of the range is left to the driver, which is in triode at VDS = 0.1 V in the
hot corners (3.0 and 6.0 dB). The least first stage is 30.4 dB at ff_1p32V_85C at the top, where
``o1`` falls to 0.27 V and leaves MC4 near its VDS,sat.

Attempt 6, attempt 5 with the driver in weak inversion (140/0.13 um), the ``vg`` replica on a copy
of the driver (MRD 10/0.13 um in two of its 5 um fingers, RS 1/68 um), and a wider and longer
cascode (MC4 640/4 um, its copy MCR 160/4 um):

=============== ============= ============= ============= ============ ============
Corner          0.1 V         0.6 V         Top           Pole (MHz)   4 UGB (MHz)
=============== ============= ============= ============= ============ ============
tt_1p20V_27C    37.3 + 16.6   36.2 + 25.2   35.3 + 25.5   55.2         46.5
ss_1p08V_m20C   34.9 + 19.9   35.4 + 26.6   35.2 + 27.4   53.9         32.8
ss_1p08V_85C    34.6 + 14.1   36.7 + 24.9   36.0 + 23.4   46.2         38.8
ff_1p32V_85C    39.4 + 13.4   35.8 + 24.4   31.6 + 22.4   53.2         63.0
=============== ============= ============= ============= ============ ============

The short driver at 0.8 uA a square is out of triode at 0.1 V output, so the second stage gives
13.4 to 19.9 dB at the bottom instead of 3 to 18 dB, and its halo keeps ``o1`` at 0.30 V at
ff_1p32V_85C and 0.6 V input, 0.13 V above M4's drain. At the top ``o1`` falls to 0.27 V and
MC4 keeps 0.11 V, so the least first stage is 31.6 dB at ff_1p32V_85C at the top, 8.4 dB short
of 40 dB, and the second stage carries the rest there. The first stage at the bottom of the range
(34.6 to 39.4 dB) is near the pair's own bound gmb2 / gds1 of 33.6 to 40.6 dB worked out under
Bounds, so no mirror can give much more there. The mirror pole is
above 4 UGB at three corners and at 0.84 times it at ff_1p32V_85C, where the phase margin is still
70.4 degrees over the range.

Systematic offset
-----------------

Without the degeneration the follower settled with its output 2.4 to 4.9 mV above the input on the
schematic, and 5.06 mV above it on the extracted core at ss_1p08V_85C and 0.1 V input, where the
frame gives no figure. We split it by cause from the closed-loop operating points of the
``gain_budget`` bench, each effect being its current error over gmb1, in mV at the input over the
three inputs.

=============== ============= =============== ===============
Corner          Output (mV)   M1 against M2   M4 against M3
=============== ============= =============== ===============
tt_1p20V_27C    2.4 to 2.9    2.1 to 2.5      0.6 to 1.1
ss_1p08V_m20C   2.9 to 3.0    2.8 to 3.8      0.4 to 0.7
ss_1p08V_85C    3.1 to 4.9    2.1 to 3.3      1.3 to 3.0
ff_1p32V_85C    3.1 to 4.0    1.5 to 1.6      1.7 to 2.4
=============== ============= =============== ===============

M1 runs at a VDS about 0.2 V smaller than M2 (``s - o1`` against ``s - m``) and loses gds1 times
that. M4 sits 4 to 11 mV higher in VDS than the diode M3 in mid-range, and its own gds of 11 to
24 uS turns each millivolt into about 0.1 mV at the input. The source junctions act through the
mirror. At 0.1 V input and 85 C they divert about 5.6 uA of the tail, which lowers ``m`` by about
15 mV while ``vc`` holds ``d4``, so ``d4 - m`` grows to 29 to 36 mV.

Lowering ``d4`` with wider copies put M4 in triode at ff_1p32V_85C (58.3 dB), so we left the mirror
alone and feed ``o1`` a sixteenth of the reference unit (MX1 to MX4, four 4/1 um PMOS in series on
``vbp``). It carries 0.22 to 0.53 uA over the corners and is off in power-down with ``vbp``. On the
extracted core the output then settles within -0.84 to +2.38 mV of the input (``signoff sim
signoff/follower.toml loop range wake startup frame offset`` at the four corners). The cost is
0.33 dB of gain over the range at ss_1p08V_85C, because the lower output leaves the driver less VDS
at 0.1 V, and 0.03 dB at 0.6 V. The record ``offset.txt`` gives every row on the schematic.

Overshoot
---------

In the first circuit the wake passed its final value by up to 110 mV, because the load M7 and the
tail came up together while ``o1`` sat below the driver's threshold, so the output rose on M7's
current alone until M1 lifted ``o1``. In the adopted circuit the wake no longer passes its final
value at any corner. It is limited instead by ``vc``, which one 5 uA unit (MPC) charges into the
gates of MC4 and MCR, and until ``vc`` is up the output creeps up from below.

After a rising input step the adopted circuit first passed its final value by up to 127 mV at the
typical corner (``adopted.txt``). While the output rises, the pair steers the whole tail to M2, and
through CC the first stage asks the output to rise at about 40 uA / 1.5 pF, or 26 V/us. M7 lifts
the 5.45 pF on ``out`` at only about 17 V/us, and its current drops by a quarter as the rising
output couples through M7's gate to drain capacitance into ``vbp``. The loop therefore pulls ``o1``
down until the driver is off (from 0.42 to 0.17 V). When the output reaches the input, ``o1`` must
climb back 0.2 V on a tail that gives only 17 uA at that moment, since the wells have dragged ``s``
up to 1.16 V and ``vg`` up by 0.33 V through the pair's gate to well capacitance. Meanwhile the
output goes on rising on M7's current.

We grew CC to 36 um square (about 1.9 pF), so that the first stage slews no faster than M7 can
follow and ``o1`` keeps the driver on, and RZ to 33 squares (about 8.9 kohm), which puts its zero
near the unity-gain frequency. The record ``overshoot.txt`` gives the step overshoot as 33.5 mV at
the typical corner and under 2 mV at the other corners, the unity-gain bandwidth up from 8.19 to
8.68 MHz, the phase margin up from 73.3 to 86.6 degrees and the least margin over the range from
70.4 to 77.7 degrees, all on the schematic. The cost is about 12 ns of wake and start-up at
ss_1p08V_m20C (1.354 to 1.365 us and 0.969 to 0.981 us), since the loop integrates through the
larger CC while ``vc`` is still rising. The mirror pole now sits below four times the unity-gain
frequency at three corners, and the phase margin rose at every corner all the same.

A filter on the tail's gate, which had cut the first circuit's overshoots, did little here (127 to
105 mV), because ``vbp`` is disturbed by M7's own drain and not by the tail.

Layout of the input core
------------------------

The input core is drawn by ``layout/input_core.tcl``, which Magic runs in batch mode from
``make layout``. Every device comes from the kit's own generators. The script places them in four
rows inside an 80 x 136 um substrate guard ring, joins them with Metal3 buses along each row and
Metal4 straps between the rows, and writes ``build/input_core.gds``. ``make picture`` draws
``doc/input_core.png`` from it.

============ ==================================================================================
Row          Contents
============ ==================================================================================
Tail         MT, eight 16/1 um fingers in one diffusion, with the dummy fingers MD5 and MD6 at
             its ends, in a well on vdd, and MSD beside it on the ``s`` strap
Pair         M1 and M2, two units each of four 31.25/1 um fingers in the order ABBA, each unit
             in its own n-well island tied by its ring to inp (M1) or inn (M2), with the dummies
             MD1 and MD2 at the ends
Mirror       M3 and M4, two units each of two 20/2 um fingers in the order ABBA, with MD3 and MD4
Cascode      MC4, four units of eight 20/4 um fingers, two by two
============ ==================================================================================

Every drain is an inner strip shared by two fingers, so the drain junctions on ``o1``, ``m`` and
``d4`` are as small as in one diffusion. The extracted pair devices carry their drawn areas. Each
device has 47.5 um2 of drain with 253 um of edge, which sets the right-half-plane zero of M2's drain
junction to ``out``, and 66.25 um2 of source with 379 um of edge (for example ``ad=5.9375p
pd=31.63u as=10.625p ps=63.18u`` on an outer finger). A vss bus along the bottom ties the guard
ring, the mirror's sources and its dummies together by metal. Each NMOS unit has its own substrate
ring. Every port is labelled on Metal3 in the top cell, and so are ``s``, ``m`` and ``d4``, which
the benches probe.

Our own script ``layout/rules.py`` measures two of the kit's rules on the drawn core. The farthest
N+ point lies 10.44 um from a substrate tie, against 20 um for LU.b. The least space beside a wide
line is 0.60 um on Metal3 against 0.24 um, and no other layer has a wide line with a neighbour
within the rule's reach. The script fails on a missing or unreadable layout, and its tests in
``tests/test_rules.py`` hold it to cases on both sides of each limit.

The extracted core has 820 fF of wiring (``signoff run signoff/input_core.toml``).

======= ================= =================================================================
Net     To vss            Largest couplings
======= ================= =================================================================
vc      319 fF            o1 53 fF, d4 52 fF
m       55 fF             s 18 fF, vg 12 fF
d4      35 fF             vc 52 fF, o1 16 fF
o1      5 fF              vc 53 fF, s 18 fF, vg 12 fF
vg      3 fF              inp 27 fF, inn 27 fF, s 22 fF
======= ================= =================================================================

Most of this is gate capacitance. The kit's Magic rules give every gate its area and edge
capacitance to bulk and to its strips, on top of what the device model holds. A single 20/4 um
finger extracted alone shows 9.84 fF to bulk, and across MC4 that makes the 319 fF on ``vc``. It
slows the wake at the slow cold corner by 58 ns of the 72 ns that the extracted core costs there.

Capacitance of the input wells
------------------------------

Magic extracts no n-well to substrate capacitance on this kit, so each input well keeps an
estimated load in ``spice/amplifier.spice``. Each pair device is two islands of 7.46 x 33.35 um,
498 um2 with 163.2 um of edge in all. The kit models no plain n-well junction, so we take its
isolation box's n-well to substrate junction at zero bias (0.07013 fF/um2, 0.4713 fF/um of edge and
0.3898 fF/um for the 14.4 um of corners of each island). That gives 34.9 + 76.9 + 11.2 = 123 fF a
device, the largest value over the input range.

The extraction holds the core's own wiring. The runs of ``vg``, ``o1`` and ``vc`` from the core's
edge to the reference and the output stage keep their estimates of about 150 um each (30 fF), since
no top level is drawn. The estimates cover the whole run, so the part inside the core counts twice.

Corners and crossings
---------------------

Every locked row runs at the four corners of the specification, and the offset at 100 samples at
the typical corner, at 0.1 V and VDD - 0.15 V input as well (stretch rows of our own). ``make
crossings`` runs the loop, range, wake, sleep, illegal and 1 us start-up benches once more at the
crossings that the specification's ranges allow, with the core extracted, and writes
``crossings/record.txt`` (generated, with its commit).

=================== ============ ============ ========== ========== ===========
Crossing            Gain 0.6 V   Gain range   Stability  Wake       s - o1
=================== ============ ============ ========== ========== ===========
ss_1p32V_m20C       62.3 dB      55.4 dB      85.1 deg   1.20 us    0.239 V
ff_1p08V_85C        59.7 dB      52.5 dB      79.3 deg   0.71 us    0.334 V
ff_1p08V_m20C       60.0 dB      52.5 dB      85.2 deg   0.91 us    0.246 V
sf_1p08V_85C        61.4 dB      51.6 dB      83.3 deg   0.88 us    0.281 V
fs_1p08V_85C        60.5 dB      51.8 dB      87.3 deg   0.90 us    0.313 V
ss_1p08V_m20C_bcs   61.0 dB      53.5 dB      88.2 deg   1.28 us    0.206 V
ff_1p32V_85C_wcs    60.4 dB      53.3 dB      79.9 deg   0.73 us    0.340 V
=================== ============ ============ ========== ========== ===========

Every crossing starts, wakes within 0.71 to 1.28 us and starts up from a 1 us ramp within
0.91 us, and the power-down current is at most 118.3 nA. The gain at 0.6 V falls under 60 dB in the two fast corners at 1.08 V (59.69 and
59.96 dB). There the driver's VGS is lowest and leaves MC4 at its VDS,sat, as at ff_1p32V_85C,
where the row holds by 0.14 dB. This stands in the pending list. With en = pd = 0 the pair's sources
sit up to 526 mV above their wells (ff_1p08V_m20C).

Noise
-----

The input-referred noise at 100 kHz is 54.9 nV/rtHz at the typical corner (sign-off of commit
46a53c3), against the stretch goal of 40 nV/rtHz. In the first circuit, with its degenerated
mirror, it was 50.4 nV/rtHz, of which M1 and M2 gave 43 % each. The pair's shot noise alone,
2qI at 20 uA a device over a gmb of about 120 uS, is about 30 nV/rtHz, and the undegenerated mirror
now adds about as much again. Only more pair current would lower it, and the supply budget has no
room for that.

Model
-----

The Python model in ``model/`` is the two-stage small-signal model of the follower with one more
node. The first stage drives ``o1`` with

.. code::

    Gm(s) = gmb1/2 + (gmb1/2 - s Cdb2) / (1 + s/wm)

since the half of the signal that M1 carries arrives at once, while M2's half waits for the mirror
pole ``wm``, and M2's drain junction (its well is ``out``, its drain the mirror diode) feeds the
mirror with the opposite sign. ``o1`` carries G1 and C1, the Miller network is CC in series with RZ,
and the driver sinks gm6 from ``out``, which carries G2 and C2 with the sample capacitor. The
fourth node is ``vbp``. M7's gate-drain capacitance moves ``vbp`` with the output, and ``vbp`` sets
both the load's current and the tail's, so the load follows the output a little and the tail
current reaches ``o1`` through the mirror's delay. The loop is broken between ``out`` and ``inn``
and its two injections are combined as in the loop bench. The gain is the product of the stage
gains gmb1/G1 and gm6/G2.

The ``model`` bench of ``signoff/follower.toml`` takes every parameter from two block runs at the
same corner, on the same netlists as the other benches (the core extracted).
``benches/blocks/operating.sp`` runs the three blocks with the wire from the core's ``o1`` to the
output stage's ``o1`` cut and every signal port held by a source. It finds the ``o1`` at which the
output stage sinks exactly its load's current, then the ``inn`` at which the core takes what the
output stage gives ``o1``, which is the systematic offset. It also saves every device's gm and
current and the noise current of each block at 100 kHz. ``benches/blocks/ports.sp`` holds the
blocks at those levels, with ``vbp`` cut between the reference and the blocks it biases, and drives
each of the seven ports in turn. The admittances between the joined ports give the model's
parameters. Conductances are read at 1 kHz and capacitances at the model's own unity-gain
frequency. The reading starts at 1 MHz and follows the crossing until it moves by less than 1 %,
which takes two or three readings. The mirror pole and Cdb2 are fitted to the first stage's
transconductance at that frequency. The wire loads come from ``spice/amplifier.spice`` and the
load on ``out`` from ``benches/loop.sp``, so the model sees what the loop bench sees. The bench then
runs the loop and noise benches' decks on the whole follower at the corner and prints both.

The offset is the root sum of each device's threshold and current-factor mismatch, with the kit's
figures for the lv devices (2.2 and 3.9 mV um for the threshold of the p and n devices), each
referred to the input by its gm or current over gmb1. The noise is the sum over the devices of
each block's short-circuit noise current, the first stage's over |Gm| and the output stage's over
the driver and the load on ``o1``.

The table gives the model against the transistors from the model bench in the sign-off of commit
9fcae5a (input core extracted, reference and output stage as schematics). The row
model_ugb allows 15 %, and we aimed at 5 %.

==============  ============  ============  =========  ==============  ============  =============
Corner          Gain (dB)     UGB (MHz)     Error      PM (deg)        Noise (nV)    Offset (mV)
==============  ============  ============  =========  ==============  ============  =============
tt_1p20V_27C    61.26 / 61.26 13.28 / 13.81 3.8 %      100.7 / 96.5    54.6 / 54.9   1.83
ss_1p08V_m20C   61.91 / 61.91 8.38 / 8.58   2.3 %      105.4 / 103.6   57.6 / 57.8   1.98
ss_1p08V_85C    61.51 / 61.50 11.11 / 11.61 4.2 %      103.7 / 100.1   59.3 / 59.6   1.65
ff_1p32V_85C    60.15 / 60.14 19.23 / 19.53 1.6 %      91.7 / 85.2     50.8 / 51.0   1.60
==============  ============  ============  =========  ==============  ============  =============

Each pair is the model, then the transistors. The offset sigma of the model at the typical corner,
1.83 mV, compares with 1.93 mV from the 100 samples of row offset_sigma. M3 and M4 give 1.17 mV
each and M1 and M2 0.55 mV each, so the undegenerated mirror sets the offset, as it sets half the
noise. At the typical corner the model puts the dominant pole at 8.7 kHz, the second pole at 55
MHz, the zero of RZ at -10.8 MHz (left half plane), the mirror pole at 21 MHz and Cdb2 at 264 fF.
The mirror's lead outweighs the junction, so the first stage's single zero lies at -97 MHz, in the
left half plane. The phase margin of the model is 2 to 6 degrees high, mostly because the
couplings through ``vbp`` are taken as a conductance and a capacitance.

The model's phase margin is held to the specification's 55 degrees as a row of our own,
model_phase_margin. The fault ``small_miller_cap`` draws CC at 12 x 12 um, a ninth of its area.
In the fault runs of the same sign-off the transistors then cross unity at 20 to 28 MHz with 3.9
to 7.9 degrees of margin over the four corners, and the model at 21 to 30 MHz with 9.2 to 13.8
degrees, so both phase_margin and model_phase_margin fail.

Failures met on the way
-----------------------

vg collapsed to 33 mV
    This and the next failure were seen in our early sizing runs, a sweep of our own over the four
    corners that was not kept. The first replica used a one-finger 24 um PMOS to copy the 16 um fingers of the reference diode,
    and it gave 2.5 times less current than its width promised. The sink of the replica then took
    more than the replica could pass, and ``vg`` fell to ground. We now build every PMOS copy from
    whole 16/1 um fingers and give the replica 15 uA in and 5 uA out.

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
    bench's 1 kohm source. The frame bench compared the output with the source, not with the pin, and
    gave no figure at ff_1p32V_85C. It now compares with the pin voltage of the enabled operating
    point. The output is within 3.3 mV of the input at every level and corner.

Driver width
    The driver's VGS must match the mirror diode's voltage, or the mirror output leaves saturation
    and the output moves off the input. In our sizing sweep a 70 um driver left the output 5.1 mV
    below the input at the top of the range at ff_1p32V_85C. At 60 um the signoff run gives 3.3 mV at
    worst, with 2 dB more gain at 0.6 V and 1 dB less at the range ends.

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

