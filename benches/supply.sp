* Supply current of the follower, enabled, from a transient that starts in power-down

.include ../spice/follower.spice

.param vin=0.6

* supply and pins: enable at 100 ns
Vdd vdd 0 {vdd}
Ven en_source 0 pwl(0 0 100n 0 101n {vdd})
Ren en_source en 100
Vpd pd_source 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Rpd pd_source pd 100
Vin in_source 0 {vin}
Rin in_source in 1k

xdut vdd 0 in out en pd follower

* sample capacitor and the wire to it
Cload out 0 5p
xwire out 0 cparasitic c=200f

.control
* The run ends 20 ns past the last point measured, since a measure at the very end can fail.
save i(vdd) v(xdut.xamp.xbias.rx) v(xdut.xamp.xbias.vsr)
tran 1n 4.02u 0 10n
meas tran supply_average avg i(vdd) from=3u to=4u
meas tran reference_top find v(xdut.xamp.xbias.rx) at=4u
meas tran reference_bottom find v(xdut.xamp.xbias.vsr) at=4u
echo "reference $&reference_top $&reference_bottom" > results.txt
echo "supply $&supply_average" >> results.txt
.endc
