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
