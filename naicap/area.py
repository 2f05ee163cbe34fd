"""Macro area from the cells' devices and layouts."""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from naicap import flow

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "xschem"
LEVELS = (ROOT / "spice" / "naicap_ca.spice", ROOT / "spice" / "naicap.spice")
LAYOUTS = ROOT / "build" / "layout"
FLOW_REPORT = flow.WORK / "logs" / flow.PLATFORM / flow.DESIGN / "base" / "6_report.json"
TOP = "naicap"
LOGIC = flow.DESIGN

# drawn cells and the kind of undrawn cell each one stands for
MOS_REFERENCE = "naicap_ota"
CAPACITOR_REFERENCE = "naicap_cfarray"

# Routing between the blocks, their spacing and the macro's guard ring
FLOORPLAN_ALLOWANCE = 0.20

# kit layout rules, um
CNT_A = 0.16      # Cnt.a contact size
CNT_C = 0.07      # Cnt.c Activ enclosure of Cont
CNT_D = 0.07      # Cnt.d GatPoly enclosure of Cont
CNT_F = 0.11      # Cnt.f Cont on Activ space to GatPoly
GAT_C = 0.18      # Gat.c GatPoly end cap over Activ
GAT_D = 0.07      # Gat.d GatPoly space to Activ
NW_C = 0.31       # NW.c NWell enclosure of P+Activ
MIM_C = 0.6       # MIM.c Metal5 enclosure of MIM
RHI_C = 0.18      # Rhi.c pSD and nSD enclosure of GatPoly
RHI_D = 0.2       # Rhi.d SalBlock space to Cont
SAL_C = 0.2       # Sal.c SalBlock extension over GatPoly
RHIGH_SPACE = 0.18  # rhigh PCell's default space between stripes

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


class AreaError(Exception):
    pass


def progress(text):
    print(f"[{time.strftime('%H:%M:%S')}] {text}", file=sys.stderr, flush=True)


def number(text, what):
    """SPICE number with an optional scale suffix."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise AreaError(f"{what}: not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def micrometres(parameters, name, what):
    if name not in parameters:
        raise AreaError(f"{what}: no {name}=")
    value = number(parameters[name], f"{what} {name}") * 1e6
    if value <= 0:
        raise AreaError(f"{what}: {name} must be positive")
    return value


def count(parameters, name, what, default=None):
    if name not in parameters:
        if default is None:
            raise AreaError(f"{what}: no {name}=")
        return default
    value = number(parameters[name], f"{what} {name}")
    if value < 1 or value != int(value):
        raise AreaError(f"{what}: {name} must be a whole number of at least 1")
    return int(value)


# device areas, um2

def mos_area(w, l, ng, m, pmos=False):
    """Finger row as the kit's PCell draws it, a PMOS with its own NWell."""
    finger = w / ng
    contact_row = CNT_A + 2 * CNT_C

    # The PCell moves the gates away from the contacts of a finger
    # narrower than the contact row, so the spacing grows there.
    narrow = finger < contact_row - 1e-9
    spacing = CNT_C + GAT_D if narrow else CNT_F
    length = 2 * CNT_C + (ng + 1) * CNT_A + 2 * ng * spacing + ng * l
    if pmos:
        return m * (length + 2 * NW_C) * (max(finger, contact_row) + 2 * NW_C)
    return m * length * (finger + 2 * GAT_C)


def cmim_area(w, l, m):
    return m * (w + 2 * MIM_C) * (l + 2 * MIM_C)


def rhigh_area(w, l, bends, m):
    """Folded body of bends + 1 stripes of l, with a contact head at each end."""
    stripes = bends + 1
    head = CNT_A + CNT_D + RHI_D
    end = max(head, w) if bends else head
    across = stripes * w + bends * RHIGH_SPACE + 2 * max(RHI_C, SAL_C)
    along = l + 2 * end + 2 * RHI_C
    return m * across * along


def isolbox_area(w, l, m):
    return m * w * l


def nmos(parameters, what):
    return "MOS", mos_area(micrometres(parameters, "w", what), micrometres(parameters, "l", what),
                           count(parameters, "ng", what, 1), count(parameters, "m", what, 1))


def pmos(parameters, what):
    return "MOS", mos_area(micrometres(parameters, "w", what), micrometres(parameters, "l", what),
                           count(parameters, "ng", what, 1), count(parameters, "m", what, 1), pmos=True)


def cmim(parameters, what):
    return "capacitor", cmim_area(micrometres(parameters, "w", what), micrometres(parameters, "l", what),
                                  count(parameters, "m", what, 1))


def rhigh(parameters, what):
    bends = 0 if "b" not in parameters else int(number(parameters["b"], f"{what} b"))
    if bends < 0:
        raise AreaError(f"{what}: b must not be negative")
    return "resistor", rhigh_area(micrometres(parameters, "w", what), micrometres(parameters, "l", what),
                                  bends, count(parameters, "m", what, 1))


def isolbox(parameters, what):
    return "well", isolbox_area(micrometres(parameters, "w", what), micrometres(parameters, "l", what),
                                count(parameters, "m", what, 1))


# rsil (the OTA's common-mode link) is drawn like rhigh, a stripe with a
# contact head at each end
DEVICES = {"sg13_lv_nmos": nmos, "sg13_lv_pmos": pmos, "cap_cmim": cmim, "rhigh": rhigh,
           "rsil": rhigh, "isolbox": isolbox}
KINDS = ("MOS", "capacitor", "resistor", "well")


@dataclass
class Cell:
    name: str
    source: str
    devices: dict = field(default_factory=lambda: dict.fromkeys(KINDS, 0.0))
    instances: list = field(default_factory=list)
    plates: int = 0
    plate_edges: float = 0.0
    wire_loads: int = 0


# netlist reading

def cards(text):
    """Lines of a netlist with continuations joined, comments dropped."""
    joined = []
    for index, line in enumerate(text.splitlines(), 1):
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise AreaError(f"line {index}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
            continue
        joined.append((index, line.strip()))
    return joined


def split_card(card):
    card = re.sub(r"\s*=\s*", "=", card)
    tokens = card.split()
    positional = [token for token in tokens if "=" not in token]
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or "=" in value:
                raise AreaError(f"unparsed parameter {token!r}")
            parameters[key.lower()] = value
    return positional, parameters


def parse(text, source):
    """Subcircuits of one netlist, their devices and their instances."""
    cells = {}
    current = None
    for line_number, card in cards(text):
        where = f"{source}:{line_number}"
        lower = card.lower()
        if lower.startswith(".subckt"):
            if current is not None:
                raise AreaError(f"{where}: .subckt inside {current.name}")
            fields = card.split()
            if len(fields) < 2:
                raise AreaError(f"{where}: .subckt without a name")
            current = Cell(fields[1], source)
            continue
        if lower.startswith(".ends"):
            if current is None:
                raise AreaError(f"{where}: .ends without .subckt")
            if current.name in cells:
                raise AreaError(f"{where}: {current.name} defined twice")
            cells[current.name] = current
            current = None
            continue
        if current is None:
            raise AreaError(f"{where}: unparsed line outside a subcircuit: {card}")
        if lower.startswith("."):
            raise AreaError(f"{where}: unexpected card in {current.name}: {card}")

        try:
            positional, parameters = split_card(card)
        except AreaError as error:
            raise AreaError(f"{where}: {error}") from None
        what = f"{where} {positional[0]}"

        # wire load estimates take no area of their own
        if lower[0] == "c":
            if len(positional) != 4:
                raise AreaError(f"{what}: a capacitor needs two nodes and a value")
            number(positional[3], what)
            current.wire_loads += 1
            continue

        if lower[0] != "x" or len(positional) < 3:
            raise AreaError(f"{what}: unknown element: {card}")
        model = positional[-1]
        if model in DEVICES:
            kind, area = DEVICES[model](parameters, what)
            current.devices[kind] += area
            if model == "cap_cmim":
                copies = count(parameters, "m", what, 1)
                current.plates += copies
                current.plate_edges += copies * 2 * (micrometres(parameters, "w", what)
                                                     + micrometres(parameters, "l", what) + 4 * MIM_C)
        else:
            current.instances.append((model, count(parameters, "m", what, 1)))
    if current is not None:
        raise AreaError(f"{source}: {current.name} has no .ends")
    if not cells:
        raise AreaError(f"{source}: no subcircuit")
    return cells


def merge(library, cells):
    """Add cells to a library; a cell netlisted twice must be the same."""
    for name, cell in cells.items():
        known = library.get(name)
        if known is None:
            library[name] = cell
        elif (known.devices, known.instances, known.plates, known.plate_edges) != \
                (cell.devices, cell.instances, cell.plates, cell.plate_edges):
            raise AreaError(f"{name} differs between {known.source} and {cell.source}")
    return library


def device_areas(library, name, path=()):
    """Device area of a cell by kind, its subcircuits included."""
    if name in path:
        raise AreaError(f"{name} contains itself")
    if name not in library:
        raise AreaError(f"no netlist of {name}" + (f" (placed in {path[-1]})" if path else ""))
    cell = library[name]
    areas = dict(cell.devices)
    for child, multiplier in cell.instances:
        for kind, area in device_areas(library, child, path + (name,)).items():
            areas[kind] += multiplier * area
    return areas


def plate_count(library, name):
    cell = library[name]
    return cell.plates + sum(multiplier * plate_count(library, child)
                             for child, multiplier in cell.instances)


def plate_edges(library, name):
    """Total outline of a cell's MIM plates with their enclosure, um."""
    cell = library[name]
    return cell.plate_edges + sum(multiplier * plate_edges(library, child)
                                  for child, multiplier in cell.instances)


def plates_with_margin(areas, plates, edges, margin):
    """MIM area when every plate keeps a margin of its own on each side."""
    return areas["capacitor"] + margin * edges + 4 * margin ** 2 * plates


def array_margin(areas, plates, edges, drawn, mos_factor):
    """Margin around each MIM plate that makes the drawn array's area."""
    rest = drawn - mos_factor * areas["MOS"] - areas["resistor"] - areas["well"] - areas["capacitor"]
    if plates <= 0 or rest <= 0:
        raise AreaError("the drawn array leaves no room around its plates")
    return (-edges + math.sqrt(edges ** 2 + 16 * plates * rest)) / (8 * plates)


def block_counts(library, levels, name=TOP, multiplier=1, counts=None):
    """Placements of each leaf cell under the SPICE levels."""
    counts = {} if counts is None else counts
    if name not in library:
        raise AreaError(f"no netlist of {name}")
    for child, copies in library[name].instances:
        if child in levels:
            block_counts(library, levels, child, multiplier * copies, counts)
        else:
            counts[child] = counts.get(child, 0) + multiplier * copies
    return counts


def read_library(netlists, levels):
    files = sorted(Path(netlists).glob("*.spice"))
    if not files:
        raise AreaError(f"no netlists in {netlists} (run make netlist)")
    library = {}
    for path in files:
        merge(library, parse(path.read_text(), path.name))
    level_names = set()
    for path in levels:
        path = Path(path)
        if not path.is_file():
            raise AreaError(f"missing {path}")
        cells = parse(path.read_text(), path.name)
        level_names.update(cells)
        merge(library, cells)
    return library, level_names


# drawn areas

def drawn_area(path, cell):
    """Bounding box of a cell's top in its GDS, um2."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise AreaError(f"missing layout {path} (run make layout)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path}: unreadable: {error}") from None
    if not layout.has_cell(cell):
        raise AreaError(f"{path}: no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty() or box.area() <= 0:
        raise AreaError(f"{path}: {cell} is empty")
    return box.area()


def logic_area(report):
    report = Path(report)
    if not report.is_file():
        raise AreaError(f"missing flow report {report} (run make flow)")
    try:
        return flow.design_figures(report.read_text())["die_area_um2"]
    except flow.FlowError as error:
        raise AreaError(f"{report}: {error}") from None


# macro

@dataclass
class Block:
    name: str
    count: int
    source: str
    device_um2: float
    area_um2: float
    basis: str


def measure(netlists=NETLISTS, levels=LEVELS, layouts=LAYOUTS, flow_report=FLOW_REPORT):
    progress(f"reading netlists in {netlists}")
    library, level_names = read_library(netlists, levels)
    counts = block_counts(library, level_names)
    missing = [cell for cell in (MOS_REFERENCE, CAPACITOR_REFERENCE) if cell not in counts]
    if missing:
        raise AreaError(f"drawn cells not placed in {TOP}: {', '.join(missing)}")

    # OTA's factor for MOS, array's margin around each MIM plate
    ota_areas = device_areas(library, MOS_REFERENCE)
    ota_drawn = drawn_area(Path(layouts) / f"{MOS_REFERENCE}.gds", MOS_REFERENCE)
    mos_factor = ota_drawn / sum(ota_areas.values())
    array_areas = device_areas(library, CAPACITOR_REFERENCE)
    array_drawn = drawn_area(Path(layouts) / f"{CAPACITOR_REFERENCE}.gds", CAPACITOR_REFERENCE)
    margin = array_margin(array_areas, plate_count(library, CAPACITOR_REFERENCE),
                          plate_edges(library, CAPACITOR_REFERENCE), array_drawn, mos_factor)
    blocks = []
    for cell, drawn, areas in ((MOS_REFERENCE, ota_drawn, ota_areas),
                               (CAPACITOR_REFERENCE, array_drawn, array_areas)):
        blocks.append(Block(cell, counts[cell], "drawn", counts[cell] * sum(areas.values()),
                            counts[cell] * drawn, "GDS bounding box"))
    progress(f"MOS factor {mos_factor:.2f} from {MOS_REFERENCE}, "
             f"{margin:.2f} um around each MIM plate from {CAPACITOR_REFERENCE}")

    # undrawn cells: MOS at the OTA's factor, plates with the array's margin,
    # resistors and wells as the kit's PCells draw them
    for cell in sorted(counts, key=lambda name: (-counts[name], name)):
        if cell in (MOS_REFERENCE, CAPACITOR_REFERENCE):
            continue
        areas = device_areas(library, cell)
        device = sum(areas.values())
        if device <= 0:
            raise AreaError(f"{cell} has no devices")
        estimate = (mos_factor * areas["MOS"] + areas["resistor"] + areas["well"]
                    + plates_with_margin(areas, plate_count(library, cell), plate_edges(library, cell), margin))
        blocks.append(Block(cell, counts[cell], "estimated", counts[cell] * device, counts[cell] * estimate,
                            f"MOS x {mos_factor:.2f}, {plate_count(library, cell)} plates with "
                            f"{margin:.2f} um margin, resistors and wells as drawn"))

    progress(f"reading the die area of {LOGIC}")
    blocks.append(Block(LOGIC, 1, "drawn", 0.0, logic_area(flow_report),
                        "die area of the OpenROAD flow"))
    return blocks


def totals(blocks, allowance=FLOORPLAN_ALLOWANCE):
    placed = sum(block.area_um2 for block in blocks)
    return placed, placed * allowance, placed * (1 + allowance)


def table(blocks, allowance=FLOORPLAN_ALLOWANCE):
    lines = [f"{'block':<16}{'count':>6}  {'source':<10}{'device um2':>12}{'area um2':>12}  basis"]
    for block in blocks:
        device = f"{block.device_um2:.0f}" if block.device_um2 else "-"
        lines.append(f"{block.name:<16}{block.count:>6}  {block.source:<10}{device:>12}"
                     f"{block.area_um2:>12.0f}  {block.basis}")
    placed, extra, macro = totals(blocks, allowance)
    drawn = sum(block.area_um2 for block in blocks if block.source == "drawn")
    lines.append(f"{'blocks':<34}{'':>12}{placed:>12.0f}  {drawn / placed * 100:.0f} % drawn")
    lines.append(f"{'floorplan':<34}{'':>12}{extra:>12.0f}  {allowance * 100:.0f} % for routing "
                 "between blocks and the guard ring")
    lines.append(f"{'macro':<34}{'':>12}{macro:>12.0f}")

    return "\n".join(lines)


def main(argv=None):
    argparse.ArgumentParser(description="area of every block and of the macro").parse_args(argv)
    try:
        blocks = measure()
    except AreaError as error:
        print(f"area failed: {error}", file=sys.stderr)
        return 1
    print(table(blocks))
    placed, _, macro = totals(blocks)
    print(f"blocks_area_um2 = {placed:.6g}")
    print(f"macro_area_um2 = {macro:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
