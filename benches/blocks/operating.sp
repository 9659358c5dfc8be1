* Blocks of the amplifier at the follower's operating point: levels, devices and noise

* supply and pins
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpd pd 0 0

* The wire from the core's o1 to the output stage's o1 is cut, and inn is driven apart from out,
* so that each signal port has its own source. The blocks share the reference as on the chip.
xbias vdd 0 en pd vbp vg vbn vc vbo va bias_reference
xcore vdd 0 inp inn vg vbp vbn vc o1_core pd input_core
xout vdd 0 o1_stage out vbo en pd va output_stage

* port sources
Vinp inp 0 dc {vin} ac 0
Vinn inn_input 0 dc {vin} ac 0
Vstep inn inn_input dc 0
Vo1_core o1_core 0 dc 0.7 ac 0
Vo1_stage o1_stage 0 dc 0.7 ac 0
Vout out 0 dc {vin} ac 0

* port currents as voltages, for the noise runs
Hcore core_current 0 Vo1_core 1
Hstage stage_current 0 Vout 1

.control
* o1 at which the output stage sources exactly its load's current
* The sweep runs past the highest supply, since the PMOS driver puts o1 near vdd.
dc Vo1_stage 0.05 1.35 0.5m
meas dc o1_zero when i(vout)=0 cross=1
set o1_level = $&o1_zero
alter @Vo1_stage[dc] = $o1_level
alter @Vo1_core[dc] = $o1_level

* inn at which the core takes what the output stage gives o1: the systematic offset
dc Vstep -20m 20m 10u
let o1_total = i(vo1_core) + i(vo1_stage)
meas dc step_zero when o1_total=0 cross=1
set step_level = $&step_zero
alter @Vstep[dc] = $step_level

op
echo "levels $o1_level $step_level $&v(vbo)" > results.txt
echo "supply $&i(vdd)" >> results.txt
echo "reference $&v(xbias.rx) $&v(xbias.vsr)" >> results.txt
show n : gm gmb ids > devices.txt

* short-circuit noise currents at o1 and at out, each with its devices, at 100 kHz
set filetype=ascii
noise v(core_current) vinp lin 1 100k 100k 1
write noise_core.raw
noise v(stage_current) vo1_stage lin 1 100k 100k 1
write noise_stage.raw
.endc
