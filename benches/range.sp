* Loop gain and headroom over the input range, from 0.1 V to VDD - 0.15 V in equal steps of 50 mV or less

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
* both ends exactly: the range is cut into whole steps of at most 50 mV
op
let top = v(vdd) - 0.15
let steps = ceil((top - 0.1) / 0.05 - 1e-9)
let points = 0.1 + (top - 0.1) * vector(steps + 1) / steps
set points = ( $&points )
echo "" > results.txt

set k = 0
foreach point $points
  alterparam vin = $point
  reset
  op
  echo "point $point $&v(in) $&v(xdut.xcore.s) $&v(xdut.xcore.f1) $&v(xdut.xcore.f2) $&v(vdd) $&v(out) $&v(xdut.xbias.rx) $&v(xdut.xbias.vsr)" >> results.txt

  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
  ac dec 40 1 1g
  wrdata range_voltage_$k v(out) v(inn)

  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 40 1 1g
  wrdata range_current_$k i(vprobe)

  let next = $k + 1
  set k = $&next
end
.endc
