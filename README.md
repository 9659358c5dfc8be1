# Follower

The follower is a 1.2 V rail-to-rail-input unity-gain buffer, a hard macro on IHP SG13G2. It drives
the 5 pF sample capacitor of an image sensor's column ADC with at least 5 MHz of unity-gain
bandwidth, takes inputs from 0.1 V to VDD - 0.15 V, sleeps between frames and wakes to a settled
output. Its input is a pair of sg13_lv_pmos devices driven on their n-wells (bulk-driven), with the
gates held at a fixed bias. A mirror-loaded first stage feeds a Miller-compensated common-source
output stage, and a self-biased constant-gm reference with a start-up branch biases both. Enable
and power-down are pins, and the macro holds no logic. In power-down the output is held at vss.

```
            en pd
             |  |
      +------v--v------+  vbp, vg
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
| in | input | 0.1 V to VDD - 0.15 V, drives the n-well of M1 |
| out | output | drives 5 pF plus wire, held at vss in power-down |
| en | input | 1 enables, driven as the complement of pd |
| pd | input | 1 powers down, driven as the complement of en |

## Results

The figures below come from `signoff run signoff/follower.toml` (signoff 1.6c) of this version, on
the schematic netlists of the three leaf cells: nothing is drawn or extracted yet. The typical
column is tt_1p20V_27C. The worst column is the worst of the four corners of the specification
(typical, slow at 1.08 V and -20 C, slow at 1.08 V and 85 C, fast at 1.32 V and 85 C), or of the
corners that the row names.

| Row | Limit | Typical | Worst | Status |
|---|---|---|---|---|
| open_loop_gain, at 0.6 V | 60 dB or more | 54.5 dB | 52.8 dB (ff, 1.32 V, 85 C) | unmet |
| gain_over_range, 0.1 V to VDD - 0.15 V | 50 dB or more | 38.2 dB | 32.4 dB (ff, 1.32 V, 85 C) | unmet |
| unity_gain_bandwidth, at 0.6 V | 5 MHz or more | 11.2 MHz | 7.7 MHz (ss, 1.08 V, -20 C) | met |
| phase_margin, at 0.6 V | 55 deg or more | 78 deg | 69 deg (ff, 1.32 V, 85 C) | met |
| stability, least over the range | 55 deg or more | 74 deg | 63 deg (ff, 1.32 V, 85 C) | met |
| offset_sigma, 100 samples | 3 mV or less | 1.13 mV | (typical only) | met, not yet on the extracted core |
| supply_current | 250 uA or less | 204 uA | (typical only) | met |
| powerdown_current | 300 nA or less | | 118 nA (ff, 1.32 V, 85 C only) | met |
| wake_settling, to 0.6 mV | 2 us or less | 0.53 us | 0.74 us (ss, 1.08 V, -20 C) | met |
| startup, 1 us and 100 us ramps | 2 us or less | 0.08 us | 0.36 us (ss, 1.08 V, -20 C) | met |
| function_typical, frame sequence | 2 us or less | 0.53 us | (typical only) | met |
| function, frame sequence | 2 us or less | 0.53 us | 0.74 us (ss, 1.08 V, -20 C) | met |
| model_ugb | 15 % or less | | | not built |
| input_noise at 100 kHz (stretch) | 40 nV/rtHz or less | 50.4 nV/rtHz | (typical only) | unmet, gates nothing |
| input_current at 85 C (reported) | none | 2.6 uA | 3.5 uA (ff, 1.32 V) | reported |

Every unmet row and every part that is not built yet stands in `signoff/pending`, with its best
figure and the reason. The design, the three recorded attempts at the gain and each failure met on
the way are in the design notes. The faults that the design review found, and what the benches
showed for each, are in the design review.

## Running it

Both commands set up what they need (Python packages from PyPI) and build the leaf netlists from
their xschem schematics first. The main job runs the frame sequence of the whole buffer (asleep at
0.6 V, wake, then steps to 0.1 V, VDD - 0.15 V and 0.6 V) at the typical corner and prints its
worst settling time:

```
make frame
```

The test command runs the measurement code's own tests, prints the open items and runs the whole
sign-off:

```
make test
```

CI runs `.ci/run`, which checks that the tools are there and calls `make test`.

## Tools

The project needs the machine's EDA tools on PATH: xschem, ngspice and `signoff`, with the IHP
SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off. It runs the benches of
`signoff/follower.toml` at every corner and holds each figure to the locked limits in
`signoff/follower.limits.toml`, a copy of the specification's. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, which is the state of this version.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the three leaf cells: bias_reference, input_core, output_stage |
| `spice/` | the amplifier (leaves and estimated wire loads) and the follower (inn tied to out) |
| `benches/` | one ngspice deck a bench; each writes its raw results into its run folder |
| `measure/` | the Python code that turns a bench's raw results into the figures that signoff judges |
| `tests/` | tests of the measurement code, with test inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review table and the recorded gain attempts |
