* Supply current in power-down, and the forward bias of the pair's p+ nodes against their wells

.include ../spice/follower.spice

.param vin=0.6

* supply and pins: powered down throughout
Vdd vdd 0 {vdd}
Ven en_source 0 0
Ren en_source en 100
Vpd pd_source 0 {vdd}
Rpd pd_source pd 100
Vin in_source 0 {vin}
Rin in_source in 1k

xdut vdd 0 in out en pd follower

* sample capacitor and the wire to it
Cload out 0 5p
xwire out 0 cparasitic c=200f

.control
* The run ends 20 ns past the last point measured, since a measure at the very end can fail.
save i(vdd) v(xdut.xamp.xcore.s) v(xdut.xamp.xcore.f1) v(xdut.xamp.xcore.f2) v(in) v(out)
tran 1n 2.02u 0 10n
meas tran supply_average avg i(vdd) from=1u to=2u
echo "supply $&supply_average" > results.txt
wrdata sleep.txt v(xdut.xamp.xcore.s) v(xdut.xamp.xcore.f1) v(xdut.xamp.xcore.f2) v(in) v(out)
.endc
