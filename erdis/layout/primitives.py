# ==============================================================================
# primitives.py   Drawing primitives of the Magic Tcl writer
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
RESISTOR_SPACE    = 0.48    # between the bodies of neighbouring segments
SALBLOCK_SURROUND = 0.2     # generator's SalBlock beyond the resistor poly
EXTBLOCK_SURROUND = 0.18

PLATE_SURROUND    = 0.6     # Metal5 bottom plate beyond the MIM
PLATE_SPACE       = 0.6     # between bottom plates, as the generator tiles them
TOP_STRAP         = 1.64    # TopMetal1 minimum width
TOP_VIA           = 0.62    # TopVia1 region

# ------------------------------------------------------------------------------
# Common floorplan
# ------------------------------------------------------------------------------

VIA               = 0.2     # via region; Magic cuts it with its own surround
SIDE              = 0.045   # metal beside a via region
END               = 0.05    # metal beyond a via region at a line end
STUB              = 0.145   # half width of a Metal3 or Metal5 stub
PAD_LENGTH        = 0.55    # Metal3 and Metal4 pads of a stack, for minimum area
DEVICE_GAP        = 1.2     # last column of one device to first of the next
GATE_OFFSET       = 0.6     # last column to the gate stub
COLUMN_VIA        = 0.165   # channel-side diffusion edge to the column via
COLUMN_VIA_SHORT  = 0.18    # the same beside short gates
COLUMN_PAD        = 0.75    # Metal2 pad along a column, for minimum area
TAP_OFFSET        = 0.65    # diffusion edge to the centre of a tap strip
TRACK             = 0.15    # half height of a Metal4 channel track
TRACK_PITCH       = 0.6
TRACK_END         = 0.25    # track beyond its last stub
IMPLANT_GROWTH    = 0.03    # Magic's GDS grows pSD and nSD beyond tap diffusion
SEED              = 12345

MINIMUM_FINGER    = 0.5
MINIMUM_LENGTH    = kit.LENGTH_MIN_UM
MINIMUM_RESISTOR  = 0.5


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


# Magic's obstruction types write the kit's no-fill layers (Metal1.nofill to
# TopMetal2.nofill on 8/23 to 134/23, Activ.nofill on 1/23, GatPoly.nofill
# on 5/23); the tech file locks them, so the script unlocks them first. Read
# back from a cell's GDS, the kit's Magic takes them for metal that shields
# the cell's couplings in extraction (the array's SUM-to-OUT wiring read
# 0.75 fF in place of 5.10 fF), and Activ.nofill cuts gate poly. The cover
# is therefore written to a GDS of its own, CELL_nofill.gds, which the
# extraction never reads and the top assembly merges.
NOFILL_METALS  = ("obsm1", "obsm2", "obsm3", "obsm4", "obsm5", "obsm6", "obsm7")
NOFILL_DEVICES = ("obsactive", "obspoly")
NOFILL_MARGIN  = 1.0     # cover beyond the box of the shapes it covers


class Script:
    def __init__(self):
        self.lines = []
        self.extent = None
        self.nofill_lines = []

    def add(self, line=""):
        self.lines.append(line)

    def section(self, title):
        self.lines += ["", f"# {title}"]

    def cover(self, left, bottom, right, top):
        """Grows the drawn extent by a box that no rectangle of the script draws."""
        box = (snap(left), snap(bottom), snap(right), snap(top))
        if self.extent is None:
            self.extent = box
        else:
            self.extent = (min(self.extent[0], box[0]), min(self.extent[1], box[1]),
                           max(self.extent[2], box[2]), max(self.extent[3], box[3]))

    def rect(self, layer, left, bottom, right, top):
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        self.cover(left, bottom, right, top)
        self.add(f"rect {layer} {number(left)} {number(bottom)} {number(right)} {number(top)}")

    def via(self, layer, x, y, size=VIA):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, name, layer, left, bottom, right, top):
        self.add(f"pin {name} {layer} {number(left)} {number(bottom)} {number(right)} {number(top)}")

    def nofill(self, left, bottom, right, top, devices=False):
        """No-fill cover of every metal over a box, and of Activ and GatPoly
        where devices are. It is written apart and leaves the cell's box."""
        left, right = sorted((left, right))
        bottom, top = sorted((bottom, top))
        for layer in NOFILL_METALS + (NOFILL_DEVICES if devices else ()):
            self.nofill_lines.append(f"rect {layer} {number(left)} {number(bottom)} {number(right)} {number(top)}")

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


def channel(script, stubs, track_y, nets, reach=None, start=None):
    """Each stub up on Metal5 or down on Metal3 to its net's Metal4 track, and
    one track for each net from its first stub or reach to its last, or from
    start where one is given. Returns the left end of every track drawn."""
    reach, start = reach or {}, start or {}
    script.section("Channel")
    for stub in stubs:
        y = track_y[stub.net]
        if stub.upward:
            script.rect("m5", stub.x - STUB, stub.y - VIA / 2 - END, stub.x + STUB, y + VIA / 2 + END)
            script.via("via4", stub.x, y)
        else:
            script.rect("m3", stub.x - STUB, y - VIA / 2 - END, stub.x + STUB, stub.y + VIA / 2 + END)
            script.via("via3", stub.x, y)
    ends = {}
    for net in nets:
        xs = [stub.x for stub in stubs if stub.net == net] + reach.get(net, [])
        if xs:
            ends[net] = start.get(net, min(xs) - TRACK_END)
            script.rect("m4", ends[net], track_y[net] - TRACK, max(xs) + TRACK_END, track_y[net] + TRACK)
    return ends


def head_via(script, x, y, upward):
    """Metal1 to Metal2 over a contact, its Metal2 pad running up or down from
    the via for minimum area."""
    sense = 1 if upward else -1
    script.via_pad("m1", x, y)
    script.via("via1", x, y)
    start = y - sense * (VIA / 2 + SIDE)
    script.rect("m2", x - VIA / 2, start, x + VIA / 2, start + sense * COLUMN_PAD)


def mim_parameters(width, length, rows):
    return [("w", number(width)), ("l", number(length)), ("nx", 1), ("ny", rows),
            ("bconnect", 1), ("tconnect", 1), ("doports", 0)]


def tap_strip(script, contact, diffusion, left, right, y):
    reach = CONTACT_INSET + IMPLANT_GROWTH
    script.cover(left - reach, y - DIFFUSION_END - IMPLANT_GROWTH, right + reach, y + DIFFUSION_END + IMPLANT_GROWTH)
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
# Resistors
# ------------------------------------------------------------------------------

def resistor_parameters(width, length):
    return [("w", number(width)), ("l", number(length)), ("m", 1), ("nx", 1),
            ("bar", 0), ("guard", 0), ("vias", 0), ("doports", 0)]


def segments(resistor, most, even=False):
    """Count and length of the straight segments of a meander, none longer
    than most by more than the 10 nm step of a segment's length. An even
    count ends the meander on the side it starts."""
    width, length = resistor["w"], resistor["l"]
    if min(length, width) < MINIMUM_RESISTOR:
        raise LayoutError(f"{resistor['name']}: rppd needs w and l of {MINIMUM_RESISTOR} um or more")
    count = math.ceil(length / most - 1e-9)
    count += count % 2 if even else 0
    piece = round(length / count / (2 * GRID)) * 2 * GRID   # half on the grid, as the generator centres it
    if piece < MINIMUM_RESISTOR:
        raise LayoutError(f"{resistor['name']}: {count} segments of {piece} um are under {MINIMUM_RESISTOR} um")
    return count, piece


@dataclass
class Meander:
    """A resistor drawn as straight segments of the kit generator side by side,
    joined end to end on Metal1. No poly is bent, so each segment extracts at
    the length the generator drew."""
    name: str
    count: int
    piece: float
    left: float
    bottom: float
    width: float

    @property
    def pitch(self):
        return self.width + RESISTOR_SPACE

    @property
    def right(self):
        return self.left + self.count * self.pitch - RESISTOR_SPACE

    @property
    def top(self):
        return self.bottom + self.piece + 2 * RESISTOR_POLY

    def x(self, k):
        return self.left + self.width / 2 + k * self.pitch

    def head_y(self, upper):
        middle = self.bottom + RESISTOR_POLY + self.piece / 2
        return middle + (1 if upper else -1) * (self.piece / 2 + RESISTOR_HEAD)

    def terminals(self):
        """Contact centres of the first and the last segment's free heads."""
        last_upper = self.count % 2 == 0
        return (self.x(0), self.head_y(False)), (self.x(self.count - 1), self.head_y(not last_upper))

    def extblock(self):
        reach = EXTBLOCK_SURROUND + 2 * GRID
        return (self.left - reach, self.bottom - reach, self.right + reach, self.top + reach)

    def draw(self, script, cells, model):
        block = self.extblock()
        script.cover(self.left - SALBLOCK_SURROUND, block[1], self.right + SALBLOCK_SURROUND, block[3])
        cell = cells.get(model, resistor_parameters(self.width, self.piece))
        middle = self.bottom + RESISTOR_POLY + self.piece / 2
        pieces = [Piece(cell, f"{self.name}_{k + 1}", self.x(k), middle) for k in range(self.count)]
        for k in range(self.count - 1):
            y = self.head_y(k % 2 == 0)
            script.rect("m1", self.x(k) - COLUMN_METAL, y - COLUMN_METAL,
                        self.x(k + 1) + COLUMN_METAL, y + COLUMN_METAL)
        return pieces


def meander(resistor, left, bottom, most, even=False):
    count, piece = segments(resistor, most, even)
    return Meander(resistor["name"], count, piece, left, bottom, resistor["w"])


def extblock_hint(script, boxes):
    """Magic's GDS has no EXTBlock over rppd, so it goes in as a mask hint."""
    if boxes:
        script.section("Resistor implant block")
        text = " ".join(number(value) for box in boxes for value in box)
        script.add(f'property MASKHINTS_EXTBLOCK "{text}"')


# ------------------------------------------------------------------------------
# Cell script
# ------------------------------------------------------------------------------

def cell_script(cell, source, kit_name, profile, cells, instances, body):
    """Magic Tcl that generates the kit cells, places them, draws the body
    and writes the cell's GDS."""
    head = Script()
    head.add(f"# {cell}.tcl  Generated by erdis render from {source}. Do not edit.")
    head.add(f"# Magic runs it in build/magic with the {kit_name} magicrc, and it writes ../gds/{profile}/{cell}.gds.")
    head.section("Setup")
    head.add(f"random seed {SEED}")
    head.add("drc off")
    head.add(PROCEDURES)
    head.section("Generator cells")
    head.add(f"cellname create {cell}")
    head.add(f"load {cell}")
    head.lines += cells.lines()
    head.add(f"load {cell}")
    head.section("Instances")
    head.lines += instances

    tail = Script()
    tail.section("Output")
    tail.add("select top cell")
    tail.add(f"gds write ../gds/{profile}/{cell}.gds")
    tail.add(f"fixed_dates ../gds/{profile}/{cell}.gds")
    if body.nofill_lines:
        tail.section("No-fill cover, in a GDS of its own")
        tail.add(f"cellname create {cell}_nofill")
        tail.add(f"load {cell}_nofill")
        tail.lines += [f"tech unlock {layer}" for layer in NOFILL_METALS + NOFILL_DEVICES]
        tail.lines += body.nofill_lines
        tail.add("select top cell")
        tail.add(f"gds write ../gds/{profile}/{cell}_nofill.gds")
        tail.add(f"fixed_dates ../gds/{profile}/{cell}_nofill.gds")
    tail.add("quit -noprompt")
    return head.text() + body.text() + tail.text()
