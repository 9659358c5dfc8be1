* Blocks of the amplifier held at every signal port and at vbp, for their admittances

* supply and pins
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpd pd 0 0

* vbp is cut between the reference and the blocks that it biases, and each side is held, since
* the output moves vbp through the load's gate and so reaches the tail
xbias vdd 0 en pd vbp_reference vg vc bias_reference
xcore vdd 0 inp inn vg vbp o1_core vc pd input_core
xout vdd 0 o1_stage out vbp pd output_stage

* port sources at the levels of the operating run
Vinp inp 0 dc {vin} ac 0
Vinn inn 0 dc {vin+step} ac 0
Vo1_core o1_core 0 dc {o1} ac 0
Vo1_stage o1_stage 0 dc {o1} ac 0
Vout out 0 dc {vin} ac 0
Vvbp vbp 0 dc {vbp} ac 0
Vvbp_reference vbp_reference 0 dc {vbp} ac 0

.control
op
echo "reference $&v(xbias.rx) $&v(xbias.vsr)" > results.txt
echo "ports $&i(vo1_core) $&i(vo1_stage) $&i(vout) $&i(vvbp) $&i(vvbp_reference)" >> results.txt

* each port driven in turn
alter @vinp[acmag] = 1
ac dec 40 1k 1g
wrdata ports_inp.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbp) i(vvbp_reference)
alter @vinp[acmag] = 0

alter @vinn[acmag] = 1
ac dec 40 1k 1g
wrdata ports_inn.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbp) i(vvbp_reference)
alter @vinn[acmag] = 0

alter @vo1_core[acmag] = 1
ac dec 40 1k 1g
wrdata ports_o1_core.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbp) i(vvbp_reference)
alter @vo1_core[acmag] = 0

alter @vo1_stage[acmag] = 1
ac dec 40 1k 1g
wrdata ports_o1_stage.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbp) i(vvbp_reference)
alter @vo1_stage[acmag] = 0

alter @vout[acmag] = 1
ac dec 40 1k 1g
wrdata ports_out.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbp) i(vvbp_reference)
alter @vout[acmag] = 0

alter @vvbp[acmag] = 1
ac dec 40 1k 1g
wrdata ports_vbp.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbp) i(vvbp_reference)
alter @vvbp[acmag] = 0

alter @vvbp_reference[acmag] = 1
ac dec 40 1k 1g
wrdata ports_vbp_reference.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbp) i(vvbp_reference)
.endc
