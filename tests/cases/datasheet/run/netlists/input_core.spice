* input_core, extracted by Magic
* a test case in the form of the netlist that signoff keeps of an extracted cell
.subckt input_core vdd vss inp inn vg vbp o1 vc pd
.ends
