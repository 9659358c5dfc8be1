* Two-pole loop of known return ratio, broken by the same probe as the loop bench

* loaded side: the input of the amplifier, 20 kohm and 1 pF
Rin inn 0 20k
Cin inn 0 1p

* first stage: 1 mS into 1 Mohm and 1 pF
G1 0 n1 inn 0 1m
R1 n1 0 1meg
C1 n1 0 1p

* second stage: 10 mS into 10 kohm and 10 pF, inverting
G2 out 0 n1 0 10m
Rout out 0 10k
Cout out 0 10p

Vprobe inn out dc 0 ac 1
Iprobe 0 inn dc 0 ac 0

.control
ac dec 40 1 1g
wrdata loop_voltage.txt v(out) v(inn)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 1g
wrdata loop_current.txt i(vprobe)
.endc
.end
