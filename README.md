# crosspoint-cells

## 1. Design

crosspoint-cells is a cell library for embedded FPGA fabrics on IHP SG13G2 at 1.2 V. It holds the configuration bits, configuration-chain flip-flops, routing multiplexers and tri-state track drivers that a routing tile is built from. Every cell is drawn to the rows of sg13g2_stdcell (3.78 um high on the 0.48 um CoreSite) and abuts the kit's own cells, with wells and substrate tied inside the cell, so no tap cell is needed.

The layouts follow the ESD- and latchup-aware practice of the paper "Layout Design and Verification for Cell Library to Improve ESD/Latchup Reliability in Deep-Submicron CMOS Technology". A rail-tied source carries a limited, set number of contacts, and no VDD-tied N+ is placed near a VSS-tied N+. The library is meant for a sensor-interface chip whose boards must pass system-level ESD gun tests, so each cell's latchup and ESD figures are reported beside its timing and power.

Every view is rebuilt from source. Python generators draw the layout, the schematics are hand-written CDL, and the Liberty comes from ngspice runs on the netlists that `signoff extract` writes (section 11). The library is judged on energy: the post-extraction energy per output transition of each cell must not exceed that of its nearest kit cell at equal load.

## 2. Cells

The first release holds the cells below, the central four first.

| Cell | Function | Pins | Nearest kit cell | Status |
|---|---|---|---|---|
| CFGLATCH_X1 | configuration bit, transparent while WE is high | D, WE, Q, QN | sg13g2_dlhq_1 | drawn, characterised, in sign-off |
| CFGDFF_X1 | configuration-chain flip-flop, rising edge | D, CLK, Q, QN | sg13g2_dfrbpq_1 (RESET_B high) | planned |
| MUX4C_X1 | 4:1 routing mux, encoded selects | A0, A1, A2, A3, S0, S1, X | sg13g2_mux4_1 | drawn, characterised, in sign-off |
| TBUFC_X2 | configuration-enabled tri-state track driver | A, EN, Z | sg13g2_ebufn_2 (TE_B inverted) | planned |
| MUX2C_X1 | 2:1 routing mux | A0, A1, S, X | sg13g2_mux2_1 | planned |
| MUX2C_X2 | 2:1 routing mux, double drive | A0, A1, S, X | sg13g2_mux2_2 | planned |
| MUX8C_X1 | 8:1 routing mux, encoded selects | A0 to A7, S0, S1, S2, X | two sg13g2_mux4_1 and one sg13g2_mux2_1 | planned |
| CFGDFF_X2 | configuration-chain flip-flop, double drive | D, CLK, Q, QN | sg13g2_dfrbpq_2 (RESET_B high) | planned |
| TBUFC_X4 | tri-state track driver, quadruple drive | A, EN, Z | sg13g2_ebufn_4 | planned |
| GUARDSTRIP | guard-ring strip under a VSS line at the tile edge, no logic | VSS | none | planned |

Every row cell has VDD and VSS on Metal1 rails. Select and enable pins are configuration signals, which change only while the fabric is configured.

## 3. CFGLATCH_X1

CFGLATCH_X1 holds one configuration bit. It is transparent while WE is high and holds its value while WE is low. The circuit is a clocked-CMOS input stage into the storage node, a clocked-CMOS keeper fed back from Q, and two output inverters, one for Q and one for QN, 14 transistors in all against the 18 of sg13g2_dlhq_1. The keeper is switched off while the latch is transparent, so a write never fights it, and the storage node is only ever driven by one stage at a time. The clock devices of both clocked stages sit at the rail side of their stacks. The two columns that take opposite clock phases then lie at the outer ends of the stack strip, and the storage node crosses the channel between the transistor rows on GatPoly, which lets every horizontal Metal1 route pass over it. The cell uses Metal1 only.

The pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| D | input | data, written while WE is high |
| WE | input | write enable, active high |
| Q | output | stored bit |
| QN | output | inverted stored bit |
| VDD, VSS | supply | Metal1 rails, shared with the row |

The device sizes at drive 1 are given below, all with L = 0.13 um.

| Stage | PMOS W (um) | NMOS W (um) |
|---|---|---|
| WE inverter, input stage, keeper | 0.36 | 0.30 |
| Q and QN output inverters | 0.84 | 0.55 |

Each rail-tied source carries `src_contacts` contacts where they fit (one by default), as the paper's contact-reduced source prescribes, and no N+ diffusion is tied to VDD. The generator is called as `cells.cfglatch(drive=1, src_contacts=1)`, and only drive 1 is drawn.

The figures below come from `signoff run signoff/crosspoint.toml` (checks lvs and pex) and from the generator's count of contacts.

| Figure | CFGLATCH_X1 | sg13g2_dlhq_1 |
|---|---|---|
| size (um) | 5.28 by 3.78 (11 sites) | 8.16 by 3.78 (17 sites) |
| area, CFGLATCH_X1.area_um2 (um2) | 19.958 | 30.845 |
| transistors | 14 | 18 |
| contacts on each of the six rail-tied sources | 1 | not measured |
| extracted wiring capacitance, CFGLATCH_X1.wiring_fF (fF) | 5.249 | not measured |

The timing and leakage below are read from lib/crosspoint_typ_1p20V_25C.lib, written by `make char`, and from the kit's sg13g2_stdcell_typ_1p20V_25C.lib, at an input slew of 0.0966 ns and 10 fF on every output. The kit's tables have no 10 fF index, so its figures are interpolated linearly in load. Setup and hold are the entries at 0.0186 ns on both pins.

| Figure (typ, 1.2 V, 25 C) | CFGLATCH_X1 | sg13g2_dlhq_1 |
|---|---|---|
| D to Q, rise and fall (ps) | 197.4, 252.6 | 236.9, 212.2 |
| WE (GATE) to Q, rise and fall (ps) | 190.0, 298.3 | 211.0, 217.7 |
| Q slew, rise and fall (ps) | 97.8, 100.1 | 51.7, 41.1 |
| setup of D to WE falling, D rise and fall (ps) | 110.8, 113.0 | 102.7, 46.5 |
| hold of D to WE falling, D rise and fall (ps) | -75.2, -72.6 | -95.4, -36.7 |
| leakage, least to greatest of 6 states (pW) | 123.1 to 160.8 | 339.7 to 417.2 |
| leakage, mean (pW) | 140.5 | 368.5 |

The setup figures are larger because of the 10% push-out rule of section 11. QN is driven from Q, so with equal loads on both outputs the D to QN delay adds the QN inverter to D to Q.

## 4. MUX4C_X1

MUX4C_X1 is the 4:1 routing multiplexer, X = A[S1 S0]. A transmission gate on S0 passes the selected input of each pair to a shared node, a clocked inverter on S1 takes one of the two shared nodes to XB, and an output inverter drives X, 24 transistors against the 26 of sg13g2_mux4_1. The selects are configuration bits, so the circuit was chosen for the least energy per data transition with the selects static. A data edge then charges only diffusion at the input pin, one shared node, one clocked-inverter gate pair and the output stage. The signal is restored after a single series gate, so the output inverter never sees the slow edge of two gates in series. The select devices of the clocked inverters sit at the rails, so the node between a select device and its data device stays at the rail of the enabled inverter.

The candidates were compared at schematic level by benches/mux4c_topology.sp, run with `ngspice -b` in a folder that holds the kit's .spiceinit. Each candidate uses the library's stack devices (PMOS 0.36 um, NMOS 0.30 um) and output inverter, is fed by its own kit sg13g2_buf_1 and drives 10 fF at tt, 1.2 V and 25 C, with S0 = S1 = 0. The figure is the energy from the candidate's and its driver's supplies, averaged over a rising and a falling output edge, less leakage and less C V^2 / 2. The table below gives the result.

| Form | Energy per data transition (fJ) |
|---|---|
| sg13g2_mux4_1, the kit's schematic | 20.14 |
| tristate inverters on S0, transmission gates on S1, output inverter (the kit's form) | 12.94 |
| transmission gates on S0 and S1, two output inverters | 13.32 |
| transmission gates on S0, clocked inverters on S1, output inverter (MUX4C_X1) | 12.75 |
| clocked inverters on S0 and on S1, the second pair driving X | 15.32 |

tests/test_topology.py runs the deck again and checks that the drawn form is the least. It also checks the deck against a hand calculation: 10 fF more on the driver costs 14.50 fJ on a rising edge against C V^2 = 14.40 fJ, and 0.09 fJ on a falling one. The post-extraction figure against sg13g2_mux4_1 comes with the energy bench of step 4b.

Each transmission-gate pair sits at one end of the cell with its data inputs on full-height Metal1 straps and its own S0 inverter, so only S0 runs the whole length. Inside a pair the two select phases cross, S0 on GatPoly and S0B on Metal1. The shared node of each pair and the nodes S0B, S1B and XB cross the rows on short Metal2 joins, and each shared node leaves its pair on a Metal2 jog over the inner data strap. X crosses the rows on a 0.30 um wide GatPoly riser beside the output diffusion, so no Metal2 lies over the output. Every signal pin keeps a Via1 landing clear of the cell's Metal2 by the Metal2 space, which tests/test_mux4c.py checks.

The pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| A0, A1, A2, A3 | input | data |
| S0, S1 | input | selects, X = A[S1 S0], configuration bits |
| X | output | selected data |
| VDD, VSS | supply | Metal1 rails, shared with the row |

The device sizes at drive 1 are given below, all with L = 0.13 um.

| Stage | PMOS W (um) | NMOS W (um) |
|---|---|---|
| select inverters, transmission gates, clocked inverters | 0.36 | 0.30 |
| output inverter | 0.84 | 0.55 |

The generator is called as `cells.mux4c(drive=1, src_contacts=1)`, and only drive 1 is drawn. Each of the eight rail-tied sources has room for one contact in its 0.30 or 0.36 um row, so a larger src_contacts draws the same cell, and the generator reports the count it drew.

The figures below come from `signoff run signoff/crosspoint.toml` (checks lvs and pex) and from the generator.

| Figure | MUX4C_X1 | sg13g2_mux4_1 |
|---|---|---|
| size (um) | 10.08 by 3.78 (21 sites) | 10.08 by 3.78 (21 sites) |
| area, MUX4C_X1.area_um2 (um2) | 38.102 | 38.102 |
| transistors | 24 | 26 |
| contacts on each of the eight rail-tied sources | 1 | not measured |
| extracted wiring capacitance, MUX4C_X1.wiring_fF (fF) | 14.674 | not measured |
| Metal2 | joins of N01, N23, S0B (two), S1B and XB, two jogs | none |

Timing and leakage from the typical Liberty files, at 0.0966 ns and 10 fF as for CFGLATCH_X1, are given below.

| Figure (typ, 1.2 V, 25 C) | MUX4C_X1 | sg13g2_mux4_1 |
|---|---|---|
| A0 to X with S0 = S1 = 0, rise and fall (ps) | 202.9, 241.9 | 202.5, 223.9 |
| X slew, rise and fall (ps) | 73.6, 74.1 | 61.5, 58.7 |
| leakage, least to greatest of 64 states (pW) | 117.2 to 230.4 | 346.8 to 578.4 |
| leakage, mean (pW) | 174.9 | 465.0 |

MUX4C_X1's leakage counts the power of inputs held high as well as VDD, because through the transmission gates they feed leakage that their drivers draw from VDD.

The specification's area row for MUX4C_X1 reads the bounding box with the NWell and the rails, 46.36 um2 against its limit of 38.10 um2. It is a stretch row, and the miss stands on the pending list.

## 5. ESD and latchup

`crosspoint esdcheck` is the library's DRC and ERC pass for the ESD- and latchup-sensitive structures of the paper "Layout Design and Verification for Cell Library to Improve ESD/Latchup Reliability in Deep-Submicron CMOS Technology" (sections ESD/Latchup Sensitive Layout and Layout Verification). It reads each top cell of the GDS files with klayout.db, on the layer numbers of the kit's KLayout layer properties, and builds connectivity from Activ, GatPoly, Cont, Metal1 to Metal5, the vias and NWell with its ties. The VDD and VSS nets are found from the labels on their metal, and the labels are compared with the ports of the cell's CDL (cells/*.cdl for the library, the kit's CDL for sg13g2_* cells). Activ under pSD is P+, all other Activ is N+, and a region of Activ beside a gate is a source or drain.

```
crosspoint esdcheck build/cells.gds --sources --report build/esd.txt
crosspoint esdcheck $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds --report build/reports/esd_kit.txt
```

The rules are listed below. ESD.NPN and LU.SRC fail the run for a library cell. Kit cells are reported and never gated.

| Rule | Measures | Outcome |
|---|---|---|
| ESD.NPN | least distance from VDD-tied N+ outside NWell to VSS-tied N+, the lateral n-p-n of the paper's Schmitt-trigger case | error below npn_space_um |
| LU.SRC | contacts on each source or drain region tied to VDD or VSS | error above src_contacts |
| LU.PNPN | least distance from VDD-tied P+ in NWell to VSS-tied N+ outside NWell | reported |
| LU.RSRC | series resistance of each rail-tied source, contact_ohm over its contact count | reported |

A rule that finds nothing to measure in a cell (a fill cell, a one-rail cell) prints "no pair" in place of a figure. A file that cannot be read, a port without a label, a label that is not a port and a kit without a KLayout layer file all end the run with an error, and no report is left behind.

esd.yaml holds the three settings, each with its written reason.

| Setting | Value | Source |
|---|---|---|
| npn_space_um | 20.0 um | SG13G2 latchup rule LU.b; the process gives no n-p-n snapback figure, so the rule keeps VDD-tied N+ out of the p-well of the row |
| src_contacts | 1 | the fewest that ties a source; the current per contact is measured with the energy benches |
| contact_ohm | 17 ohm | SG13G2 Process Specification, section 2.14, contact on nSD and pSD Activ |

The paper's spacings, its 80 to 120 ohm and its 1 mA per contact belong to older processes and are not used. The current per source contact, against the Process Specification's 0.3 mA per contact (section 2.15), comes with the energy benches.

The table below gives the outcomes of `make` (build/esd.txt) for the library and of reports/esd_kit.txt for the kit. Both are written by the same esdcheck run on this machine.

| Figure | CFGLATCH_X1 | MUX4C_X1 | sg13g2 kit, 84 cells |
|---|---|---|---|
| ESD.NPN | no pair | no pair | no pair in every cell |
| LU.SRC, most contacts on a rail-tied source | 1 (6 sources) | 1 (8 sources) | above 1 in 76 cells, up to 4 |
| LU.PNPN (um) | 1.430 | 1.430 | least 0.620 (sg13g2_a221oi_1), median 0.730 over 79 cells, no pair in 5 |
| LU.RSRC (ohm) | 17.0 on each source | 17.0 on each source | 4.2 to 17.0 |

No kit cell draws a VDD-tied N+ outside NWell either. The library's least P+ to N+ distance is that of its output inverters, whose 0.84 um PMOS and 0.55 um NMOS leave 1.430 um between the rows. tests/test_esd.py computes the same figure from the row template and the generator's widths, and checks each LU.RSRC value against 17 ohm over the contact count.

The rules are applied to one cell at a time, so a VDD-tied N+ near the edge of a neighbouring cell is not seen. `make reports` rewrites the committed kit report, which signoff compares with the one rebuilt in CI.

tests/cases/esd.py describes the layouts that the tests draw: the Schmitt-trigger case (error at 0.700 um), the lateral n-p-n 5 nm past and 5 nm inside npn_space_um, sources at and one contact over src_contacts in both orders, two P+ to N+ pairs at 1.0 and 1.5 um in both orders (1.000 um reported either way), a fill cell and a one-rail cell (no pair throughout), and cells with an unlabelled port, a label that is not a port or two ports on one net. Two faults of the specification are planted by signoff in a copy of the project, and each must fail esdcheck on CFGLATCH_X1.

| Fault | Patch | Fails |
|---|---|---|
| drain_to_vdd | the WEB strap runs on to the VDD rail, so the WE inverter's NMOS drain is tied to VDD beside a VSS source | ESD.NPN |
| extra_source_contact | one contact more than src_contacts on each rail-tied source with room for it | LU.SRC |

## 6. Set-up

On a fresh machine the library is built and checked with two commands, run from the repository root:

```
make
make check
```

`make` builds the library. It creates the Python 3.12 virtual environment in build/venv, compares template.yaml with the kit, draws the cells with their LEF views into build/gds and build/lef, merges them into build/cells.gds, runs esdcheck on the library and on the kit, and characterises the cells at typ and slow into build/lib, with Verilog views into build/verilog. `make check` runs the pytest suite and then `signoff run signoff/crosspoint.toml`; some tests read build/, so `make` comes first.

The make targets are listed below.

| Target | Action |
|---|---|
| venv | build/venv with the packages of section 7, made once, and build/layers.txt |
| template-check | `crosspoint template --check` against the kit |
| cells | `crosspoint build` for the cells in CELLS (default CFGLATCH_X1,MUX4C_X1, comma-separated) |
| merge | build/cells.gds from build/gds/*.gds |
| esd | esdcheck on build/cells.gds (build/esd.txt, fails on an error) and on the kit (build/reports/esd_kit.txt) |
| reports | esd, then copies the kit report to reports/esd_kit.txt |
| library | venv, template-check, cells, merge and esd |
| char | library, then `crosspoint char` at typ and slow into build/lib and `crosspoint verilog` from the committed typical Liberty into build/verilog |
| views | copies build/lib to lib/ and writes verilog/ from it, after a full char run |
| char-cells | `crosspoint char --cells $(CHAR)` merged into lib/, then verilog/ (for example `make char-cells CHAR=MUX4C_X1`) |
| all | library and char (the default) |
| test | pytest on tests/ |
| check | test, then `signoff run signoff/crosspoint.toml` |
| clean | removes build/ |

Every cache is kept under build/, so the build does not depend on HOME. CI runs `bash .ci/run`, which installs the Debian packages it uses and then runs `make venv`, `make library`, `make char` and `make check` with an empty HOME, printing the time of each stage, the core count, the transients of each corner and the pending list.

## 7. Required tools

The build needs the tools below on the machine.

| Tool | Use |
|---|---|
| GNU make | the build |
| Python 3.12 | the virtual environment (python3.12 on PATH, or the newest under /root/.pyenv/versions) |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | LEF, GDS and rule values for the row template, models for sign-off |
| signoff | sign-off of the library, with the kit's KLayout deck, Magic, Netgen and ngspice |
| ngspice with OSDI | the MUX4C topology deck and the constraint cross-check in the tests, with the kit's models |
| libngspice (libngspice.so of ngspice 45, in /usr/local/lib, or named by NGSPICE_LIBRARY) | `crosspoint char`, which runs ngspice in its own process |

`make venv` installs uv into the environment and, through it, gdsfactory 9.51, gplugins 2.1 with sax, pdk-schema, scikit-rf, pytest, PyYAML and liberty-parser 0.0.29 from PyPI, then ihp-gdsfactory 2.0.1 without its dependencies and the crosspoint package itself in editable mode.

`signoff` is the sign-off tool, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything which failed stands on the pending list. signoff/pending holds that list, one row for each figure not met yet and for each planned cell, check or fault not built yet, with its reason.

## 8. Layout source

The generators draw through gdsfactory 9.51 with the layer map of ihp-gdsfactory 2.0.1. When ihp-gdsfactory fails to load, the project's own SG13G2 layer map over klayout.db takes its place. `make venv` records which of the two is in use in build/layers.txt, as either "ihp-gdsfactory 2.0.1" or "crosspoint layer map (ihp-gdsfactory failed to load)". The environment variable PDK is cleared for every command of the build, because gdsfactory takes it as the name of the active PDK.

In the `make venv` runs made for CFGLATCH_X1 and MUX4C_X1 on this machine, ihp-gdsfactory 2.0.1 loaded, so its layer map drew the cells.

## 9. Repository layout

The repository holds the folders below.

| Folder | Holds |
|---|---|
| crosspoint/ | the Python package: cli, template, layers, cells/, esd, guard, char/, views/ |
| cells/ | CDL schematics |
| lef/, lib/, verilog/ | committed views |
| benches/ | SPICE benches for energy, leakage and the guard strip, and the MUX4C topology comparison |
| tile/ | tile Verilog, flow configuration, SDC |
| signoff/ | crosspoint.toml, the locked limits file, pending |
| tests/ | pytest, cases/, fixtures/, faults/ |
| doc/ | datasheet, design review table |
| reports/ | short generated reports, compared with their rebuilt copies (esd_kit.txt) |
| .ci/ | the CI script, run |
| build/ | virtual environment, caches and every built file, never committed |

template.yaml, at the root, is the row template written by `crosspoint template` from the kit, and esd.yaml holds the ESD and latchup settings.

## 10. Views

Each cell has the views below. All but the CDL are generated, and a committed generated view is compared with the one rebuilt in CI.

| View | Made by | Committed | Present now |
|---|---|---|---|
| generator source | Python in crosspoint/cells | yes | CFGLATCH_X1, MUX4C_X1 |
| CDL schematic (cells/CELL.cdl) | hand-written, never derived from the layout | yes | CFGLATCH_X1, MUX4C_X1 |
| GDS (build/gds/CELL.gds, build/cells.gds) | `crosspoint build`, `make merge` | no | CFGLATCH_X1, MUX4C_X1 |
| LEF (lef/CELL.lef) | `crosspoint build`, from the layout | yes, equal to the rebuilt one | CFGLATCH_X1, MUX4C_X1 |
| Verilog (verilog/CELL.v) | `crosspoint verilog`, with specify, from the committed typical Liberty | yes, exactly equal to the rebuilt one | CFGLATCH_X1, MUX4C_X1 |
| Liberty (lib/crosspoint_typ_1p20V_25C.lib, lib/crosspoint_slow_1p08V_125C.lib) | `crosspoint char` | yes, equal to the rebuilt one within 1% | CFGLATCH_X1, MUX4C_X1 |
| Liberty at fast (build/lib) | not made yet | no | none |
| datasheet (doc/datasheet.rst) | written before `signoff run` from the Liberty, the esdcheck report and the energy report | yes, exactly equal to the rebuilt one | later |

## 11. Characterisation

`crosspoint char` writes the Liberty files of the library from the netlists that `signoff extract signoff/crosspoint.toml CELL` writes to build/extracted, so the tables come from the same C-only extraction that signoff simulates again. Each corner runs as a process of its own with one ngspice session (libngspice, one thread) and its run folder build/char/CORNER, and the corners run side by side. Every arc of every cell is simulated inside that session. The Liberty files are built and written through liberty-parser, and they are written only when every corner has finished without an error.

```
crosspoint char --corner typ --corner slow --lib build/lib
crosspoint char --corner typ --corner slow --cells MUX4C_X1 --lib lib
crosspoint verilog --lib lib/crosspoint_typ_1p20V_25C.lib --out verilog
```

With `--cells`, only the named cells are simulated, and their groups replace those in the Liberty files already in `--lib`, so the other cells' groups are left as they were. The corners are those of the kit's Liberty files.

| Corner | Process | VDD | Temperature | File |
|---|---|---|---|---|
| typ | tt | 1.20 V | 25 C | lib/crosspoint_typ_1p20V_25C.lib |
| slow | ss | 1.08 V | 125 C | lib/crosspoint_slow_1p08V_125C.lib |

Inputs are driven by straight ramps from ideal sources, and the tables use the kit's thresholds (50% delay, 20 to 80% slew, no derating). Every output carries the table's load, and both outputs of CFGLATCH_X1 are loaded alike. The table indices are listed below.

| Table | Index 1 | Index 2 |
|---|---|---|
| delay, slew and output internal power | input slew 0.0186, 0.0966, 0.3294, 1.263, 2.5074 ns | load 0.001, 0.01, 0.039, 0.108, 0.3 pF |
| input internal power | input slew, as above | none |
| setup and hold | D slew 0.0186, 0.0966, 0.6408, 2.5074 ns | WE slew, the same four |
| WE pulse width | WE slew, the same four | none |

The measured quantities are defined as follows.

- Internal energy of an output edge is the energy drawn from VDD over the step, less the standing current at its end and less C V^2 for each load that the step charges. When Q and QN switch together, each is given half.
- Input internal energy is measured with the outputs quiet, at the lightest load.
- Pin capacitance is the charge from the pin's source over the swing, averaged over an edge that switches the output and one that does not, at 50 ps.
- Leakage is found by operating point in each state, with the stored level of CFGLATCH_X1 set by nodeset. It is the power of every source, so inputs held high count too.

The data arcs of MUX4C_X1 carry `when` conditions on the selects and the select arcs conditions on the select and the two data inputs that it chooses between. For each arc one transient at 0.0966 ns and 10 fF steps through every state of the other data inputs, and the slowest state of each output edge is then run over the whole grid. In the CI run of this step (build/char/typ/results.json, which keeps the delay of every side state), the side states moved the S0 arcs by up to 38.8 ps (14.8%, X falling with S1 = 0, A0 = 1 and A1 = 0), the data arcs by up to 4.4 ps (1.8%) and the S1 arcs by up to 1.2 ps.

Setup and hold of D against the falling WE and the least WE pulse are searched by bisection. The search of each table entry starts from its neighbours (the entry to the left, or the one above, or the plane through three neighbours), finds a bracket by steps of 20 ps plus 0.2 times the larger slew, and then halves it six times. The table holds the passing end of the final interval. A setup or pulse trial passes only when the value is stored and the delay of every switching output, from D or from WE rising, is within 10% of its delay with early, stable data, so a path timed at the tabulated setup never sees a longer delay than the delay table gives. In a hold trial the output must not move, so it passes only when the value is kept and the output strays from its rail by at most 10% of the swing. A pulse shorter than its own ramps is not tried. The pulse entry is the larger of the widths that write 1 and 0.

In two CI runs on clean clones with 2 cores, the char stage took 119 s and 131 s, with 1174 transients at typ and 1250 at slow run side by side. A constraint trial of CFGLATCH_X1 took about 0.06 s and a grid transient of MUX4C_X1 about 0.14 s. The committed Liberty files and those rebuilt there were identical byte for byte.

The runs use the integration settings of signoff's re-simulation except trtol, which is 1 instead of 0.15, with the largest step a fiftieth of each run. At the point that tests/test_char_setup.py simulates again at trtol 0.15, D to Q with early data is 158.3 ps against 158.1 ps in the table. A probe of three grid points of MUX4C_X1 in both settings, whose deck was not kept, moved delays by under 0.4% and energies by under 1%, and the runs took half as long.

A missing netlist, a measurement that the waveform does not allow (an output that does not settle, a threshold never crossed), a netlist that ngspice cannot load, an unreadable result of a corner, an unknown corner and a cell outside the library each end the command with an error that names the cell, the arc or bench, and the corner. No Liberty is written then, and the files in `--lib` are left unchanged.

The Verilog views are written by `crosspoint verilog` from the committed typical Liberty, so they are rebuilt exactly. Each path delay is the cell_rise and cell_fall entry at 0.0966 ns (the kit's second slew index) and 10 fF. Each setup, hold and pulse-width limit is the entry at 0.0966 ns on both pins.

tests/test_char_setup.py applies one entry of each constraint table again in a deck of its own, run by the ngspice program at trtol 0.15. The figures of the last run on this machine, from lib/crosspoint_typ_1p20V_25C.lib of `make char`, are given below.

| Entry (typ, both slews 0.0966 ns, 1 fF) | Tabulated | At the entry | With early data or a long pulse | 30% short |
|---|---|---|---|---|
| setup, D rising | 168.5 ps | D to Q 169.4 ps | 158.3 ps (the D to Q table at 0.0966 ns and 1 fF gives 158.1 ps) | not stored |
| hold, D rising | -126.8 ps | Q strays 9.0% of VDD | | Q flips |
| pulse, writing 1 | 161.6 ps | WE to Q 160.5 ps | 150.4 ps | |
