* Device conductances of both stages at their operating points in the follower, at three inputs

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

  * pair: gmb1, gds1, M1 drain junction on o1, M2 junctions on out, tail
  let gmb1 = @n.xdut.xamp.xcore.xm1.nsg13_lv_pmos[gmb]
  let gds1 = @n.xdut.xamp.xcore.xm1.nsg13_lv_pmos[gds]
  let gjd1 = @n.xdut.xamp.xcore.xm1.nsg13_lv_pmos[gjd]
  let gmb2 = @n.xdut.xamp.xcore.xm2.nsg13_lv_pmos[gmb]
  let gjs2 = @n.xdut.xamp.xcore.xm2.nsg13_lv_pmos[gjs]
  let gjd2 = @n.xdut.xamp.xcore.xm2.nsg13_lv_pmos[gjd]
  let gdst = @n.xdut.xamp.xcore.xmt.nsg13_lv_pmos[gds]
  echo "pair $level $&gmb1 $&gds1 $&gjd1 $&gmb2 $&gjs2 $&gjd2 $&gdst" >> results.txt

  * mirror output M4 and its degeneration, mirror diode M3
  let gm4 = @n.xdut.xamp.xcore.xm4.nsg13_lv_nmos[gm]
  let gmb4 = @n.xdut.xamp.xcore.xm4.nsg13_lv_nmos[gmb]
  let gds4 = @n.xdut.xamp.xcore.xm4.nsg13_lv_nmos[gds]
  let vds4 = @n.xdut.xamp.xcore.xm4.nsg13_lv_nmos[vds]
  let vdss4 = @n.xdut.xamp.xcore.xm4.nsg13_lv_nmos[vdss]
  let ids4 = @n.xdut.xamp.xcore.xm4.nsg13_lv_nmos[ids]
  let gm3 = @n.xdut.xamp.xcore.xm3.nsg13_lv_nmos[gm]
  let r4 = v(xdut.xamp.xcore.r4) / ids4
  * mirror pole: gm3 over the capacitance on m
  let cgg3 = @n.xdut.xamp.xcore.xm3.nsg13_lv_nmos[cgg]
  let cgg4 = @n.xdut.xamp.xcore.xm4.nsg13_lv_nmos[cgg]
  let cjd3 = @n.xdut.xamp.xcore.xm3.nsg13_lv_nmos[cjd]
  let cdd2 = @n.xdut.xamp.xcore.xm2.nsg13_lv_pmos[cdd]
  let r3 = v(xdut.xamp.xcore.r3) / @n.xdut.xamp.xcore.xm3.nsg13_lv_nmos[ids]
  echo "pole $level $&gm3 $&r3 $&cgg3 $&cgg4 $&cjd3 $&cdd2" >> results.txt
  echo "mirror $level $&gm4 $&gmb4 $&gds4 $&vds4 $&vdss4 $&ids4 $&r4 $&gm3" >> results.txt

  * driver M6, load M7 and the two power-down switches
  let gm6 = @n.xdut.xamp.xout.xm6.nsg13_lv_nmos[gm]
  let gds6 = @n.xdut.xamp.xout.xm6.nsg13_lv_nmos[gds]
  let vds6 = @n.xdut.xamp.xout.xm6.nsg13_lv_nmos[vds]
  let vdss6 = @n.xdut.xamp.xout.xm6.nsg13_lv_nmos[vdss]
  let ids6 = @n.xdut.xamp.xout.xm6.nsg13_lv_nmos[ids]
  let gds7 = @n.xdut.xamp.xout.xm7.nsg13_lv_pmos[gds]
  let vds7 = @n.xdut.xamp.xout.xm7.nsg13_lv_pmos[vds]
  let vdss7 = @n.xdut.xamp.xout.xm7.nsg13_lv_pmos[vdss]
  let gdso = @n.xdut.xamp.xout.xmo.nsg13_lv_nmos[gds]
  let gdsh = @n.xdut.xamp.xout.xmh.nsg13_lv_nmos[gds]
  echo "output $level $&gm6 $&gds6 $&vds6 $&vdss6 $&ids6 $&gds7 $&vds7 $&vdss7 $&gdso $&gdsh" >> results.txt

  * second pole: gate of M6 on o1, drains of M6 and M7 on out
  let cgg6 = @n.xdut.xamp.xout.xm6.nsg13_lv_nmos[cgg]
  let cgd6 = @n.xdut.xamp.xout.xm6.nsg13_lv_nmos[cgd]
  let cdd6 = @n.xdut.xamp.xout.xm6.nsg13_lv_nmos[cdd]
  let cdd7 = @n.xdut.xamp.xout.xm7.nsg13_lv_pmos[cdd]
  echo "capacitance $level $&cgg6 $&cgd6 $&cdd6 $&cdd7" >> results.txt
  echo "nodes $level $&v(vdd) $&v(xdut.xamp.xcore.s) $&v(xdut.xamp.xcore.m) $&v(xdut.xamp.o1) $&v(out) $&v(xdut.xamp.vg)" >> results.txt
  echo "reference $&v(xdut.xamp.xbias.rx) $&v(xdut.xamp.xbias.vsr)" >> results.txt
end
.endc
