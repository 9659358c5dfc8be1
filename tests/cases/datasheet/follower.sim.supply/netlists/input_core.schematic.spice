* input_core
.subckt input_core vdd vss inp inn vg vbp o1 vc pd
.ends
