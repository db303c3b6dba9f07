# ==============================================================================
# __init__.py   Magic Tcl writer, one module for each cell
# ==============================================================================

from erdis.layout.primitives import LayoutError
from erdis.layout.caparray import caparray_box, caparray_tcl
from erdis.layout.ota import PAIR_GATES, ota_box, ota_tcl
from erdis.layout.agnd import agnd_box, agnd_tcl
from erdis.layout.logic import logic_box, logic_tcl

# Parts of the integrator drawn from their own record in the sizing
ROW_CELLS = ("switches", "cfbank", "drivers", "clockgen")
PART_WRITERS = {name: (logic_tcl, logic_box) for name in ROW_CELLS}
PART_WRITERS["agnd"] = (agnd_tcl, agnd_box)


def part_tcl(name, part, source, kit_name, profile="worst_load"):
    return PART_WRITERS[name][0](part, source, kit_name, profile)


def part_box(name, part):
    """Drawn bounding box (left, bottom, right, top) of a part's cell, in um."""
    return PART_WRITERS[name][1](part)
