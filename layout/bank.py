"""Draw the switched bank of spice/bank.sp into build/gds/bank.gds.

The differential axis is y = 0. Every device on the outp/finep side is drawn
above it and its outn/finen twin is the mirror image below. Kit devices come
from the kit's own pcells and are placed and wired here.
"""

import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"

GATPOLY, CONT = (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

PITCH = 0.51      # gate pitch of the kit's nmos pcell
GAP = 0.21        # active spacing between fine units
PLATE_GAP = 0.24  # space of the caps' wide Metal5 bottom plates (Mn.e)
FINE_Y = 1.6      # bottom of the fine varactor active
SWITCH_W = 4.0    # coarse switch finger, active from -2 to 2 about the axis
DUMMY_NG = 4

# heights above the axis, fine row
GATE_Y = FINE_Y + 2.4 + 0.18          # poly bar over the finger ends
RES_Y = GATE_Y + 1.42                 # bias resistor body
CAP_Y = GATE_Y + 1.9                  # series cap, bottom of the mim
FINE_BUS = (CAP_Y - 0.31, CAP_Y + 1.45)   # finep on topmetal1

# heights above the axis, coarse columns
CRES_Y = 1.3
CCAP_Y = 3.6
COARSE_BUS = (CCAP_Y - 0.06, CCAP_Y + 1.7)   # outp on topmetal1


def schematic(path=ROOT / "spice/bank.sp"):
    """name -> (nodes, model, sizes in um) for every device of the bank."""
    text = re.sub(r"\n\+", " ", path.read_text())
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        sizes = {k: float(v.rstrip("u")) for k, v in (w.split("=") for w in words[1:] if "=" in w)}
        devices[words[0].lower()] = (nodes[:-1], nodes[-1], sizes)
    return devices


def kit_cells(wanted):
    """Each wanted pcell variant flattened into a plain cell of that name."""
    sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    for name, (pcell, params) in wanted.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.name not in wanted:
            layout.delete_cell(cell.cell_index())
    with tempfile.TemporaryDirectory() as folder:
        path = str(Path(folder) / "devices.gds")
        layout.write(path)
        return {cell.name: cell for cell in gdstk.read_gds(path).cells}


class Kit:
    """Names the pcell variants as they are asked for, and builds them all at once."""

    def __init__(self):
        self.wanted, self.cells = {}, None

    def __call__(self, pcell, **params):
        name = pcell + "".join(f"_{k}{v}" for k, v in params.items()).replace(".", "p")
        self.wanted[name] = (pcell, {k: v if k == "ng" else f"{v}u" for k, v in params.items()})
        return name

    def build(self):
        self.cells = kit_cells(self.wanted)

    def __getitem__(self, name):
        return self.cells[name]


class Half:
    """One side of the axis: sign +1 draws upward, -1 the mirror image."""

    def __init__(self, top, sign):
        self.top, self.sign = top, sign

    def rect(self, layer, x0, y0, x1, y1):
        y0, y1 = sorted((self.sign * y0, self.sign * y1))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (x, self.sign * y), x_reflection=self.sign < 0))

    def vias(self, lower, upper, x0, y0, x1, y1):
        """Metal from lower to upper over the box, a via array between each pair."""
        for level in range(lower, upper + 1):
            self.rect(METAL[level], x0, y0, x1, y1)
        for level in range(lower, upper):
            size, space, edge = (0.42, 0.42, 0.45) if level == 5 else (0.19, 0.22, 0.06)
            columns = max(1, int((x1 - x0 - 2 * edge + space) // (size + space)))
            rows = max(1, int((y1 - y0 - 2 * edge + space) // (size + space)))
            left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
            bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
            for i in range(columns):
                for j in range(rows):
                    x, y = left + i * (size + space), bottom + j * (size + space)
                    self.rect(VIA[level], x, y, x + size, y + size)

    def gate_bar(self, x, width, y, ng):
        """Poly bar across the finger ends at y, contacted over each finger, with its metal1 strap."""
        self.rect(GATPOLY, x + 0.255, y, x + width - 0.255, y + 0.30)
        for k in range(ng):
            cx = x + 0.405 + k * PITCH
            self.rect(CONT, cx - 0.08, y + 0.07, cx + 0.08, y + 0.23)
        self.rect(METAL[1], x + 0.24, y + 0.02, x + width - 0.24, y + 0.28)


def label(top, level, name, x, y, size=0.2):
    layer, kind = PIN[level]
    top.add(gdstk.rectangle((x - size, y - size), (x + size, y + size), layer=layer, datatype=kind))
    top.add(gdstk.Label(name, (x, y), layer=layer, texttype=kind))


def width_of(ng):
    return ng * PITCH + 0.30


def fine_row(devices):
    """(name, x, ng, resistor (w, l), cap (w, l, x)) of each fine unit in row order, dummies at both ends."""
    order = [f"t{i}" for i in range(7)] + [f"b{i}" for i in range(4)] + [f"t{i}" for i in range(7, 15)]
    row, x, plate_free = [("dummy", 0.8, DUMMY_NG, None, None)], 0.8 + width_of(DUMMY_NG) + GAP, 0.0
    for unit in order:
        size = devices[f"xvf{unit}p"][2]
        ng = int(size["ng"])
        resistor = devices[f"xrf{unit}p"][2]
        cap = devices[f"xcf{unit}p"][2]
        preferred = x + 10.0 if unit[0] == "t" else x + 0.6
        cx = max(preferred, plate_free + 0.6)
        plate_free = cx + cap["w"] + 0.6 + PLATE_GAP
        row.append((unit, x, ng, (resistor["w"], resistor["l"]), (cap["w"], cap["l"], cx)))
        x += width_of(ng) + GAP
    row.append(("dummy", x, DUMMY_NG, None, None))
    return row, x + width_of(DUMMY_NG)


def draw_fine_unit(half, kit, x, ng, finger, resistor, cap):
    """A varactor with its control bar toward the axis and its gate, resistor and cap outward."""
    width = width_of(ng)
    half.place(kit[kit("nmos", w=round(finger * ng, 4), l=0.13, ng=ng)], x, FINE_Y)

    # source and drain, one bar on metal1 and metal2
    for k in range(ng + 1):
        half.rect(METAL[1], x + 0.07 + k * PITCH, FINE_Y - 0.48, x + 0.23 + k * PITCH, FINE_Y)
    half.rect(METAL[1], x + 0.07, FINE_Y - 0.48, x + width - 0.07, FINE_Y - 0.20)
    half.rect(METAL[2], x + 0.07, FINE_Y - 0.48, x + width - 0.07, FINE_Y - 0.20)
    vx = x + 0.12
    while vx + 0.19 <= x + width - 0.12:
        half.rect(VIA[1], vx, FINE_Y - 0.435, vx + 0.19, FINE_Y - 0.245)
        vx += 0.82

    half.gate_bar(x, width, GATE_Y, ng)
    if resistor is None:
        return

    # bias resistor above the unit, its near end on the gate strap
    rw, rl = resistor
    rx = x + 0.5
    half.place(kit[kit("rhigh", w=rw, l=rl)], rx, RES_Y)
    half.rect(METAL[1], rx + 0.02, GATE_Y + 0.02, rx + rw - 0.02, RES_Y - 0.15)

    # series cap, its bottom plate down to the gate strap
    cw, cl, cx = cap
    vx = max(cx - 0.6, rx + rw + 0.4)
    stack = min(2.0, x + width + 0.2 - vx, cx + cw + 0.6 - vx)
    assert stack >= 0.8, "no room for the gate via stack"
    half.vias(1, 5, vx, GATE_Y + 0.02, vx + stack, GATE_Y + 0.82)
    half.rect(METAL[5], vx, GATE_Y + 0.5, vx + stack, CAP_Y)
    half.place(kit[kit("cmim", w=cw, l=cl)], cx, CAP_Y)


def draw_dummy(half, x, ng, outer):
    """Gate, source and drain of an end dummy tied to the substrate tap on the axis."""
    width = width_of(ng)
    edge = x - 0.5 if outer < 0 else x + width + 0.24
    half.rect(METAL[1], edge, 0.3, edge + 0.26, GATE_Y + 0.28)
    half.rect(METAL[1], min(edge, x), GATE_Y + 0.02, max(edge + 0.26, x + width), GATE_Y + 0.28)
    half.rect(METAL[1], min(edge, x), FINE_Y - 0.48, max(edge + 0.26, x + width), FINE_Y - 0.20)


def draw(out):
    devices = schematic()
    top = gdstk.Cell("bank")
    halves = (Half(top, +1), Half(top, -1))
    kit = Kit()

    unary = [devices[f"xvft{i}p"][2] for i in range(15)]
    binary = [devices[f"xvfb{i}p"][2] for i in range(4)]
    finger = unary[0]["w"] / unary[0]["ng"]
    assert all(abs(d["w"] / d["ng"] - finger) < 1e-9 for d in unary + binary), "fine units share one finger"

    # columns of the coarse section, then the fine row
    fix = devices["xcfix"][2]["w"]
    columns, x = [], fix + 1.2 + 3.0
    for bit in range(7):
        ng = int(devices[f"xmsw{bit}"][2]["ng"])
        side = devices[f"xccp{bit}"][2]["w"]
        rw = devices[f"xrcp{bit}"][2]["w"]
        columns.append((bit, x, ng, side))
        x += 1.9 + max(width_of(ng) + rw + 1.5, side + 1.8)
    fine_x = x + 1.0
    row, row_end = fine_row(devices)
    fine_end = fine_x + row_end + 1.0

    # every kit cell by name, then built at once
    names = {"fix": kit("cmim", w=fix, l=fix), "coarse_tap": kit("ptap1", w=1.0, l=4.0),
             "fine_tap": kit("ptap1", w=round(fine_end - fine_x, 3), l=1.0)}
    for bit, _, ng, side in columns:
        sw = devices[f"xrcp{bit}"][2]
        kit("nmos", w=round(SWITCH_W * ng, 4), l=0.13, ng=ng)
        kit("rhigh", w=sw["w"], l=sw["l"])
        kit("cmim", w=side, l=side)
    for unit, _, ng, resistor, cap in row:
        kit("nmos", w=round(finger * ng, 4), l=0.13, ng=ng)
        if resistor:
            kit("rhigh", w=resistor[0], l=resistor[1])
            kit("cmim", w=cap[0], l=cap[1])
    kit.build()

    # fixed cap across the axis, top plate outp, bottom plate to the outn strip
    top.add(gdstk.Reference(kit[names["fix"]], (0.6, -fix / 2)))
    outn_left = 0.6 + fix + 0.04 + 1.7
    down = halves[1]
    down.rect(METAL[5], 0.6 + fix, COARSE_BUS[0] + 0.05, outn_left + 1.45, COARSE_BUS[1] - 0.05)
    down.vias(5, 6, outn_left + 0.05, COARSE_BUS[0], outn_left + 1.45, COARSE_BUS[1])

    # coarse columns: substrate tap, gate joiner, switch on the axis, resistor beside it, cap above
    cbias_y = 0.0
    for bit, x, ng, side in columns:
        sw = devices[f"xrcp{bit}"][2]
        rw, rl = sw["w"], sw["l"]
        xs, width = x + 1.9, width_of(ng)
        rx = xs + width + 0.6
        top.add(gdstk.Reference(kit[names["coarse_tap"]], (x, -2.0)))
        halves[0].rect(METAL[1], x + 0.08, -1.9, x + 0.92, 1.9)
        halves[0].vias(1, 3, x + 0.1, -0.2, x + 0.9, 0.2)
        halves[0].place(kit[kit("nmos", w=round(SWITCH_W * ng, 4), l=0.13, ng=ng)], xs, -SWITCH_W / 2)
        halves[0].rect(METAL[1], x + 1.3, -2.46, x + 1.56, 2.46)
        label(top, 1, f"coarse{bit}", x + 1.43, 1.2, 0.1)
        for half, fingers in zip(halves, (range(0, ng + 1, 2), range(1, ng + 1, 2))):
            half.gate_bar(xs, width, SWITCH_W / 2 + 0.18, ng)
            half.rect(METAL[1], x + 1.3, 2.2, xs + 0.3, 2.46)

            # every other finger to this side's switch node
            for k in fingers:
                sx = xs + 0.005 + k * PITCH
                for vy in (0.655, 1.405):
                    half.rect(METAL[1], sx, vy - 0.05, sx + 0.29, vy + 0.24)
                    half.rect(VIA[1], sx + 0.05, vy, sx + 0.24, vy + 0.19)
            half.rect(METAL[2], xs, 0.55, rx + rw, 1.7)
            stack = xs + max(width, 0.9) - 0.05
            half.vias(2, 5, xs + 0.05, 0.55, stack, 1.7)

            # off-state bias from cbias
            half.place(kit[kit("rhigh", w=rw, l=rl)], rx, CRES_Y)
            half.rect(VIA[1], rx + rw / 2 - 0.095, CRES_Y - 0.375, rx + rw / 2 + 0.095, CRES_Y - 0.185)
            cbias_y = max(cbias_y, CRES_Y + rl + 0.6)

            # coupling cap above the switch
            half.place(kit[kit("cmim", w=side, l=side)], xs + 0.6, CCAP_Y)
            half.rect(METAL[5], xs + 0.05, 0.55, stack, CCAP_Y - 0.5)
    for half in halves:
        for bit, x, ng, side in columns:
            rx = x + 1.9 + width_of(ng) + 0.6
            rw, rl = devices[f"xrcp{bit}"][2]["w"], devices[f"xrcp{bit}"][2]["l"]
            half.rect(METAL[1], rx + 0.02, CRES_Y + rl + 0.15, rx + rw - 0.02, cbias_y + 0.6)
        half.rect(METAL[1], -1.5, cbias_y, columns[-1][1] + 1.9 + width_of(columns[-1][2]) + 2.0, cbias_y + 0.6)
        half.vias(1, 2, -1.5, cbias_y, -0.9, cbias_y + 0.6)
    halves[0].rect(METAL[2], -1.5, -cbias_y - 0.6, -0.9, cbias_y + 0.6)
    label(top, 2, "cbias", -1.2, 0.0)

    # outp and outn strips over the cap plates
    coarse_end = columns[-1][1] + 1.9 + columns[-1][3] + 1.2
    halves[0].rect(METAL[6], 0.56, COARSE_BUS[0], coarse_end, COARSE_BUS[1])
    halves[1].rect(METAL[6], outn_left, COARSE_BUS[0], coarse_end, COARSE_BUS[1])
    label(top, 6, "outp", coarse_end - 1.0, sum(COARSE_BUS) / 2, 0.5)
    label(top, 6, "outn", coarse_end - 1.0, -sum(COARSE_BUS) / 2, 0.5)

    # substrate tap along the axis of the fine row, joined to the coarse taps on metal3
    top.add(gdstk.Reference(kit[names["fine_tap"]], (fine_x, -0.5)))
    halves[0].vias(1, 3, fine_x + 0.3, -0.2, fine_x + 1.1, 0.2)
    halves[0].rect(METAL[3], columns[0][1] + 0.1, -0.2, fine_x + 1.1, 0.2)
    label(top, 1, "vss", fine_x + 0.55, 0.0)

    # fine row, mirrored about the axis; each unit's control line crosses the axis on metal2
    first, last = row[1][1] + fine_x, row[-1][1] + fine_x
    lengths = {resistor[1] for _, _, _, resistor, _ in row if resistor}
    assert len(lengths) == 1, "fbias runs along the far ends of equal fine resistors"
    fbias_y = RES_Y + lengths.pop() + 0.15
    for half in halves:
        for unit, x, ng, resistor, cap in row:
            x += fine_x
            if unit == "dummy":
                draw_fine_unit(half, kit, x, ng, finger, None, None)
                draw_dummy(half, x, ng, -1 if x < first else 1)
                continue
            cap = (cap[0], cap[1], cap[2] + fine_x)
            draw_fine_unit(half, kit, x, ng, finger, resistor, cap)
        half.rect(METAL[6], first, FINE_BUS[0], last - GAP, FINE_BUS[1])
        half.rect(METAL[1], first, fbias_y, fine_end, fbias_y + 0.6)
        half.vias(1, 2, fine_end - 0.6, fbias_y, fine_end, fbias_y + 0.6)
    halves[0].rect(METAL[2], fine_end - 0.6, -(fbias_y + 0.6), fine_end, fbias_y + 0.6)
    label(top, 2, "fbias", fine_end - 0.3, 0.0)
    label(top, 6, "finep", (first + last) / 2, sum(FINE_BUS) / 2, 0.5)
    label(top, 6, "finen", (first + last) / 2, -sum(FINE_BUS) / 2, 0.5)
    for unit, x, ng, resistor, cap in row:
        if unit != "dummy":
            middle = fine_x + x + width_of(ng) / 2
            halves[0].rect(METAL[2], middle - 0.3, -(FINE_Y - 0.3), middle + 0.3, FINE_Y - 0.3)
            label(top, 2, f"fine_{unit}", middle, 0.0)

    library = gdstk.Library("bank", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(out))
    return top


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/bank.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    cell = draw(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
