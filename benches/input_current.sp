* Input current of the follower across the input range; the row runs it at 85 C

.include ../spice/follower.spice

.param vin=0.6

* supply and pins
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 100
Vpd pd_source 0 0
Rpd pd_source pd 100
Vin in_source 0 {vin}
Rin in_source in 1k

xdut vdd 0 in out en pd follower

* sample capacitor and the wire to it
Cload out 0 5p
xwire out 0 cparasitic c=200f

.control
op
let top = v(vdd) - 0.15
set top = $&top
dc vin 0.1 $top 0.01
let reference = v(xdut.xamp.xbias.rx) - v(xdut.xamp.xbias.vsr)
wrdata input_current.txt i(vin) reference
.endc
