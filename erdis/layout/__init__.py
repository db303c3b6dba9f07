# ==============================================================================
# __init__.py   Magic Tcl writer, one module for each cell
# ==============================================================================

from erdis.layout.primitives import LayoutError
from erdis.layout.caparray import caparray_tcl
from erdis.layout.ota import PAIR_GATES, ota_tcl
