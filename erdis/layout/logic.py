# ==============================================================================
# logic.py   Gate-level cells: switches, Cf select, drivers, clocks
# ==============================================================================

from dataclasses import dataclass

from erdis.layout.primitives import (
    CONTACT_INSET, DEVICE_GAP, DIFFUSION_END, END, GATE_CONTACT, GATE_EXTENSION, GATE_OFFSET, GATE_POLY,
    IMPLANT_GROWTH, NOFILL_MARGIN, PLATE_SURROUND, RESISTOR_HEAD, RESISTOR_POLY, SALBLOCK_SURROUND, SIDE, STUB, TAP_OFFSET, TOP_STRAP, TOP_VIA, TRACK, TRACK_END,
    TRACK_PITCH, VIA, COLUMN_PAD, Cells, LayoutError, Piece, Row, Script, cell_script, channel, column_nets,
    extblock_hint, finger_width, head_via, meander, mim_parameters, number, pitch, ring, snap, tap_strip)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

CHANNEL_MARGIN    = 0.5
UPPER_GAP         = 0.8     # channel top to the PMOS diffusion edge
WELL_MARGIN       = 0.5
ROW_START         = 1.0     # cell edge to the first column
ISLAND_GAP        = 0.75    # island diffusion to its guard ring centre line
ISLAND_TOP        = 1.0     # NMOS diffusion edge to the guard ring's top centre line
RESISTOR_GAP      = 2.0     # rows or the previous meander to a meander
CAP_GAP           = 4.0     # meanders or the previous plate to a plate
LANDING           = 1.5     # plate edge to the TopVia1 landing of its top plate
LANDING_RISE      = 1.2     # top plate track to its TopVia1
PLATE_VIA         = 0.3     # plate edge to the bottom plate's Via4, in the surround
SUM = "SUM"
GROUND = "VSS"


@dataclass
class Plate:
    capacitor: dict
    left: float
    bottom: float

    @property
    def width(self):
        return self.capacitor["w"] + 2 * PLATE_SURROUND

    @property
    def height(self):
        return self.capacitor["l"] + 2 * PLATE_SURROUND

    @property
    def centre(self):
        return self.left + self.width / 2, self.bottom + self.height / 2


# ------------------------------------------------------------------------------
# Sizing checks
# ------------------------------------------------------------------------------

def split(part):
    """NMOS, PMOS and the n-well net of a gate-level part."""
    devices = part["devices"]
    nmos = [one for one in devices if one["model"] == "sg13_lv_nmos"]
    pmos = [one for one in devices if one["model"] == "sg13_lv_pmos"]
    if len(nmos) + len(pmos) != len(devices):
        raise LayoutError(f"{part['cell']}: only sg13_lv_nmos and sg13_lv_pmos are drawn in rows")
    if not nmos or not pmos:
        raise LayoutError(f"{part['cell']}: a row cell needs NMOS and PMOS")
    if any(one["b"] != GROUND for one in nmos):
        raise LayoutError(f"{part['cell']}: every NMOS bulk must be on {GROUND}")
    wells = {one["b"] for one in pmos}
    if len(wells) != 1:
        raise LayoutError(f"{part['cell']}: the PMOS share one n-well, not {', '.join(sorted(wells))}")
    if any(one["model"] != "rppd" or one["b"] != GROUND for one in part["resistors"]):
        raise LayoutError(f"{part['cell']}: resistors are rppd with their body on {GROUND}")
    for capacitor in part["capacitors"]:
        if capacitor["model"] != "cap_cmim" or capacitor["minus"] != GROUND or capacitor["units"] != 1:
            raise LayoutError(f"{part['cell']}: {capacitor['name']} must be one cap_cmim unit to {GROUND}")
    return nmos, pmos, wells.pop()


def channel_nets(part):
    """SUM nearest the NMOS row with the VSS track above it as a shield, then
    the other ports, then the inner nets in order of appearance."""
    found = []
    for device in part["devices"]:
        found += [device["d"], device["g"], device["s"]]
    for resistor in part["resistors"]:
        found += [resistor["p"], resistor["n"]]
    for capacitor in part["capacitors"]:
        found += [capacitor["plus"], capacitor["minus"]]
    ports = list(part["ports"])
    missing = [port for port in ports if port not in found]
    if missing:
        raise LayoutError(f"{part['cell']}: port {', '.join(missing)} is on no device")
    if SUM in ports:
        ports = [SUM, GROUND] + [port for port in ports if port not in (SUM, GROUND)]
    return ports + [net for net in dict.fromkeys(found) if net not in ports]


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Layout:
    """NMOS row below a Metal4 channel with one track for each net, PMOS row in
    one n-well above it, then the resistor meanders and the capacitors to the
    right, and every port pinned at the left edge.

    A cell on SUM is drawn the other way round, so that SUM is pinned at the
    right edge: the meanders stand left of the rows, and the devices with a
    terminal on SUM end the NMOS row inside a substrate guard ring. Ports on a
    meander keep the left edge, and the other ports drop to the bottom edge
    between the meanders and the rows."""

    def __init__(self, part):
        self.part = part
        self.nmos, self.pmos, self.well = split(part)
        self.island = [one for one in self.nmos if SUM in (one["d"], one["s"])]
        self.script = Script()
        self.cells = Cells()
        self.nets = channel_nets(part)
        self.pieces = []
        self.blocks = []
        self.start = ROW_START
        self.drops = {}
        self.sum_boxes = []

        self.channel_bottom = GATE_CONTACT + VIA / 2 + SIDE + END + 0.25 + CHANNEL_MARGIN
        self.track_y = {net: self.channel_bottom + TRACK + k * TRACK_PITCH for k, net in enumerate(self.nets)}
        self.channel_top = self.channel_bottom + len(self.nets) * TRACK_PITCH + CHANNEL_MARGIN
        self.lower = Row(self.script, self.cells, True, 0.0)
        self.upper = Row(self.script, self.cells, False, self.channel_top + UPPER_GAP)

    def lower_strip(self):
        return -max(finger_width(one, one["ng"]) for one in self.nmos) - TAP_OFFSET

    def upper_strip(self):
        row = self.upper
        return max([row.edge] + [row.far_edge(finger_width(one, one["ng"])) for one in self.pmos]) + TAP_OFFSET

    def lower_row(self):
        row, script = self.lower, self.script
        # Only NMOS diffusion on SUM sits inside the guard ring, so a gate or
        # a PMOS on SUM would be drawn outside it.
        outside = [one["name"] for one in self.pmos if SUM in (one["d"], one["s"])] + \
                  [one["name"] for one in self.nmos + self.pmos if one["g"] == SUM]
        if outside:
            raise LayoutError(f"{self.part['cell']}: {', '.join(outside)} would reach {SUM} outside the guard ring, "
                              f"which holds NMOS drains and sources only")
        others = [one for one in self.nmos if one not in self.island]
        strip_y = self.lower_strip()
        ties = []

        def place(devices, first):
            for device in devices:
                step = pitch(device["l"])
                width = finger_width(device, device["ng"])
                ties.extend((first + k * step, row.far_edge(width))
                            for k, net in enumerate(column_nets(device)) if net == GROUND)
                if device in self.island:
                    last = first + device["ng"] * step
                    self.sum_boxes.append((first - DIFFUSION_END, row.far_edge(width) - GATE_EXTENSION,
                                           last + DIFFUSION_END, row.edge + GATE_POLY))
                first = row.device(device, first)
            return first

        script.section("NMOS")
        next_x = place(others, self.start)
        right = next_x - DEVICE_GAP + GATE_OFFSET + STUB
        if self.island:
            left = next_x - DEVICE_GAP + GATE_OFFSET + ISLAND_GAP
            script.section(f"Devices on {SUM}")
            next_x = place(self.island, left + ISLAND_GAP + DIFFUSION_END)
            right = next_x - DEVICE_GAP + GATE_OFFSET + ISLAND_GAP
            script.section(f"Guard ring around the devices on {SUM}")
            ring(script, "psc", "psd", left, strip_y, right, ISLAND_TOP)
            self.ring_right = right
        if not ties and not self.island:
            raise LayoutError(f"{self.part['cell']}: no NMOS column is on {GROUND}")
        script.section("Substrate tap strip")
        tap_strip(script, "psc", "psd", self.start, right, strip_y)
        row.tie(ties, strip_y)
        return right + CONTACT_INSET + IMPLANT_GROWTH, strip_y - DIFFUSION_END - IMPLANT_GROWTH

    def upper_row(self):
        row, script = self.upper, self.script
        script.section(f"PMOS in the n-well on {self.well}")
        strip_y = self.upper_strip()
        next_x, ties = self.start, []
        for device in self.pmos:
            width = finger_width(device, device["ng"])
            step, first = pitch(device["l"]), next_x
            next_x = row.device(device, first)
            ties += [(first + k * step, row.far_edge(width))
                     for k, net in enumerate(column_nets(device)) if net == self.well]
        if not ties:
            raise LayoutError(f"{self.part['cell']}: no PMOS column is on the well net {self.well}")
        right = next_x - DEVICE_GAP + GATE_OFFSET + STUB
        well_top = strip_y + DIFFUSION_END + WELL_MARGIN
        tap_strip(script, "nsc", "nsd", self.start, right, strip_y)
        row.tie(ties, strip_y)
        script.rect("nwell", self.start - DIFFUSION_END - WELL_MARGIN, row.edge - WELL_MARGIN,
                    right + WELL_MARGIN, well_top)
        return right + WELL_MARGIN, well_top

    def plates(self, left):
        """Capacitors side by side, centred on the channel."""
        plates = []
        middle = (self.channel_bottom + self.channel_top) / 2
        for capacitor in self.part["capacitors"]:
            plate = Plate(capacitor, left, 0.0)
            plate.bottom = snap(middle - plate.height / 2)
            plates.append(plate)
            left += plate.width + CAP_GAP
        return plates

    def terminal(self, net, x, y):
        """Via stack from a resistor's lower head up to the channel."""
        head_via(self.script, x, y, upward=False)
        self.lower.stack(net, x, y)

    def resistors(self, left, bottom, top):
        """Meanders between the cell's bottom and top, each terminal's Metal2
        pad inside them and the p terminal on the side of the rows."""
        script = self.script
        reach = COLUMN_PAD - VIA / 2 - SIDE - (RESISTOR_POLY - RESISTOR_HEAD)
        bottom, top = bottom + reach, top - reach
        most = top - bottom - 2 * RESISTOR_POLY
        left += SALBLOCK_SURROUND
        for resistor in self.part["resistors"]:
            shape = meander(resistor, left, bottom, most, even=True)
            script.section(f"Resistor {resistor['name']}, {shape.count} segments of {number(shape.piece)} um")
            self.pieces += shape.draw(script, self.cells, resistor["model"])
            first, last = shape.terminals()
            if self.island:
                first, last = last, first
            self.terminal(resistor["p"], *first)
            self.terminal(resistor["n"], *last)
            self.blocks.append(shape.extblock())
            left = shape.right + RESISTOR_GAP
        return left - RESISTOR_GAP + SALBLOCK_SURROUND

    def capacitors(self, plates):
        script = self.script
        landings = []
        for plate in plates:
            capacitor = plate.capacitor
            x, y = plate.centre
            parameters = mim_parameters(capacitor["w"], capacitor["l"], 1)
            self.pieces.append(Piece(self.cells.get(capacitor["model"], parameters), capacitor["name"], x, y))
            script.cover(plate.left, plate.bottom, plate.left + plate.width, plate.bottom + plate.height)
            script.section(f"Capacitor {capacitor['name']}")
            plus_y, minus_y = self.track_y[capacitor["plus"]], self.track_y[capacitor["minus"]]
            lowest, highest = min(plus_y, minus_y), max(minus_y, plus_y + LANDING_RISE + TOP_STRAP / 2)
            if not plate.bottom + PLATE_SURROUND < lowest < highest < plate.bottom + plate.height - PLATE_SURROUND:
                raise LayoutError(f"{self.part['cell']}: {capacitor['name']} is too short for its tracks")
            via_x = plate.left + PLATE_VIA
            script.via("via4", via_x, minus_y)
            landing_x = plate.left - LANDING
            rise = plus_y + LANDING_RISE
            script.rect("m5", landing_x - TOP_VIA / 2, plus_y - TRACK, landing_x + TOP_VIA / 2, rise + TOP_VIA / 2)
            script.via("via4", landing_x, plus_y)
            script.via("via5", landing_x, rise, TOP_VIA)
            script.rect("m6", landing_x - TOP_STRAP / 2, rise - TOP_STRAP / 2, x, rise + TOP_STRAP / 2)
            landings += [(capacitor["minus"], via_x), (capacitor["plus"], landing_x)]
        return landings

    def channel(self, left, landings, right=None):
        """Tracks, and a pin for each port: SUM's at right where one is given,
        the dropped ports' at the bottom edge, the others' at left."""
        script = self.script
        reach = {}
        for net, x in landings:
            reach.setdefault(net, []).append(x)
        for port, x in self.drops.items():
            reach.setdefault(port, []).append(x)
        at_right = [SUM] if right is not None else []
        start = {port: left for port in self.part["ports"] if port not in self.drops and port not in at_right}
        if at_right:
            # VSS runs along the whole SUM track as its shield.
            for net in (SUM, GROUND):
                reach.setdefault(net, []).append(right - TRACK_END)
        ends = channel(script, self.upper.stubs + self.lower.stubs, self.track_y, self.nets, reach, start)
        missing = [net for net in self.nets if net not in ends]
        if missing:
            raise LayoutError(f"{self.part['cell']}: {', '.join(missing)} reach no track")
        if at_right:
            self.sum_nofill(ends[SUM], right)

        bottom = script.extent[1]
        if self.drops:
            script.section("Port drops")
            for port, x in self.drops.items():
                y = self.track_y[port]
                script.via("via4", x, y)
                script.rect("m5", x - STUB, bottom, x + STUB, y + VIA / 2 + END)

        script.section("Ports")
        for port in self.part["ports"]:
            y = self.track_y[port]
            if port in self.drops:
                x = self.drops[port]
                script.pin(port, "m5", x - STUB, bottom, x + STUB, bottom + 2 * TRACK)
            elif port in at_right:
                script.pin(port, "m4", right - 0.3, y - TRACK, right, y + TRACK)
            else:
                script.pin(port, "m4", left, y - TRACK, left + 0.3, y + TRACK)

    def sum_nofill(self, track_left, right):
        """No-fill cover of the devices on SUM, its track and its pin."""
        y = self.track_y[SUM]
        boxes = self.sum_boxes + [(track_left, y - TRACK, right, y + TRACK)]
        left, bottom = min(box[0] for box in boxes), min(box[1] for box in boxes)
        top = max(box[3] for box in boxes)
        self.script.nofill(left - NOFILL_MARGIN, bottom - NOFILL_MARGIN, right + NOFILL_MARGIN, top + NOFILL_MARGIN,
                           devices=True)

    def draw(self):
        if self.island:
            self.draw_on_sum()
            return
        lower_right, bottom = self.lower_row()
        upper_right, top = self.upper_row()
        rows_right = max(lower_right, upper_right)
        for plate in self.plates(0.0):
            bottom, top = min(bottom, plate.bottom), max(top, plate.bottom + plate.height)
        right = rows_right
        if self.part["resistors"]:
            right = self.resistors(rows_right + RESISTOR_GAP, bottom, top)
        plates = self.plates(right + CAP_GAP)
        landings = self.capacitors(plates)
        self.channel(0.0, landings)
        extblock_hint(self.script, self.blocks)

    def draw_on_sum(self):
        """Meanders, the dropped ports and the rows from left to right, then
        SUM pinned beyond the guard ring."""
        if self.part["capacitors"]:
            raise LayoutError(f"{self.part['cell']}: a cell on {SUM} holds no capacitor, which would stand "
                              f"between the devices on {SUM} and its pin")
        bottom = self.lower_strip() - DIFFUSION_END - IMPLANT_GROWTH
        top = self.upper_strip() + DIFFUSION_END + WELL_MARGIN
        right = 0.0
        if self.part["resistors"]:
            right = self.resistors(ROW_START, bottom, top)

        # The highest track drops leftmost, so that no drop crosses another track.
        on_meanders = {net for resistor in self.part["resistors"] for net in (resistor["p"], resistor["n"])}
        dropped = [net for net in reversed(self.nets) if net in self.part["ports"]
                   and net != SUM and net not in on_meanders]
        self.drops = {port: right + ROW_START + k * TRACK_PITCH for k, port in enumerate(dropped)}
        self.start = max(self.drops.values(), default=right) + ROW_START

        lower_right, _ = self.lower_row()
        upper_right, _ = self.upper_row()
        self.channel(0.0, [], max(self.ring_right + ROW_START, lower_right, upper_right))
        extblock_hint(self.script, self.blocks)

    def instances(self):
        return [piece.line() for piece in self.lower.pieces + self.upper.pieces + self.pieces]


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def logic_tcl(part, source, kit_name, profile="worst_load"):
    layout = Layout(part)
    layout.draw()
    return cell_script(part["cell"], source, kit_name, profile, layout.cells, layout.instances(), layout.script)


def logic_box(part):
    """Drawn bounding box (left, bottom, right, top) in um."""
    layout = Layout(part)
    layout.draw()
    return layout.script.extent
