* input_core
* a test case in the form of the netlist that signoff keeps of a schematic
.subckt input_core vdd vss inp inn vg vbp o1 vc pd
.ends
