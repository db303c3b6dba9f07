# ==============================================================================
# nets.py   GDS reading and SG13G2 connectivity for the layout checks
# ==============================================================================

import collections
import math
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "activ":      (1, 0),
    "gatpoly":    (5, 0),
    "cont":       (6, 0),
    "nsd":        (7, 0),
    "metal1":     (8, 0),
    "metal2":     (10, 0),
    "psd":        (14, 0),
    "via1":       (19, 0),
    "via2":       (29, 0),
    "metal3":     (30, 0),
    "nwell":      (31, 0),
    "mim":        (36, 0),
    "via3":       (49, 0),
    "metal4":     (50, 0),
    "via4":       (66, 0),
    "metal5":     (67, 0),
    "topvia1":    (125, 0),
    "topmetal1":  (126, 0),
    "polyres":    (128, 0),
    "vmim":       (129, 0),
    "topvia2":    (133, 0),
    "topmetal2":  (134, 0),
}

# Labels are looked for on the drawing, label, pin and text purposes of each metal.
LABELLED = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")
LABEL_TYPES = (0, 1, 2, 25)

STACK = ("cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5")


class LayoutError(Exception):
    pass


def read(path, cell_name):
    """Layout and the named cell, flattened in memory."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(cell_name):
        raise LayoutError(f"{path}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    cell.flatten(True)
    return layout, cell


def um(value):
    return f"{value / 1000:.3f}"


def where(point):
    return f"({um(point.x)}, {um(point.y)})"


def common_step(points):
    """Most common distance in dbu from a point to its nearest neighbour."""
    points = sorted(points)
    steps = collections.Counter()
    for index, (x, y) in enumerate(points):
        best = math.inf
        for others in (points[index + 1:], reversed(points[:index])):
            for other_x, other_y in others:
                if abs(other_x - x) >= best:
                    break
                best = min(best, math.hypot(other_x - x, other_y - y))
        if best < math.inf:
            steps[round(best)] += 1
    return steps.most_common(1)[0][0] if steps else None


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

class Nets:
    """Flat nets from diffusion and poly up to TopMetal2, named by the labels."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        drawn = {name: self.l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}

        # Vmim and a TopVia1 over the MIM both reach the top plate, never the
        # Metal5 bottom plate, as in the kit's LVS deck.
        capacitor_via = (drawn["vmim"] + drawn["topvia1"]) & drawn["mim"]
        self.layers = dict(drawn)
        self.layers["diffusion"] = drawn["activ"] - drawn["gatpoly"]
        self.layers["poly"] = drawn["gatpoly"] - drawn["polyres"]
        self.layers["capacitor_via"] = capacitor_via
        self.layers["topvia1"] = drawn["topvia1"] - capacitor_via
        for name in ("diffusion", "poly", "capacitor_via", "topvia1"):
            self.l2n.register(self.layers[name], f"{name}_derived")

        pairs = [("diffusion", "cont"), ("poly", "cont")]
        pairs += list(zip(STACK, STACK[1:]))
        pairs += [("metal5", "topvia1"), ("topvia1", "topmetal1"),
                  ("mim", "capacitor_via"), ("capacitor_via", "topmetal1"),
                  ("topmetal1", "topvia2"), ("topvia2", "topmetal2")]
        for name in {name for pair in pairs for name in pair}:
            self.l2n.connect(self.layers[name])
        for lower, upper in pairs:
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

        self.nets = {}
        self.by_name = collections.defaultdict(set)
        self.names = collections.defaultdict(set)
        self.stray = []
        for metal in LABELLED:
            number = LAYERS[metal][0]
            for datatype in LABEL_TYPES:
                index = layout.find_layer(number, datatype)
                if index is None:
                    continue
                for shape in cell.shapes(index).each(db.Shapes.STexts):
                    net = self.probe(metal, shape.text_pos)
                    if net is None:
                        self.stray.append((shape.text_string, metal, shape.text_pos))
                        continue
                    self.nets[net.cluster_id] = net
                    self.by_name[shape.text_string].add(net.cluster_id)
                    self.names[net.cluster_id].add(shape.text_string)

    def probe(self, layer, point):
        return self.l2n.probe_net(self.layers[layer], point)

    def named(self, name):
        """Nets carrying a label of that name, or an error naming the cause."""
        if name not in self.by_name:
            stray = [f"{metal} at {where(point)}" for text, metal, point in self.stray if text == name]
            reason = f", its label on {', '.join(stray)} touches no metal" if stray else ""
            raise LayoutError(f"no net labelled {name} in {self.cell.name}{reason}")
        return [self.nets[key] for key in sorted(self.by_name[name])]

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)

    def drawn(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*LAYERS[name]))).merged()
