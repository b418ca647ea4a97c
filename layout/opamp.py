# Derlo op-amp layout

# Run from the project's root: klayout -zz -r layout/opamp.py, with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout; it writes build/layout/derlo_opamp.gds.
import os
import pya

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("derlo_opamp")
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
         "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
         "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
         "NWell": (31, 0), "ThickGateOx": (44, 0)}


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYER[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layer, x, y, below, above):
    """A 0.19 um cut with 0.05 um of metal round it on both sides."""
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (below, above):
        box(metal, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


CELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in CELLS:
        CELLS[key] = ly.create_cell(name, "SG13_dev", params)
    return CELLS[key]


# unit kinds: PCell and size; each unit of a row is (kind, left, gate, right)
KINDS = {"P": ("pmosHV", "4u", "1u"), "N": ("nmosHV", "2u", "1u"), "Pc": ("pmosHV", "1u", "0.5u"),
         "Nc": ("nmosHV", "1u", "0.5u"), "Ni": ("nmosHV", "0.5u", "0.5u"), "Pf": ("pmosHV", "0.4u", "8u")}
GAP, GROUP_GAP, PITCH, WIRE, DROP = 0.8, 4.0, 0.6, 0.29, 0.21


def comp(kind, d, g, s, name):
    """derlo_pcell / derlo_ncell: D half d-g-m twice, S half m-g-k and k-g-s."""
    m, k = name + "_m", name + "_k"
    return [(kind, d, g, m), (kind, m, g, d), (kind, m, g, k), (kind, k, g, s)]


def dummy(kind, net):
    return (kind, net, net, net)


# rows, bottom to top: each a list of groups (well net or None for substrate, units)
# Each unit is its own PCell instance. Above each row runs a channel of Metal2 tracks reached by
# Metal1 drops from each unit's source, gate and drain; nets that leave their row also run on a
# Metal3 spine at the left. Dummies have gate, source and drain on their well's net, so LVS drops
# them.
A, B = ("P", "fa", "inn", "cs"), ("P", "fb", "inp", "cs")
ROWS = [
    [(None, comp("N", "vbn", "vbn", "vss", "xnbn") + comp("N", "vbfp", "vbn", "vss", "xnfp")
      + comp("N", "y1", "y1", "vss", "xron")
      + [("N", "gp", "vbfn", "gn"), ("N", "vbfn", "vbfn", "y1"), ("Nc", "vbn", "enb", "vss"),
         ("Nc", "gn", "enb", "vss"), ("Nc", "vbfn", "enb", "vss"), ("Ni", "en", "enb", "vss")])],
    [(None, sum((comp("N", "out", "gn", "vss", f"xon{i}") for i in range(1, 5)), []))],
    # NMOS self-cascode sinks, S halves: pairs interdigitated a b b a a b b a between dummies
    [(None, [dummy("N", "vss")] + sum(([("N", f, "vbn", f"k{s}{i}"), ("N", f"k{s}{i}", "vbn", "vss")]
                                       for s, f, i in [("a", "fa", 1), ("b", "fb", 1), ("b", "fb", 2), ("a", "fa", 2),
                                                       ("a", "fa", 3), ("b", "fb", 3), ("b", "fb", 4), ("a", "fa", 4)]), [])
      + [dummy("N", "vss")])],
    # sinks, D halves: a b b a four times between dummies
    [(None, [dummy("N", "vss")] + [("N", "da", "vbn", "fa") if c == "a" else ("N", "gn", "vbn", "fb")
                                   for c in "abba" * 4] + [dummy("N", "vss")])],
    # input pair, common centroid over two rows in one n-well on cs: A B B A over B A A B
    [("cs", [dummy("P", "cs"), B, A, A, B, dummy("P", "cs")])],
    [("cs", [dummy("P", "cs"), A, B, B, A, dummy("P", "cs")])],
    [("vdd", sum((comp("P", "cs", "ib", "vdd", f"xpt{i}") for i in range(1, 6)), []))],
    # ICT mirror load: D halves in their own wells wla and wlb, each with its protection device;
    # S halves in the vdd well, pairs a b b a between dummies
    [("wla", [("Pf", "wla", "da", "da"), dummy("P", "wla")] + [("P", "da", "da", "ma")] * 4 + [dummy("P", "wla")]),
     ("vdd", [dummy("P", "vdd")] + sum(([("P", m, "da", f"j{s}{i}"), ("P", f"j{s}{i}", "da", "vdd")]
                                        for s, m, i in [("a", "ma", 1), ("b", "mb", 1), ("b", "mb", 2), ("a", "ma", 2)]), [])
      + [dummy("P", "vdd")]),
     ("wlb", [dummy("P", "wlb")] + [("P", "gp", "da", "mb")] * 4 + [dummy("P", "wlb"), ("Pf", "wlb", "da", "da")])],
    # output PMOS: S halves in the vdd well, D halves and xfo in the forward-biased well wop
    [("vdd", sum(([("P", f"mo{i}", "gp", f"ko{i}"), ("P", f"ko{i}", "gp", "vdd")] for i in range(1, 5)), [])),
     ("wop", sum(([("P", "out", "gp", f"mo{i}"), ("P", f"mo{i}", "gp", "out")] for i in range(1, 5)), [])
      + [("Pf", "wop", "gp", "gp")])],
    # bias cells, class AB stack replicas, the control pair's PMOS, power-down clamps
    [("vdd", comp("P", "ib", "ib", "vdd", "xpib") + comp("P", "vbn", "ib", "vdd", "xpbn")
      + comp("P", "vbfn", "ib", "vdd", "xpfn") + comp("P", "x1", "x1", "vdd", "xrop")
      + [("P", "vbfp", "vbfp", "x1"), ("P", "gn", "vbfp", "gp"), ("Pc", "en", "enb", "vdd"),
         ("Pc", "ib", "en", "vdd"), ("Pc", "da", "en", "vdd"), ("Pc", "gp", "en", "vdd"), ("Pc", "vbfp", "en", "vdd")])],
    # feedforward: PMOS mirror, steering switches and clamp in the vdd well; the replica pair units in their own well on ffs
    [("vdd", comp("P", "ffp", "ffp", "vdd", "xffp1") + comp("P", "ffp", "ffp", "vdd", "xffp2")
      + comp("P", "fft", "ffp", "vdd", "xffo") + [("Pc", "fa", "ph", "fft"), ("Pc", "fft", "phb", "fb"), ("Pc", "ffp", "en", "vdd")]),
     ("ffs", [("P", "ffn", "vss", "ffs"), ("P", "ffs", "vss", "ffn")])],
    # feedforward: NMOS mirror and its clamp
    [(None, sum((comp("N", "ffn", "ffn", "vss", f"xffd{i}") for i in range(1, 5)), [])
      + comp("N", "ffp", "ffn", "vss", "xffn") + [("Nc", "ffn", "enb", "vss")])],
]
PORTS = ["inp", "inn", "out", "ib", "ph", "phb", "enb", "vdd", "vss"]
CAPS = [("out", "fb"), ("out", "mb")]  # xccn, xccp: top plate first
REPLICA = ["cs"] + [f"fr{i}" for i in range(1, 8)] + ["ffs"]  # xffr1 to xffr8 in series
# inner nets labelled on their track: the output cells' middle nodes are four alike, which the
# match cannot tell apart, and the fbb bench reaches each by its name
INNER = ["mo1", "mo2", "mo3", "mo4"]


def with_taps(well, units):
    """A tap at each end of a group and after every eighth unit (latch-up: every diffusion within 20 um)."""
    tap = ("nt", well) if well else ("pt", "vss")
    out = [tap]
    for n, unit in enumerate(units, 1):
        out.append(unit)
        if n % 8 == 0 and n < len(units):
            out.append(tap)
    return out + [tap]


# place the rows' units in x; record each terminal's drop
placed = []  # per row: items (cell, x, height, drops (x, y from the row's foot, net, gate poly's x span or None)), groups
for row in ROWS:
    x, items, groups = 0.0, [], []
    for well, units in row:
        start = x
        for unit in with_taps(well, units):
            if unit[0] in ("nt", "pt"):
                cell = pcell("ntap1" if unit[0] == "nt" else "ptap1", w="1u", l="1u")
                items.append((cell, x, 1.0, [(x + 0.5, 0.7, unit[1], None)]))
                x += 1.0 + GAP
                continue
            name, w, l = KINDS[unit[0]]
            cell = pcell(name, w=w, l=l, ng="1")
            act = pya.Region(cell.begin_shapes_rec(ly.layer(1, 0))).bbox().to_dtype(ly.dbu)
            poly = pya.Region(cell.begin_shapes_rec(ly.layer(5, 0))).bbox().to_dtype(ly.dbu)
            strips = sorted((p.bbox().to_dtype(ly.dbu) for p in pya.Region(cell.begin_shapes_rec(ly.layer(8, 0))).each()),
                            key=lambda b: b.left)
            h = act.height()
            drops = [(x + strips[0].center().x, h - 0.2, unit[1], None),
                     (x + poly.center().x, h + 0.09, unit[2], (x + poly.left, x + poly.right)),
                     (x + strips[1].center().x, h - 0.2, unit[3], None)]
            items.append((cell, x, h, drops))
            x += act.width() + GAP
        groups.append((well, start, x - GAP))
        x += GROUP_GAP - GAP
    placed.append((items, groups))

# nets that leave their row, and the ports and capacitor nets, run on spines
rows_of = {}
for n, (items, _) in enumerate(placed):
    for item in items:
        for drop in item[3]:
            rows_of.setdefault(drop[2], set()).add(n)
spined = sorted({net for net, rows in rows_of.items() if len(rows) > 1} | {p for p in PORTS if p in rows_of}
                | {net for cap in CAPS for net in cap} | {REPLICA[0], REPLICA[-1]})
SPINE = {net: -3.0 - 0.7 * n for n, net in enumerate(spined)}
spine_y = {net: [] for net in spined}

# draw the rows: devices, gate contacts, drops, tracks
y = 0.0
wells = {}
row_y = []
for items, groups in placed:
    row_y.append(y)
    height = max(item[2] for item in items)
    spans = {}
    for cell, x, h, drops in items:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        for dx, dy, net, gate in drops:
            spans.setdefault(net, []).append(dx)
    # tracks: each spined net its own; the row's own nets share tracks where they do not overlap
    own = [net for net in spined if net in spans]
    order = own + sorted((n for n in spans if n not in SPINE), key=lambda n: min(spans[n]))
    track, ends = {}, []
    for net in order:
        left = SPINE[net] if net in SPINE else min(spans[net])
        free = [t for t, end in enumerate(ends) if net not in SPINE and t >= len(own) and end + 0.8 < left]
        t = free[0] if free else len(ends)
        if t == len(ends):
            ends.append(0)
        ends[t] = max(spans[net])
        track[net] = t
    base = y + height + 0.37 + 0.6
    for net, t in track.items():
        ty = base + t * PITCH
        left = SPINE[net] if net in SPINE else min(spans[net])
        box("Metal2", left - 0.15, ty - WIRE / 2, max(spans[net]) + 0.15, ty + WIRE / 2)
        if net in SPINE:
            via("Via2", SPINE[net], ty, "Metal2", "Metal3")
            spine_y[net].append(ty)
        if net in INNER:
            top.shapes(ly.layer(10, 25)).insert(pya.DText(net, max(spans[net]), ty))
    for cell, x, h, drops in items:
        for dx, dy, net, gate in drops:
            ty = base + track[net] * PITCH
            box("Metal1", dx - DROP / 2, y + dy, dx + DROP / 2, ty + 0.145)
            via("Via1", dx, ty, "Metal1", "Metal2")
            if gate:  # the gate's poly carried up past the diffusion to a contact
                box("GatPoly", gate[0], y + h, gate[1], y + h + 0.37)
                box("Cont", dx - 0.08, y + h + 0.14, dx + 0.08, y + h + 0.30)
    for well, x1, x2 in groups:
        if well:
            wells.setdefault(well, []).append(pya.DBox(x1, y, x2, y + height))
    box("ThickGateOx", -0.62, y - 0.62, max(g[2] for g in groups) + 0.62, y + height + 0.62)
    y = base + len(ends) * PITCH + 2.4

# n-wells: one for each group on vdd, one over all the groups of any other well (the input pair's two rows)
for well, boxes in wells.items():
    for b in boxes if well == "vdd" else [sum(boxes[1:], boxes[0])]:
        box("NWell", b.left - 0.62, b.bottom - 0.62, b.right + 0.62, b.top + 0.62)

# Miller capacitors above the rows: bottom plates (Metal5) down a tab to Metal4, top plates joined on
# TopMetal1 and taken down between the two capacitors; Metal4 runs left to the spines
cy = y + 4.0
feeds = []  # (net, x, y) where a Metal4 line starts
for n, (plus, minus) in enumerate(CAPS):
    cx = 16.0 * n
    top.insert(pya.DCellInstArray(pcell("cmim", w="12u", l="12u").cell_index(), pya.DTrans(cx, cy)))
    fy = cy - 2.0 - 0.8 * n
    box("Metal5", cx + 1.0, cy - 0.6, cx + 2.0, fy - 0.145)
    feeds.append((minus, cx + 1.5, fy))
box("TopMetal1", 11.5, cy + 5.0, 16.5, cy + 7.0)
box("TopVia1", 13.79, cy + 5.79, 14.21, cy + 6.21)
fy = cy - 2.0 - 0.8 * len(CAPS)
box("Metal5", 13.5, cy + 6.5, 14.5, fy - 0.145)
feeds.append(("out", 14.0, fy))
for net, fx, fy in feeds:
    via("Via4", fx, fy, "Metal4", "Metal5")
    box("Metal4", SPINE[net] - 0.15, fy - WIRE / 2, fx + 0.15, fy + WIRE / 2)
    via("Via3", SPINE[net], fy, "Metal3", "Metal4")
    spine_y[net].append(fy)

# feedforward replica resistor beside the rows above the widest one: rhigh units side by side, joined
# end to end on Metal1; its two ends go to their spines on Metal4, above every row's wiring
rhigh = pcell("rhigh", w="1u", l="84.45u")
ends = sorted((p.bbox().to_dtype(ly.dbu) for p in pya.Region(rhigh.begin_shapes_rec(ly.layer(8, 0))).each()),
              key=lambda b: b.bottom)
right = [max(g[2] for g in groups) for _, groups in placed]
above = right.index(max(right)) + 1
rx = max(right[above:]) + 4.0 - rhigh.dbbox().left
ry = row_y[above] - rhigh.dbbox().bottom
terminals = []  # per unit: (bottom end, top end), each a Metal1 box
for n in range(len(REPLICA) - 1):
    top.insert(pya.DCellInstArray(rhigh.cell_index(), pya.DTrans(rx + 2.4 * n, ry)))
    terminals.append([b.moved(pya.DVector(rx + 2.4 * n, ry)) for b in ends])
for n in range(len(terminals) - 1):
    side = 1 if n % 2 == 0 else 0  # unit 1 ends at the top, unit 2 at the bottom, and so on
    a, b = terminals[n][side], terminals[n + 1][side]
    box("Metal1", a.left, a.bottom, b.right, a.top)
# Run the second end's line 0.8 um lower: with an even count both ends are on one side.
for n, (net, end) in enumerate([(REPLICA[0], terminals[0][0]), (REPLICA[-1], terminals[-1][len(terminals) % 2])]):
    ex, ey = end.center().x, end.center().y
    fy = ey - 0.8 * n
    via("Via1", ex, ey, "Metal1", "Metal2")
    via("Via2", ex, ey, "Metal2", "Metal3")
    box("Metal2", ex - 0.2, ey - 0.2, ex + 0.2, ey + 0.2)  # minimum area
    box("Metal3", ex - 0.2, fy - 0.2, ex + 0.2, ey + 0.2)
    via("Via3", ex, fy, "Metal3", "Metal4")
    box("Metal4", SPINE[net] - 0.15, fy - WIRE / 2, ex + 0.15, fy + WIRE / 2)
    via("Via3", SPINE[net], fy, "Metal3", "Metal4")
    spine_y[net].append(fy)

# spines, with the ports' labels on them
for net, ys in spine_y.items():
    x = SPINE[net]
    box("Metal3", x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(max(ys) + 0.145, min(ys) + 0.5))  # minimum area
    if net in PORTS:
        top.shapes(ly.layer(30, 25)).insert(pya.DText(net, x, (min(ys) + max(ys)) / 2))

os.makedirs("build/layout", exist_ok=True)
ly.write("build/layout/derlo_opamp.gds")
print("derlo_opamp: %d units, %.1f x %.1f um" % (sum(len(i) for i, _ in placed), top.dbbox().width(), top.dbbox().height()))
