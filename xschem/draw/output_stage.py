# usage: python3 output_stage.py OUTPUT.sch
import sys
from sch import Sheet

out = sys.argv[1]
sh = Sheet()

# rails
sh.wire((100, -700), (1500, -700))
sh.wire((100, 0), (1500, 0))
sh.port("iopin", "vdd", 100, -700, 0, 1)
sh.port("iopin", "vss", 100, 0, 0, 1)

# load and driver
m7 = sh.mos("p", "M7", 700, -600, "384u", "1u", 24, note="Load, 24 units of the reference's 16/1 um PMOS, 120 uA", note_at=(760, -630))
sh.wire(m7["s"], (720, -700))
sh.wire(m7["g"], (600, -600))
sh.port("ipin", "vbp", 600, -600)
sh.label("vdd", *m7["b"], 0, 1)
m6 = sh.mos("n", "M6", 700, -200, "140u", "0.13u", 28, note="Driver 140/0.13 um in 5 um fingers, 0.8 uA a square: weak inversion at VDS = 0.1 V, and the halo keeps o1 near 0.3 V at the fast hot corner", note_at=(760, -170))
sh.wire(m7["d"], m6["d"])
sh.wire(m6["s"], (720, 0))
sh.label("vss", *m6["b"], 0, 1)
sh.wire((720, -400), (1000, -400))
sh.port("opin", "out", 1000, -400)

# compensation, o1 to out through Rz and Cc
sh.port("ipin", "o1", 200, -200)
sh.wire((200, -200), m6["g"])
rz = sh.res("RZ", 400, -480, "33u", note="About 8.9 kohm, its zero near the unity-gain\nfrequency keeps that above 8 MHz", note_at=(140, -640))
cc = sh.cap("CC", 560, -480, "36u", "36u", note="About 1.9 pF, so the first stage slews\nno faster than M7 lifts out after a\nrising step, and o1 keeps the driver on", note_at=(440, -380))
sh.wire((400, -200), rz["m"])
sh.wire(rz["p"], (400, -540), (560, -540), cc["p"])
sh.wire(cc["m"], (560, -400), (720, -400))

# power-down holds
mh = sh.mos("n", "MH", 900, -200, "2u", "0.13u", 1, note="Holds out at vss on pd", note_at=(940, -170))
sh.wire((920, -400), mh["d"])
sh.wire(mh["s"], (920, 0))
sh.label("vss", *mh["b"], 0, 1)
sh.label("pd", *mh["g"])
mo = sh.mos("n", "MO", 260, -100, "1u", "0.13u", 1, flip=True, note="Holds o1 at vss on pd, driver off", note_at=(120, -60))
sh.wire((240, -200), mo["d"])
sh.wire(mo["s"], (240, 0))
sh.label("vss", *mo["b"], 0, 0)
sh.wire(mo["g"], (320, -100))
sh.port("ipin", "pd", 320, -100, 2, 0)

# offset compensation into o1
# Four 4/1 um units in series on vbp make a sixteenth of the reference's 16/1 um unit, 0.35 uA at
# the typical corner. It makes up the current that M4 sinks above M3's at its higher VDS, and that
# M1 loses to M2 at its lower VDS, so the follower settles with its output near its input.
units = []
for k in range(4):
    note = "Offset compensation, a sixteenth of a unit into o1:\nmakes up M4 over M3 and M1 under M2 at their VDS" if k == 0 else None
    unit = sh.mos("p", f"MX{k + 1}", 1300, -620 + 110 * k, "4u", "1u", 1, note=note, note_at=(1340, -650))
    sh.label("vbp", *unit["g"])
    sh.label("vdd", *unit["b"], 0, 1)
    units.append(unit)
sh.wire(units[0]["s"], (1320, -700))
for upper, lower in zip(units, units[1:]):
    sh.wire(upper["d"], lower["s"])
sh.label("o1", *units[-1]["d"], 0, 1)

sh.write(out, ["vdd", "vss", "o1", "out", "vbp", "pd"])
