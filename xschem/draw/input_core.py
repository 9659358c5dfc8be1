# usage: python3 input_core.py OUTPUT.sch
import sys
from sch import Sheet

out = sys.argv[1]
sh = Sheet()

# rails
left, right = 100, 1300
sh.wire((left, -900), (right, -900))
sh.wire((left, 0), (right, 0))
sh.port("iopin", "vdd", left, -900, 0, 1)
sh.port("iopin", "vss", left, 0, 0, 1)

# tail
mt = sh.mos("p", "MT", 600, -820, "128u", "1u", 8, note="Tail, eight units of the reference's 16/1 um PMOS, 40 uA")
sh.wire(mt["s"], (620, -900))
sh.label("vdd", *mt["b"], 0, 1)
sh.wire(mt["g"], (500, -820))
sh.port("ipin", "vbp", 500, -820)
sh.wire(mt["d"], (620, -740))

# pair
m1 = sh.mos("p", "M1", 300, -660, "250u", "1u", 8, note="Bulk-driven on inp. W/L 250 keeps weak inversion, 250 um2 sets its offset share", note_at=(340, -610))
m2 = sh.mos("p", "M2", 900, -660, "250u", "1u", 8, flip=True, note="Matched to M1, well on inn", note_at=(940, -610))
sh.wire((320, -740), (880, -740))
sh.label("s", 760, -740, 0, 1, "lab_wire")
sh.wire(m1["s"], (320, -740))
sh.wire(m2["s"], (880, -740))
sh.wire(m1["g"], (200, -660))
sh.port("ipin", "vg", 200, -660)
sh.wire(m2["g"], (980, -660))
sh.label("vg", 980, -660, 0, 1)
sh.wire(m1["b"], (400, -660))
sh.port("ipin", "inp", 400, -660, 2, 0)
sh.wire(m2["b"], (800, -660))
sh.port("ipin", "inn", 800, -660, 0, 0)

# o1 and m columns
sh.wire(m2["d"], (880, -150))
sh.label("m", 880, -480, 0, 1, "lab_wire")
sh.port("opin", "o1", 460, -450)
sh.wire((320, -450), (460, -450))

# mirror and low-voltage cascode on its output
m4 = sh.mos("n", "M4", 340, -120, "80u", "2u", 4, flip=True, note="Mirror 80/2 um, 20 um fingers, undegenerated for a fast pole", note_at=(380, -80))
m3 = sh.mos("n", "M3", 860, -120, "80u", "2u", 4, note="Diode, matched to M4", note_at=(700, -60))
mc = sh.mos("n", "MC4", 300, -260, "640u", "4u", 32, note="Cascode 640/4 um in 20 um fingers, deep weak inversion: VDS,sat near 0.13 V, o1 - d4 is 0.14 V at the fast hot corner", note_at=(360, -300))
sh.wire(m1["d"], mc["d"])
sh.wire(mc["s"], m4["d"])
sh.label("d4", 320, -190, 0, 1, "lab_wire")
sh.label("vss", *mc["b"], 0, 1)
sh.wire(mc["g"], (200, -260))
sh.port("ipin", "vc", 200, -260)
sh.wire(m4["s"], (320, 0))
sh.wire(m3["s"], (880, 0))
sh.wire(m4["g"], m3["g"])
sh.wire((880, -200), (760, -200), (760, -120))
sh.label("vss", *m4["b"], 0, 0)
sh.label("vss", *m3["b"], 0, 1)

# power-down pull-down on s
sd = sh.mos("n", "MSD", 1100, -400, "1u", "0.13u", 1, note="Drains s in power-down, so that the pair's sources settle at the wells within 1 us", note_at=(1140, -360))
sh.wire((880, -740), (1120, -740), sd["d"])
sh.wire(sd["s"], (1120, 0))
sh.label("vss", *sd["b"], 0, 1)
sh.wire(sd["g"], (1000, -400))
sh.port("ipin", "pd", 1000, -400)

# dummies at the ends of each row, as the layout draws them
def dummy(kind, name, x, y, w, l, rail):
    pins = sh.mos(kind, name, x, y, w, l, 1)
    sh.wire(pins["s"], pins["d"])
    sh.wire(pins["g"], (x - 20, y - 40), (x + 20, y - 40))
    sh.wire((x + 20, y - 40), (x + 20, y - 30))
    sh.label(rail, x + 20, y + 30, 0, 1)
    return pins

y0 = -1100
dummy("p", "MD1", 200, y0, "31.25u", "1u", "vdd")
dummy("p", "MD2", 350, y0, "31.25u", "1u", "vdd")
dummy("p", "MD5", 500, y0, "16u", "1u", "vdd")
dummy("p", "MD6", 650, y0, "16u", "1u", "vdd")
dummy("n", "MD3", 800, y0, "20u", "2u", "vss")
dummy("n", "MD4", 950, y0, "20u", "2u", "vss")
sh.text(160, y0 - 90, "End dummies of the pair (MD1, MD2), tail (MD5, MD6) and mirror rows (MD3, MD4), one finger each")
sh.write(out, ["vdd", "vss", "inp", "inn", "vg", "vbp", "o1", "vc", "pd"])
