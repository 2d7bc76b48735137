# ============================================================================
# corners.py : characterisation corners and table indices
# ============================================================================

from dataclasses import dataclass, field

from crosspoint.char.ngspice import model_lines
from crosspoint.errors import CrosspointError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    library: str
    models: tuple = field(default=(), compare=False)


# the kit's corners, named as its Liberty files end
CORNERS = {
    "typ":  ("tt", 1.20, 25.0,  "crosspoint_typ_1p20V_25C"),
    "slow": ("ss", 1.08, 125.0, "crosspoint_slow_1p08V_125C"),
    "fast": ("ff", 1.32, -40.0, "crosspoint_fast_1p32V_m40C"),
}


def corner(name, pdk_root):
    if name not in CORNERS:
        raise CrosspointError(f"unknown corner {name!r} (known: {', '.join(CORNERS)})")
    process, vdd, temperature, library = CORNERS[name]
    return Corner(name, process, vdd, temperature, library,
                  tuple(model_lines(pdk_root, process, temperature)))


# ----------------------------------------------------------------------------
# Table indices (ns, pF), inside the kit's range 0.0186-2.5074 ns and 1-300 fF
# ----------------------------------------------------------------------------

SLEWS       = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS       = (0.001, 0.01, 0.039, 0.108, 0.3)
CONSTRAINTS = (0.0186, 0.0966, 0.6408, 2.5074)

# The specify delays of the Verilog views are the table entries at these
# points: the kit's second slew index and 10 fF.
TYPICAL_SLEW = 0.0966
TYPICAL_LOAD = 0.01

# each corner process leaves its tables here, in its run folder
RESULTS = "results.json"

# slew of edges that only lead up to a measurement
QUICK = 0.05

NS = 1e-9
PF = 1e-12
