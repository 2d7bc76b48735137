# ============================================================================
# __init__.py : cell generators of the library
# ============================================================================

from pathlib import Path

import yaml

from crosspoint import esd, names
from crosspoint.cells import dff, latch, mux, tbuf
from crosspoint.errors import CrosspointError

TEMPLATE = Path(__file__).resolve().parents[2] / "template.yaml"

PORTS = {
    "CFGLATCH_X1": latch.PORTS,
    "CFGDFF_X1": dff.PORTS,
    "MUX4C_X1": mux.PORTS,
    "TBUFC_X2": tbuf.PORTS,
}


def load_template(path=TEMPLATE):
    try:
        with open(path) as handle:
            return yaml.safe_load(handle)
    except OSError as error:
        raise CrosspointError(f"cannot read the row template {path}: {error.strerror}") from None


def cfglatch(drive=1, src_contacts=None, template=None):
    """CFGLATCH_X<drive> as a drawn canvas; src_contacts defaults to the cell's esd.yaml setting."""
    if src_contacts is None:
        src_contacts = esd.default_src_contacts(f"CFGLATCH_X{drive}")
    return latch.cfglatch(template or load_template(), drive=drive, src_contacts=src_contacts)


def cfgdff(drive=1, src_contacts=None, template=None):
    """CFGDFF_X<drive> as a drawn canvas; src_contacts defaults to the cell's esd.yaml setting."""
    if src_contacts is None:
        src_contacts = esd.default_src_contacts(f"CFGDFF_X{drive}")
    return dff.cfgdff(template or load_template(), drive=drive, src_contacts=src_contacts)


def mux4c(drive=1, src_contacts=None, template=None):
    """MUX4C_X<drive> as a drawn canvas; src_contacts defaults to the cell's esd.yaml setting."""
    if src_contacts is None:
        src_contacts = esd.default_src_contacts(f"MUX4C_X{drive}")
    return mux.mux4c(template or load_template(), drive=drive, src_contacts=src_contacts)


def tbufc(drive=2, src_contacts=None, template=None):
    """TBUFC_X<drive> as a drawn canvas; src_contacts defaults to the cell's esd.yaml setting."""
    if src_contacts is None:
        src_contacts = esd.default_src_contacts(f"TBUFC_X{drive}")
    return tbuf.tbufc(template or load_template(), drive=drive, src_contacts=src_contacts)


GENERATORS = {
    "CFGLATCH_X1": lambda template: cfglatch(drive=1, template=template),
    "CFGDFF_X1": lambda template: cfgdff(drive=1, template=template),
    "MUX4C_X1": lambda template: mux4c(drive=1, template=template),
    "TBUFC_X2": lambda template: tbufc(drive=2, template=template),
}

# the names that esdcheck knows without drawing
if tuple(GENERATORS) != names.CELLS or tuple(PORTS) != names.CELLS:
    raise CrosspointError(f"crosspoint.names lists {', '.join(names.CELLS)}, "
                          f"the generators draw {', '.join(GENERATORS)}")
