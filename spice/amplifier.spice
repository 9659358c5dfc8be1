* Amplifier: the three leaf cells and the estimated wire loads between them

.subckt amplifier vdd vss inp inn out en pd
xbias vdd vss en pd vbp vg bias_reference
xcore vdd vss inp inn vg vbp o1 input_core
xout vdd vss o1 out vbp pd output_stage

* input wells
* Each pair device sits in four n-well islands of about 200 um2 and 78 um of edge. At 0.07 fF/um2
* and 0.47 fF/um (the kit's deep n-well junction at zero bias, the nearest figure that the kit gives),
* that is 0.2 pF a device, plus about 20 fF of wire to the pin or to out.
xwell_inp inp vss cparasitic c=220f
xwell_inn inn vss cparasitic c=220f

* wires between the leaves
* vbp runs from the reference to the tail and across the whole output load, about 300 um of Metal2
xwire_vbp vbp vss cparasitic c=50f
* vg runs from the replica to the pair gates, about 150 um
xwire_vg vg vss cparasitic c=30f
* o1 joins the mirror, the driver gate and the nulling resistor, about 150 um
xwire_o1 o1 vss cparasitic c=30f
* out runs from the driver and load to the pin and back to the inn well, about 200 um of wide Metal3
xwire_out out vss cparasitic c=40f
.ends
