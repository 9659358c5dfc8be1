* Blocks of the amplifier held at every signal port and at vbo, for their admittances

* supply and pins
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpd pd 0 0

* vbo is cut between the reference and the load M7, and each side is held, since the output moves
* vbo through M7's gate-drain capacitance and the load's current follows. Holding vbo on the
* transistors moved the loop's crossing by 1.5 to 4.6 % over the five corners. vbp, vc, vbn, vg and
* va stay joined, as holding any one of them moved the crossing by 0.1 % or less and the margin by
* 0.3 degrees or less.
xbias vdd 0 en pd vbp vg vbn vc vbo_reference va bias_reference
xcore vdd 0 inp inn vg vbp vbn vc o1_core pd input_core
xout vdd 0 o1_stage out vbo en pd va output_stage

* port sources at the levels of the operating run
Vinp inp 0 dc {vin} ac 0
Vinn inn 0 dc {vin+step} ac 0
Vo1_core o1_core 0 dc {o1} ac 0
Vo1_stage o1_stage 0 dc {o1} ac 0
Vout out 0 dc {vin} ac 0
Vvbo vbo 0 dc {vbo} ac 0
Vvbo_reference vbo_reference 0 dc {vbo} ac 0

.control
op
echo "reference $&v(xbias.rx) $&v(xbias.vsr)" > results.txt
echo "ports $&i(vo1_core) $&i(vo1_stage) $&i(vout) $&i(vvbo) $&i(vvbo_reference)" >> results.txt

* each port driven in turn
alter @vinp[acmag] = 1
ac dec 40 1k 1g
wrdata ports_inp.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbo) i(vvbo_reference)
alter @vinp[acmag] = 0

alter @vinn[acmag] = 1
ac dec 40 1k 1g
wrdata ports_inn.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbo) i(vvbo_reference)
alter @vinn[acmag] = 0

alter @vo1_core[acmag] = 1
ac dec 40 1k 1g
wrdata ports_o1_core.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbo) i(vvbo_reference)
alter @vo1_core[acmag] = 0

alter @vo1_stage[acmag] = 1
ac dec 40 1k 1g
wrdata ports_o1_stage.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbo) i(vvbo_reference)
alter @vo1_stage[acmag] = 0

alter @vout[acmag] = 1
ac dec 40 1k 1g
wrdata ports_out.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbo) i(vvbo_reference)
alter @vout[acmag] = 0

alter @vvbo[acmag] = 1
ac dec 40 1k 1g
wrdata ports_vbo.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbo) i(vvbo_reference)
alter @vvbo[acmag] = 0

alter @vvbo_reference[acmag] = 1
ac dec 40 1k 1g
wrdata ports_vbo_reference.txt i(vinp) i(vinn) i(vo1_core) i(vo1_stage) i(vout) i(vvbo) i(vvbo_reference)
.endc
