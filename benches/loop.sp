* Loop gain of the amplifier in unity gain, broken by a double-injection probe between out and inn

.include ../spice/amplifier.spice

.param vin=0.6

* supply and pins
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 100
Vpd pd_source 0 0
Rpd pd_source pd 100
Vin in_source 0 {vin}
Rin in_source in 1k

xdut vdd 0 in inn out en pd amplifier

* sample capacitor and the wire to it
Cload out 0 5p
xwire out 0 cparasitic c=200f

* probe: the voltage source carries the loop, the current source injects at the inn side
Vprobe inn out dc 0 ac 1
Iprobe 0 inn dc 0 ac 0

.control
op
echo "reference $&v(xdut.xbias.rx) $&v(xdut.xbias.vsr)" > results.txt
echo "input $&v(in)" >> results.txt
echo "output $&v(out)" >> results.txt

* voltage injection
ac dec 40 1 1g
wrdata loop_voltage.txt v(out) v(inn)

* current injection
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 1g
wrdata loop_current.txt i(vprobe)
.endc
