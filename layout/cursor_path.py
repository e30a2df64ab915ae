import sys

import klayout.db as db

# LAYERS
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "met1_label": (68, 5), "met1_pin": (68, 16),
          "met2_label": (69, 5), "met2_pin": (69, 16), "boundary": (235, 4)}

# RULES IN NM
GATE = 150          # drawn L unless the region gives its own
STRIP = 290         # contacted source or drain, as the schematic's junction areas assume
STACK = 210         # uncontacted node between two series gates
ROOMY = 430         # strip that a shifted gate contact sits over
GAP = 350           # between diffusions
SHIFT = 130         # gate contact off the gate centre, away from a contacted neighbour
PITCH = 500         # routing tracks
CUT = 170           # licon and mcon
ENDCAP = 130

# DEVICE ROWS
# Each region is a run of slots, strip and gate in turn, for the pmos row (p) and the nmos row (n);
# "-" leaves the slot empty in that row. Gate nets are routed on their channel track, strip nets too,
# except the rails and stack nodes. The two mux legs of each data input are split between the rows,
# so that no column needs its pmos and nmos gate nets to cross in the channel. The second half is
# the mirror image of the first, except its mux, which is repeated unmirrored: ckp then reaches one
# outer and one inner clock column, as ckn does, and the two carry the same length of track.
HALF = [
    dict(name="i3", wp=1950, wn=1725, bars=["za"],
         p="vdd za out za vdd za out za vdd za out za vdd za out za vdd",
         n="- - - - vss za out za vss za out za vss - - - -"),
    dict(name="i2", wp=1930, wn=1100, p="za ya vdd", n="za ya vss"),
    dict(name="i1", wp=1050, wn=600, p="ya vss_tie i1as xa vdd", n="ya vdd_tie i1at xa vss",
         feeds=[("vss_tie", 0), ("vdd_tie", 2)]),
    dict(name="mux", wp=1370, wn=600,
         p="xa e maep ckp vdd - - - vdd ckn maop o xa",
         n="- - vss ckp maon o xa e maen ckn vss - -"),
]
CENTRE = [dict(name=name, wp=wp, wn=wn, p="vdd %s %s" % (pgate, drain), n="vss %s %s" % (ngate, drain))
          for name, wp, wn, pgate, ngate, drain in [
              ("b2", 2570, 950, "gate_p", "gate_n", "ckp"), ("xb", 1050, 420, "ckn", "ckn", "ckp"),
              ("up", 2200, 1000, "ck", "ck", "gate_p"), ("dn", 1900, 840, "ck", "ck", "gate_n"),
              ("xa", 1050, 420, "ckp", "ckp", "ckn"), ("a3", 4160, 1690, "ckr", "ckr", "ckn"),
              ("a2", 2300, 1250, "gate_p", "gate_n", "ckr"), ("ie", 1000, 420, "e", "e", "eb"),
              ("io", 1000, 420, "o", "o", "ob")]]
CENTRE[4]["feeds"] = [("shield", 0)]             # vss track between ckp and ckn, fed beside xa
MIRROR = {"out": "outb", "za": "zb", "ya": "yb", "xa": "xb", "e": "eb", "o": "ob", "i1as": "i1bs",
          "i1at": "i1bt", "maep": "mbep", "maen": "mben", "maop": "mbop", "maon": "mbon",
          "vss_tie": "vss_tieb", "vdd_tie": "vdd_tieb"}

# TRIM ROWS
# The switches and capacitors of the bank sit on the tier next to the split, so that gate_p and
# gate_n reach them by short risers. The decoders, as wide as their weights, fill the outer tier,
# and each bit's switches sit under its own decoder. The rise switches sit over the fall switches
# one strip along, so that no strip of one row meets a strip of the other that runs to a track
# beyond its own.
def fingers(first, gate, second, count):
    tokens = [first]
    for finger in range(count):
        tokens += [gate, second if finger % 2 == 0 else first]
    return " ".join(tokens)


def pairs(start, mid, first, second, ends, count):
    tokens = [start]
    for pair in range(count):
        gates = (first, second) if pair % 2 == 0 else (second, first)
        tokens += [gates[0], mid, gates[1], ends[pair % 2]]
    return " ".join(tokens)


def switches(k, m):
    return dict(name="switch%d" % k, wp=900, wn=650, bars=["rise%db" % k, "fall%d" % k],
                p=fingers("gate_p", "rise%db" % k, "rise_cap%d" % k, m),
                n=fingers("fall_cap%d" % k, "fall%d" % k, "gate_n", m))


# The kit's 5 nm grid has no 0.262 um gate, and 0.26 um lies within the 1 % that LVS allows.
def caps(k, m):
    return dict(name="cap%d" % k, wp=500, wn=800, lp=260, ln=570, bars=["rise_cap%d" % k, "fall_cap%d" % k],
                p=fingers("vdd", "fall_cap%d" % k, "vdd", m), n=fingers("vss", "rise_cap%d" % k, "vss", m))


def decode(k, m):
    rise, fall, code = "rise%db" % k, "fall%d" % k, "dt%d" % k
    return [dict(name="nand%d" % k, wp=420, wn=420, p=pairs(rise, "vdd", "dt4", code, (rise, rise), m),
                 n=pairs(rise, "rise%ds" % k, "dt4", code, ("vss", rise), m)),
            dict(name="nor%d" % k, wp=420, wn=420, p=pairs("vdd", "fall%ds" % k, "dt4", code, (fall, "vdd"), m),
                 n=pairs(fall, "vss", "dt4", code, (fall, fall), m))]


BANK = [caps(3, 8), switches(3, 8)] + decode(0, 1) + [switches(0, 1), caps(0, 1)]
BANK += [dict(name="d4", wp=420, wn=420, p="vdd dt4 dt4b", n="vss dt4 dt4b"),
         dict(name="unit_switch", wp=420, wn=650, p="- - -", n="gate_n dt4b fall_capu"),
         dict(name="unit_cap", wp=500, wn=500, lp=260, p="vdd fall_capu vdd", n="- - -"),
         switches(1, 2), caps(1, 2), switches(2, 4), caps(2, 4)]
DECODE = decode(3, 8) + decode(1, 2) + decode(2, 4)

# CHANNEL TRACKS, BOTTOM UP
# Nets on one track never overlap along x; the script stops if they do. A vss track parts ckp from
# ckn, which switch against each other, and gate_p and gate_n run side by side between static tracks.
TRACKS = [["ckn"], ["shield"], ["ckp"], ["ck", "ckr", "xa", "xb"], ["e", "ya", "yb", "out", "outb"],
          ["gate_n", "eb", "vdd_tie", "vdd_tieb"], ["gate_p", "ob", "vss_tie", "vss_tieb"], ["o", "za", "zb"]]
BITS = range(4)
BANK_TRACKS = [["gate_n"], ["rise_cap%d" % k for k in BITS], ["fall_cap%d" % k for k in BITS] + ["fall_capu"],
               ["fall%d" % k for k in BITS], ["rise%db" % k for k in BITS], ["dt4"], ["dt0", "dt4b"], ["gate_p"]]
DECODE_TRACKS = [["rise%ds" % k for k in BITS], ["fall%d" % k for k in BITS],
                 ["rise%db" % k for k in BITS], ["dt4"], ["dt%d" % k for k in BITS], ["fall%ds" % k for k in BITS]]
RAILS = {"p": "vdd", "n": "vss"}
STACKS = {"i1as", "i1at", "i1bs", "i1bt", "maep", "maen", "maop", "maon", "mbep", "mben", "mbop", "mbon",
          "rise0s", "fall0s"}
METAL2 = {"out", "outb"}
TIES = {"vss_tie": "vss", "vdd_tie": "vdd", "vss_tieb": "vss", "vdd_tieb": "vdd", "shield": "vss"}

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def mirror(region, flip=True):
    name = lambda net: MIRROR.get(net, net)
    order = reversed if flip else list
    slots = len(region["p"].split())
    return dict(region, name=region["name"] + "b", bars=[name(net) for net in region.get("bars", [])], mirrored=flip,
                p=" ".join(map(name, order(region["p"].split()))),
                n=" ".join(map(name, order(region["n"].split()))),
                feeds=[(name(net), slots - 1 - k if flip else k) for net, k in region.get("feeds", [])])


# ONE TIER: A PMOS ROW OVER AN NMOS ROW, THEIR RAILS AND THE CHANNEL BETWEEN THEM
class Tier:
    def __init__(self, name, regions, tracks):
        self.cell = layout.create_cell(name)
        self.track = {net: k for k, nets in enumerate(tracks) for net in nets}
        self.ntop = 800 + max(region["wn"] for region in regions)
        self.ys = [self.ntop + 450 + PITCH * k for k in range(len(tracks))]
        self.pbot = self.ys[-1] + 450
        self.ntap = self.pbot + max(region["wp"] for region in regions) + 300
        self.height = self.ntap + 520
        self.points = {}
        self.regions = [(region, self.plan(region)) for region in regions]
        x = 600
        for region, slots in self.regions:
            for slot in slots:
                slot["x"] = x
                x += slot["width"]
            x += GAP
        self.width = x - GAP + 600

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(LAYER[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def column(self, layer, x, y0, y1, size, pitch, inset):
        count = max(1, (y1 - y0 - 2 * inset - size) // pitch + 1)
        start = 5 * (((y0 + y1) // 2 - ((count - 1) * pitch) // 2) // 5)
        for k in range(count):
            self.square(layer, x, start + k * pitch, size)
        return start - size // 2, start + (count - 1) * pitch + size // 2

    def y(self, net):
        return self.ys[self.track[net]]

    def connect(self, net, x, margin=115):
        self.points.setdefault(net, []).append((x, margin))

    # SLOT WIDTHS AND CONTACT SIDES
    # A gate contact goes beside a strip that sends no local interconnect into the channel, or failing
    # that, one whose interconnect stops short of the contact's track. Mirrored regions prefer the
    # other side, so the two halves stay mirror images.
    def blocks(self, net, row, y=None):
        if net == "-" or net == RAILS[row] or net in STACKS or net in METAL2:
            return False
        if y is None:
            return True
        return self.y(net) < y + PITCH if row == "p" else self.y(net) > y - PITCH

    def plan(self, region):
        p, n = region["p"].split(), region["n"].split()
        slots = [dict(kind="g" if k % 2 else "s", p=p[k], n=n[k]) for k in range(len(p))]
        length = max(region.get("lp", GATE), region.get("ln", GATE))
        for k, slot in enumerate(slots):
            nets = {slot["p"], slot["n"]} - {"-"} - set(region.get("bars", []))
            if slot["kind"] == "s" or not nets or length > 400:
                continue
            order = (1, -1) if region.get("mirrored") else (-1, 1)
            free = [side for side in order if not any(self.blocks(slots[k + side][row], row) for row in "pn")]
            free = free or [side for side in order if not any(
                self.blocks(slots[k + side][row], row, self.y(net)) for row in "pn" for net in nets)]
            assert free, "gate %d of %s has no free side for its contact" % (k, region["name"])
            slot["side"] = free[0]
            slots[k + slot["side"]]["roomy"] = True
        for slot in slots:
            if slot["kind"] == "g":
                slot["width"] = length
            elif slot.get("roomy"):
                slot["width"] = ROOMY
            elif all(net in STACKS or net == "-" for net in (slot["p"], slot["n"])):
                slot["width"] = STACK
            else:
                slot["width"] = STRIP
        return slots

    # DEVICES
    def diffusions(self, region, slots, row):
        width = region["w" + row]
        y0, y1 = (self.pbot, self.pbot + width) if row == "p" else (self.ntop - width, self.ntop)
        run = []
        for slot in slots + [dict(kind="s", p="-", n="-")]:
            if slot[row] != "-":
                run.append(slot)
                continue
            if run:
                self.box("diff", run[0]["x"], y0, run[-1]["x"] + run[-1]["width"], y1)
            run = []
        return y0, y1

    def strip(self, slot, row, y0, y1):
        net, centre = slot[row], slot["x"] + slot["width"] // 2
        if net == "-" or net in STACKS:
            return
        low, high = self.column("licon", centre, y0, y1, CUT, 340, 40)
        low, high = low - 80, high + 80
        if net == RAILS[row]:
            self.box("li", centre - 85, 500 if row == "n" else low, centre + 85, high if row == "n" else self.ntap)
            return
        if net in METAL2:
            self.box("li", centre - 85, low, centre + 85, high)
            self.column("mcon", centre, y0, y1, CUT, 360, 40)
            self.box("met1", centre - 145, y0, centre + 145, y1)
            self.column("via", centre, y0, y1, 150, 320, 85)
            self.box("met2", centre - 145, y1 if row == "p" else y0, centre + 145, self.y(net))
            self.connect(net, centre, 145)
            return
        y = self.y(net)
        if row == "p":
            self.box("li", centre - 85, y - 165, centre + 85, high)
        else:
            self.box("li", centre - 85, low, centre + 85, y + 165)
        self.square("mcon", centre, y, CUT)
        self.connect(net, centre)

    def contact(self, net, x):
        y = self.y(net)
        self.box("poly", x - 165, y - 135, x + 165, y + 135)
        self.square("licon", x, y, CUT)
        self.box("li", x - 95, y - 165, x + 95, y + 165)
        self.square("mcon", x, y, CUT)
        self.connect(net, x)

    def gate(self, region, slot, rows):
        centre = slot["x"] + 5 * (slot["width"] // 10)
        left = {row: centre - 5 * (region.get("l" + row, GATE) // 10) for row in "pn"}
        right = {row: left[row] + region.get("l" + row, GATE) for row in "pn"}
        (p0, p1), (n0, n1) = rows["p"], rows["n"]
        top_end, bottom_end = p1 + ENDCAP, n0 - ENDCAP
        if slot["p"] == slot["n"]:
            self.box("poly", left["p"], bottom_end, right["p"], top_end)
        else:
            if slot["p"] != "-":
                self.box("poly", left["p"], self.y(slot["p"]) - 135, right["p"], top_end)
            if slot["n"] != "-":
                self.box("poly", left["n"], bottom_end, right["n"], self.y(slot["n"]) + 135)
            if "-" not in (slot["p"], slot["n"]):
                assert self.y(slot["p"]) > self.y(slot["n"]), "crossed gate pieces in " + region["name"]
        for net in {slot["p"], slot["n"]} - {"-"} - set(region.get("bars", [])):
            self.contact(net, centre + slot.get("side", 0) * SHIFT)

    def draw(self):
        for region, slots in self.regions:
            rows = {row: self.diffusions(region, slots, row) for row in "pn"}
            for slot in slots:
                if slot["kind"] == "s":
                    for row in "pn":
                        self.strip(slot, row, *rows[row])
                else:
                    self.gate(region, slot, rows)
            for bar in region.get("bars", []):
                gates = [slot for slot in slots if bar in (slot["p"], slot["n"])]
                y = self.y(bar)
                inner = [slot for slot in slots if slot["kind"] == "s" and gates[0]["x"] < slot["x"] < gates[-1]["x"]]
                ends = [slots[slots.index(gates[0]) - 1], slots[slots.index(gates[-1]) + 1]]
                free = lambda found: [slot for slot in found if not any(self.blocks(slot[row], row, y) for row in "pn")]
                places = free(inner) or free(ends)
                assert places, "no contact for the bar of " + bar
                centres = [slot["x"] + slot["width"] // 2 for slot in places]
                left = min([gates[0]["x"]] + [x - 165 for x in centres])
                right = max([gates[-1]["x"] + gates[-1]["width"]] + [x + 165 for x in centres])
                self.box("poly", left, y - 135, right, y + 135)
                for x in centres:
                    self.contact(bar, x)
            for net, k in region.get("feeds", []):
                centre = slots[k]["x"] + slots[k]["width"] // 2
                y = self.y(net)
                rail = 330 if TIES[net] == "vss" else self.ntap + 170
                self.box("met2", centre - 130, min(y, rail) - 160, centre + 130, max(y, rail) + 160)
                self.square("via", centre, y, 150)
                self.square("via", centre, rail, 150)
                self.connect(net, centre, 160)

    # TRACKS, RAILS, TAPS AND WELLS
    # The output buses run in metal 2 to the cell edge.
    def finish(self, edges, bands):
        self.spans = {}
        for net, found in self.points.items():
            layer = "met2" if net in METAL2 else "met1"
            reach = edges.get(net, ())
            left = min([x - margin for x, margin in found] + list(reach))
            right = max([x + margin for x, margin in found] + list(reach))
            for other, (other_layer, other_left, other_right) in self.spans.items():
                if self.track[other] == self.track[net] and other_layer == layer:
                    assert right + 200 <= other_left or other_right + 200 <= left, net + " overlaps " + other
            self.spans[net] = (layer, left, right)
            self.box(layer, left, self.y(net) - 145, right, self.y(net) + 145)
        width = self.width
        for rail, y0, y1, implant in [("vss", 160, 500, "psdm"), ("vdd", self.ntap, self.ntap + 340, "nsdm")]:
            if rail not in bands:
                continue
            x0, x1 = bands[rail]
            self.box("tap", x0 + 200, y0, x1 - 200, y1)
            self.box(implant, x0 + 75, y0 - 125, x1 - 75, y1 + 125)
            self.box("li", x0 + 200, y0, x1 - 200, y1)
            self.box("met1", x0, y0 - 60, x1, y1 + 60)
            if rail == "vdd":
                self.box("nwell", x0, y0 - 250, x1, y1 + 250)
            for x in range(x0 + 450, x1 - 449, 340):
                self.square("licon", x, (y0 + y1) // 2, CUT)
            for x in range(x0 + 450, x1 - 449, 360):
                self.square("mcon", x, (y0 + y1) // 2, CUT)
        self.box("nsdm", 75, 625, width - 75, self.ntop + 125)
        self.box("psdm", 75, self.pbot - 125, width - 75, self.ntap - 125)
        self.box("nwell", 0, self.pbot - 180, width, self.height)
        self.box("npc", 200, self.ntop + 200, width - 200, self.pbot - 200)


# PLACEMENT
# The bank tier is mirrored onto the main tier and shares its vdd rail; the decoder tier shares the
# bank tier's vss rail.
main = Tier("cursor_main", HALF + CENTRE + [mirror(HALF[-1], False)] + [mirror(region) for region in reversed(HALF[:-1])],
            TRACKS)
bank = Tier("cursor_bank", BANK, BANK_TRACKS)
decoder = Tier("cursor_decode", DECODE, DECODE_TRACKS)
WIDTH = max(main.width, bank.width, decoder.width)
fold = main.ntap + bank.ntap + 340                     # bank tier y -> fold - y
lift = fold - 660                                       # decoder tier y -> y + lift
HEIGHT = lift + decoder.height
shift = {tier: 5 * ((WIDTH - tier.width) // 10) for tier in (main, bank, decoder)}


def level(tier, y):
    return {main: y, bank: fold - y, decoder: y + lift}[tier]


def centre_of(tier, name):
    slots = dict((region["name"], slots) for region, slots in tier.regions)[name]
    return shift[tier] + 5 * ((slots[0]["x"] + slots[-1]["x"] + slots[-1]["width"]) // 10)


# RISERS
# Metal 2 joins the tiers: gate_p and gate_n into the bank, each decoder output down to its
# switches, and the two vss and the two vdd rails.
top = layout.create_cell("cursor_path")
risers = [("gate_n", main, bank, centre_of(main, "dn")), ("gate_p", main, bank, centre_of(main, "up")),
          ("dt4", bank, decoder, centre_of(bank, "d4"))]
for k in (1, 2, 3):
    x = centre_of(bank, "switch%d" % k)
    risers += [("rise%db" % k, bank, decoder, x - 200), ("fall%d" % k, bank, decoder, x + 200)]
vias = {}
for net, lower, upper, x in risers:
    lower.connect(net, x - shift[lower], 160)
    upper.connect(net, x - shift[upper], 160)
    vias[net] = (x, level(lower, lower.y(net)), level(upper, upper.y(net)))
vias["vss"] = (centre_of(main, "i2"), 330, level(decoder, 330))
vias["vdd"] = (centre_of(main, "i2b"), main.ntap + 170, level(decoder, decoder.ntap + 170))

# The gate_p riser runs on past its vias over the length of the gate_n riser, so that the two
# halves of the split carry the same metal 2.
reach = {net: (min(y0, y1), max(y0, y1)) for net, (x, y0, y1) in vias.items()}
reach["gate_p"] = (min(reach["gate_p"][0], reach["gate_n"][0]), max(reach["gate_p"][1], reach["gate_n"][1]))
for net, (x, y0, y1) in vias.items():
    low, high = reach[net]
    for other, (x2, z0, z1) in vias.items():
        apart = abs(x - x2) >= 400 or high < reach[other][0] - 320 or reach[other][1] < low - 320
        assert other == net or apart, net + " riser meets " + other
    top.shapes(LAYER["met2"]).insert(db.Box(x - 130, low - 160, x + 130, high + 160))
    for y in (y0, y1):
        top.shapes(LAYER["via"]).insert(db.Box(x - 75, y - 75, x + 75, y + 75))

main.draw()
bank.draw()
decoder.draw()
clocks = [x for net in ("ckp", "ckn") for x, margin in main.points[net]]
main.finish({"out": (100 - shift[main],), "outb": (WIDTH - 100 - shift[main],), "shield": (min(clocks), max(clocks))},
            {"vss": (0, main.width), "vdd": (-shift[main], WIDTH - shift[main])})
# gate_p's track runs the width of the bank as a load that balances it against gate_n: each loads
# the edges of one ck1g phase, and out and outb move apart when the two differ.
bank.finish({"gate_p": (600, bank.width - 600)}, {})
decoder.finish({}, {"vss": (-shift[decoder], WIDTH - shift[decoder]), "vdd": (0, decoder.width)})
top.insert(db.CellInstArray(main.cell.cell_index(), db.Trans(shift[main], 0)))
top.insert(db.CellInstArray(bank.cell.cell_index(), db.Trans(db.Trans.M0, shift[bank], fold)))
top.insert(db.CellInstArray(decoder.cell.cell_index(), db.Trans(shift[decoder], lift)))
top.shapes(LAYER["boundary"]).insert(db.Box(0, 0, WIDTH, HEIGHT))

# PORTS
def middle(tier, net):
    return shift[tier] + 5 * ((tier.spans[net][1] + tier.spans[net][2]) // 10), level(tier, tier.y(net))


labels = [(net, "met1") + middle(main, net) for net in ["e", "o", "ck"]]
labels += [(net, "met1") + middle(decoder, net) for net in ["dt4", "dt3", "dt2", "dt1"]]
labels += [("dt0", "met1") + middle(bank, "dt0")]
labels += [("out", "met2", 250, main.y("out")), ("outb", "met2", WIDTH - 250, main.y("outb"))]
labels += [("vss", "met1", shift[main] + 250, 330), ("vdd", "met1", 250, main.ntap + 170)]
for net, layer, x, y in labels:
    top.shapes(LAYER[layer + "_pin"]).insert(db.Box(x - 70, y - 70, x + 70, y + 70))
    top.shapes(LAYER[layer + "_label"]).insert(db.Text(net, db.Trans(x, y)))

top.flatten(True)
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cursor_path.gds")
print("cursor_path: %.2f x %.2f um" % (WIDTH / 1000, HEIGHT / 1000))
