# ============================================================================
# antenna.py : small layouts for the antenna area measurement
# ============================================================================
#
# Every case is a flat cell drawn at test time on the kit's layer numbers,
# with the pins it names and the gate and diffusion area, in nm2, that each
# pin must measure, or the error that the measurement must give. A
# diffusion strip is 500 nm wide, its source and drain regions 440 nm long
# (600 nm for a long region) with 130 nm gates between them, so a region is
# 220,000 nm2 (300,000 nm2 long) and a gate 65,000 nm2.

from dataclasses import dataclass, field

import klayout.db as kdb

from cases import esd as esd_cases
from crosspoint.layers import OWN

# the generators' layer numbers, with the Metal2 label layer of the kit's GDS
LAYERS = dict(OWN, **{"Metal2.text": (10, 25)})

WIDTH = 500
REGION = 440
LONG = 600
GATE = 130
CUT = 160
POLY_OVER = 180
PAD = 300          # poly pad above the strip that carries a gate contact

REGION_AREA = WIDTH * REGION
LONG_AREA = WIDTH * LONG
GATE_AREA = WIDTH * GATE


class Sketch(esd_cases.Sketch):
    """The esd cases' flat cell, with labels on any metal's text layer."""

    def label(self, text, x, y, layer="Metal1.text"):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(kdb.Text(text, kdb.Trans(x, y)))


def strip(sketch, x, y, lengths):
    """Regions of the given lengths along one Activ strip, a gate between each two.

    Returns [(left, right)] of the regions and [(left, right)] of the gates.
    """
    regions, gates = [], []
    left = x
    for index, length in enumerate(lengths):
        regions.append((left, left + length))
        left += length
        if index < len(lengths) - 1:
            gates.append((left, left + GATE))
            left += GATE
    sketch.box("Activ", x, y, left, y + WIDTH)
    for gate_left, gate_right in gates:
        sketch.box("GatPoly", gate_left, y - POLY_OVER, gate_right, y + WIDTH + POLY_OVER)
    return regions, gates


def contact_region(sketch, region, y, strap_top):
    """A contact in a region, strapped in Metal1 up to strap_top."""
    left = (region[0] + region[1] - CUT) // 2
    bottom = y + (WIDTH - CUT) // 2
    sketch.box("Cont", left, bottom, left + CUT, bottom + CUT)
    sketch.box("Metal1", left - 50, bottom - 50, left + CUT + 50, strap_top)
    return left - 50, left + CUT + 50


def contact_gate(sketch, gate, y, top):
    """A poly pad above a gate with a contact, strapped in Metal1 up to top."""
    pad_bottom = y + WIDTH + POLY_OVER
    centre = (gate[0] + gate[1]) // 2
    sketch.box("GatPoly", centre - 150, pad_bottom, centre + 150, pad_bottom + PAD)
    cut_bottom = pad_bottom + (PAD - CUT) // 2
    sketch.box("Cont", centre - CUT // 2, cut_bottom, centre + CUT // 2, cut_bottom + CUT)
    sketch.box("Metal1", centre - 130, cut_bottom - 50, centre + 130, top)


@dataclass
class Case:
    name: str
    sketch: Sketch
    pins: dict                                   # pin: LEF direction
    expected: dict = field(default_factory=dict)  # pin: (gate nm2, diffusion nm2)
    error: str = None                            # what the measurement must refuse


def diffusion_only():
    """A transmission-gate data input: the pin contacts a region and reaches no gate."""
    sketch = Sketch("diffusion_only")
    regions, _ = strip(sketch, 0, 0, [REGION, REGION])
    contact_region(sketch, regions[0], 0, 1500)
    sketch.label("A", (regions[0][0] + regions[0][1]) // 2, 1200)
    return Case("diffusion_only", sketch, {"A": "INPUT"}, {"A": (0, REGION_AREA)})


def output_reaching_gates():
    """An output that drives a drain and, through its strap, the gate of a second device."""
    sketch = Sketch("output_reaching_gates")
    first, _ = strip(sketch, 0, 0, [REGION, REGION])
    left, _ = contact_region(sketch, first[0], 0, 2500)
    _, gates = strip(sketch, 2000, 0, [REGION, REGION])
    contact_gate(sketch, gates[0], 0, 2500)
    sketch.box("Metal1", left, 2200, 2700, 2500)
    sketch.label("Y", 1000, 2350)
    return Case("output_reaching_gates", sketch, {"Y": "OUTPUT"}, {"Y": (GATE_AREA, REGION_AREA)})


def strap_of_shapes():
    """An input reaching two gates through a Metal1 strap drawn as three touching shapes."""
    sketch = Sketch("strap_of_shapes")
    _, gates_a = strip(sketch, 0, 0, [REGION, REGION])
    _, gates_b = strip(sketch, 3000, 0, [REGION, REGION])
    contact_gate(sketch, gates_a[0], 0, 1500)
    contact_gate(sketch, gates_b[0], 0, 1500)
    x_a = (gates_a[0][0] + gates_a[0][1]) // 2
    x_b = (gates_b[0][0] + gates_b[0][1]) // 2
    sketch.box("Metal1", x_a - 130, 1300, 1800, 1500)      # first piece, from gate a
    sketch.box("Metal1", 1700, 1300, 1900, 2600)           # second piece, up
    sketch.box("Metal1", 1800, 2400, x_b + 130, 2600)      # third piece, over to gate b
    sketch.box("Metal1", x_b - 130, 1300, x_b + 130, 2600)
    sketch.label("A", 1800, 2500)
    return Case("strap_of_shapes", sketch, {"A": "INPUT"}, {"A": (2 * GATE_AREA, 0)})


def shared_drain():
    """Two devices in series share the middle region, which the output contacts once."""
    sketch = Sketch("shared_drain")
    regions, _ = strip(sketch, 0, 0, [REGION, REGION, REGION])
    contact_region(sketch, regions[1], 0, 1500)
    sketch.label("Y", (regions[1][0] + regions[1][1]) // 2, 1200)
    return Case("shared_drain", sketch, {"Y": "OUTPUT"}, {"Y": (0, REGION_AREA)})


def two_drains(swapped=False):
    """An output on two regions of unequal length, the long one on the left or on the right."""
    name = "two_drains_swapped" if swapped else "two_drains"
    sketch = Sketch(name)
    lengths = [REGION, REGION, LONG] if swapped else [LONG, REGION, REGION]
    regions, _ = strip(sketch, 0, 0, lengths)
    left, _ = contact_region(sketch, regions[0], 0, 1500)
    _, right = contact_region(sketch, regions[2], 0, 1500)
    sketch.box("Metal1", left, 1300, right, 1500)
    sketch.label("Y", (regions[0][0] + regions[0][1]) // 2, 1400)
    return Case(name, sketch, {"Y": "OUTPUT"}, {"Y": (0, REGION_AREA + LONG_AREA)})


def metal2_label():
    """An input labelled on Metal2, which reaches its gate through Via1 and Metal1."""
    sketch = Sketch("metal2_label")
    _, gates = strip(sketch, 0, 0, [REGION, REGION])
    contact_gate(sketch, gates[0], 0, 1800)
    x = (gates[0][0] + gates[0][1]) // 2
    sketch.box("Via1", x - 95, 1500, x + 95, 1690)
    sketch.box("Metal2", x - 150, 1450, x + 150, 2500)
    sketch.label("D", x, 2300, layer="Metal2.text")
    return Case("metal2_label", sketch, {"D": "INPUT"}, {"D": (GATE_AREA, 0)})


def reaching_neither():
    """An input whose Metal1 reaches neither a gate nor diffusion."""
    sketch = Sketch("reaching_neither")
    strip(sketch, 0, 0, [REGION, REGION])
    sketch.box("Metal1", 0, 1200, 800, 1400)
    sketch.label("A", 400, 1300)
    return Case("reaching_neither", sketch, {"A": "INPUT"},
                error="cell reaching_neither: the net of pin A reaches neither a gate nor diffusion")


def no_label():
    sketch = Sketch("no_label")
    regions, _ = strip(sketch, 0, 0, [REGION, REGION])
    contact_region(sketch, regions[0], 0, 1500)
    return Case("no_label", sketch, {"A": "INPUT"}, error="cell no_label: pin A has no label")


def label_off_metal():
    sketch = Sketch("label_off_metal")
    regions, _ = strip(sketch, 0, 0, [REGION, REGION])
    contact_region(sketch, regions[0], 0, 1500)
    sketch.label("A", 3000, 3000)
    return Case("label_off_metal", sketch, {"A": "INPUT"},
                error="cell label_off_metal: label of pin A at (3.000, 3.000) is not on Metal1")


def labels_on_two_nets():
    sketch = Sketch("labels_on_two_nets")
    regions, _ = strip(sketch, 0, 0, [REGION, REGION])
    contact_region(sketch, regions[0], 0, 1500)
    contact_region(sketch, regions[1], 0, 1500)
    sketch.label("A", (regions[0][0] + regions[0][1]) // 2, 1200)
    sketch.label("A", (regions[1][0] + regions[1][1]) // 2, 1200)
    return Case("labels_on_two_nets", sketch, {"A": "INPUT"},
                error="cell labels_on_two_nets: the labels of pin A lie on 2 nets")


MEASURED = [diffusion_only, output_reaching_gates, strap_of_shapes, shared_drain,
            lambda: two_drains(False), lambda: two_drains(True), metal2_label]
REFUSED = [reaching_neither, no_label, label_off_metal, labels_on_two_nets]
