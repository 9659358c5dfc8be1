Margin candidates
=================

The first circuit met both gain rows by 0.14 and 0.21 dB, and the fifth corner, ff_1p08V_85C, gave
59.7 dB at 0.6 V. Its first stage was bounded by M1's own output conductance and its mirror stack
had no room under the driver's VGS, so no sizing of that structure could give margin. Two
structures were worked out on paper before anything was built, and the chosen one was given to a
reviewer before it was built. This note keeps the predictions, the choice and the records of what
was built.

Predictions
-----------

``make predict`` runs ``predict_margin.py``, which writes ``predictions_margin.txt`` beside this
file. It takes the device table of ``make characterise`` and the operating points of the first
circuit at commit 8e0d34d (``gain_budget``, ``input_current``, ``supply`` and ``noise`` on the
schematic), which are typed into the script, and works out each stage's gain at three inputs, the
node voltages, every device's margin past VDS,sat, the phase margin at the largest gmb, the offset,
the noise, the supply, the input current at 85 C and the charge and kick on ``vg``. These are
predictions on paper, not simulations.

Candidate C folds the pair's drains into two NMOS sinks with cascodes, and a PMOS mirror on top
drives ``o1``, so that ``o1`` sits near vdd less the VSG of a PMOS driver and M1's output
conductance is divided by the cascode's gain. Candidate A' with H keeps the first circuit, doubles
the pair's length at the same width and cancels half of M1's conductance on ``o1`` by partial
positive feedback.

============== ======== ================= =================
Corner         Input    C (dB)            A' with H (dB)
============== ======== ================= =================
ff_1p08V_85C   0.1 V    46.2 + 12.2       44.1 + 13.6
ff_1p08V_85C   0.6 V    42.9 + 32.1       39.4 + 24.3
ff_1p08V_85C   0.93 V   41.3 + 19.9       35.5 + 22.2
ss_1p08V_m20C  0.1 V    47.6 + 21.7       42.6 + 19.8
ss_1p08V_m20C  0.6 V    45.1 + 33.2       42.1 + 26.6
ss_1p08V_m20C  0.93 V   43.9 + 25.9       41.6 + 27.5
============== ======== ================= =================

Each cell is the first stage plus the second stage. We chose C. A' with H gives 63.7 dB at 0.6 V
at ff_1p08V_85C, on the target of 63 dB with no room, and the cancellation rests on how well a
copy matches gds1 over the range. Its doubled gate puts 2.91 pC on ``vg`` in a full-range step,
with a kick of 129 mV and a recovery of 424 to 898 ns, which the third review (T2) warned of. C
predicted 75.0 dB at 0.6 V, an input current at 85 C of 14 nA against 3.4 uA, since ``s`` sits
lower over the wells, and 105 mV of kick on ``vg`` with 142 mV of tail margin left.

Review and build
----------------

Candidate C was given to a reviewer who had no part in it, with the specification, the plan and
the netlists, and asked to break it at the worst corner. Its findings are in the design review
(W1 to W4). While it was built, the sizes moved from the paper's for the reasons kept in the
design notes (Failures met on the way): the cascodes became hv devices, since lv cascodes leaked
from ``o1`` in power-down, the sinks grew to 6 um for the offset, the mirror shrank to 8/0.5 um
for its pole and the wake, and the tail grew to 50 uA with CC at 32 um square for the bandwidth at
the slow cold corner.

Records
-------

Each record is written by ``record.sh`` from commit d4482a8, with the patch that it names, and
runs every bench of the follower at the five corners on the schematic, the offset at 100 samples
at the typical corner and the systematic offset at every corner. Each exits with status 1, because
``signoff sim`` judges the supply row at every corner that it is given (349 uA at ff_1p32V_85C)
while the specification sets it at the typical corner, where every record gives 229 uA.

==================== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
Record               Gain    Range   Least   UGB     Offset  Noise   Wake    Step    Wake    Wake
                     0.6 V           PM              sigma   at tt   over.   over.   fall
==================== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
folded.txt           71.36   55.65   72.2    8.24    1.48    69.8    7.47    5.47    6.18    0.978
folded_mirror.txt    73.47   57.76   69.4    8.22    1.28    63.7    11.73   8.93    7.45    1.007
folded_cascode.txt   71.51   55.79   71.4    8.38    1.47    69.5    11.89   8.45    6.83    1.005
folded_clamp.txt     71.34   55.60   72.1    8.23    1.48    69.8    7.71    7.25    0       0.961
==================== ======= ======= ======= ======= ======= ======= ======= ======= ======= =======

Gains in dB, the least over the five corners, phase margin in degrees, bandwidth in MHz at
ss_1p08V_m20C, offset in mV, noise in nV/rtHz, overshoots and falls in mV, and the wake in us, each
the worst over the corners and inputs.

``folded.txt`` is the adopted circuit. ``folded_mirror.txt`` draws the mirror at 12/0.75 um, which
lowers its flicker noise and offset but slows the mirror, so the wake overshoots by 11.7 mV.
``folded_cascode.txt`` doubles the cascodes and their copy, which gives the vc source 11 mV more
room at the slow hot corner (W3 of the review) and costs 4.4 mV of wake overshoot. ``folded_clamp.txt``
adds a structure, an hv PMOS from each fold node to vss with its gate on vss, which turns on only
when a fold node rises towards ``s`` in a large step. It removes the wake's fall at every corner but
raises the step overshoot from 5.5 to 7.2 mV, and in a scan of its width (4, 6, 8 and 12 um, not
kept) the fall came back at 6 and 12 um. With the core extracted the adopted circuit's step
overshoot is already 10.9 mV, so we kept the circuit without clamps.

Predictions against the adopted circuit
---------------------------------------

================================ ===================== =====================
Figure                           ff_1p08V_85C          ss_1p08V_m20C
================================ ===================== =====================
Gain at 0.1, 0.6, 0.93 V         57.0, 72.3, 58.5      72.3, 79.7, 71.1
(predicted)                      58.3, 75.0, 61.2      69.2, 78.3, 69.8
s over the range (V)             0.539 to 0.714        0.456 to 0.606
(predicted)                      0.503 to 0.703        0.481 to 0.652
Fold nodes (V)                   0.274                 0.170
(predicted)                      0.252                 0.338
o1 (V)                           0.696 to 0.728        0.587 to 0.609
(predicted)                      0.702                 0.589
Least phase margin (deg)         72.8                  79.9
(predicted, at 0.1 V)            63.4                  64.3
Supply (uA)                      317.6                 145.6
(predicted)                      281                   133
================================ ===================== =====================

The gains come from ``make budget`` on commit d4482a8 (schematic) and the phase margins from
``folded.txt``. The stage gains land within 3.4 dB of the paper's, and the nodes within 50 mV but
for the fold nodes at the slow cold corner. The paper put them at the sink's VGS, and the adopted
cascode bias holds them at the replica's level, 168 mV lower. The supply is higher since the tail
grew to 50 uA. The paper missed three figures by more. The offset sigma was predicted at 1.12 and 1.20 mV from threshold
mismatch alone, and the adopted circuit gives 1.48 mV on the schematic and 1.73 mV with the core
extracted, since the sinks and the short mirror add their current-factor mismatch. The noise was
predicted at 38 and 43 nV/rtHz from shot and thermal noise alone, and the adopted circuit gives
67.6 and 69.1 nV/rtHz, since the short mirror's flicker noise is a third of the power at 100 kHz.
The input current at 85 C was predicted at 14 nA and is 185 nA at ff_1p08V_85C, which is still
an eighteenth of the first circuit's.
