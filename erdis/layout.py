# ==============================================================================
# layout.py   Magic Tcl writer for the OTA layout
# ==============================================================================

import math
from dataclasses import dataclass

from erdis import kit
from erdis import sizing as sizing_file


class LayoutError(sizing_file.SizingError):
    pass


# ------------------------------------------------------------------------------
# Kit geometry
# ------------------------------------------------------------------------------
# Offsets in um of the kit's generators as called here: one contact column,
# gate vias, no source or drain vias, no guard ring.

GRID              = 0.005
CONTACT_REACH     = 0.19    # gate edge to source or drain contact centre
GATE_CONTACT      = 0.22    # diffusion edge to gate contact centre
GATE_POLY         = 0.37    # diffusion edge to the far side of gate contact poly
GATE_EXTENSION    = 0.18    # poly end cap where no gate contact is drawn
COLUMN_METAL      = 0.13    # half width of a contact column's Metal1
CONTACT_INSET     = 0.07    # diffusion edge to contact edge
DIFFUSION_END     = 0.15    # outer column centre to diffusion edge
CONTACT_METAL     = 0.13    # half width of a gate contact's Metal1
METAL1_SPACE      = 0.18

RESISTOR_HEAD     = 0.28    # resistor body end to terminal contact centre
RESISTOR_POLY     = 0.43    # resistor body end to the end of its poly
EXTBLOCK_SURROUND = 0.18

PLATE_SURROUND    = 0.6     # Metal5 bottom plate beyond the MIM
PLATE_SPACE       = 0.6     # between bottom plates, as the generator tiles them
TOP_STRAP         = 1.64    # TopMetal1 minimum width
TOP_VIA           = 0.62    # TopVia1 region

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

VIA               = 0.2     # via region; Magic cuts it with its own surround
SIDE              = 0.045   # metal beside a via region
END               = 0.05    # metal beyond a via region at a line end
STUB              = 0.145   # half width of a Metal3 or Metal5 stub
PAD_LENGTH        = 0.55    # Metal3 and Metal4 pads of a stack, for minimum area
TRACK             = 0.15    # half height of a Metal4 track
TRACK_PITCH       = 0.6
TRACK_END         = 0.25
CHANNEL_MARGIN    = 0.5
DEVICE_GAP        = 1.2     # last column of one device to first of the next
GATE_OFFSET       = 0.6     # last column to the gate stub
COLUMN_VIA        = 0.165   # channel-side diffusion edge to the column via
COLUMN_VIA_SHORT  = 0.18    # the same beside short gates
COLUMN_PAD        = 0.75    # Metal2 pad along a column, for minimum area
TAP_OFFSET        = 0.65    # diffusion edge to the centre of a tap strip
WELL_MARGIN       = 0.5
RING_GAP          = 0.6     # pair diffusion to the well tie ring
RING_OFFSET       = 0.8     # pair diffusion edge to the ring side beyond the gates
WELL_SURROUND     = 0.3     # n-well beyond the well tie ring
GUARD_GAP         = 0.4     # pair n-well to the substrate guard ring
WELL_SPACE        = 2.2     # guard ring to the shared n-well
RESISTOR_GAP      = 0.8
RESISTOR_TAP      = 1.2     # resistor edge to the substrate strip
ARRAY_GAP         = 1.5     # transistor rows to the bottom plate bar
PLATE_BAR         = 1.0
TOP_BAR_GAP       = 1.0     # bottom plate edge to the TopMetal1 bar
STRAP_MARGIN      = 2.0
STRAP_SPACE       = 2.5     # bottom plate strap to TopMetal1 strap
SEED              = 12345

MINIMUM_FINGER    = 0.5
MINIMUM_LENGTH    = kit.LENGTH_MIN_UM
MINIMUM_RESISTOR  = 0.5

PAIR_GATES = {"INN": 0, "INP": 1}


def snap(value):
    return round(value / GRID) * GRID + 0.0


def number(value):
    return f"{snap(value):.3f}"


def pitch(length):
    return length + 2 * CONTACT_REACH


# Below about 0.24 um a gate contact's Metal1 comes within METAL1_SPACE of
# the next finger's joined gates, and the gate vias reach the corners of the
# column pads on Metal2, so the column via moves 15 nm into the diffusion.
def short_gate(length):
    return pitch(length) / 2 - CONTACT_METAL < METAL1_SPACE


def column_via(length):
    return COLUMN_VIA_SHORT if short_gate(length) else COLUMN_VIA


def centre_shift(top_gate):
    # The generator centres a device on its poly, so a gate contact on one
    # side only moves the diffusion away from that side.
    top, bottom = (GATE_POLY, GATE_EXTENSION) if top_gate else (GATE_EXTENSION, GATE_POLY)
    return (bottom - top) / 2


def finger_width(device, fingers):
    width = round(device["w"] / fingers, 2)
    if abs(width * fingers - device["w"]) > 0.005 * device["w"]:
        raise LayoutError(f"{device['name']}: w = {device['w']} does not split into {fingers} fingers on a 10 nm grid")
    if width < MINIMUM_FINGER or device["l"] < MINIMUM_LENGTH:
        raise LayoutError(f"{device['name']}: fingers of {width} x {device['l']} um are below the "
                          f"{MINIMUM_FINGER} x {MINIMUM_LENGTH} um that this writer draws")
    return width


def column_nets(device):
    return [device["d"] if k % 2 == 0 else device["s"] for k in range(device["ng"] + 1)]


def mos_parameters(width, length, fingers, top_gate, gate_vias=True):
    return [("w", number(width)), ("l", number(length)), ("nf", fingers), ("m", 1),
            ("topc", int(top_gate)), ("botc", int(not top_gate)),
            ("conn_gates", int(fingers > 1)), ("gate_ring", 0), ("guard", 0),
            ("viasrc", 0), ("viadrn", 0), ("viagate", 100 if gate_vias else 0), ("doports", 0)]


# ------------------------------------------------------------------------------
# Tcl text
# ------------------------------------------------------------------------------

PROCEDURES = """\
proc rect {layer left bottom right top} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc place {cell name x y args} {
    box values 0 0 0 0
    getcell $cell {*}$args child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc pin {name layer left bottom right top} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Magic stamps the library and every structure with the time of writing, so
# the dates are set to 1 January 1970 to keep one GDS for one sizing.
proc fixed_dates {path} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set date [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
    set at 0
    while {[binary scan $data @${at}SuSu length type] == 2 && $length >= 4} {
        if {$type == 0x0102 || $type == 0x0502} {
            set data [string replace $data [expr {$at + 4}] [expr {$at + 27}] $date]
        }
        incr at $length
    }
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}"""


class Script:
    def __init__(self):
        self.lines = []

    def add(self, line=""):
        self.lines.append(line)

    def section(self, title):
        self.lines += ["", f"# {title}"]

    def rect(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        self.add(f"rect {layer} {number(left)} {number(bottom)} {number(right)} {number(top)}")

    def via(self, layer, x, y, size=VIA):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via_pad(self, metal, x, y):
        """Metal around a via region with line ends left and right."""
        self.rect(metal, x - VIA / 2 - END, y - VIA / 2 - SIDE, x + VIA / 2 + END, y + VIA / 2 + SIDE)

    def text(self):
        return "\n".join(self.lines) + "\n"


class Cells:
    """Generator calls, one Tcl variable for each distinct parameter set."""

    def __init__(self):
        self.calls = {}

    def get(self, generator, parameters):
        key = (generator, " ".join(f"{name} {value}" for name, value in parameters))
        if key not in self.calls:
            self.calls[key] = f"cell{len(self.calls) + 1}"
        return "$" + self.calls[key]

    def lines(self):
        return [f"set {variable} [magic::gencell_makecell sg13g2::{generator} {words}]"
                for (generator, words), variable in self.calls.items()]


@dataclass
class Piece:
    cell: str
    name: str
    x: float
    y: float
    orient: str = ""

    def line(self):
        orient = f" {self.orient}" if self.orient else ""
        return f"place {self.cell} {self.name} {number(self.x)} {number(self.y)}{orient}"


@dataclass
class Stub:
    net: str
    x: float
    y: float
    upward: bool


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

class Row:
    """Transistors along the channel, all with their diffusion edge on one line.
    The row above the channel reaches it on Metal3, the row below on Metal5."""

    def __init__(self, script, cells, upward, edge):
        self.script = script
        self.cells = cells
        self.upward = upward
        self.edge = edge
        self.inward = -1 if upward else 1
        self.pieces = []
        self.stubs = []

    def origin_y(self, width, top_gate):
        return self.edge + self.inward * width / 2 - centre_shift(top_gate)

    def gate_y(self):
        return self.edge - self.inward * GATE_CONTACT

    def far_edge(self, width):
        return self.edge + self.inward * width

    def stack(self, net, x, y):
        script = self.script
        script.via("via2", x, y)
        if self.upward:
            for metal, via in (("m3", "via3"), ("m4", "via4")):
                script.rect(metal, x - STUB, y + VIA / 2 + END - PAD_LENGTH, x + STUB, y + VIA / 2 + END)
                script.via(via, x, y)
        self.stubs.append(Stub(net, x, y, self.upward))

    def column(self, net, x, length):
        via_y = self.edge + self.inward * (column_via(length) + VIA / 2)
        pad = self.edge + self.inward * (column_via(length) - SIDE)
        self.script.rect("m2", x - VIA / 2, pad, x + VIA / 2, pad + self.inward * COLUMN_PAD)
        self.script.via("via1", x, via_y)
        self.stack(net, x, via_y)

    def gate(self, net, start, x):
        y = self.gate_y()
        self.script.rect("m2", start, y - VIA / 2, x + VIA / 2 + END, y + VIA / 2)
        self.script.via_pad("m2", x, y)
        self.stack(net, x, y)

    def device(self, device, first):
        """One transistor from its first column; returns the next free column."""
        fingers, length = device["ng"], device["l"]
        width = finger_width(device, fingers)
        step = pitch(length)
        cell = self.cells.get(device["model"], mos_parameters(width, length, fingers, self.upward))
        self.pieces.append(Piece(cell, device["name"], first + fingers * step / 2, self.origin_y(width, self.upward)))
        for k, net in enumerate(column_nets(device)):
            self.column(net, first + k * step, length)
        last = first + fingers * step
        self.gate(device["g"], first + step / 2 if fingers == 1 else last, last + GATE_OFFSET)
        return last + DEVICE_GAP

    def tie(self, columns, strip_y):
        """Metal1 from the far end of contact columns to a tap strip."""
        for x, far in columns:
            end = far - self.inward * (CONTACT_INSET + 0.1)
            self.script.rect("m1", x - COLUMN_METAL, strip_y, x + COLUMN_METAL, end)


def tap_strip(script, contact, diffusion, left, right, y):
    script.rect(diffusion, left - CONTACT_INSET, y - DIFFUSION_END, right + CONTACT_INSET, y + DIFFUSION_END)
    script.rect(contact, left, y - 0.08, right, y + 0.08)
    script.rect("m1", left - END, y - 0.08, right + END, y + 0.08)


def ring(script, contact, diffusion, left, bottom, right, top):
    """Tap ring on the given centre lines, contacted along every side."""
    for y in (bottom, top):
        tap_strip(script, contact, diffusion, left, right, y)
        script.rect("m1", left - 0.08, y - 0.08, right + 0.08, y + 0.08)
    for x in (left, right):
        script.rect(diffusion, x - DIFFUSION_END, bottom, x + DIFFUSION_END, top)
        script.rect(contact, x - 0.08, bottom + 0.3, x + 0.08, top - 0.3)
        script.rect("m1", x - 0.08, bottom, x + 0.08, top)


# ------------------------------------------------------------------------------
# Sizing checks
# ------------------------------------------------------------------------------

def groups(sizing):
    """The input pair, the other PMOS, the NMOS and the substrate net."""
    devices = sizing["devices"]
    pmos = [one for one in devices if one["model"] == "sg13_lv_pmos"]
    nmos = [one for one in devices if one["model"] == "sg13_lv_nmos"]
    pair = sorted((one for one in pmos if one["g"] in PAIR_GATES), key=lambda one: PAIR_GATES[one["g"]])
    if len(pair) != 2:
        raise LayoutError("the input pair needs one PMOS gated by INN and one by INP")
    first, second = pair
    if any(first[key] != second[key] for key in ("w", "l", "ng", "s", "b")) or first["s"] != first["b"]:
        raise LayoutError(f"{first['name']} and {second['name']} must match, with the bulk on their common source")
    others = [one for one in pmos if one not in pair]
    wells = {one["b"] for one in others}
    if len(wells) > 1:
        raise LayoutError(f"the PMOS outside the pair share one n-well, not {', '.join(sorted(wells))}")
    substrate = {one["b"] for one in nmos + sizing["resistors"]}
    if len(substrate) != 1:
        raise LayoutError(f"one substrate net is drawn, not {', '.join(sorted(substrate)) or 'none'}")
    if len(sizing["capacitors"]) != 1:
        raise LayoutError("one capacitor array is drawn")
    if any(one["model"] != "rppd" for one in sizing["resistors"]):
        raise LayoutError("resistors are drawn as rppd only")
    return pair, others, nmos, substrate.pop()


def channel_nets(sizing, substrate):
    """Ports first, then the inner nets in order of appearance."""
    found = [substrate]
    for device in sizing["devices"]:
        found += [device["d"], device["g"], device["s"]]
    for resistor in sizing["resistors"]:
        found += [resistor["p"], resistor["n"]]
    for capacitor in sizing["capacitors"]:
        found += [capacitor["plus"], capacitor["minus"]]
    ports = [port for port in sizing["ports"] if port in found]
    return ports + [net for net in dict.fromkeys(found) if net not in ports]


def array_shape(units, step_x, step_y, block_width, block_height):
    """Rows and columns of the capacitor array that give the smallest box
    above a transistor block of the given size."""
    best = None
    for rows in range(1, units + 1):
        columns = math.ceil(units / rows)
        if rows > 1 and math.ceil(units / (rows - 1)) == columns:
            continue
        width = max(block_width, columns * step_x) + 2 * STRAP_MARGIN + TOP_STRAP
        height = block_height + rows * step_y + ARRAY_GAP + TOP_BAR_GAP + TOP_STRAP
        if best is None or width * height < best[0]:
            best = (width * height, rows, columns)
    return best[1], best[2]


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Layout:
    """PMOS row above a Metal4 channel, NMOS and resistors below it, and the
    capacitor array above everything."""

    def __init__(self, sizing):
        self.sizing = sizing
        self.pair, self.others, self.nmos, self.substrate = groups(sizing)
        self.script = Script()
        self.cells = Cells()
        self.nets = channel_nets(sizing, self.substrate)

        bottom = GATE_CONTACT + VIA / 2 + SIDE + END + 0.25 + CHANNEL_MARGIN
        self.track_y = {net: bottom + TRACK + k * TRACK_PITCH for k, net in enumerate(self.nets)}
        top = bottom + len(self.nets) * TRACK_PITCH + CHANNEL_MARGIN
        reach = RING_OFFSET + 4 * DIFFUSION_END + WELL_SURROUND + GUARD_GAP
        self.upper = Row(self.script, self.cells, False, top + reach + 0.3)
        self.lower = Row(self.script, self.cells, True, 0.0)
        self.array = []
        self.straps = {}
        self.blocks = []

    def input_pair(self):
        """ABBA units of two fingers around a shared drain, a dummy finger at
        each end, in an n-well of its own inside a substrate guard ring."""
        row, script = self.upper, self.script
        first, second = self.pair
        units = math.ceil(first["ng"] / 2)
        width = finger_width(first, 2 * units)
        length = first["l"]
        step = pitch(length)
        tail = first["s"]
        order = [(first, second, second, first)[k % 4] for k in range(2 * units)]
        fingers = 4 * units + 2
        start = RING_GAP + 5 * DIFFUSION_END + WELL_SURROUND + GUARD_GAP + 0.5
        columns = [start + k * step for k in range(fingers + 1)]
        bottom, top = row.edge, row.far_edge(width)
        gate_top = top + GATE_CONTACT

        # A short dummy takes its gate contact on the side away from the
        # neighbouring unit's gates, which would crowd it on Metal1.
        short = short_gate(length)
        dummies = [("dummy_left", columns[0] + step / 2, not (short and order[0] is first)),
                   ("dummy_right", columns[-1] - step / 2, not (short and order[-1] is first))]

        def place_dummy(name, x, top_gate):
            dummy = self.cells.get(first["model"], mos_parameters(width, length, 1, top_gate, gate_vias=False))
            row.pieces.append(Piece(dummy, name, x, row.origin_y(width, top_gate)))

        pattern = "".join("A" if one is first else "B" for one in order)
        script.section(f"Input pair, A {first['name']} and B {second['name']} as {pattern}")
        place_dummy(*dummies[0])
        count = {first["name"]: 0, second["name"]: 0}
        for k, device in enumerate(order):
            top_gate = device is first
            cell = self.cells.get(device["model"], mos_parameters(width, length, 2, top_gate))
            count[device["name"]] += 1
            row.pieces.append(Piece(cell, f"{device['name']}_{count[device['name']]}", columns[2 * k + 2],
                                    row.origin_y(width, top_gate)))
        place_dummy(*dummies[1])

        script.section("Pair columns")
        for k, x in enumerate(columns):
            drain = k % 2 == 0 and 0 < k < fingers
            row.column(order[(k - 1) // 2]["d"] if drain else tail, x, length)

        script.section("Pair gates")
        a_units = [k for k, device in enumerate(order) if device is first]
        b_units = [k for k, device in enumerate(order) if device is second]
        script.rect("m2", columns[2 * a_units[0] + 1], gate_top - VIA / 2, columns[2 * a_units[-1] + 3], gate_top + VIA / 2)
        route_x = columns[0] - GATE_OFFSET
        via_x = columns[2 * a_units[0] + 1] + step / 2
        script.via("via2", via_x, gate_top)
        script.rect("m3", route_x - STUB, gate_top - STUB, via_x + VIA / 2 + END, gate_top + STUB)
        row.stubs.append(Stub(first["g"], route_x, gate_top, False))
        row.gate(second["g"], columns[2 * b_units[0] + 1], columns[-1] + GATE_OFFSET)

        script.section("Pair well tie ring")
        left = columns[0] - 2 * DIFFUSION_END - RING_GAP
        right = columns[-1] + 2 * DIFFUSION_END + RING_GAP
        ring_bottom, ring_top = bottom - RING_OFFSET, top + RING_OFFSET
        ring(script, "nsc", "nsd", left, ring_bottom, right, ring_top)
        middle = (bottom + top) / 2
        script.rect("m1", left, middle - 0.15, columns[0], middle + 0.15)
        script.rect("m1", columns[-1], middle - 0.15, right, middle + 0.15)
        for _, x, top_gate in dummies:
            if top_gate:
                script.rect("m1", x - 0.08, gate_top, x + 0.08, ring_top)
            else:
                script.rect("m1", x - 0.08, ring_bottom, x + 0.08, bottom - GATE_CONTACT)
        edge = DIFFUSION_END + WELL_SURROUND
        well = (left - edge, ring_bottom - edge, right + edge, ring_top + edge)
        script.rect("nwell", *well)

        script.section("Pair guard ring")
        reach = GUARD_GAP + DIFFUSION_END
        guard = (well[0] - reach, well[1] - reach, well[2] + reach, well[3] + reach)
        ring(script, "psc", "psd", *guard)
        tie_x = columns[-1] + 2 * GATE_OFFSET
        script.rect("m1", tie_x - 0.15, guard[1] - 0.15, tie_x + 0.15, guard[1] + 0.15)
        script.via("via1", tie_x, guard[1])
        script.via_pad("m2", tie_x, guard[1])
        script.rect("m2", tie_x - VIA / 2, guard[1] - VIA / 2, tie_x + VIA / 2 + COLUMN_PAD, guard[1] + VIA / 2)
        row.stack(self.substrate, tie_x, guard[1])
        return guard[2] + DIFFUSION_END, guard[3] + DIFFUSION_END

    def shared_well(self, left):
        """PMOS outside the pair in one n-well, with a well tie strip beyond them."""
        row, script = self.upper, self.script
        script.section("PMOS in the shared n-well")
        next_x = left + WELL_MARGIN + DIFFUSION_END
        ties, far = [], row.edge
        for device in self.others:
            width = finger_width(device, device["ng"])
            step, first = pitch(device["l"]), next_x
            next_x = row.device(device, first)
            far = max(far, row.far_edge(width))
            ties += [(first + k * step, row.far_edge(width)) for k, net in enumerate(column_nets(device)) if net == device["b"]]
        if not self.others:
            return left, row.edge
        if not ties:
            raise LayoutError(f"no PMOS column is on the well net {self.others[0]['b']}")
        right = next_x - DEVICE_GAP + DIFFUSION_END + WELL_MARGIN
        strip_y = far + TAP_OFFSET
        well_top = strip_y + DIFFUSION_END + WELL_MARGIN
        tap_strip(script, "nsc", "nsd", left + WELL_MARGIN, right - WELL_MARGIN, strip_y)
        row.tie(ties, strip_y)
        script.rect("nwell", left, row.edge - WELL_MARGIN, right, well_top)
        return right, well_top

    def lower_row(self):
        """NMOS then resistors, above a substrate tap strip."""
        row, script = self.lower, self.script
        script.section("NMOS and resistors")
        next_x = 1.0
        ties, strip_y = [], row.edge
        for device in self.nmos:
            width = finger_width(device, device["ng"])
            step, first = pitch(device["l"]), next_x
            next_x = row.device(device, first)
            strip_y = min(strip_y, row.far_edge(width) - TAP_OFFSET)
            ties += [(first + k * step, row.far_edge(width)) for k, net in enumerate(column_nets(device)) if net == self.substrate]
        if self.nmos and not ties:
            raise LayoutError(f"no NMOS column is on the substrate net {self.substrate}")
        for resistor in self.sizing["resistors"]:
            length, width = resistor["l"], resistor["w"]
            if min(length, width) < MINIMUM_RESISTOR:
                raise LayoutError(f"{resistor['name']}: rppd needs w and l of {MINIMUM_RESISTOR} um or more")
            x = next_x + RESISTOR_GAP + length / 2 + RESISTOR_POLY
            y = row.edge - 0.3 - width / 2
            parameters = [("w", number(width)), ("l", number(length)), ("m", 1), ("nx", 1),
                          ("bar", 0), ("guard", 0), ("doports", 0)]
            row.pieces.append(Piece(self.cells.get(resistor["model"], parameters), resistor["name"], x, y, "90"))
            reach = length / 2 + RESISTOR_HEAD
            row.stack(resistor["p"], x - reach, y)
            row.stack(resistor["n"], x + reach, y)
            half = length / 2 + RESISTOR_POLY + EXTBLOCK_SURROUND
            self.blocks.append((x - half, y - width / 2 - EXTBLOCK_SURROUND, x + half, y + width / 2 + EXTBLOCK_SURROUND))
            strip_y = min(strip_y, y - width / 2 - RESISTOR_TAP)
            next_x = x + half + 1.0
        tap_strip(script, "psc", "psd", 1.0, next_x - 1.0, strip_y)
        row.tie(ties, strip_y)
        return next_x, strip_y - DIFFUSION_END

    def capacitor_array(self, block, bottom):
        """Columns of cap_cmim units; bottom plates joined by a Metal5 bar
        below, top plates by a TopMetal1 bar above."""
        script = self.script
        capacitor = self.sizing["capacitors"][0]
        plate_w, plate_l = capacitor["w"] + 2 * PLATE_SURROUND, capacitor["l"] + 2 * PLATE_SURROUND
        step_x, step_y = plate_w + PLATE_SPACE, plate_l + PLATE_SPACE
        rows, columns = array_shape(capacitor["units"], step_x, step_y, block[0], block[1])
        script.section(f"Capacitor {capacitor['name']}, {capacitor['units']} units in {columns} columns")
        left, tops = capacitor["units"], []
        for k in range(columns):
            count = min(rows, left)
            left -= count
            parameters = [("w", number(capacitor["w"])), ("l", number(capacitor["l"])), ("nx", 1), ("ny", count),
                          ("bconnect", 1), ("tconnect", 1), ("doports", 0)]
            x = k * step_x + plate_w / 2
            y = bottom + count * step_y / 2 - PLATE_SPACE / 2
            self.array.append(Piece(self.cells.get(capacitor["model"], parameters), f"{capacitor['name']}_{k + 1}", x, y))
            tops.append((x, y + (count - 1) * step_y / 2))
        array_right = columns * step_x - PLATE_SPACE
        array_top = bottom + rows * step_y - PLATE_SPACE
        minus_x = max(block[0], array_right) + STRAP_MARGIN
        plus_x = max(minus_x + STRAP_SPACE, array_right + STRAP_MARGIN + TOP_STRAP / 2) + TOP_STRAP / 2
        minus_y, plus_y = self.track_y[capacitor["minus"]], self.track_y[capacitor["plus"]]

        script.section("Bottom plates")
        script.rect("m5", 0.0, bottom - PLATE_BAR, minus_x + 0.5, bottom)
        script.rect("m5", minus_x - 0.5, minus_y - TRACK, minus_x + 0.5, bottom)
        script.via("via4", minus_x, minus_y)

        script.section("Top plates")
        bar = array_top + TOP_BAR_GAP
        script.rect("m6", tops[0][0] - TOP_STRAP / 2, bar, plus_x + TOP_STRAP / 2, bar + TOP_STRAP)
        for x, y in tops:
            script.rect("m6", x - TOP_STRAP / 2, y, x + TOP_STRAP / 2, bar)
        via_y = plus_y + 1.2
        script.rect("m6", plus_x - TOP_STRAP / 2, plus_y + 0.3, plus_x + TOP_STRAP / 2, bar)
        script.via("via5", plus_x, via_y, TOP_VIA)
        script.rect("m5", plus_x - TOP_VIA / 2, plus_y - TRACK, plus_x + TOP_VIA / 2, via_y + TOP_VIA / 2)
        script.via("via4", plus_x, plus_y)
        self.straps = {capacitor["minus"]: [minus_x], capacitor["plus"]: [plus_x]}

    def channel(self):
        script = self.script
        script.section("Channel")
        stubs = self.upper.stubs + self.lower.stubs
        for stub in stubs:
            y = self.track_y[stub.net]
            if stub.upward:
                script.rect("m5", stub.x - STUB, stub.y - VIA / 2 - END, stub.x + STUB, y + VIA / 2 + END)
                script.via("via4", stub.x, y)
            else:
                script.rect("m3", stub.x - STUB, y - VIA / 2 - END, stub.x + STUB, stub.y + VIA / 2 + END)
                script.via("via3", stub.x, y)
        ends = {}
        for net in self.nets:
            xs = [stub.x for stub in stubs if stub.net == net] + self.straps.get(net, [])
            if xs:
                ends[net] = min(xs) - TRACK_END
                script.rect("m4", ends[net], self.track_y[net] - TRACK, max(xs) + TRACK_END, self.track_y[net] + TRACK)

        script.section("Ports")
        for port in self.sizing["ports"]:
            if port not in ends:
                raise LayoutError(f"port {port} is on no device")
            y = self.track_y[port]
            script.add(f"pin {port} m4 {number(ends[port])} {number(y - TRACK)} {number(ends[port] + 0.3)} {number(y + TRACK)}")

    def draw(self):
        right, top = self.input_pair()
        right, well_top = self.shared_well(right + WELL_SPACE)
        lower_right, lower_bottom = self.lower_row()
        block_top = max(top, well_top)
        block = (max(right, lower_right), block_top - lower_bottom)
        self.capacitor_array(block, block_top + ARRAY_GAP + PLATE_BAR)
        self.channel()
        if self.blocks:
            # Magic's GDS has no EXTBlock over rppd, so it goes in as a mask hint.
            self.script.section("Resistor implant block")
            boxes = " ".join(number(value) for block in self.blocks for value in block)
            self.script.add(f'property MASKHINTS_EXTBLOCK "{boxes}"')

    def instances(self):
        return [piece.line() for piece in self.upper.pieces + self.lower.pieces + self.array]


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def ota_tcl(sizing, source, profile="worst_load"):
    sizing_file.check(sizing, source)
    layout = Layout(sizing)
    layout.draw()
    cell = sizing["cell"]

    head = Script()
    head.add(f"# {cell}.tcl  Generated by erdis render from {source}. Do not edit.")
    head.add(f"# Magic runs it in build/magic with the {sizing['kit']} magicrc, and it writes ../gds/{profile}/{cell}.gds.")
    head.section("Setup")
    head.add(f"random seed {SEED}")
    head.add("drc off")
    head.add(PROCEDURES)
    head.section("Generator cells")
    head.add(f"cellname create {cell}")
    head.add(f"load {cell}")
    head.lines += layout.cells.lines()
    head.add(f"load {cell}")
    head.section("Instances")
    head.lines += layout.instances()

    tail = Script()
    tail.section("Output")
    tail.add("select top cell")
    tail.add(f"gds write ../gds/{profile}/{cell}.gds")
    tail.add(f"fixed_dates ../gds/{profile}/{cell}.gds")
    tail.add("quit -noprompt")
    return head.text() + layout.script.text() + tail.text()
