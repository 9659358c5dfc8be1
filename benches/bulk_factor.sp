* Bulk transconductance of the pair device M1 against its gate transconductance, at its operating point in the follower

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
echo "" > results.txt
op
let top = v(vdd) - 0.15
set top = $&top
foreach level 0.1 0.6 $top
  alterparam vin=$level
  reset
  op
  * every transistor's gm and gmb, since the extracted core numbers its devices
  set showfile = show_$level
  show n : gm gmb > $showfile
  echo "point $level $&v(xdut.xamp.xbias.rx) $&v(xdut.xamp.xbias.vsr)" >> results.txt
end
.endc
