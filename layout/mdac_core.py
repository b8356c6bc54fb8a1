import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = globals().get("gds") or os.path.join(ROOT, "build", "layout", "mdac_core.gds")

PORTS = """vinp vinn refp refn vcmi vcmo outp outn ta sa ia ia_b oa oa_b fa fa_b upa1 upa1_b
dna1 dna1_b upa2 upa2_b dna2 dna2_b tb sb ib ib_b ob ob_b fb fb_b upb1 upb1_b dnb1 dnb1_b upb2
upb2_b dnb2 dnb2_b ck1 ck1b ck2 ck2b ibias vdd vss""".split()

# NETLIST

# Failures raise, because sys.exit inside klayout -zz ends with status 0 and prints nothing.

def value(text, params):
    text = text.strip("{}")
    if text in params:
        return params[text]
    scale = {"p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def read_subckts(*names):
    subckts = {}
    for name in names:
        lines = []
        for line in open(os.path.join(ROOT, "cells", name)):
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                pins = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.split("=") for w in words[2:] if "=" in w)
                current = subckts[words[1]] = {"pins": pins, "defaults": defaults, "body": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0].lower().startswith("x"):
                current["body"].append(words)
    return subckts


def flatten(subckts, cell, prefix, nets, params, devices):
    local = lambda net: nets.get(net, prefix + net)
    for words in subckts[cell]["body"]:
        name = prefix + words[0].lower()
        settings = dict(w.split("=") for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        model = plain[-1]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            size = {key: value(settings[key], params) for key in ("w", "l")}
            devices[name] = dict(model=model, nets=[local(n) for n in plain[:4]],
                                 ng=int(settings.get("ng", "1")), **size)
        elif model == "cap_cmim":
            devices[name] = dict(model=model, nets=[local(n) for n in plain[:2]],
                                 w=value(settings["w"], params), l=value(settings["l"], params))
        elif model == "rppd":
            devices[name] = dict(model=model, nets=[local(n) for n in plain[:3]],
                                 w=value(settings["w"], params), l=value(settings["l"], params))
        else:
            child = subckts[model]
            inner = {key: value(text, params) for key, text in child["defaults"].items()}
            inner.update({key: value(text, params) for key, text in settings.items()})
            mapping = dict(zip(child["pins"], [local(n) for n in plain[:-1]]))
            flatten(subckts, model, name + "_", mapping, inner, devices)


subckts = read_subckts("opamp.sp", "bootswitch.sp", "mdac_core.sp")
devices = {}
flatten(subckts, "mdac_core", "", {p: p for p in subckts["mdac_core"]["pins"]}, {}, devices)

# LAYERS

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("mdac_core")
LAYER = {name: ly.layer(*spec) for name, spec in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m3pin": (30, 2), "m3text": (30, 25)}.items()}
um = lambda v: int(round(v * 1000))


def rect(layer, x0, y0, x1, y1):
    top.shapes(LAYER[layer]).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def cut(layer, x, y, size=0.19):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
    return cell


def shapes_of(cell, layer):
    return sorted((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                  for b in pya.Region(cell.begin_shapes_rec(LAYER[layer])).merged().each()
                  for b in [b.bbox()])


# terminal drops to the Metal3 channels
drops = []       # (row, net, x, y, metal)
wells = []       # (row, body, x0, x1)
m4_used = []     # (x, y0, y1, net)
plates = []      # (device, x0, x1, y0, y1) of the boost capacitors
rows = []

# DEVICES

def mos(name, x, y, row, nets=None, w=None, ng=None):
    spec = devices[name]
    d, g, s, body = nets or spec["nets"]
    w = w or spec["w"]
    ng = ng or spec["ng"]
    kind = "pmos" if spec["model"].endswith("pmos") else "nmos"
    cell = pcell(kind, {"w": "%.3fu" % w, "l": "%.3fu" % spec["l"], "ng": str(ng)}, x, y)
    finger = w / ng
    for i, (x0, y0, x1, y1) in enumerate(shapes_of(cell, "m1")):
        cx = x + (x0 + x1) / 2
        rect("m1", cx - 0.145, y, cx + 0.145, y + 0.32)
        cut("v1", cx, y + 0.145)
        drops.append((row, s if i % 2 == 0 else d, cx, y + 0.29, "m2"))
    # gate bar
    gates = shapes_of(cell, "poly")
    lane = x - 0.45
    # 5 nm grid for fingers such as 22 um / 6
    bar = y + round((finger + 0.28) / 0.005) * 0.005
    rect("poly", lane - 0.15, bar - 0.15, x + gates[-1][2], bar + 0.15)
    cut("cont", lane, bar, 0.16)
    rect("m1", lane - 0.145, bar - 0.17, lane + 0.145, bar + 0.17)
    cut("v1", lane, bar)
    drops.append((row, g, lane, bar + 0.145, "m2"))
    right = x + cell.dbbox().right if kind == "nmos" else x + cell.dbbox().right - 0.31
    return right, finger


def tap(kind, net, x, y, row):
    pcell("ntap1" if kind == "n" else "ptap1", {"w": "1u", "l": "1u"}, x, y)
    cut("v1", x + 0.5, y + 0.5)
    rect("m1", x + 0.3, y + 0.3, x + 0.7, y + 0.7)
    drops.append((row, net, x + 0.5, y + 0.645, "m2"))
    return x + 1.0


def resistor(name, x, y, row):
    spec = devices[name]
    a, b, _ = spec["nets"]
    pcell("rppd", {"w": "%.3fu" % spec["w"], "l": "%.3fu" % spec["l"], "b": "0"}, x, y + 0.5)
    cut("v1", x + spec["w"] / 2, y + 0.5 - 0.28)
    drops.append((row, a, x + spec["w"] / 2, y + 0.5 - 0.28 + 0.145, "m2"))
    lane = x + spec["w"] + 0.6
    high = y + 0.5 + spec["l"] + 0.28
    rect("m1", x + 0.5, high - 0.15, lane + 0.145, high + 0.15)
    cut("v1", lane, high)
    drops.append((row, b, lane, high + 0.145, "m2"))
    return lane + 0.3, spec["l"] + 1.0


def device_row(row, x, y, items, kind):
    # wells, a tap every 12 um
    height, last_tap, body_now, well_start = 0.0, -99.0, None, x
    x += 1.0
    for item in items:
        if item[0] == "at":
            x = max(x, origin.get(item[1], 0.0))
            continue
        if devices[item[0]]["model"] == "rppd":
            x, h = resistor(item[0], x + 1.0, y, row)
            height = max(height, h)
            x += 1.0
            continue
        name, extra = item[0], item[1] if len(item) > 1 else {}
        body = (extra.get("nets") or devices[name]["nets"])[3]
        if kind == "p" and body != body_now:
            if body_now is not None:
                wells.append((row, body_now, well_start, x))
                x += 2.6
            well_start, body_now = x - 0.9, body
            x = tap("n", body, x, y, row) + 1.0
            last_tap = x
        elif x - last_tap > 12.0:
            x = tap("n" if kind == "p" else "p", body if kind == "p" else "vss", x + 0.7, y, row) + 0.3
            last_tap = x
        x += 0.7
        origin[name] = x
        right, finger = mos(name, x, y, row, **extra)
        height = max(height, finger + 0.6)
        x = right + 0.3
    if kind == "p":
        wells.append((row, body_now, well_start, x))
    else:
        x = tap("p", "vss", x + 0.7, y, row)
    rows.append(dict(row=row, y=y, top=y + height, kind=kind))
    return x


# end dummies, dropped by LVS
def dummy(name, kind):
    spec = devices[name]
    rail = "vdd" if kind == "p" else "vss"
    return (name, {"nets": [rail] * 4, "w": spec["w"] / spec["ng"], "ng": 1})


# matched pairs in ABBA
def interleave(a, b, pieces=2):
    for name in (a, b):
        if devices[name]["ng"] % pieces:
            raise ValueError("%s: %d fingers do not split in %d" % (name, devices[name]["ng"], pieces))
    ha = (a, {"w": devices[a]["w"] / pieces, "ng": devices[a]["ng"] // pieces})
    hb = (b, {"w": devices[b]["w"] / pieces, "ng": devices[b]["ng"] // pieces})
    return [ha, hb, hb, ha] * (pieces // 2)


# CAPACITORS

# MIM unit, tabs to the right
def capacitor(top_net, bottom_net, x, y, w, l, gap_x, row):
    cell = pcell("cmim", {"w": "%.3fu" % w, "l": "%.3fu" % l}, x + 0.6, y + 0.6)
    plate = w + 1.2
    # inset grows with PCell size
    _, _, plate_edge, plate_top = shapes_of(cell, "tm1")[0]
    plate_edge += x + 0.6
    right = x + plate
    x_top, x_bottom = gap_x[top_net], gap_x[bottom_net]
    # top tab clear of bottom tab
    ytab = max(y + 0.6 + plate_top - 1.94, y + 0.9)
    ytv = ytab + 0.82
    rect("tm1", plate_edge - 0.2, ytab, right + 1.19, ytab + 1.64)
    cut("tv1", right + 0.56, ytv, 0.42)
    rect("m5", right + 0.25, ytv - 0.31, max(right + 0.87, x_top + 0.15), ytv + 0.31)
    cut("v4", x_top, ytv)
    drops.append((row, top_net, x_top, ytv + 0.15, "m4"))
    ybot = y + 1.0
    rect("m5", right - 0.1, ybot - 0.15, x_bottom + 0.15, ybot + 0.15)
    cut("v4", x_bottom, ybot)
    drops.append((row, bottom_net, x_bottom, ybot + 0.15, "m4"))


def cap_row(row, x, y, names):
    height = 0.0
    for name in names:
        spec = devices[name]
        right = x + spec["w"] + 1.2
        t, b = spec["nets"]
        capacitor(t, b, x, y, spec["w"], spec["l"], {t: right + 1.2, b: right + 1.7}, row)
        plates.append((name, x + 0.6, x + 0.6 + spec["w"], y + 0.6, y + 0.6 + spec["l"]))
        height = max(height, spec["l"] + 1.2)
        x = right + 2.3
    rows.append(dict(row=row, y=y, top=y + height, kind="c"))
    return x


# common centroid inside a dummy ring
ARRAY = [["c1ap", "cfbp1", "cfbn1", "c1an"],
         ["c1bp", "cfap1", "cfan1", "c1bn"],
         ["c2bn", "cfan2", "cfap2", "c2bp"],
         ["c2an", "cfbn2", "cfbp2", "c2ap"]]
UNIT = devices["xc1ap"]["w"]
PLATE = UNIT + 1.2


def cap_array(row, x, y):
    pitch_y = PLATE + 1.0
    columns = []
    for c in range(6):
        units = []
        for r in range(6):
            if 1 <= r <= 4 and 1 <= c <= 4:
                t, b = devices["x" + ARRAY[r - 1][c - 1]]["nets"]
            else:
                t, b = "vss", "vss"
            units.append((r, t, b))
        nets = []
        for _, t, b in units:
            nets += [n for n in (t, b) if n not in nets]
        columns.append((units, nets))
    cx = x
    for units, nets in columns:
        right = cx + PLATE
        gap_x = {net: right + 1.2 + 1.0 * i for i, net in enumerate(nets)}
        for r, t, b in units:
            capacitor(t, b, cx, y + (5 - r) * pitch_y, UNIT, UNIT, gap_x, row)
        # vss shields between drops and past the last, which faced the next column's bottom plates
        for i in range(len(nets) if len(nets) > 1 else 0):
            drops.append((row, "vss", right + 1.7 + 1.0 * i, y + 6 * pitch_y - 1.0, "m4"))
        cx = max(max(gap_x.values()) + 0.45, right + 2.3)
    rows.append(dict(row=row, y=y, top=y + 6 * pitch_y, kind="c"))
    return cx


# PLACEMENT

# Each boosted switch group starts above its own boost ("at"), so that gate wires run straight.
SIDES = ["ap", "bp", "bn", "an"]
origin = {}      # device -> x
switch_row = []
for s in SIDES:
    switch_row += [("xmt" + s,), ("xms" + s,), ("at", "xgi%s_xmxn" % s), ("xmi%s1" % s,),
                   ("xmi%s2" % s,), ("xmi%sf" % s,), ("at", "xgo%s_xmxn" % s), ("xmo%s1" % s,),
                   ("xmo%s2" % s,), ("at", "xgf%s_xmxn" % s), ("xmf" + s,), ("xdn%s1" % s,),
                   ("xdn%s2" % s,)]

op = lambda n: "xop_" + n
# m7 replica between the m7 groups
opamp_p = ([dummy(op("xm1a"), "p")] + interleave(op("xm1a"), op("xm1b"), 4) + [dummy(op("xm1a"), "p")]
           + [(op("xm0"),)] + interleave(op("xm5a"), op("xm5b"), 4) + interleave(op("xm6a"), op("xm6b"))
           + [dummy(op("xm7a"), "p")] + interleave(op("xm7a"), op("xm7b"))[:2] + [(op("xmr7"),)]
           + interleave(op("xm7a"), op("xm7b"))[2:] + [dummy(op("xm7a"), "p")]
           + [(op(n),) for n in ("xmb0", "xmb1", "xmb2", "xmb3", "xmpd", "xs1pp", "xs1np",
                                 "xs2pp", "xs2np")])
opamp_n = ([dummy(op("xm3a"), "n")] + interleave(op("xm3a"), op("xm3b")) + interleave(op("xm4a"), op("xm4b"))
           + interleave(op("xm8a"), op("xm8b")) + [dummy(op("xm8a"), "n")]
           + [(op(n),) for n in ("xmn0", "xmn1", "xmn2", "xmn3", "xmnd", "xmcr", "xmn4", "xmcc", "xmcm",
                                 "xs1pn", "xs1nn", "xs1pb", "xs1nb", "xs2pn", "xs2nn", "xs2pb", "xs2nb",
                                 "xdcm", "xdbp", "xdbn")]
           + [(op("xrza"),), (op("xrzb"),)])
opamp_c = [op(n) for n in ("xcca", "xccb", "xccp", "xccn", "xccg", "xcsp", "xcsn")]

# Keep each boost's devices together, so that its x, ct and g wires stay a few um long.
BOOSTS = ["xg%s%s" % (kind, s) for s in SIDES for kind in "iof"]
boost_p = []
for s in SIDES:
    i, o, f = ("xg%s%s" % (kind, s) for kind in "iof")
    boost_p += [("at", i + "_xmxn"), (i + "_xmchg",), (i + "_xmtop",), (i + "_xmxp",),
                ("xdp%s1" % s,), ("xdp%s2" % s,), (o + "_xmxp",), (o + "_xmtop",), (o + "_xmchg",),
                (f + "_xmchg",), (f + "_xmtop",), (f + "_xmxp",)]
boost_n = []
for b in BOOSTS:
    boost_n += [(b + n,) for n in ("_xmxn", "_xmbot", "_xmbotoff", "_xmgc", "_xmgoff")]
boost_c = [b + "_xcb" for b in BOOSTS]


placed = {n for row in (switch_row, opamp_p, opamp_n, boost_p, boost_n) for n, *_ in row if n != "at"}
placed |= {"x" + n for line in ARRAY for n in line} | set(opamp_c) | set(boost_c)
missing = set(devices) - placed
if missing:
    raise RuntimeError("devices not placed: %s" % sorted(missing))


PITCH = {"array": 1.0}
CLOCKS = ("ck1", "ck1b", "ck2", "ck2b")
SLACK = 6.0      # spine offset from its net's middle
# Summing nodes and top plates get no track beside them, because a boosted gate track beside sin
# put 2.7 fF on it and moved the settled residue by 28 mV at ss.
QUIET = {"sin", "sip", "tap", "tan", "tbp", "tbn"}
# Never pack the op-amp rows. Shared levels there moved the extracted output common mode at ss
# from -9 to -14 mV, past the 10 mV that the loop bench accepts.
PACKED = ("switch", "boost_n", "boost_p", "boost_c")
levels = {}      # (row, net) -> track index
reserved = {}    # (row, net) -> x span that its track level holds in a packed row


def channel_depth(row):
    used = [i for (r, _), i in levels.items() if r == row]
    return 1.2 + PITCH.get(row, 0.5) * (max(used) + 2)


# Boost rows sit right under their switches, because a 200 um gate route cost 0.25 V of Vgs at ss.
plan = [("array", "c", None), ("switch", "n", switch_row), ("boost_n", "n", boost_n),
        ("boost_p", "p", boost_p), ("boost_c", "c", boost_c), ("opamp_p", "p", opamp_p),
        ("opamp_n", "n", opamp_n), ("opamp_c", "c", opamp_c)]


def finger(item):
    if item[0] == "at":
        return 0.0
    name, extra = item[0], item[1] if len(item) > 1 else {}
    spec = devices[name]
    if spec["model"] == "rppd":
        return spec["l"] + 1.0
    return extra.get("w", spec["w"]) / extra.get("ng", spec["ng"])


def place(depth):
    y = 0.0
    for row, kind, items in plan:
        if kind == "c" and items is None:
            cap_array(row, 0.0, 0.0)
        elif kind == "c":
            cap_row(row, 2.0, y - max(devices[n]["l"] for n in items) - 1.2 - 1.5, items)
        else:
            device_row(row, 0.0, y - max(finger(i) for i in items) - 0.6 - 1.5, items, kind)
        y = rows[-1]["y"] - 0.8 - depth(row)


# TRACKS

# Nets apart in x share a track level, so that channels stay shallow.
def free(taken, level, x0, x1):
    return all(x1 + 0.8 < a or x0 - 0.8 > b for a, b in taken.get(level, []))


final = top
for trial in range(2):
    # first trial for the "at" items
    drops.clear()
    wells.clear()
    rows.clear()
    plates.clear()
    top = ly.create_cell("trial")
    place(lambda row: 0.0)
    if trial == 0:
        ly.delete_cell_rec(top.cell_index())
spans = {}
for r, net, x, *_ in drops:
    spans.setdefault(net, {}).setdefault(r, []).append(x)
middle = {}
for net, by_row in spans.items():
    xs = sorted(x for r in by_row.values() for x in (min(r), max(r)))
    middle[net] = xs[len(xs) // 2]
for info in rows:
    row = info["row"]
    order = []
    for r, net, *_ in drops:
        if r == row and net not in order:
            order.append(net)
    # Clock tracks go nearest the row, because a clock drop down the whole channel put 1 to 2 fF
    # on the CMFB sense nodes.
    order = [n for n in order if n in CLOCKS] + [n for n in order if n not in CLOCKS]
    if row not in PACKED:
        levels.update({(row, net): i for i, net in enumerate(order)})
        continue
    order = ([n for n in order if n in CLOCKS or n in QUIET]
             + [n for n in order if n not in CLOCKS and n not in QUIET])
    taken = {}   # level -> reserved (x0, x1)
    for net in order:
        xs = spans[net][row]
        x0, x1 = min(xs), max(xs)
        if len(spans[net]) > 1:
            x0, x1 = min(x0, middle[net] - SLACK), max(x1, middle[net] + SLACK)
        near = (-1, 0, 1) if net in QUIET else (0,)
        i = 0
        while not all(free(taken, i + k, x0, x1) for k in near if i + k >= 0):
            i += 1
        for k in near:
            if i + k >= 0:
                taken.setdefault(i + k, []).append((x0, x1))
        levels[(row, net)] = i
        reserved[(row, net)] = (x0, x1)
ly.delete_cell_rec(top.cell_index())
top = final
drops.clear()
wells.clear()
m4_used.clear()
rows.clear()
plates.clear()
place(channel_depth)
for r, net, x, *_ in drops:
    if not min(spans[net][r]) <= x <= max(spans[net][r]):
        raise RuntimeError("%s moved after the trial placement in row %s" % (net, r))

# WELLS

for row, body, x0, x1 in wells:
    info = next(r for r in rows if r["row"] == row)
    rect("nwell", x0, info["y"] - 0.31, x1, info["top"] + 0.1)

# CHANNELS

tracks = {}      # (row, net) -> [y, x0, x1]
for info in rows:
    row = info["row"]
    y0 = info["y"] - (1.2 if info["kind"] != "c" else 0.8)
    for net in {n for r, n, *_ in drops if r == row}:
        xs = [x for r, n, x, *_ in drops if r == row and n == net]
        tracks[(row, net)] = [y0 - PITCH.get(row, 0.5) * levels[(row, net)], min(xs), max(xs)]

for row, net, x, ydrop, metal in drops:
    yt = tracks[(row, net)][0]
    if metal == "m2":
        rect("m2", x - 0.1, ydrop, x + 0.1, yt - 0.145)
        cut("v2", x, yt)
    else:
        rect("m4", x - 0.1, ydrop, x + 0.1, yt - 0.145)
        cut("v3", x, yt)
        m4_used.append((x, yt - 0.145, ydrop, net))

# ARRAY SHIELDS

# Each vss drop between two signal drops goes on down to where the shorter of them ends, and a vss
# line runs between every two tracks of the array channel. Unshielded, the drops and tracks gave
# the Cs halves of a side up to 3 fF apart on their own top plate, which offset the D = 0 residue
# by 1.5 mV at ss, and coupled each pair's bottom plates to the other pair's top plates.
array_low = min(yt for (row, _), (yt, *_) in tracks.items() if row == "array") - 0.6
signal_drops = [(x, net) for row, net, x, _, metal in drops if row == "array" and net != "vss"]
for row, net, x, ydrop, metal in list(drops):
    if row != "array" or net != "vss":
        continue
    sides = [other for xo, other in signal_drops if abs(abs(xo - x) - 0.5) < 0.01]
    if len(sides) == 2:
        yt = tracks[(row, net)][0]
        bottom = max(tracks[(row, other)][0] for other in sides) - 0.145
        rect("m4", x - 0.1, bottom, x + 0.1, yt)
        m4_used.append((x, bottom, yt, net))

# SPINES

# Output and feedback boosts follow the output that the other pair holds. The sin spine 2 um from
# goap and under its boost capacitor took 3.7 fF from them, most of pair B's coupling to the held
# output, so quiet spines keep 3 um from these nets and pass under none of these capacitors.
FOLLOWERS = re.compile(r"^(xg[of][ab][pn]_(ct|cbot|x)|g[of][ab][pn])$")
FOLLOWER_CAPS = re.compile(r"^xg[of][ab][pn]_xcb$")


def clear(net, x, low, high):
    for xo, y0, y1, other in m4_used:
        if high < y0 - 0.3 or low > y1 + 0.3:
            continue
        gap = 0.5
        if QUIET & {net, other}:
            gap = 3.0 if FOLLOWERS.match(net) or FOLLOWERS.match(other) else 1.5
        if abs(x - xo) < gap:
            return False
    if net in QUIET:
        for name, x0, x1, y0, y1 in plates:
            if FOLLOWER_CAPS.match(name) and x0 - 1.0 <= x <= x1 + 1.0 and low < y1 and high > y0:
                return False
    return True


# vss lines beside a quiet spine, grounded on a vss track that they cross or on the array channel's
# line below the spine's own track
def shield_spine(x, low, high, present):
    for side in (-0.9, 0.9):
        xs = round(x + side, 3)
        grounds = [yt for (row, net), (yt, x0, x1) in tracks.items()
                   if net == "vss" and low < yt < high and x0 - 0.15 <= xs <= x1 + 0.15]
        if not grounds and present[0][1] == "array":
            grounds = [present[0][0][0] - 0.5]
        if not grounds:
            raise RuntimeError("no vss track under the shield at x %.2f" % xs)
        for xo, y0, y1, other in m4_used:
            end = 0.21 if other in ("vss", "shield") else 0.3
            if abs(xs - xo) < 0.5 and not (high < y0 - end or low > y1 + end):
                raise RuntimeError("the shield at x %.2f meets %s" % (xs, other))
        rect("m4", xs - 0.1, low, xs + 0.1, high)
        cut("v3", xs, grounds[0])
        m4_used.append((xs, low, high, "shield"))


order = [info["row"] for info in rows]
nets = sorted({net for _, net in tracks}, key=lambda net: (net not in QUIET, net))
for net in nets:
    present = [(tracks[(row, net)], row) for row in order if (row, net) in tracks]
    if len(present) < 2:
        continue
    ys = [t[0] for t, _ in present]
    low, high = min(ys) - 0.145, max(ys) + 0.145
    # A quiet spine may go as far as its tracks in packed rows already reach.
    near, far = middle[net] - SLACK, middle[net] + SLACK
    reach = [reserved[(row, net)] for _, row in present if (row, net) in reserved]
    if net in QUIET and reach:
        near, far = max(a for a, _ in reach), min(b for _, b in reach)
    for step in range(int(4 * max(middle[net] - near, far - middle[net], SLACK)) + 1):
        x = round(middle[net] + 0.5 * ((step + 1) // 2) * (1 if step % 2 else -1), 2)
        if x >= 0.5 and near <= x <= far and clear(net, x, low, high):
            break
    else:
        raise RuntimeError("no free Metal4 column for %s" % net)
    m4_used.append((x, low, high, net))
    rect("m4", x - 0.1, low, x + 0.1, high)
    for track, _ in present:
        cut("v3", x, track[0])
        track[1], track[2] = min(track[1], x), max(track[2], x)
    if net in QUIET:
        shield_spine(x, low, high, present)

# array channel lines and the bar that grounds them
array_tracks = [(yt, x0, x1) for (row, _), (yt, x0, x1) in tracks.items() if row == "array"]
array_left = min(x0 for _, x0, _ in array_tracks) - 1.0
array_right = max(max(x1, x0 + 0.5) for _, x0, x1 in array_tracks) + 1.0
ground = tracks[("array", "vss")]
ground[1] = min(ground[1], array_left)
for yt, *_ in array_tracks:
    if yt < ground[0]:
        rect("m3", array_left - 0.1, yt + 0.4, array_right, yt + 0.6)
rect("m3", array_left - 0.1, array_low, array_left + 0.1, ground[0])
rect("m3", array_left - 0.1, array_low, array_right, array_low + 0.2)

# Quiet tracks in packed rows get vss lines on the free levels beside them, each grounded where a
# vss drop or Metal4 line crosses it. Without them b1bn two levels from sip put 0.45 fF on it
# against 0.14 fF from b2bn.
for (row, net), (x0, x1) in sorted(reserved.items()):
    if net not in QUIET:
        continue
    yt = tracks[(row, net)][0]
    for y in (yt - PITCH.get(row, 0.5), yt + PITCH.get(row, 0.5)):
        a, b = x0 - 0.5, x1 + 0.5
        vias = [("v2", xd) for r, n, xd, ydrop, metal in drops
                if r == row and n == "vss" and metal == "m2" and a + 0.2 < xd < b - 0.2
                and tracks[(r, n)][0] < y < ydrop]
        vias += [("v3", xo) for xo, y0, y1, other in m4_used
                 if other in ("vss", "shield") and a + 0.2 < xo < b - 0.2 and y0 < y - 0.2 and y + 0.2 < y1]
        if vias:
            rect("m3", a, y - 0.1, b, y + 0.1)
            for layer, xv in vias:
                cut(layer, xv, y)

for (row, net), (yt, x0, x1) in tracks.items():
    rect("m3", x0 - 0.15, yt - 0.1, max(x1, x0 + 0.5) + 0.15, yt + 0.1)

# LABELS

for net in PORTS:
    row = next(r for r in order if (r, net) in tracks)
    yt, x0, _ = tracks[(row, net)]
    rect("m3pin", x0 - 0.15, yt - 0.1, x0 + 0.35, yt + 0.1)
    top.shapes(LAYER["m3text"]).insert(pya.Text(net, pya.Trans(um(x0), um(yt))))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
box = top.dbbox()
print("mdac_core: %d devices, %.1f um x %.1f um, %s" % (len(devices), box.width(), box.height(), OUT))

# PICTURE

if globals().get("png"):
    view = pya.LayoutView()
    view.load_layout(OUT, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 480, 960)
    print("picture: %s" % png)
