* Amplifier: the three leaf cells and the estimated wire loads between them

.subckt amplifier vdd vss inp inn out en pd
xbias vdd vss en pd vbp vg vc bias_reference
xcore vdd vss inp inn vg vbp o1 vc pd input_core
xout vdd vss o1 out vbp pd output_stage

* input wells
* Magic extracts no n-well to substrate capacitance on this kit, so each input well keeps its
* junction here. Each pair device is drawn as four n-well islands of 4.7 x 33.35 um, 626.98 um2 and
* 304.4 um of edge in all. The kit models no plain n-well junction, so we take the nearest, the
* n-well to substrate junction of its isolation box (ddnwpsub in the kit's diode models) at zero
* bias: 0.07013 fF/um2 of area, 0.4713 fF/um of edge and 14.4 um x 0.3898 fF/um for the corners of
* each island, 43.97 + 143.46 + 22.45 = 209.9 fF a device. Zero bias gives the largest value over
* the input range.
xwell_inp inp vss cparasitic c=210f
xwell_inn inn vss cparasitic c=210f

* wires between the leaves
* The core's wiring on vg and o1 comes from its extraction, which has no part of their runs to the
* other leaves. vbp runs from the reference to the tail and across the whole output load, about
* 300 um of Metal2.
xwire_vbp vbp vss cparasitic c=50f
* out runs from the driver and load to the pin and back to the inn well, about 200 um of wide Metal3
xwire_out out vss cparasitic c=40f
* vc runs beside vg from the reference to the mirror row, about 150 um of Metal2
xwire_vc vc vss cparasitic c=30f
.ends
