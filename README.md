# Follower

The follower is a 1.2 V rail-to-rail-input unity-gain buffer, a hard macro on IHP SG13G2. It drives
the 5 pF sample capacitor of an image sensor's column ADC with at least 5 MHz of unity-gain
bandwidth, takes inputs from 0.1 V to VDD - 0.15 V, sleeps between frames and wakes to a settled
output. Its input is a pair of sg13_lv_pmos devices driven on their n-wells (bulk-driven), with the
gates held at a fixed bias. The pair's drains fold into two NMOS sinks through hv cascodes, and a
PMOS mirror turns the two branches into the first stage's output. The pair is wide (750/1 um a
device) and runs at 50 uA a side in deep weak inversion, for an input noise under 40 nV/rtHz. That feeds a Miller-compensated
common-source output stage, a PMOS driver in weak inversion over an hv NMOS load. A self-biased
constant-gm reference with a start-up branch biases both stages. Enable and power-down are pins,
and the macro holds no logic. In power-down the output is held at vss.

```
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
```

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | substrate and ground |
| in | input | 0.1 V to VDD - 0.15 V, drives the n-well of M1; draws up to 1.04 uA at 85 C (sign-off of commit c8bbcd5, core extracted) |
| out | output | drives 5 pF plus wire, held at vss in power-down |
| en | input | 1 enables, driven as the complement of pd |
| pd | input | 1 powers down, driven as the complement of en |

## Results

The figures below come from the sign-off of commit c8bbcd5, run by `make datasheet` (signoff 1.6c).
Both configurations end SIGNOFF PASS, and the three planted faults of the follower and the layout
fault of the core are caught. The rows ran with the input core extracted from its drawn layout and
the reference and output stage as their schematics. signoff words each row "on the schematic"
because two of the three leaves have no layout, which is true of those two. The typical column is
tt_1p20V_27C, and the worst column is the worst of the five corners of the sign-off (typical, slow
at 1.08 V and -20 C, slow at 1.08 V and 85 C, fast at 1.32 V and 85 C, fast at 1.08 V and 85 C), or
of the corners that the row names. The datasheet gives every row at every corner.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| open_loop_gain, at 0.6 V | 60 dB or more | 85.1 dB | 79.8 dB (ff, 1.08 V, 85 C) | met |
| gain_over_range, 0.1 V to VDD - 0.15 V | 50 dB or more | 72.5 dB | 62.9 dB (ff, 1.32 V, 85 C) | met |
| unity_gain_bandwidth, at 0.6 V | 5 MHz or more | 10.5 MHz | 5.80 MHz (ss, 1.08 V, -20 C) | met |
| phase_margin, at 0.6 V | 55 deg or more | 78.6 deg | 72.3 deg (ff, 1.32 V, 85 C) | met |
| stability, least over the range | 55 deg or more | 70.9 deg | 60.2 deg (ff, 1.32 V, 85 C) | met |
| offset_sigma, 100 samples | 3 mV or less | 1.11 mV | (typical only) | met |
| core_offset_sigma, core alone, 100 samples | 3 mV or less | 1.05 mV | (typical only) | met, DRC clean, LVS match |
| supply_current | 250 uA or less | 239.3 uA | (typical only) | met |
| powerdown_current | 300 nA or less | | 141 nA (ff, 1.32 V, 85 C only) | met |
| wake_settling, to 0.6 mV | 2 us or less | 0.91 us | 1.54 us (ss, 1.08 V, -20 C) | met |
| startup, 1 us and 100 us ramps | 2 us or less | 0.21 us | 0.43 us (ss, 1.08 V, -20 C) | met |
| function_typical, frame sequence | 2 us or less | 0.91 us | (typical only) | met |
| function, frame sequence | 2 us or less | 0.91 us | 1.54 us (ss, 1.08 V, -20 C) | met |
| model_ugb, model against transistors | 15 % or less | 0.83 % | 2.41 % (ff, 1.32 V, 85 C) | met |
| model_phase_margin (our own row) | 55 deg or more | 80.2 deg | 74.6 deg (ff, 1.32 V, 85 C) | met |
| input_noise at 100 kHz (stretch) | 40 nV/rtHz or less | 38.7 nV/rtHz | (typical only) | met, gates nothing |
| input_current at 85 C (reported) | none | 0.52 uA | 1.04 uA (ff, 1.32 V, 85 C) | reported |

The rows model_ugb and model_phase_margin are the Python model's figures from the same run, and
every other row is a transistor figure. The noise meets the specification's stretch limit since the
pair was made three times wider and given twice the current, which cost most of the margin that the
folded stage had on bandwidth and phase. The least unity-gain bandwidth at 0.6 V input keeps
0.80 MHz, and less towards the top of the input range, and the least phase margin keeps 5.2 degrees. At the crossings the gain is 81.6 dB at 0.6 V and 64.2 dB over the range at worst, and the
least phase margin 58.8 degrees (`make crossings` on commit f44a003, input core extracted). The output noise integrated from 1 kHz to 100 MHz is 174 uV rms at the
typical corner, against 28.8 uV of kT/C on the 5 pF sample capacitor. The rows of our own (the
margin targets, headroom, overshoots, the fold's distance from `s`, the order of the biases at wake,
supply rejection, offset at the range ends, illegal pin states) are printed by the sign-off as
stretch rows, and those that miss their targets (noise and supply against the tighter targets of our
own, bandwidth, the top of the phase band, wake, overshoots, the fold, supply rejection, input
current) stand in `signoff/pending` with the records that tried them. The design, the noise plan,
the recorded attempts and each failure met on the way are in the design notes and the note Noise
candidates, and the faults that the design reviews found, with what the benches showed for each,
are in the design review.

## Running it

Both commands set up what they need (Python packages from PyPI) and build the leaf netlists from
their xschem schematics first. The main job runs the frame sequence of the whole buffer (asleep at
0.6 V, wake, then steps to 0.1 V, VDD - 0.15 V and 0.6 V) at the typical corner and prints its
worst settling time:

```
make frame
```

The test command runs the project's own tests (measurement code, device roles, the model's
arithmetic, the datasheet's tables and plots, our rule measure), draws the input core, prints the open items and runs the whole sign-off of both configurations:

```
make test
```

CI runs `.ci/run`, which checks that the tools are there and calls `make test`.

The Python model runs inside the sign-off as the bench `model`, which simulates the blocks at each
corner, writes the model's parameters into its run folder as `parameters.txt` and compares the
model with the whole follower. The model reads such a file on its own as well, and prints its
stage gains, poles and zeros, bandwidth, phase margin, offset and noise with their split by device:

```
python3 -m model build/signoff/follower/spec/model/tt_1p20V_27C/parameters.txt
```

Other targets, run by hand and recorded:

| Target | What it does |
|---|---|
| `make layout` | draws the input core into `build/input_core.gds` and measures LU.b and the wide-metal spacing on it |
| `make picture` | draws `doc/input_core.png` from the layout |
| `make characterise` | tabulates the candidate devices at the five corners into `characterise/devices.txt` |
| `make budget` | prints each stage's gain, each device's conductance and each reference device's margin past VDS,sat at three inputs and five corners |
| `make predict` | writes the paper predictions of the margin candidates into `doc/attempts/predictions_margin.txt` |
| `python3 -m measure.time_step` | runs a transient bench at a series of largest steps and prints how far each figure moves when the step is halved |
| `make crossings` | runs the short benches at the corner crossings into `crossings/record.txt` |
| `make datasheet` | runs the sign-off, the supply bench at every corner and crossing and the pin-state benches at the crossings, then writes the datasheet's tables into `doc/generated/` and its plots into `doc/plots/` (`JOBS=3` limits signoff to three cores) |

## Tools

The project needs the machine's EDA tools on PATH: xschem, ngspice, Magic and `signoff`, with the
IHP SG13G2 kit under `$PDK_ROOT`. Python packages (pytest, numpy, klayout, matplotlib) come from PyPI.
`signoff` is the project's sign-off. It runs the benches of `signoff/follower.toml` at every corner
and holds each figure to the locked limits in `signoff/follower.limits.toml`, a copy of the
specification's. `signoff/input_core.toml` signs off the drawn core alone (DRC, LVS and its offset
row) against `signoff/input_core.limits.toml`. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. Both the follower and the core alone sign off with SIGNOFF PASS in this version.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the three leaf cells: bias_reference, input_core, output_stage, each written by its script in `xschem/draw/` |
| `layout/` | the Magic script that draws the input core, our rule measure and the picture script |
| `spice/` | the amplifier (leaves and estimated wire loads) and the follower (inn tied to out) |
| `benches/` | one ngspice deck a bench; each writes its raw results into its run folder. `benches/blocks/` holds the block decks of the model bench |
| `measure/` | the Python code that turns a bench's raw results into the figures that signoff judges |
| `model/` | the Python model of the follower and its command bench, which takes the model's parameters from the block decks |
| `tests/` | tests of the measurement, model, datasheet and rule code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | both sign-off configurations, the locked limits and the pending list |
| `characterise/` | the device table and its generator |
| `crossings/` | the configuration of the corner crossings, its script and its record |
| `doc/` | the datasheet with its generated tables (`doc/generated/`) and plots (`doc/plots/`) and their scripts, design notes, the design review, the recorded attempts with their predictions, and the picture of the core |
