# ============================================================================
# lef_antenna.py : antenna figures of every pin as OpenROAD reads a LEF
# ============================================================================
#
# Run under `openroad -python -no_init -no_splash -exit lef_antenna.py OUT
# TECH_LEF LEF...`. Reads the tech LEF and the cell LEFs into OpenROAD's
# database and writes OUT, a JSON list with one entry a pin: macro, pin,
# direction, and the gate and diffusion areas with their layers, as
# OpenROAD holds them. Not imported by the crosspoint package.

import json
import sys

from openroad import Tech


def pairs(values):
    return [[area, layer.getName() if layer is not None else None] for area, layer in values]


def main(out, tech_lef, lefs):
    tech = Tech()
    tech.readLef(tech_lef)
    for lef in lefs:
        tech.readLef(lef)
    pins = []
    for library in tech.getDB().getLibs():
        for master in library.getMasters():
            for term in master.getMTerms():
                model = term.getDefaultAntennaModel() if term.hasDefaultAntennaModel() else None
                pins.append({
                    "macro": master.getName(),
                    "pin": term.getName(),
                    "direction": term.getIoType(),
                    "use": term.getSigType(),
                    "gate": pairs(model.getGateArea()) if model is not None else [],
                    "diffusion": pairs(term.getDiffArea()),
                })
    with open(out, "w") as handle:
        json.dump(pins, handle, indent=1)


main(sys.argv[1], sys.argv[2], sys.argv[3:])
