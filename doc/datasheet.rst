Follower datasheet
==================

.. include:: generated/runs.rst

The follower is a 1.2 V unity-gain buffer, a hard macro on IHP SG13G2. It drives the 5 pF sample
capacitor of an image sensor's column ADC with at least 5 MHz of unity-gain bandwidth, takes inputs
from 0.1 V to VDD - 0.15 V with at least 50 dB of loop gain, sleeps between frames and wakes to a
settled output within 2 us.

Its input is a pair of sg13_lv_pmos devices driven on their n-wells. Their gates sit at a fixed bias
``vg``, and each input drives its own device's well, so the pair works from ground to near the supply
without a second, complementary pair. The pair's drains fold into two NMOS sinks through hv
cascodes, and a PMOS mirror turns the two branches into the first stage's output ``o1``. That feeds
a Miller-compensated common-source output stage, a PMOS driver in weak inversion over an hv NMOS
load. A self-biased constant-gm reference with a start-up branch biases both stages and makes
``vg``, the cascode bias ``vc``, the sink bias ``vbn`` and the load bias ``vbo``. The inverting
input is the output, so the macro has one signal input. Enable and power-down are pins, and the
macro holds no logic.

Block diagram
-------------

::

                en pd
                 |  |
          +------v--v------+  vbp, vg, vbn, vc, vbo
          | bias_reference |----------------------+
          +----------------+                      |
                                                  v
     in --->[well M1]  +-------------+   o1   +--------------+
                       |  input_core |------->| output_stage |---+---> out
     out -->[well M2]  +-------------+        +--------------+   |
      ^                                                          |
      +----------------------------------------------------------+

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Block
     - View
     - Contents
   * - bias_reference
     - schematic
     - constant-gm core with its start-up branch, the ``vg`` replica, the ``vc``, ``vbn`` and ``vbo``
       biases, and the switches that turn it off on pd
   * - input_core
     - drawn in Magic
     - the bulk-driven pair M1 and M2 (each in its own wells), the tail, the sinks, their cascodes,
       the mirror, the power-down holds and the dummies, each matched group interdigitated or
       common-centroid
   * - output_stage
     - schematic
     - the driver and its load, the Miller capacitor with its nulling resistor, and the switches
       that hold ``out`` at vss and ``o1`` at vdd in power-down

Every follower bench simulates the input core as Magic extracts it from the drawn layout, and the
reference and output stage from their schematics, with estimated wire loads between the blocks.
The drawn core is shown below.

.. image:: input_core.png
   :width: 45%

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - ground and substrate
   * - in
     - input
     - 0.1 V to VDD - 0.15 V, drives the n-well of M1. Draws current near the bottom of the range
       when hot (see Input current).
   * - out
     - output
     - drives 5 pF plus its wire, and is held at vss in power-down
   * - en
     - input
     - 1 enables. Driven as the complement of pd, with the sequence given in Pin rule.
   * - pd
     - input
     - 1 powers down. Driven as the complement of en, with the sequence given in Pin rule.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Input
     - 0.1 V to VDD - 0.15 V
   * - Load
     - 5 pF sample capacitor plus an estimated 0.2 pF of wire
   * - Source of the input
     - 1 kohm with 10 ns edges in every bench

The specification sets four corners, and the sign-off adds a fifth, fast at 1.08 V and 85 C, a
crossing inside the specification's ranges where the gain is least. Every row holds at each of the
five unless it names fewer. Passives follow the transistors' direction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt_1p20V_27C
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_1p08V_m20C
     - slow
     - 1.08 V
     - -20 C
     - worst case
   * - ss_1p08V_85C
     - slow
     - 1.08 V
     - 85 C
     - worst case
   * - ff_1p32V_85C
     - fast
     - 1.32 V
     - 85 C
     - best case
   * - ff_1p08V_85C
     - fast
     - 1.08 V
     - 85 C
     - best case

Normal operation
----------------

Results at every corner
~~~~~~~~~~~~~~~~~~~~~~~

The table below gives every row of the sign-off at every corner and condition that it was run at.
The margin is the distance from the specification's limit, positive where the limit holds, and the
status is the sign-off's verdict on the row as a whole. The source column tells whether a figure
comes from the schematic, from the whole buffer with the extracted core, or from the Python model.
signoff words its rows "on the schematic", since the reference and the output stage have no layout
and ran as schematics. The table takes the source from each run's netlists, which show the core
extracted. The rows model_ugb and model_phase_margin come from the
Python model, whose bench simulates the blocks at each corner, computes the model and compares it
with the whole follower's loop at the same corner (section Model of the design notes).

.. include:: generated/signoff_rows.rst

Loop gain
~~~~~~~~~

The loop is broken between ``out`` and the inverting well by a probe that injects a voltage and a
current in turn, and the two runs are combined into the return ratio, so the load that the well
puts on the output stays in the loop. The plot shows the typical corner at 0.6 V input, from the
loop bench of |follower run|.

.. image:: plots/loop.png

The gain and phase margin over the input range at every corner come from the range bench of the
same run. The dashed lines are the specification's limits. The gain is highest in the middle of
the range and falls at both ends, where the output stage runs out of room. At the bottom the load
has only 0.1 V across it, and at the top the driver has only 0.15 V, most of all at the fast hot
corners.

.. image:: plots/range.png

Wake
~~~~

When en rises and pd falls, the reference starts by itself, the mirrors come up, and the output
slews from vss to the input. The plot shows the output at 0.6 V input after enable at the typical
and the slow cold corners, from the wake bench of |follower run|. The shaded band is the
specification's 0.6 mV, and the dashed lines mark where the output enters it for good.

.. image:: plots/wake.png

Supply current
~~~~~~~~~~~~~~

The table gives the supply current, enabled at 0.6 V input, at the five corners and at the
crossings that the specification's ranges allow. The specification's limit of 250 uA holds at the
typical corner only. The constant-gm reference sets every branch current, and its current follows
its rppd resistor and rises with temperature. The follower therefore draws the most, and more than
250 uA, at the fast hot corners with best-case passives. Size the supply of a column of followers
from the largest figure in this table, not from the limit.

.. include:: generated/supply.rst

Input current
~~~~~~~~~~~~~

At 85 C the pair's source junctions are forward biased near the bottom of the input range, and
current flows out of the input pin into the source. A source of resistance R then moves the
follower's input by the current times R, and the output follows it. Each microampere gives 1 mV of
error per kilohm of source resistance, so the last column of the table is the error per kilohm at
each input. For a given error budget, keep the source resistance below the budget divided by the
current at the lowest input used. The current falls by a factor of about four every 0.1 V, and
changes sign between 0.5 and 0.6 V, where the pair's junctions stop conducting. Above that a leakage
of at most 5.5 nA flows into the pin.
Every corner is simulated at 85 C, so ss_1p08V_m20C gives the same figures as ss_1p08V_85C. The
figures come from the input_current bench of |follower run|, with the input swept at its source
behind the bench's 1 kohm.

.. include:: generated/input_current.rst

.. image:: plots/input_current.png

Noise
~~~~~

The input-referred noise at 100 kHz is 38.7 nV/rtHz at the typical corner and 0.6 V input (row
input_noise, from |follower run|), under the specification's stretch limit of 40 nV/rtHz. Every
device's noise reaches the input through the bulk transconductance of a pair device, about a fifth
of its gm. The pair gives two thirds of the power, 18.4 nV/rtHz of white and 12.0 nV/rtHz of flicker
noise a device, the sinks a fifth and the mirror a tenth. The plot shows the spectrum from the
noise bench of the same run, with the four largest devices and the rest summed. The flicker noise
rises below about 100 kHz, and above 10 MHz the input-referred density rises as the loop runs out
of gain.

.. image:: plots/noise.png

Integrated from 1 kHz to 100 MHz the output carries 174 uV rms at the typical corner (row
output_noise), six times the kT/C noise of the 5 pF sample capacitor, 28.8 uV at 27 C (row
sample_ktc).

Supply rejection
~~~~~~~~~~~~~~~~

A small signal on vdd reaches the output of the closed follower at 0.6 V input attenuated by
-76 dB at 1 kHz, -39 dB at 100 kHz and -19.6 dB at 1 MHz at the typical corner, and by -35.6 and
-15.8 dB at 100 kHz and 1 MHz at ss_1p08V_m20C (rows supply_rejection_1k, supply_rejection_100k
and supply_rejection_1meg below, from |follower run|). The first stage's output must follow vdd
for the PMOS driver, and it does so by charging the Miller capacitor, so the rejection falls with
the loop gain above a few tens of kilohertz. Filter the supply of a column of followers below
1 MHz where the ADC needs more.

Special cases
-------------

Power-down
~~~~~~~~~~

With pd = 1 and en = 0 the reference and its start-up branch carry no current, ``vbp`` is pulled to
vdd, ``vg``, ``vbn``, ``vc`` and ``vbo`` to vss and ``o1`` to vdd, and an NMOS switch holds ``out``
at vss. The only current from vdd is leakage. The pair's sources and drains are held at vss, so
neither pair device is forward biased against its well whatever the input. The output level, supply
current and forward bias below come from the sleep bench at 0.6 V input. The specification's limit
of 300 nA on the power-down current holds at ff_1p32V_85C (row powerdown_current above).

Illegal pin states
~~~~~~~~~~~~~~~~~~

The pins en and pd have two states that are not a legal pair. With en = pd = 1 the follower is
powered down as with pd alone, and its output is held at vss with the pair reverse biased. The
switch that pulls ``vbp`` to vdd works on en, though, so ``vbp`` is not held and the current
sources leak more than in the legal power-down at the fast hot corners.

With en = pd = 0 every switch on pd is open and the reference's foot is cut, so nothing holds
``vg`` or ``out``. The start-up branch lifts the reference's foot onto ``vg``, and the pair's
sources rise above their wells. The supply current stays small, but the output floats at a level
that depends on the corner, and the pair's sources sit up to about 0.5 V forward above their wells
at the crossings. That is the forward bias that the power-down is designed to avoid. The tables
give both states at the five corners, from the sleep and illegal benches of |follower run|, and at
the crossings, from |crossings run|.

.. include:: generated/pin_states.rst

Pin rule
~~~~~~~~

Drive en and pd as complements. Every change between enabled and powered down must pass through
en = pd = 1, which is powered down, and never through en = pd = 0:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Order of the edges
   * - Enabled to powered down
     - raise pd first, then lower en
   * - Powered down to enabled
     - raise en first, then lower pd

There is no circuit fix for the en = pd = 0 state, so this rule stands in for one.

Known limits
~~~~~~~~~~~~

After the wake the output may pass its final value before it settles, by up to 6.7 mV at the
typical corner and 0.6 V input, and fall back by up to 4.3 mV after first entering the 0.6 mV band
at ff_1p32V_85C (rows wake_overshoot and wake_fall below, from |follower run|). A falling step of
the whole range passes its final value by up to 11.8 mV at ff_1p08V_85C (row step_overshoot). The
pair's leading device carries more current than its sink on every step, so its fold node rises to
the pair's source until the loop recovers (rows fold_margin_wake and fold_margin_frame). The
settling rows hold all the same, and these rows stand in the pending list against our own targets
of 5 mV, no fall and 0.1 V. At the cold crossing with best-case capacitors and 0.1 V input the
output reaches 0.1 V, falls back to about -5 mV and settles 1.35 us after enable (``make crossings``
on commit f44a003, input core extracted).

The least unity-gain bandwidth at 0.6 V input is 5.80 MHz at ss_1p08V_m20C, and it is lower
towards the top of the input range, since the wells rise against the pair's source there and the
bulk transconductance falls. Every bandwidth figure here is for a follower without mismatch. At
ss_1p08V_m20C the fold carries little current, so mismatch spreads the bandwidth widely there, and
some followers fall below 5 MHz, most often near the top of the input range. The least phase margin
over the input range is 60.2 degrees at ff_1p32V_85C (rows unity_gain_bandwidth and stability, from
|follower run|). Both rows meet the specification with less room than the follower had before the
noise plan, since the pair's bulk transconductance spreads 3.2 times over the corners.

Stretch rows
~~~~~~~~~~~~

These rows are printed by the sign-off and gate nothing. They hold the specification's stretch rows
and the rows of our own: the pair's bulk factor, the headroom of the first stage, the illegal pin
states, the probe's loading, the settled output's distance from the input, the offset at the ends
of the range, the overshoots and the wake's fall, the fold's distance from the pair's source, the
order in which ``vbn`` and ``vbp`` settle at wake, the tail's margin through the frame, the supply
rejection, the integrated output noise beside kT/C, the targets of the margin and noise plans, and
the model against the transistors on gain, phase margin and noise with its offset from the kit's
mismatch figures.

.. include:: generated/stretch_rows.rst
