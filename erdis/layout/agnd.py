# ==============================================================================
# agnd.py   Analog ground: rppd divider and filter under MIM
# ==============================================================================

import math

from erdis.layout.primitives import (
    COLUMN_METAL, DIFFUSION_END, END, IMPLANT_GROWTH, PLATE_SPACE, PLATE_SURROUND, RESISTOR_POLY, RESISTOR_SPACE,
    SALBLOCK_SURROUND, STUB, TOP_STRAP, TOP_VIA, TRACK, TRACK_PITCH, VIA, Cells, LayoutError, Piece, Script,
    cell_script, channel, extblock_hint, head_via, meander, mim_parameters, number, segments, tap_strip)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

PLATE_BAR         = 1.0     # Metal5 bar under the bottom plates
MEANDER_INSET     = 1.0     # plate row edge to the meander's poly
MEANDER_START     = 1.0     # cell edge to the first meander
MEANDER_GAP       = 2.0
TAP_GAP           = 1.0     # last track edge to the substrate tap strip
TIE_GAP           = 2.0     # last meander to the tap's Metal3 riser
STRAP_MARGIN      = 2.0     # plate edge to the TopMetal1 riser
TOP_BAR_GAP       = 1.0     # plate edge to the TopMetal1 bar
LANDING_RISE      = 1.2     # AGND track to the riser's TopVia1
PIN_LENGTH        = 0.3
MOST_ASPECT       = 2.0     # longer side over shorter, so the top can place the cell
GROUND = "VSS"
PORTS = ("VDDA", "VSS", "AGND")


# ------------------------------------------------------------------------------
# Sizing checks
# ------------------------------------------------------------------------------

def check(part):
    """The filter capacitor and the three resistors, by their nets."""
    if sorted(part.get("ports", [])) != sorted(PORTS):
        raise LayoutError(f"agnd: ports must be {', '.join(PORTS)}")
    if part["devices"]:
        raise LayoutError("agnd: holds no transistor")
    if len(part["capacitors"]) != 1:
        raise LayoutError("agnd: one filter capacitor is drawn")
    capacitor = part["capacitors"][0]
    if capacitor["model"] != "cap_cmim" or capacitor["minus"] != GROUND or capacitor["plus"] != "AGND":
        raise LayoutError(f"agnd: {capacitor['name']} must be cap_cmim from AGND to {GROUND}")
    if not part["resistors"]:
        raise LayoutError("agnd: no resistor")
    for resistor in part["resistors"]:
        if resistor["model"] != "rppd" or resistor["b"] != GROUND:
            raise LayoutError(f"agnd: {resistor['name']} must be rppd with its body on {GROUND}")
    return capacitor, part["resistors"]


def nets_of(part):
    """Tracks from the plates down: VSS under the plate bar, then the ports, then the rest."""
    found = [net for resistor in part["resistors"] for net in (resistor["p"], resistor["n"])]
    inner = [net for net in dict.fromkeys(found) if net not in PORTS]
    return [GROUND] + [port for port in PORTS if port != GROUND] + inner


def channel_depth():
    """Cell bottom below the plate bar's top: the tracks of VSS, VDDA, AGND
    and the divider's mid point, and the substrate tap under them."""
    tracks = len(PORTS) + 1
    return (PLATE_BAR / 2 + (tracks - 1) * TRACK_PITCH + TRACK + TAP_GAP + 2 * DIFFUSION_END
            + IMPLANT_GROWTH)


def box_size(side, columns, rows):
    """Width and height of the drawn cell for plates of this side."""
    step = side + 2 * PLATE_SURROUND + PLATE_SPACE
    return (columns * step - PLATE_SPACE + STRAP_MARGIN + TOP_STRAP,
            rows * step - PLATE_SPACE + TOP_BAR_GAP + TOP_STRAP + channel_depth())


def arrangement(units, rows):
    """Columns of a plate arrangement, or None where a column would be empty."""
    columns = math.ceil(units / rows)
    full = units // rows
    return columns if full + (units % rows > 0) == columns else None


def meanders_fit(side, units, rows, resistors):
    """The meanders of every resistor end under the full columns of plates."""
    columns = arrangement(units, rows)
    step = side + 2 * PLATE_SURROUND + PLATE_SPACE
    most = rows * step - PLATE_SPACE - 2 * (MEANDER_INSET + RESISTOR_POLY)
    if columns is None or most < 1.0:
        return False

    # The short column stands last, so the meanders must end under the full ones.
    needed = MEANDER_START + TIE_GAP + sum(
        segments(resistor, most, even=True)[0] * (resistor["w"] + RESISTOR_SPACE) + MEANDER_GAP
        for resistor in resistors)
    return needed <= units // rows * step - PLATE_SPACE


def shape(capacitor, resistors):
    """Columns and rows of plates. The sizer gives the rows where the cell's
    height follows the capacitor array's; otherwise the least box, no longer
    than MOST_ASPECT times its width and with no empty column, whose full
    columns cover the meanders."""
    units, side = capacitor["units"], capacitor["w"]
    if capacitor.get("rows"):
        rows = capacitor["rows"]
        if not meanders_fit(side, units, rows, resistors):
            raise LayoutError(f"agnd: the resistors fit under no {rows} rows of {units} plates")
        return arrangement(units, rows), rows
    best = None
    for columns in range(1, units + 1):
        rows = math.ceil(units / columns)
        if arrangement(units, rows) != columns or not meanders_fit(side, units, rows, resistors):
            continue
        box = box_size(side, columns, rows)
        box = (box[0], box[1] - channel_depth())
        if max(box) > MOST_ASPECT * min(box):
            continue
        area = box[0] * box[1]
        if best is None or area < best[0] - 1e-9:
            best = (area, columns, rows)
    if best is None:
        raise LayoutError(f"agnd: the resistors fit under no arrangement of {units} plates")
    return best[1], best[2]


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Layout:
    """Filter plates in columns, bottom plates joined by a Metal5 bar below
    them and top plates by a TopMetal1 bar above. The resistors lie under the
    plates, whose VSS bottom plate shields them, and reach a Metal4 channel
    below the bar."""

    def __init__(self, part):
        self.part = part
        self.capacitor, self.resistors = check(part)
        self.script = Script()
        self.cells = Cells()
        self.pieces = []
        self.blocks = []
        self.nets = nets_of(part)
        self.track_y = {net: -PLATE_BAR / 2 - k * TRACK_PITCH for k, net in enumerate(self.nets)}
        self.reach = {}

        capacitor = self.capacitor
        self.plate_w = capacitor["w"] + 2 * PLATE_SURROUND
        self.plate_h = capacitor["l"] + 2 * PLATE_SURROUND
        self.columns, self.rows = shape(capacitor, self.resistors)
        self.step_x, self.step_y = self.plate_w + PLATE_SPACE, self.plate_h + PLATE_SPACE
        self.array_right = self.columns * self.step_x - PLATE_SPACE
        self.array_top = self.rows * self.step_y - PLATE_SPACE

    def plates(self):
        script, capacitor = self.script, self.capacitor
        script.section(f"Filter capacitor {capacitor['name']}, {capacitor['units']} units in {self.columns} columns")
        left, tops = capacitor["units"], []
        for k in range(self.columns):
            count = min(self.rows, left)
            left -= count
            parameters = mim_parameters(capacitor["w"], capacitor["l"], count)
            x = k * self.step_x + self.plate_w / 2
            y = count * self.step_y / 2 - PLATE_SPACE / 2
            self.pieces.append(Piece(self.cells.get(capacitor["model"], parameters),
                                     f"{capacitor['name']}_{k + 1}", x, y))
            tops.append((x, (count - 1) * self.step_y + self.plate_h / 2))
            script.cover(x - self.plate_w / 2, 0.0, x + self.plate_w / 2, count * self.step_y - PLATE_SPACE)

        script.section("Bottom plates")
        script.rect("m5", 0.0, -PLATE_BAR, self.array_right, 0.0)
        for k in range(self.columns):
            self.via4(k * self.step_x + self.plate_w / 2, self.track_y[GROUND])
        return tops

    def via4(self, x, y):
        self.script.via("via4", x, y)
        self.reach.setdefault(GROUND, []).append(x)

    def top_plates(self, tops):
        script = self.script
        script.section("Top plates")
        riser = self.array_right + STRAP_MARGIN + TOP_STRAP / 2
        bar = self.array_top + TOP_BAR_GAP
        script.rect("m6", tops[0][0] - TOP_STRAP / 2, bar, riser + TOP_STRAP / 2, bar + TOP_STRAP)
        for x, y in tops:
            script.rect("m6", x - TOP_STRAP / 2, y, x + TOP_STRAP / 2, bar)
        plus = self.capacitor["plus"]
        track = self.track_y[plus]
        via_y = track + LANDING_RISE
        script.rect("m6", riser - TOP_STRAP / 2, via_y - TOP_STRAP / 2, riser + TOP_STRAP / 2, bar)
        script.via("via5", riser, via_y, TOP_VIA)
        script.rect("m5", riser - TOP_VIA / 2, track - TRACK, riser + TOP_VIA / 2, via_y + TOP_VIA / 2)
        script.via("via4", riser, track)
        self.reach.setdefault(plus, []).append(riser)

    def terminal(self, net, x, y):
        """Head contact down to its track on Metal3."""
        script = self.script
        head_via(script, x, y, upward=True)
        script.via("via2", x, y)
        track = self.track_y[net]
        script.rect("m3", x - STUB, track - VIA / 2 - END, x + STUB, y + VIA / 2 + END)
        script.via("via3", x, track)
        self.reach.setdefault(net, []).append(x)

    def meanders(self):
        script = self.script
        bottom, top = MEANDER_INSET, self.array_top - MEANDER_INSET
        most = top - bottom - 2 * RESISTOR_POLY
        left = MEANDER_START + SALBLOCK_SURROUND
        for resistor in self.resistors:
            shape = meander(resistor, left, bottom, most, even=True)
            script.section(f"Resistor {resistor['name']}, {shape.count} segments of {number(shape.piece)} um")
            self.pieces += shape.draw(script, self.cells, resistor["model"])
            first, last = shape.terminals()
            self.terminal(resistor["p"], *first)
            self.terminal(resistor["n"], *last)
            self.blocks.append(shape.extblock())
            left = shape.right + SALBLOCK_SURROUND + MEANDER_GAP
        return left - MEANDER_GAP

    def substrate_tap(self, start):
        """p+ strip under the channel, tied to the VSS track on Metal3."""
        script = self.script
        y = min(self.track_y.values()) - TRACK - TAP_GAP - DIFFUSION_END
        x = start + TIE_GAP
        if x + 1.0 > self.array_right:
            raise LayoutError("agnd: no room for the substrate tie beside the meanders")
        script.section("Substrate tap")
        tap_strip(script, "psc", "psd", MEANDER_START, self.array_right - 1.0, y)
        script.rect("m1", x - COLUMN_METAL, y - 0.08, x + COLUMN_METAL, y + 0.08)
        head_via(script, x, y, upward=True)
        script.via("via2", x, y)
        track = self.track_y[GROUND]
        script.rect("m3", x - STUB, y - VIA / 2 - END, x + STUB, track + VIA / 2 + END)
        script.via("via3", x, track)
        self.reach.setdefault(GROUND, []).append(x)

    def channel(self):
        script = self.script
        ends = channel(script, [], self.track_y, self.nets, self.reach, dict.fromkeys(PORTS, 0.0))
        missing = [net for net in self.nets if net not in ends]
        if missing:
            raise LayoutError(f"agnd: net {', '.join(missing)} reaches no track")
        script.section("Ports")
        for port in PORTS:
            y = self.track_y[port]
            script.pin(port, "m4", 0.0, y - TRACK, PIN_LENGTH, y + TRACK)

    def draw(self):
        self.top_plates(self.plates())
        self.substrate_tap(self.meanders())
        self.channel()
        extblock_hint(self.script, self.blocks)

    def instances(self):
        return [piece.line() for piece in self.pieces]


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def agnd_tcl(part, source, kit_name, profile="worst_load"):
    layout = Layout(part)
    layout.draw()
    return cell_script(part["cell"], source, kit_name, profile, layout.cells, layout.instances(), layout.script)


def agnd_box(part):
    """Drawn bounding box (left, bottom, right, top) in um."""
    layout = Layout(part)
    layout.draw()
    return layout.script.extent
