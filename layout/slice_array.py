# Slice array layout

import os
import re
import sys

import pya

SCHEMATIC = "spice/slice_array.sp"
TARGET = "build/layout/slice_array.gds"

# rules of the kit, um
TM1_WIDTH, TM1_SPACE = 1.64, 1.64
TV1_SIZE, TV1_SPACE, TV1_TOP = 0.42, 0.42, 0.42
MIM_METAL5 = 0.6

# drawing choices, um
STRAP = TM1_WIDTH        # TopMetal1 strap from each top plate to its port
STUB = 2.5               # unit strap beyond its MIM edge
TRIM_STUB = 1.6          # trim strap beyond its MIM edge, just clear of the bottom plate
SHIELD_GAP = 1.7         # TopMetal1 plate edge to shield
TRIM_GAP = 5.0           # MIM to MIM in the trim rows, where no shield runs
SPLIT_TOLERANCE = 0.005  # a pair of smaller squares may stand for a trim bit within this

LAYERS = {"metal5": (67, 0), "metal5_text": (67, 25), "topvia1": (125, 0), "topmetal1": (126, 0),
          "topmetal1_text": (126, 25)}


# klayout -r exits with 0 on SystemExit, so every failure is raised as an exception of its own
class LayoutError(Exception):
    pass


def read_capacitors(path):
    text = open(path).read()
    body = re.search(r"^\.subckt\s+slice_array\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise LayoutError(f"{path} holds no subcircuit slice_array")
    capacitors = {}
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("x") and words[3] == "cap_cmim":
            sizes = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            capacitors[words[0].lower()[1:]] = (words[1], words[2], float(sizes["w"]), float(sizes["l"]))
    return capacitors


def load_kit():
    """Register the kit's PCells, which klayout does by itself only with KLAYOUT_PATH set."""
    if pya.Library.library_by_name("SG13_dev"):
        return
    python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path += [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401


def grid(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("slice_array")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layers[layer]).insert(pya.DBox(grid(left), grid(bottom), grid(right), grid(top)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[layer + "_text"]).insert(pya.DText(text, grid(x), grid(y)))

    def capacitor(self, width, length, x, y):
        """A cap_cmim with its MIM centred on (x, y)."""
        key = (width, length)
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell("cmim", "SG13_dev", {"w": f"{width}u", "l": f"{length}u"})
        left, bottom = grid(x - width / 2), grid(y - length / 2)
        self.top.insert(pya.DCellInstArray(self.cells[key].cell_index(), pya.DTrans(left, bottom)))

    def via1_array(self, left, bottom, right, top):
        pitch = TV1_SIZE + TV1_SPACE
        columns = int((right - left - 2 * TV1_TOP + TV1_SPACE) / pitch)
        rows = int((top - bottom - 2 * TV1_TOP + TV1_SPACE) / pitch)
        start_x = (left + right - columns * pitch + TV1_SPACE) / 2
        start_y = (bottom + top - rows * pitch + TV1_SPACE) / 2
        for column in range(columns):
            for row in range(rows):
                x, y = start_x + column * pitch, start_y + row * pitch
                self.box("topvia1", x, y, x + TV1_SIZE, y + TV1_SIZE)


def assign(units, groups, columns):
    """Place every unit on (row, column), row 0 upper. A unit at (0, c) has its mirror twin at (1, columns - 1 - c)."""
    centre = (columns - 1) // 2
    nearest = sorted((column for column in range(columns) if column != centre), key=lambda column: abs(column - centre))
    place = {(0, centre): units["dummy"][groups[0]][0], (1, centre): units["slice"][-1]}

    def pair(column, upper, lower):
        place[(0, column)], place[(1, columns - 1 - column)] = upper, lower

    # Give slices the odd columns, topped up with even ones from the centre, so dummies take both row ends
    pairs = (columns - 1) // 2
    odd = [column for column in nearest if column % 2]
    even = [column for column in nearest if column % 2 == 0]
    slice_columns = sorted(odd + even[:pairs - len(odd)], key=lambda column: abs(column - centre))[:pairs]
    dummy_columns = [column for column in nearest if column not in slice_columns]

    # Order the slice pairs near and far alternately, so that every partial sum stays centred
    ordered = [slice_columns[k // 2] if k % 2 == 0 else slice_columns[-1 - k // 2] for k in range(len(slice_columns))]
    for index, column in enumerate(ordered):
        first, second = units["slice"][2 * index], units["slice"][2 * index + 1]
        pair(column, *((first, second) if index % 2 == 0 else (second, first)))

    # Deal the dummy columns in blocks of two, one each side, largest group first
    remaining = dummy_columns
    for group in reversed(groups[1:]):
        names = units["dummy"][group]
        taken = [column for index, column in enumerate(remaining) if index % 4 < 2][:len(names) // 2]
        remaining = [column for column in remaining if column not in taken]
        if 2 * len(taken) != len(names):
            raise LayoutError(f"dummy group {group} has {len(names)} units and finds {len(taken)} pairs")
        for index, column in enumerate(taken):
            pair(column, names[2 * index], names[2 * index + 1])
    if remaining or len(place) != 2 * columns:
        raise LayoutError("the units do not fill two rows exactly")
    return place


def trim_pieces(capacitors, bits):
    """Pieces (w, l) of each trim bit: two copies of the bit below where they match its area."""
    pieces = {}
    for bit in range(bits):
        _, _, width, length = capacitors[f"trim{bit}"]
        pieces[bit] = [(width, length)]
        if bit:
            below = pieces[bit - 1]
            area = sum(w * l for w, l in below)
            if abs(2 * area / (width * length) - 1) <= SPLIT_TOLERANCE:
                pieces[bit] = below * 2
    return pieces


def main():
    capacitors = read_capacitors(SCHEMATIC)
    slices = sorted((name for name in capacitors if name.startswith("slice")), key=lambda name: int(name[5:]))
    groups = sorted({int(name[5:].split("_")[0]) for name in capacitors if name.startswith("dummy")})
    bits = len([name for name in capacitors if name.startswith("trim")])
    units = {"slice": slices, "dummy": {group: [name for name in capacitors if name.startswith(f"dummy{group}_")]
                                        for group in groups}}
    columns = len(slices)
    unit_sizes = {capacitors[name][2:] for name in slices + [n for g in groups for n in units["dummy"][g]]}
    if len(unit_sizes) != 1 or columns % 2 == 0 or columns != sum(len(names) for names in units["dummy"].values()):
        raise LayoutError(f"expected an odd count of equal slices and as many dummy units, got {columns} and {unit_sizes}")
    (unit_width, unit_length), = unit_sizes
    nets = {name: capacitors[name][0] for name in capacitors}
    print(f"read {len(capacitors)} capacitors from {SCHEMATIC}: unit {unit_width} x {unit_length} um, {columns} slices, "
          f"dummy groups {groups}, {bits} trim bits", flush=True)

    place = assign(units, groups, columns)
    for row in (0, 1):
        codes = ["s" if place[(row, column)].startswith("slice") else place[(row, column)][5] for column in range(columns)]
        print(f"row {row}: {' '.join(codes)}", flush=True)

    # Size the array: every unit inside its own ring of shield
    pitch_x = grid(unit_width + 2 * SHIELD_GAP + TM1_WIDTH)
    pitch_y = grid(unit_length + 2 * SHIELD_GAP + TM1_WIDTH)
    centre = (columns - 1) // 2
    row_y = [pitch_y / 2, -pitch_y / 2]

    def unit_x(column):
        return (column - centre) * pitch_x

    # Report each group's centroid against the array's centre
    for group in ["slice"] + [f"dummy{group}_" for group in groups]:
        spots = [(unit_x(column), row_y[row]) for (row, column), name in place.items() if name.startswith(group)]
        x, y = (sum(spot[axis] for spot in spots) / len(spots) for axis in (0, 1))
        print(f"{group.rstrip('_')}: {len(spots)} units, centroid at ({x:.2f}, {y:.2f}) um", flush=True)

    load_kit()
    drawing = Drawing()

    # Draw the units, with one dummy column at each end
    for row in (0, 1):
        for column in range(-1, columns + 1):
            drawing.capacitor(unit_width, unit_length, unit_x(column), row_y[row])
    print(f"drew {2 * (columns + 2)} units at {pitch_x} x {pitch_y} um", flush=True)

    # Lay one bottom plate under the array
    left, right = unit_x(-1) - pitch_x / 2, unit_x(columns) + pitch_x / 2
    outer = pitch_y / 2 + unit_length / 2 + MIM_METAL5
    drawing.box("metal5", left - TM1_WIDTH / 2, -outer, right + TM1_WIDTH / 2, outer)
    drawing.label("metal5", "b", left, 0)

    # Shield every unit with TopMetal1 on b, between columns and between rows
    for column in range(-1, columns + 2):
        x = unit_x(column) - pitch_x / 2
        drawing.box("topmetal1", x - TM1_WIDTH / 2, -outer, x + TM1_WIDTH / 2, outer)
        drawing.via1_array(x - TM1_WIDTH / 2, -TM1_WIDTH / 2, x + TM1_WIDTH / 2, TM1_WIDTH / 2)
    drawing.box("topmetal1", left, -TM1_WIDTH / 2, right, TM1_WIDTH / 2)

    # Tie the end dummies' top plates to the outer shields
    for row in (0, 1):
        for column, side in ((-1, -1), (columns, 1)):
            x_range = sorted([unit_x(column), unit_x(column) + side * pitch_x / 2])
            drawing.box("topmetal1", x_range[0], row_y[row] - STRAP / 2, x_range[1], row_y[row] + STRAP / 2)

    # Strap every unit outwards to its port, dummies like slices
    for (row, column), name in place.items():
        outward = 1 if row == 0 else -1
        x, y = unit_x(column), row_y[row]
        end = y + outward * (unit_length / 2 + STUB)
        drawing.box("topmetal1", x - STRAP / 2, min(y, end), x + STRAP / 2, max(y, end))
        drawing.label("topmetal1", nets[name], x, end - outward * STRAP / 2)

    # Split trim bits that two copies of the bit below can stand for
    pieces = trim_pieces(capacitors, bits)
    split = [bit for bit in range(bits) if len(pieces[bit]) > 1]
    print(f"trim bits drawn from two squares of the bit below: {split or 'none'}", flush=True)

    def place_bit(name, shapes, row, x):
        """Draw one bit left to right from x, its pieces bridged on TopMetal1; returns the x where it ends."""
        outward = 1 if row == 0 else -1
        y = row_y[row]
        centres = []
        for width, length in shapes:
            centre = grid(x + width / 2)
            drawing.capacitor(width, length, centre, y)
            drawing.box("metal5", centre - width / 2 - MIM_METAL5, min(0, y), centre + width / 2 + MIM_METAL5, max(0, y))
            centres.append(centre)
            x = centre + width / 2 + TRIM_GAP
        end = y + outward * (shapes[0][1] / 2 + TRIM_STUB)
        drawing.box("topmetal1", centres[0] - STRAP / 2, min(y - STRAP / 2, end), centres[0] + STRAP / 2, max(y + STRAP / 2, end))
        drawing.box("topmetal1", centres[0], y - STRAP / 2, centres[-1], y + STRAP / 2)
        drawing.label("topmetal1", nets[name], centres[0], end - outward * STRAP / 2)
        return x - TRIM_GAP

    # Put the top bit over the bit below it, centred, then the rest in both rows
    start = right + TM1_WIDTH / 2 + TRIM_GAP
    widths = {bit: sum(w for w, _ in pieces[bit]) + TRIM_GAP * (len(pieces[bit]) - 1) for bit in range(bits)}
    block = max(widths[bits - 1], widths[bits - 2])
    place_bit(f"trim{bits - 1}", pieces[bits - 1], 0, start + (block - widths[bits - 1]) / 2)
    place_bit(f"trim{bits - 2}", pieces[bits - 2], 1, start + (block - widths[bits - 2]) / 2)
    cursor = [start + block + TRIM_GAP] * 2
    rest = [(f"trim{bit}", pieces[bit]) for bit in reversed(range(bits - 2))] + [("csh", [capacitors["csh"][2:]])]
    for index, (name, shapes) in enumerate(rest):
        cursor[index % 2] = place_bit(name, shapes, index % 2, cursor[index % 2]) + TRIM_GAP
    drawing.box("metal5", right, -TM1_WIDTH / 2, max(cursor) - TRIM_GAP + MIM_METAL5, TM1_WIDTH / 2)

    os.makedirs(os.path.dirname(TARGET), exist_ok=True)
    drawing.layout.write(TARGET)
    box = drawing.top.dbbox()
    print(f"wrote {TARGET}: {box.width():.2f} x {box.height():.2f} um", flush=True)


main()
