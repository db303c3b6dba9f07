# ==============================================================================
# ota.py   OTA cell: interdigitated pair, MOS rows and Miller capacitor
# ==============================================================================

import math

from erdis import sizing as sizing_file
from erdis.layout.primitives import (
    COLUMN_PAD, Cells, DEVICE_GAP, DIFFUSION_END, END, EXTBLOCK_SURROUND, GATE_CONTACT, GATE_OFFSET, GATE_POLY,
    LayoutError, MINIMUM_RESISTOR, PLATE_SPACE, PLATE_SURROUND, Piece, RESISTOR_HEAD, RESISTOR_POLY,
    Row, SIDE, STUB, Script, TAP_OFFSET, TOP_STRAP, TOP_VIA, TRACK, TRACK_END, TRACK_PITCH, VIA, cell_script,
    channel, column_nets, extblock_hint, finger_width, mim_parameters, mos_parameters, number, pitch, ring,
    short_gate, snap, tap_strip)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

CHANNEL_MARGIN    = 0.5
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
NOFILL_REACH      = 1.0     # no-fill cover beyond the shapes it covers
PIN_LENGTH        = 0.3
PIN_CLEARANCE     = 20.0    # top edge pins to the OUT and INN pins
RISER_PITCH       = 2.0
RISER_STEP        = 0.1
METAL5_SPACE      = 0.21
PAIR_GATES = {"INN": 0, "INP": 1}

# The top places the OTA beside the capacitor array, so Cc is folded into two
# rows under the devices to keep the cell narrow rather than least in area.
CC_ROWS           = 2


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
    terminals = [one[key] for one in devices for key in ("d", "g", "s", "b")]
    terminals += [one[key] for one in sizing["resistors"] for key in ("p", "n", "b")]
    terminals += [one[key] for one in sizing["capacitors"] for key in ("plus", "minus")]
    if terminals.count(first["g"]) != 1:
        raise LayoutError(f"{first['g']} leaves at the left edge and must reach the gate of {first['name']} alone")
    if len(sizing["capacitors"]) != 1:
        raise LayoutError("one capacitor array is drawn")
    if any(one["model"] != "rppd" for one in sizing["resistors"]):
        raise LayoutError("resistors are drawn as rppd only")
    return pair, others, nmos, substrate.pop()


def channel_nets(sizing, substrate, inn):
    """Inner nets in order of appearance from the bottom, then the ports: the
    bottom plate's net lowest, so that the plate straps rising from the array
    end below the other ports' pins, then the substrate, and the ports pinned
    on the top edge highest. INN takes no track."""
    found = [substrate]
    for device in sizing["devices"]:
        found += [device["d"], device["g"], device["s"]]
    for resistor in sizing["resistors"]:
        found += [resistor["p"], resistor["n"]]
    for capacitor in sizing["capacitors"]:
        found += [capacitor["plus"], capacitor["minus"]]
    ports = [port for port in sizing["ports"] if port in found and port != inn]
    rank = {sizing["capacitors"][0]["minus"]: 0, substrate: 1}
    ports.sort(key=lambda port: rank.get(port, 2))
    return [net for net in dict.fromkeys(found) if net not in ports and net != inn] + ports


def grown(box, reach):
    left, bottom, right, top = box
    return left - reach, bottom - reach, right + reach, top + reach


def distance(first, second):
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(dx, dy)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Layout:
    """PMOS row above a Metal4 channel, NMOS and resistors below it, and the
    capacitor array under everything. OUT and the substrate are pinned on the
    right edge, INN on the left and every other port on the top edge."""

    def __init__(self, sizing):
        self.sizing = sizing
        self.pair, self.others, self.nmos, self.substrate = groups(sizing)
        self.inn = self.pair[0]["g"]
        self.script = Script()
        self.cells = Cells()
        self.nets = channel_nets(sizing, self.substrate, self.inn)
        self.output = sizing["capacitors"][0]["minus"]
        ports = [port for port in sizing["ports"] if port != self.inn]
        self.side_ports = [port for port in ports if port in (self.output, self.substrate)]
        self.top_ports = [port for port in ports if port not in self.side_ports]

        bottom = GATE_CONTACT + VIA / 2 + SIDE + END + 0.25 + CHANNEL_MARGIN
        self.track_y = {net: bottom + TRACK + k * TRACK_PITCH for k, net in enumerate(self.nets)}
        top = bottom + len(self.nets) * TRACK_PITCH + CHANNEL_MARGIN
        reach = RING_OFFSET + 4 * DIFFUSION_END + WELL_SURROUND + GUARD_GAP
        self.upper = Row(self.script, self.cells, False, top + reach + 0.3)
        self.lower = Row(self.script, self.cells, True, 0.0)
        self.array = []
        self.straps = {}
        self.plate_metal5 = []
        self.risers = {}
        self.blocks = []
        self.right = None
        self.pair_box = None
        self.pair_strip = None
        self.inn_box = None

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
        start = RING_GAP + 5 * DIFFUSION_END + WELL_SURROUND + GUARD_GAP + NOFILL_REACH
        columns = [start + k * step for k in range(fingers + 1)]
        bottom, top = row.edge, row.far_edge(width)
        gate_top = top + GATE_CONTACT
        self.pair_strip = (columns[0] - DIFFUSION_END, bottom - GATE_POLY, columns[-1] + DIFFUSION_END, top + GATE_POLY)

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
        bar_right = columns[2 * a_units[-1] + 3]
        script.rect("m2", columns[2 * a_units[0] + 1], gate_top - VIA / 2, bar_right, gate_top + VIA / 2)
        route_x = columns[0] - GATE_OFFSET
        via_x = columns[2 * a_units[0] + 1] + step / 2
        script.via("via2", via_x, gate_top)
        script.rect("m3", route_x - VIA / 2 - END, gate_top - STUB, via_x + VIA / 2 + END, gate_top + STUB)
        row.gate(second["g"], columns[2 * b_units[0] + 1], columns[-1] + GATE_OFFSET)

        script.section(f"{first['g']} to the left edge")
        script.via("via3", route_x, gate_top)
        script.rect("m4", 0.0, gate_top - TRACK, route_x + VIA / 2 + END, gate_top + TRACK)
        script.pin(first["g"], "m4", 0.0, gate_top - TRACK, PIN_LENGTH, gate_top + TRACK)
        self.inn_box = (0.0, gate_top - TRACK, max(bar_right, via_x + VIA / 2 + END), gate_top + TRACK)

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
        self.pair_box = grown(guard, DIFFUSION_END)
        return self.pair_box[2]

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
            return left
        if not ties:
            raise LayoutError(f"no PMOS column is on the well net {self.others[0]['b']}")
        right = next_x - DEVICE_GAP + DIFFUSION_END + WELL_MARGIN
        strip_y = far + TAP_OFFSET
        well_top = strip_y + DIFFUSION_END + WELL_MARGIN
        tap_strip(script, "nsc", "nsd", left + WELL_MARGIN, right - WELL_MARGIN, strip_y)
        row.tie(ties, strip_y)
        script.rect("nwell", left, row.edge - WELL_MARGIN, right, well_top)
        return right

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

    def capacitor_array(self, block_right, top):
        """Columns of cap_cmim units hanging from a Metal5 bar that joins the
        bottom plates, with the top plates joined by a TopMetal1 bar below."""
        script = self.script
        capacitor = self.sizing["capacitors"][0]
        plate_w, plate_l = capacitor["w"] + 2 * PLATE_SURROUND, capacitor["l"] + 2 * PLATE_SURROUND
        step_x, step_y = plate_w + PLATE_SPACE, plate_l + PLATE_SPACE
        rows = min(CC_ROWS, capacitor["units"])
        columns = math.ceil(capacitor["units"] / rows)
        script.section(f"Capacitor {capacitor['name']}, {capacitor['units']} units in {rows} rows of {columns} columns")
        left, lowest = capacitor["units"], []
        for k in range(columns):
            count = min(rows, left)
            left -= count
            parameters = mim_parameters(capacitor["w"], capacitor["l"], count)
            x = k * step_x + plate_w / 2
            y = top - count * step_y / 2 + PLATE_SPACE / 2
            self.array.append(Piece(self.cells.get(capacitor["model"], parameters), f"{capacitor['name']}_{k + 1}", x, y))
            script.cover(x - plate_w / 2, top - count * step_y + PLATE_SPACE, x + plate_w / 2, top)
            lowest.append((x, y - (count - 1) * step_y / 2))
        array_right = columns * step_x - PLATE_SPACE
        array_bottom = top - rows * step_y + PLATE_SPACE
        minus_x = max(block_right, array_right) + STRAP_MARGIN
        plus_x = max(minus_x + STRAP_SPACE, array_right + STRAP_MARGIN + TOP_STRAP / 2) + TOP_STRAP / 2
        minus_y, plus_y = self.track_y[capacitor["minus"]], self.track_y[capacitor["plus"]]

        script.section("Bottom plates")
        script.rect("m5", 0.0, top, minus_x + 0.5, top + PLATE_BAR)
        script.rect("m5", minus_x - 0.5, top, minus_x + 0.5, minus_y + TRACK)
        script.via("via4", minus_x, minus_y)
        self.plate_metal5.append((minus_x - 0.5, minus_x + 0.5, minus_y + TRACK))

        script.section("Top plates")
        bar = array_bottom - TOP_BAR_GAP
        script.rect("m6", lowest[0][0] - TOP_STRAP / 2, bar - TOP_STRAP, plus_x + TOP_STRAP / 2, bar)
        for x, y in lowest:
            script.rect("m6", x - TOP_STRAP / 2, bar, x + TOP_STRAP / 2, y)
        via_y = plus_y - 1.2
        script.rect("m6", plus_x - TOP_STRAP / 2, bar, plus_x + TOP_STRAP / 2, plus_y - 0.3)
        script.via("via5", plus_x, via_y, TOP_VIA)
        script.rect("m5", plus_x - TOP_VIA / 2, via_y - TOP_VIA / 2, plus_x + TOP_VIA / 2, plus_y + TRACK)
        script.via("via4", plus_x, plus_y)
        self.plate_metal5.append((plus_x - TOP_VIA / 2, plus_x + TOP_VIA / 2, plus_y + TRACK))
        self.straps = {capacitor["minus"]: [minus_x], capacitor["plus"]: [plus_x]}
        self.right = plus_x + TOP_STRAP / 2

    def channel(self):
        """Tracks, with OUT and the substrate run out to pins on the right
        edge and the ports of the top edge to their risers."""
        script = self.script
        for port in self.side_ports + self.top_ports:
            if port not in self.track_y:
                raise LayoutError(f"port {port} is on no device")
        reach = {net: list(xs) for net, xs in self.straps.items()}
        for port in self.side_ports:
            reach.setdefault(port, []).append(self.right - TRACK_END)
        self.risers = self.riser_places()
        for port, x in self.risers.items():
            reach.setdefault(port, []).append(x)
        channel(script, self.upper.stubs + self.lower.stubs, self.track_y, self.nets, reach)

        script.section("Ports on the right edge")
        for port in self.side_ports:
            y = self.track_y[port]
            script.pin(port, "m4", self.right - PIN_LENGTH, y - TRACK, self.right, y + TRACK)

    def riser_places(self):
        """x of each top edge port's Metal5 riser, 2 um apart from just right
        of the pair's guard ring and moved on past any Metal5 that comes up
        from below into its span. The highest track, INP's, takes the first
        place, so its track ends a few um past the pair's gate stub."""
        below = [(stub.x - STUB, stub.x + STUB, self.track_y[stub.net] + VIA / 2 + END) for stub in self.lower.stubs]
        below += self.plate_metal5
        x = snap(self.pair_box[2] + WELL_SPACE / 2)
        places = {}
        for port in sorted(self.top_ports, key=self.track_y.get, reverse=True):
            bottom = self.track_y[port] - VIA / 2 - END
            while any(top + METAL5_SPACE > bottom and left - METAL5_SPACE < x + STUB and x - STUB < right + METAL5_SPACE
                      for left, right, top in below):
                x = snap(x + RISER_STEP)
            places[port] = x
            x = snap(x + RISER_PITCH)
        return places

    def top_pins(self):
        """Each riser from its port's track straight up to a Metal5 pin on the
        cell's top edge, clear of the OUT and INN pins."""
        script = self.script
        script.section("Ports on the top edge")
        top = script.extent[3]
        output = self.track_y[self.output]
        clear_of = {self.output: (self.right - PIN_LENGTH, output - TRACK, self.right, output + TRACK),
                    self.inn: (0.0, self.inn_box[1], PIN_LENGTH, self.inn_box[3])}
        for port in self.top_ports:
            x, y = self.risers[port], self.track_y[port]
            script.via("via4", x, y)
            script.rect("m5", x - STUB, y - VIA / 2 - END, x + STUB, top)
            pin = (x - STUB, top - PIN_LENGTH, x + STUB, top)
            script.pin(port, "m5", *pin)
            for name, other in clear_of.items():
                if distance(pin, other) < PIN_CLEARANCE:
                    raise LayoutError(f"the {port} pin comes within {PIN_CLEARANCE:g} um of the {name} pin")

    def nofill(self):
        """Cover of every layer over the input pair, and of the metals over
        INN from its pin to the pair. The pin sits on the cell's left edge, so
        its cover stops there and the top's cover of SUM carries on."""
        script = self.script
        left, bottom, right, top = grown(self.pair_box, NOFILL_REACH)

        # Magic's GDS input takes drawn Activ and GatPoly out of their no-fill
        # layers within one cell only, so a cover over the generators' devices
        # cuts their diffusion and gates once the cell is flattened for LVS.
        # The device cover therefore frames the fingers' strip, where no fill
        # would fit anyway.
        strip_left, strip_bottom, strip_right, strip_top = self.pair_strip
        script.nofill(strip_left, strip_bottom, strip_right, strip_top)
        for box in ((left, bottom, strip_left, top), (strip_right, bottom, right, top),
                    (strip_left, bottom, strip_right, strip_bottom), (strip_left, strip_top, strip_right, top)):
            script.nofill(*box, devices=True)

        left, bottom, right, top = self.inn_box
        script.nofill(left, bottom - NOFILL_REACH, right + NOFILL_REACH, top + NOFILL_REACH)

    def draw(self):
        right = self.shared_well(self.input_pair() + WELL_SPACE)
        lower_right, lower_bottom = self.lower_row()
        self.capacitor_array(max(right, lower_right), lower_bottom - ARRAY_GAP - PLATE_BAR)
        self.channel()
        self.nofill()
        self.top_pins()
        extblock_hint(self.script, self.blocks)

    def instances(self):
        return [piece.line() for piece in self.upper.pieces + self.lower.pieces + self.array]


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def ota_tcl(sizing, source, profile="worst_load"):
    sizing_file.check(sizing, source)
    layout = Layout(sizing)
    layout.draw()
    return cell_script(sizing["cell"], source, sizing["kit"], profile, layout.cells, layout.instances(), layout.script)


def ota_box(sizing):
    """Drawn bounding box (left, bottom, right, top) in um."""
    layout = Layout(sizing)
    layout.draw()
    return layout.script.extent
