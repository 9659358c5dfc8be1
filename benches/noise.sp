* Input-referred noise of the follower at 100 kHz, with the contribution of each device

.include ../spice/follower.spice

.param vin=0.6

* supply and pins
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 100
Vpd pd_source 0 0
Rpd pd_source pd 100
Vin in_source 0 dc {vin} ac 1
Rin in_source in 1k

xdut vdd 0 in out en pd follower

* sample capacitor and the wire to it
Cload out 0 5p
xwire out 0 cparasitic c=200f

.control
op
echo "reference $&v(xdut.xamp.xbias.rx) $&v(xdut.xamp.xbias.vsr)" > results.txt
noise v(out) vin dec 10 10k 1meg 1
setplot noise1

* spectra at the output of the devices that matter, in the order of noise_devices.txt
echo "M1 M2 M3 M4 R3 R4 MT MRP MNS M6 M7 RZ Rin" > noise_devices.txt
wrdata noise.txt inoise_spectrum onoise_spectrum onoise_n.xdut.xamp.xcore.xm1.nsg13_lv_pmos onoise_n.xdut.xamp.xcore.xm2.nsg13_lv_pmos
+ onoise_n.xdut.xamp.xcore.xm3.nsg13_lv_nmos onoise_n.xdut.xamp.xcore.xm4.nsg13_lv_nmos onoise_n.xdut.xamp.xcore.xr3.nr1 onoise_n.xdut.xamp.xcore.xr4.nr1
+ onoise_n.xdut.xamp.xcore.xmt.nsg13_lv_pmos onoise_n.xdut.xamp.xbias.xmrp.nsg13_lv_pmos onoise_n.xdut.xamp.xbias.xmns.nsg13_lv_nmos
+ onoise_n.xdut.xamp.xout.xm6.nsg13_lv_nmos onoise_n.xdut.xamp.xout.xm7.nsg13_lv_pmos onoise_n.xdut.xamp.xout.xrz.nr1 onoise_rin
.endc
