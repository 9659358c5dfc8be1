* Follower: the amplifier in unity gain

.include amplifier.spice

.subckt follower vdd vss in out en pd
xamp vdd vss in out out en pd amplifier
.ends
