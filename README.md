# crosspoint-cells

## 1. Design

crosspoint-cells is a cell library for embedded FPGA fabrics on IHP SG13G2 at 1.2 V. It holds the configuration bits, configuration-chain flip-flops, routing multiplexers and tri-state track drivers that a routing tile is built from. Every cell is drawn to the rows of sg13g2_stdcell (3.78 um high on the 0.48 um CoreSite) and abuts the kit's own cells, with wells and substrate tied inside the cell, so no tap cell is needed.

The layouts follow the ESD- and latchup-aware practice of the paper "Layout Design and Verification for Cell Library to Improve ESD/Latchup Reliability in Deep-Submicron CMOS Technology". A rail-tied source carries a limited, set number of contacts, and no VDD-tied N+ is placed near a VSS-tied N+. The library is meant for a sensor-interface chip whose boards must pass system-level ESD gun tests, so each cell's latchup and ESD figures are reported beside its timing and power.

Every view is rebuilt from source. Python generators draw the layout, the schematics are hand-written CDL, and the Liberty comes from ngspice runs on the netlists that `signoff extract` writes (section 14). The library is judged on energy: the post-extraction energy per output transition of each cell must not exceed that of its nearest kit cell at equal load.

## 2. Cells

The first release holds the cells below, the central four first.

| Cell | Function | Pins | Nearest kit cell | Status |
|---|---|---|---|---|
| CFGLATCH_X1 | configuration bit, transparent while WE is high | D, WE, Q, QN | sg13g2_dlhq_1 | drawn, characterised, in sign-off |
| CFGDFF_X1 | configuration-chain flip-flop, rising edge | D, CLK, Q, QN | sg13g2_dfrbpq_1 (RESET_B high) | drawn, characterised, in sign-off |
| MUX4C_X1 | 4:1 routing mux, encoded selects | A0, A1, A2, A3, S0, S1, X | sg13g2_mux4_1 | drawn, characterised, in sign-off |
| TBUFC_X2 | configuration-enabled tri-state track driver | A, EN, Z | sg13g2_ebufn_2 (TE_B inverted) | drawn, characterised, in sign-off |
| MUX2C_X1 | 2:1 routing mux | A0, A1, S, X | sg13g2_mux2_1 | planned |
| MUX2C_X2 | 2:1 routing mux, double drive | A0, A1, S, X | sg13g2_mux2_2 | planned |
| MUX8C_X1 | 8:1 routing mux, encoded selects | A0 to A7, S0, S1, S2, X | two sg13g2_mux4_1 and one sg13g2_mux2_1 | planned |
| CFGDFF_X2 | configuration-chain flip-flop, double drive | D, CLK, Q, QN | sg13g2_dfrbpq_2 (RESET_B high) | planned |
| TBUFC_X4 | tri-state track driver, quadruple drive | A, EN, Z | sg13g2_ebufn_4 | planned |
| GUARDSTRIP | guard-ring strip under a VSS line at the tile edge, no logic | VSS | none | planned |

Every row cell has VDD and VSS on Metal1 rails. Select and enable pins are configuration signals, which change only while the fabric is configured.

## 3. CFGLATCH_X1

CFGLATCH_X1 holds one configuration bit. It is transparent while WE is high and holds its value while WE is low. The circuit is a clocked-CMOS input stage into the storage node M, an inverter that makes MB from M, a clocked-CMOS keeper fed back from MB, and two output inverters, Q from M and QN from Q, 16 transistors in all against the 18 of sg13g2_dlhq_1. The keeper is switched off while the latch is transparent, so a write never fights it, and the storage node is only ever driven by one stage at a time. Because the keeper takes MB and not Q, a write is complete once M and MB have switched, whatever the load on Q. The clock devices of both clocked stages sit at the rail side of their stacks. The two columns that take opposite clock phases then lie at the outer ends of the stack strip, and the storage node crosses the channel between the transistor rows on GatPoly, which lets every horizontal Metal1 route pass over it. The stack strip ends with the MB inverter, and a GatPoly bridge carries M under the MB and Q straps to the Q inverter, which shares its source with the QN inverter in a second strip. The cell uses Metal1 only.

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
| WE inverter, input stage, MB inverter, keeper | 0.36 | 0.30 |
| Q and QN output inverters | 0.84 | 0.55 |

Each rail-tied source carries `src_contacts` contacts where they fit (by default the cell's count in esd.yaml, one for every cell today, section 7), as the paper's contact-reduced source prescribes, and no N+ diffusion is tied to VDD. The generator is called as `cells.cfglatch(drive=1, src_contacts=1)`, and only drive 1 is drawn.

The figures below come from `signoff run signoff/crosspoint.toml` (checks lvs and pex) and from the generator's count of contacts.

| Figure | CFGLATCH_X1 | sg13g2_dlhq_1 |
|---|---|---|
| size (um) | 5.28 by 3.78 (11 sites) | 8.16 by 3.78 (17 sites) |
| area, CFGLATCH_X1.area_um2 (um2) | 19.958 | 30.845 |
| transistors | 16 | 18 |
| contacts on each of the six rail-tied sources | 1 | not measured |
| extracted wiring capacitance, CFGLATCH_X1.wiring_fF (fF) | 5.569 | not measured |

The timing and leakage below are read from lib/crosspoint_typ_1p20V_25C.lib, written by `make char`, and from the kit's sg13g2_stdcell_typ_1p20V_25C.lib, at an input slew of 0.0966 ns and 10 fF on every output. The kit's tables have no 10 fF index, so its figures are interpolated linearly in load. Setup and hold are the entries at 0.0186 ns on both pins. The setup, hold and pulse entries have no load index and hold with each load of the delay tables on Q and QN, 1 fF to 0.3 pF (section 14).

| Figure (typ, 1.2 V, 25 C) | CFGLATCH_X1 | sg13g2_dlhq_1 |
|---|---|---|
| D to Q, rise and fall (ps) | 200.0, 270.7 | 236.9, 212.2 |
| WE (GATE) to Q, rise and fall (ps) | 200.5, 303.8 | 211.0, 217.7 |
| Q slew, rise and fall (ps) | 93.5, 106.7 | 51.7, 41.1 |
| setup of D to WE falling, D rise and fall (ps) | 120.4, 147.1 | 102.7, 46.5 |
| hold of D to WE falling, D rise and fall (ps) | -71.2, -95.6 | -95.4, -36.7 |
| leakage, least to greatest of 6 states (pW) | 149.3 to 171.4 | 339.7 to 417.2 |
| leakage, mean (pW) | 159.0 | 368.5 |
| input capacitance of D and WE (GATE), greatest state (fF) | 1.720, 3.746 | 2.470, 2.814 |

The setup figures are larger because of the 10% push-out rule of section 14. QN is driven from Q, so with equal loads on both outputs the D to QN delay adds the QN inverter to D to Q. The input capacitance is the greatest of every state (section 14), in the kit's file the greatest end of its rise_capacitance_range and fall_capacitance_range. D's greatest is while WE is high and the input stage drives the storage node; WE's is when it opens to write 0 over a stored 1.

The write energy and the leakage per stored bit against sg13g2_dlhq_1 come from the bench energy_CFGLATCH_X1 (section 15), in the `signoff run` of this version on this machine (build/signoff/crosspoint/spec). Energy is over whole write cycles with 10 fF on Q, from the cell's supply and those of its D and WE drivers, averaged over a write of 1 and a write of 0, less C V^2 / 2 of the load. QN is unloaded, because the kit cell has no QN.

| Figure | CFGLATCH_X1 | sg13g2_dlhq_1 | Ratio |
|---|---|---|---|
| energy per output transition, typ (fJ) | 38.55 | 60.92 | 0.633 |
| energy per output transition, slow (fJ) | 31.28 | 49.34 | 0.634 |
| cell supply, write of 1 and write of 0, typ (fJ) | 28.79, 16.71 | 48.99, 42.00 | |
| D driver, write of 1 and write of 0, typ (fJ) | 6.03, 7.31 | 7.51, 7.35 | |
| WE driver, write of 1 and write of 0, typ (fJ) | 16.17, 16.49 | 15.38, 15.03 | |
| leakage with 1 stored, WE low, typ (pW) | 155.80 | 315.38 | 0.494 |
| leakage with 0 stored, WE low, typ (pW) | 150.23 | 320.90 | 0.468 |
| leakage with 1 stored, WE low, slow (pW) | 735.57 | 1543.96 | 0.476 |
| leakage with 0 stored, WE low, slow (pW) | 674.02 | 1627.69 | 0.414 |

The specification's figures are the energy ratio at typ, 0.633 against at most 1.0, and the greater leakage ratio, 0.494 at typ and 0.476 at slow (with 1 stored). The WE driver costs both cells alike, because WE's greatest input capacitance, 3.746 fF, is near the kit's 2.814 fF, while the storage and output stages of CFGLATCH_X1 draw 22.8 fJ a write against 45.5 fJ. The leakage counts the D source when D is held high, as the Liberty does, and equals the Liberty's states D&!WE&Q and !D&!WE&!Q at both corners to 0.01 pW. On the same extracted netlist the kit cell leaks 315.4 and 320.9 pW at typ, below the 350.0 and 353.8 pW of the kit's own Liberty in those states.

## 4. CFGDFF_X1

CFGDFF_X1 is the flip-flop of the configuration chain. It takes D on the rising edge of CLK and has no reset. A transmission gate that is open while CLK is low writes D into the master node MA, an inverter makes MB, and a clocked keeper fed back from MB holds MA while CLK is high. A second transmission gate, open while CLK is high, passes MB into the slave node SA, which a clocked keeper fed back from SB holds while CLK is low. A small inverter makes SB from SA, Q is driven from SA and QN from Q, and one inverter makes CLKB, 22 transistors in all against the 32 of sg13g2_dfrbpq_1. Both stages are static, because the configuration is shifted in once and then held with the clock stopped. The keepers are switched off while their stage is written, so a write never fights them. Because the slave keeper takes SB and not Q, a write is complete once SA and SB have switched, whatever the load on Q.

The circuit was chosen by energy per write cycle at 10 fF. The candidates were compared at schematic level by benches/cfgdff_topology.sp, run with `ngspice -b` in a folder that holds the kit's .spiceinit. D and CLK of each candidate come through kit sg13g2_buf_1 drivers of their own, as in the energy bench of section 15, and the figure is the energy of the candidate and both drivers over a write of 1 and a write of 0, averaged, less leakage and less C V^2 / 2 of the 10 fF on Q. The same deck also shifts a 1 into a chain of two copies of each candidate on a CLK edge of 2.5 ns from 20 to 80%, the slowest slew of the tables, and reads whether the second copy keeps its 0. The table below gives the result at tt, 1.2 V and 25 C, and of the same deck with the models at ss and 125 C and at ff and -40 C, the supply left at 1.2 V.

| Form | tt (fJ) | ss, 125 C (fJ) | ff, -40 C (fJ) | Chain |
|---|---|---|---|---|
| sg13g2_dfrbpq_1, the kit's schematic, RESET_B high | 66.52 | 65.65 | 68.12 | holds |
| clocked-CMOS master and slave with clocked keepers, one clock inverter | 41.91 | 41.33 | 43.06 | holds |
| the same, with a two-inverter clock buffer | 44.91 | 44.26 | 46.15 | holds |
| transmission gates, clocked keepers, two-inverter clock buffer (the kit's form without reset) | 44.94 | 44.37 | 46.11 | holds |
| transmission gates, clocked keepers, one clock inverter (CFGDFF_X1) | 39.62 | 39.20 | 40.55 | holds |

In every candidate the slave keeper is fed from an inverter of the slave node, not from Q. A second clock inverter costs the clocked-CMOS form 3.0 fJ a cycle. The kit's form without reset also buffers D and drives Q through one more inverter, and takes 5.3 fJ more than CFGDFF_X1. With one clock inverter, the transmission gates take 2.3 fJ less than clocked-CMOS stages. An earlier version of the deck, which was not kept, had the master keeper's clock devices at the rails and gave 39.13 fJ for the drawn form at tt against 38.42 fJ, both with the slave keeper fed from Q, so they sit next to MA. `make study` runs the whole deck and writes reports/topology_study.txt, with every figure and the sha256 of each deck file and kit model file that it read. tests/test_topology.py checks on that report that the drawn form is the least and below the kit, that no chain races and that 10 fF more on a D driver costs 14.52 fJ over the write of 1 against C V^2 = 14.40 fJ, and 0.12 fJ over the write of 0. It also runs a short deck of the drawn form, its chain and the driver pair, built from the same circuit and stimulus files, and makes the same checks on its figures, which must equal the report's within 0.1%. The test fails while a digest in the report differs from its file, so a changed deck or kit calls for `make study` again.

The pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| D | input | data, taken on the rising edge of CLK |
| CLK | input | clock of the configuration chain |
| Q | output | stored bit |
| QN | output | inverted stored bit |
| VDD, VSS | supply | Metal1 rails, shared with the row |

The device sizes at drive 1 are given below, all with L = 0.13 um.

| Stage | PMOS W (um) | NMOS W (um) |
|---|---|---|
| clock inverter, transmission gates, master and SB inverters, keepers | 0.36 | 0.30 |
| Q and QN output inverters | 0.84 | 0.55 |

The cell is one strip of 16 transistors, D [CLK/CLKB] MA [CLKB/CLK] pk [MB] VDD [MA] MB [CLKB/CLK] SA [SB] pl [CLK/CLKB] VDD [CLK] CLKB, with gates given as PMOS/NMOS, followed by the SB inverter VDD [SA] SB and the output strip Q [SA] VDD [Q] QN. The master gate and its keeper's clock device face each other across MA, as the transmission-gate pairs of MUX4C_X1 do. CLK runs from the upper gate of the first to the lower gate of the second on a GatPoly bar, CLKB runs on Metal1 up the MA column, and MA crosses the rows on Metal2. MB, SA and CLKB cross the rows on GatPoly risers between their contacts, and SB and Q on Metal1 straps. CLK and CLKB then run the length of the cell on the second and fifth Metal1 tracks of the channel, over every riser. SA runs on the third track to the SB inverter and on to the Q inverter on a GatPoly bridge under the SB and Q straps, and SB comes back to the keeper on the fourth. The slave keeper's upper clock gate is bridged to the CLK gate on GatPoly, as in CFGLATCH_X1. D and QN are full-height straps, 0.235 and 0.395 um in from the cell edges, like the outer straps of MUX4C_X1, and the only Metal2 is the MA join, 0.785 um from the left edge.

Each rail-tied source carries `src_contacts` contacts where they fit (by default the cell's count in esd.yaml, one today). Only the output stage's 0.84 um PMOS source has room for a second. No N+ diffusion is tied to VDD. The generator is called as `cells.cfgdff(drive=1, src_contacts=1)`, and only drive 1 is drawn.

The figures below come from `signoff run signoff/crosspoint.toml` (checks lvs and pex) and from the generator's count of contacts.

| Figure | CFGDFF_X1 | sg13g2_dfrbpq_1 |
|---|---|---|
| size (um) | 8.64 by 3.78 (18 sites) | 12.96 by 3.78 (27 sites) |
| area, CFGDFF_X1.area_um2 (um2) | 32.659 | 48.989 |
| transistors | 22 | 32 |
| contacts on each of the eight rail-tied sources | 1 | not measured |
| extracted wiring capacitance, CFGDFF_X1.wiring_fF (fF) | 9.818 | not measured |

The specification's stretch row area_CFGDFF_X1 reads the bounding box with the NWell and the rails, 40.04 um2 against at most 48.99 um2, and is met.

The timing and leakage below are read from lib/crosspoint_typ_1p20V_25C.lib, written by `make char`, and from the kit's sg13g2_stdcell_typ_1p20V_25C.lib, at an input slew of 0.0966 ns and 10 fF on every output. The kit's tables have no 10 fF index and its constraint tables no 0.0966 ns index, so its figures are interpolated linearly. The setup, hold and pulse entries have no load index and hold with each load of the delay tables on Q and QN, 1 fF to 0.3 pF (section 14).

| Figure (typ, 1.2 V, 25 C) | CFGDFF_X1 | sg13g2_dfrbpq_1 |
|---|---|---|
| CLK to Q, rise and fall (ps) | 212.4, 295.8 | 220.3, 213.9 |
| CLK to QN, rise and fall (ps) | 393.2, 303.2 | no QN |
| setup of D to CLK rising, D rise and fall (ps) | 139.8, 52.9 | 126.1, 120.7 |
| hold of D to CLK rising, D rise and fall (ps) | -77.1, 20.2 | -71.6, -42.8 |
| least CLK pulse, high and low (ps) | 243.6, 164.3 | 211.6, 244.1 |
| leakage, least to greatest of 8 states (pW) | 173.1 to 215.3 | 474.0 to 593.7 |
| leakage, mean (pW) | 194.4 | 543.3 |
| input capacitance of D and CLK, greatest state (fF) | 4.440, 5.376 | 1.781, 3.169 |

D drives the master node through the transmission gate, so its load is 4.44 fF while CLK is low and 0.97 fF while CLK is high (lib/pin_capacitance.txt). CLK's greatest load is on the edge that writes 1 over a stored 0. The hold of a falling D is positive because CLKB, which closes the master gate's NMOS, lags CLK by the clock inverter. In a chain of CFGDFF_X1 it lies far below the clock-to-Q delay of the stage before (212.4 and 295.8 ps at this point). The hold entries follow the 10% rule of section 14, which the kit's Liberty does not state. So they hold back until the written bit arrives within 10% of its early-data delay, and at slow D edges they grow long (1.583 ns at a D slew of 2.5074 ns and a CLK slew of 0.0186 ns).

The write energy and the leakage per stored bit against sg13g2_dfrbpq_1, with RESET_B tied to the kit cell's own supply, come from the bench energy_CFGDFF_X1 (section 15), in the `signoff run` of this version on this machine. Energy is over whole write cycles with 10 fF on Q, from the cell's supply and those of its D and CLK drivers, averaged over a write of 1 and a write of 0, less C V^2 / 2 of the load. QN is unloaded, because the kit cell has no QN.

| Figure | CFGDFF_X1 | sg13g2_dfrbpq_1 | Ratio |
|---|---|---|---|
| energy per output transition, typ (fJ) | 50.73 | 73.08 | 0.694 |
| energy per output transition, slow (fJ) | 41.16 | 59.08 | 0.697 |
| cell supply, write of 1 and write of 0, typ (fJ) | 34.05, 28.94 | 64.82, 50.20 | |
| D driver, write of 1 and write of 0, typ (fJ) | 9.28, 7.39 | 6.58, 7.33 | |
| CLK driver, write of 1 and write of 0, typ (fJ) | 18.91, 17.30 | 15.82, 15.82 | |
| leakage with 1 stored, CLK low, typ (pW) | 181.6 | 489.4 | 0.371 |
| leakage with 0 stored, CLK low, typ (pW) | 173.1 | 424.7 | 0.407 |
| leakage with 1 stored, CLK low, slow (pW) | 887.6 | 2420.6 | 0.367 |
| leakage with 0 stored, CLK low, slow (pW) | 849.4 | 2225.9 | 0.382 |

The specification's figures are the energy ratio at typ, 0.694 against at most 1.0, and the greater leakage ratio, 0.407 at typ and 0.382 at slow (with 0 stored). Over the two writes, the D and CLK drivers of CFGDFF_X1 draw 7.3 fJ more than the kit's because of its larger input capacitances, while its own supply draws 63.0 fJ against 115.0 fJ.

## 5. MUX4C_X1

MUX4C_X1 is the 4:1 routing multiplexer, X = A[S1 S0]. A transmission gate on S0 passes the selected input of each pair to a shared node, a clocked inverter on S1 takes one of the two shared nodes to XB, and an output inverter drives X, 24 transistors against the 26 of sg13g2_mux4_1. The selects are configuration bits, so the circuit was chosen for the least energy per data transition with the selects static. A data edge then charges only diffusion at the input pin, one shared node, one clocked-inverter gate pair and the output stage. The signal is restored after a single series gate, so the output inverter never sees the slow edge of two gates in series. The select devices of the clocked inverters sit at the rails, so the node between a select device and its data device stays at the rail of the enabled inverter.

The candidates were compared at schematic level by benches/mux4c_topology.sp, run with `ngspice -b` in a folder that holds the kit's .spiceinit. Each candidate uses the library's stack devices (PMOS 0.36 um, NMOS 0.30 um) and output inverter, is fed by its own kit sg13g2_buf_1 and drives 10 fF at tt, 1.2 V and 25 C, with S0 = S1 = 0. The figure is the energy from the candidate's and its driver's supplies, averaged over a rising and a falling output edge, less leakage and less C V^2 / 2. The table below gives the result.

| Form | Energy per data transition (fJ) |
|---|---|
| sg13g2_mux4_1, the kit's schematic | 20.14 |
| tristate inverters on S0, transmission gates on S1, output inverter (the kit's form) | 12.94 |
| transmission gates on S0 and S1, two output inverters | 13.32 |
| transmission gates on S0, clocked inverters on S1, output inverter (MUX4C_X1) | 12.75 |
| clocked inverters on S0 and on S1, the second pair driving X | 15.32 |

`make study` runs the whole deck into reports/topology_study.txt, and tests/test_topology.py runs a short deck of the drawn form and the driver pair, as for CFGDFF_X1 in section 4. It checks, on the report and on the short deck, that the drawn form is the least and below the kit, and it checks the deck against a hand calculation: 10 fF more on the driver costs 14.50 fJ on a rising edge against C V^2 = 14.40 fJ, and 0.09 fJ on a falling one. The post-extraction figure against sg13g2_mux4_1 is given further down, from the energy bench of section 15.

Each transmission-gate pair sits at one end of the cell with its data inputs on full-height Metal1 straps and its own S0 inverter, so only S0 runs the whole length. Inside a pair the two select phases cross, S0 on GatPoly and S0B on Metal1. The shared node of each pair and the nodes S0B, S1B and XB cross the rows on short Metal2 joins, and each shared node leaves its pair on a Metal2 jog over the inner data strap. X crosses the rows on a 0.30 um wide GatPoly riser beside the output diffusion, so no Metal2 lies over the output.

The pins stand where the router can reach them beside any neighbour (section 8). The outer data straps A0 and A2 face the next cell, so they are 0.22 um wide and stand 0.235 um in from the cell edges, and a Via1 anywhere on them keeps its Metal1 pad half of M1.b inside the edge. That takes 210 nm of the 260 nm of slack in the 21-site width, and the area is unchanged. The right pair's N23 jog crosses the A3 strap at level 2, below its middle, and rises to level 3 on Metal1, so the centre of A3 takes a Via1. The S1 pad reaches 90 nm further right, clear of the S1B join on Metal2. The pin positions before and after this change are given below.

| Pin | Before (LEF RECT, um) | After (LEF RECT, um) |
|---|---|---|
| A0 | 0.09 0.5 0.34 3.28 | 0.235 0.5 0.455 3.28 |
| A2 | 9.74 0.5 9.99 3.28 | 9.625 0.5 9.845 3.28 |
| A3 | 8.61 0.5 8.86 3.28, N23 jog on Metal2 at 1.605 to 1.805 | 8.495 0.5 8.745 3.28, N23 jog on Metal2 at 1.265 to 1.465 |
| S1 | pad 3.47 1.65 3.84 2.1 | pad 3.585 1.65 4.045 2.1 |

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
| extracted wiring capacitance, MUX4C_X1.wiring_fF (fF) | 14.739 | not measured |
| Metal2 | joins of N01, N23, S0B (two), S1B and XB, two jogs | none |

Timing and leakage from the typical Liberty files, at 0.0966 ns and 10 fF as for CFGLATCH_X1, are given below.

| Figure (typ, 1.2 V, 25 C) | MUX4C_X1 | sg13g2_mux4_1 |
|---|---|---|
| A0 to X with S0 = S1 = 0, rise and fall (ps) | 203.2, 242.3 | 202.5, 223.9 |
| X slew, rise and fall (ps) | 73.7, 74.3 | 61.5, 58.7 |
| leakage, least to greatest of 64 states (pW) | 117.2 to 230.4 | 346.8 to 578.4 |
| leakage, mean (pW) | 174.9 | 465.0 |
| input capacitance of A0, A1, A2, A3, greatest state (fF) | 4.734, 5.097, 5.179, 5.560 | 3.110, 3.105, 3.106, 3.174 |
| input capacitance of S0, S1, greatest state (fF) | 9.380, 3.767 | 11.163, 5.949 |

MUX4C_X1's leakage counts the power of inputs held high as well as VDD, because through the transmission gates they feed leakage that their drivers draw from VDD. A data input drives the transmission gate straight, so the selected one loads its driver with the internal node and the clocked inverter's gates behind it: At typ, A0 reads 4.72 to 4.73 fF selected, 4.15 to 4.26 fF with S0 = 0 and S1 = 1 (its transmission gate on, the clocked inverter behind it off) and 0.97 fF with S0 = 1 (lib/pin_capacitance.txt), against at most 3.110 fF for the kit's A0.

The energy per data transition against sg13g2_mux4_1 comes from the bench energy_MUX4C_X1 (section 15) at typ, in the `signoff run` of this version on this machine. Each select state has its own pair of muxes, the selected input toggling through a kit sg13g2_buf_1 and 10 fF on X, and the energy is that of the cell and its driver, averaged over the rising and falling output, less C V^2 / 2.

| Selects S1 S0 | Toggling input | MUX4C_X1 (fJ) | sg13g2_mux4_1 (fJ) | Ratio |
|---|---|---|---|---|
| 0 0 | A0 | 14.07 | 20.01 | 0.703 |
| 0 1 | A1 | 14.35 | 20.16 | 0.712 |
| 1 0 | A2 | 14.56 | 20.63 | 0.706 |
| 1 1 | A3 | 14.85 | 20.73 | 0.716 |

The specification's figure is the greatest ratio, 0.716 with S1 = S0 = 1, against at most 1.0. MUX4C_X1's data inputs load the driver more than the kit's (4.7 to 5.6 fF against 3.1 fF), so its driver draws 10.5 to 11.8 fJ on a rising input against the kit's 7.5 to 8.0 fJ, and the cell itself draws 1.3 to 2.8 fJ over C V^2 on a rising output and 7.5 to 9.1 fJ on a falling one, against the kit cell's 8.1 to 13.0 fJ and 12.2 to 18.0 fJ.

The specification's area row for MUX4C_X1 reads the bounding box with the NWell and the rails, 46.36 um2 against its limit of 38.10 um2. It is a stretch row, and the miss stands on the pending list.

## 6. TBUFC_X2

TBUFC_X2 is the configuration-enabled track driver, Z = A while EN is high and Z floating while EN is low. Two of them share a routing track in the tile, their enables taken from Q and QN of one configuration bit. Z is driven by a PMOS and an NMOS of two fingers each. The PMOS gate is GP = NAND(A, EN) and the NMOS gate GN = NOR(A, ENB), with ENB from an enable inverter, 14 transistors against the 8 (four of two fingers) of sg13g2_ebufn_2. EN is a configuration bit, so the circuit was chosen for the least energy per output transition at 20 fF with EN static. An edge on A then charges the four A gates, GP or GN and one output device's gates. The fast side of each gate (the single PMOS of the NAND, the single NMOS of the NOR) turns its output device off before the series side of the other turns its device on, so little current flows straight through the output pair. The kit's form, an input inverter into a stacked three-state inverter, swings one node that carries all four stacked output gates at twice the width.

The candidates were compared at schematic level by benches/tbufc_topology.sp, in the form of the other two studies (section 5). Each candidate is fed by its own kit sg13g2_buf_1 and drives 20 fF at tt, 1.2 V and 25 C, with the enable on, and the energy is that of the candidate and its driver over a rising and a falling output edge, less leakage and less C V^2 / 2. The table below gives the figures of reports/topology_study.txt, from `make study`. The delay runs from A to Z at half the supply.

| Form | Energy per output transition (fJ) | A to Z, rise and fall (ps) |
|---|---|---|
| sg13g2_ebufn_2, the kit's schematic | 17.66 | 121.6, 107.5 |
| input inverter and stacked three-state inverter, enable devices at the rails, output stack 2.24 and 1.48 um (the kit's form) | 16.26 | 148.0, 160.3 |
| NAND and NOR gates, one output pair (TBUFC_X2) | 14.49 | 117.7, 124.1 |

tests/test_topology.py runs a short deck of the drawn form and checks that it is the least, that it is below the kit and that Z follows A within 1 ns.

The strip runs, left to right, through the enable inverter, the NAND (EN, then A), a diffusion break, the NOR (A, then ENB) and the two output fingers. The NAND and the NOR each join a drain of the PMOS row and one of the NMOS row at different columns, so either would wall off the channel in Metal1. Their PMOS drains therefore come down on short Metal2 drops to their channel tracks, and ENB runs along the top track from the inverter at the left end to its gate. A crosses the break on a GatPoly bridge between its two gates. The output gates are split, GP above and GN below, each pair of fingers joined by a GatPoly bridge. The Z strap between the fingers is widened to the right over the channel for a Via1 landing.

The pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| A | input | data |
| EN | input | enable, a configuration bit; Z floats while it is low |
| Z | output, three-state | the track |
| VDD, VSS | supply | Metal1 rails, shared with the row |

The device sizes at drive 2 are given below, all with L = 0.13 um.

| Stage | PMOS W (um) | NMOS W (um) |
|---|---|---|
| enable inverter | 0.30 | 0.30 |
| NAND, GP | 0.30, two in parallel | 0.42, two in series |
| NOR, GN | 0.56, two in series | 0.30, two in parallel |
| output, two fingers | 0.56 each | 0.37 each |

The generator is called as `cells.tbufc(drive=2, src_contacts=1)`, and only drive 2 is drawn. Each output finger has a rail-tied source of its own, so each source contact carries half of the track's current. The count was set from `crosspoint contacts` (section 15) at 20 fF: with a source of its own, the most loaded finger source peaks at 109.9 uA a contact (VSS, 36.6% of the Process Specification's 0.3 mA a contact, section 2.15) and averages 1.45 uA. The two fingers of a device carry equal currents, so with one shared source of one contact the NMOS would peak at 219.9 uA (73.3%) and the PMOS at 203.9 uA (68.0%), from a simulation of the extracted netlist with the fingers' sources split and joined. Each of the eight rail-tied sources has one contact. The Z drain between the fingers has room for one contact in each row, so that contact carries the whole track current, twice a source's.

The figures below come from `signoff run signoff/crosspoint.toml` (checks lvs, pex and spec) and from the generator.

| Figure | TBUFC_X2 | sg13g2_ebufn_2 |
|---|---|---|
| size (um) | 4.80 by 3.78 (10 sites) | 4.80 by 3.78 (10 sites) |
| area, TBUFC_X2.area_um2 from lvs (um2) | 18.144 | 18.144 |
| transistors | 14 | 8, four of two fingers |
| contacts on each of the eight rail-tied sources | 1 | not measured |
| Metal2 | drops of GP and GN | none |

The specification's area row reads the bounding box with the NWell and the rails, 23.18 um2 against its limit of 18.14 um2, as for MUX4C_X1. It is a stretch row, and the miss stands on the pending list.

Timing, capacitance and leakage from the typical Liberty files are given below, at 0.0966 ns and 10 fF as for the other cells (the kit's entries interpolated from its 7 by 7 tables). The disable figures are not alike. TBUFC_X2's is the time for a 100 kohm pull to move the released Z by 10% (section 14), so it holds the pull's RC and grows with the load. The kit's is the same at every load.

| Figure (typ, 1.2 V, 25 C) | TBUFC_X2 | sg13g2_ebufn_2 |
|---|---|---|
| A to Z, rise and fall (ps) | 123.2, 136.1 | 114.0, 105.9 |
| A to Z at 20 fF, rise and fall (ps) | 151.3, 160.1 | 144.3, 128.7 |
| Z slew, rise and fall (ps) | 52.6, 48.8 | 41.8, 25.5 |
| enable, Z to 1 and Z to 0 (ps) | 122.0, 186.5 | 72.1, 100.2 |
| disable, 0 to Z and 1 to Z (ps) | 286.7, 226.0 | 74.3, 27.6 |
| Z capacitance with the driver off (fF) | 1.682 | 5.951 (rise 4.499, fall 7.404) |
| input capacitance of A, and of EN or TE_B, greatest state (fF) | 3.750, 3.345 | 2.858, 7.824 |
| leakage, Z high, Z low (pW) | 152.9, 153.8 | 289.2, 331.2 |
| leakage, Z off, A high and A low (pW) | 57.3, 66.5 | 186.8, 138.4 |

The kit's input figures are the greatest ends of its capacitance ranges. TBUFC_X2 is slower than the kit cell from A, most on a falling Z (136.1 against 105.9 ps), because GN rises through the NOR's two series PMOS. Its output stage has the kit's strength, 0.56 by 2 um of PMOS against a stack of two 2.24 um devices, so the difference lies in the gates before it. Z's load on the track with the driver off is 1.68 fF against the kit's 5.95 fF, which is what the other driver of a track sees.

The energy per output transition against sg13g2_ebufn_2 comes from the bench energy_TBUFC_X2 (section 15) at typ, in the `signoff run` of this version on this machine: A through a kit sg13g2_buf_1 of its own, 20 fF on Z and EN held high (TE_B low).

| Figure (typ) | TBUFC_X2 | sg13g2_ebufn_2 | Ratio |
|---|---|---|---|
| energy per output transition, cell and driver (fJ) | 15.835 | 17.278 | 0.917 |
| leakage, enabled, A high and A low (pW) | 152.9, 153.8 | 260.7, 305.2 | 0.586, 0.504 |
| leakage, disabled, Z held at 1 and at 0 (pW) | 57.7, 113.6 | 185.0, 178.6 | 0.312, 0.636 |

The specification's figure, energy_TBUFC_X2.ratio, is 0.917 against at most 1.0. The bench's leakage is taken with Z held at a rail by a source while the driver is off, as on a track that the other driver holds, and the source's power is counted.

## 7. ESD and latchup

`crosspoint esdcheck` is the library's DRC and ERC pass for the ESD- and latchup-sensitive structures of the paper "Layout Design and Verification for Cell Library to Improve ESD/Latchup Reliability in Deep-Submicron CMOS Technology" (sections ESD/Latchup Sensitive Layout and Layout Verification). It reads each top cell of the GDS files with klayout.db, on the layer numbers of the kit's KLayout layer properties, and builds connectivity from Activ, GatPoly, Cont, Metal1 to Metal5, the vias and NWell with its ties. The VDD and VSS nets are found from the labels on their metal, and the labels are compared with the ports of the cell's CDL (cells/*.cdl for the library, the kit's CDL for sg13g2_* cells). Activ under pSD is P+, all other Activ is N+, and a region of Activ beside a gate is a source or drain.

```
crosspoint esdcheck build/cells.gds --sources --report build/esd.txt
crosspoint esdcheck $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds --report build/reports/esd_kit.txt
```

A label alone does not make a rail. The net that carries the VSS label must reach a substrate tie (P+ Activ outside NWell) and the net that carries the VDD label a well tie (N+ Activ in NWell). A rail-tied source of the wrong type (a VSS-tied P+ or N+ in NWell, a VDD-tied P+ outside it) is an error too. A cell that fails this rail identity check gets no figures, because a label moved onto an internal net would otherwise pass and move every figure in the table.

The rules are listed below. ESD.NPN, LU.SRC and the rail identity check fail the run for a library cell. Kit cells are reported and never gated.

| Rule | Measures | Outcome |
|---|---|---|
| ESD.NPN | least distance from VDD-tied N+ outside NWell to VSS-tied N+, the lateral n-p-n of the paper's Schmitt-trigger case | error below npn_space_um |
| LU.SRC | contacts on each source or drain region tied to VDD or VSS | error above the cell's src_contacts |
| LU.PNPN | least distance from VDD-tied P+ in NWell to VSS-tied N+ outside NWell | reported |
| LU.RSRC | series resistance of each rail-tied source, contact_ohm over its contact count | reported |

A rule that finds nothing to measure in a cell (a fill cell, a one-rail cell) prints "no pair" in place of a figure. A file that cannot be read, a port without a label, a label that is not a port and a kit without a KLayout layer file all end the run with an error, and no report is left behind.

esd.yaml holds the three library settings, each with its written reason, and a table cell_src_contacts for cells whose output stage needs another contact count.

| Setting | Value | Source |
|---|---|---|
| npn_space_um | 20.0 um | SG13G2 latchup rule LU.b; the process gives no n-p-n snapback figure, so the rule keeps VDD-tied N+ out of the p-well of the row |
| src_contacts | 1 | the fewest that ties a source; the most loaded source of any cell peaks at 44% of 0.3 mA a contact (section 15) |
| contact_ohm | 17 ohm | SG13G2 Process Specification, section 2.14, contact on nSD and pSD Activ |

The paper's spacings, its 80 to 120 ohm and its 1 mA per contact belong to older processes and are not used. The current through each source's contacts, against the Process Specification's 0.3 mA per contact (section 2.15), is reported by `crosspoint contacts` (section 15).

An entry of cell_src_contacts gives the cell's count (value), the peak and average current a contact at that count as `crosspoint contacts` measures them (peak_ua, average_ua), which of the two sets the count (set_by) and a reason. The count must be the least that keeps the set_by current within 0.3 mA a contact, and it must differ from src_contacts. esdcheck gates the cell's LU.SRC against it, and the cell's generator draws it when called without src_contacts. An entry for a cell that the library does not have is an error, as is a garbled esd.yaml, and neither leaves a report behind. No cell needs an entry yet, so the table is empty.

The table below gives the outcomes of `make` (build/esd.txt) for the library and of reports/esd_kit.txt for the kit. Both are written by the same esdcheck run on this machine, and CI prints build/esd.txt whole.

| Figure | CFGLATCH_X1 | CFGDFF_X1 | MUX4C_X1 | TBUFC_X2 | sg13g2 kit, 84 cells |
|---|---|---|---|---|---|
| rail identity | pass | pass | pass | pass | pass in every cell |
| ESD.NPN | no pair | no pair | no pair | no pair | no pair in every cell |
| LU.SRC, most contacts on a rail-tied source | 1 (6 sources) | 1 (8 sources) | 1 (8 sources) | 1 (8 sources) | above 1 in 76 cells, up to 4 |
| LU.PNPN (um) | 1.430 | 1.430 | 1.430 | 1.890 | least 0.620 (sg13g2_a221oi_1), median 0.730 over 79 cells, no pair in 5 |
| LU.RSRC (ohm) | 17.0 on each source | 17.0 on each source | 17.0 on each source | 17.0 on each source | 4.2 to 17.0 |

No kit cell draws a VDD-tied N+ outside NWell either. The library's least P+ to N+ distance is that of its output inverters, whose 0.84 um PMOS and 0.55 um NMOS leave 1.430 um between the rows. tests/test_esd.py computes the same figure from the row template and the generator's widths, and checks each LU.RSRC value against 17 ohm over the contact count. In TBUFC_X2 the nearest pair lies at its output fingers, whose 0.56 um PMOS and 0.37 um NMOS leave 1.890 um, and the test computes that figure too.

The rules are applied to one cell at a time, so a VDD-tied N+ near the edge of a neighbouring cell is not seen. `make reports` rewrites the committed kit report, which signoff compares with the one rebuilt in CI.

tests/cases/esd.py describes the layouts that the tests draw: the Schmitt-trigger case (error at 0.700 um), the lateral n-p-n 5 nm past and 5 nm inside npn_space_um, sources at and one contact over src_contacts in both orders, two P+ to N+ pairs at 1.0 and 1.5 um in both orders (1.000 um reported either way), a fill cell and a one-rail cell (no pair throughout), and cells with an unlabelled port, a label that is not a port or two ports on one net. For the rail identity check they hold an inverter with its rails labelled as drawn (pass), the same inverter with the VSS label and with the VDD label moved onto its unlabelled output strap, the same inverter without its substrate tie and without its well tie, and a VSS-tied P+ source in NWell, a VDD-tied P+ source outside it and a VSS-tied N+ source in it (each an error). tests/test_esd.py also moves each rail label onto every unlabelled Metal1 net of each library cell (3 nets in CFGLATCH_X1, 5 in CFGDFF_X1, 6 in MUX4C_X1 and 3 in TBUFC_X2), and every copy must fail. The esdcheck of the previous release passed all 12 copies of the cells then drawn with the VSS label moved and caught the VDD moves only by ESD.NPN.

The per-cell setting is tested on CFGLATCH_X1 drawn with two contacts on each rail-tied source that has room. It fails against the library's src_contacts of 1 and against an entry of 1 under a library setting of 2, and passes against an entry of 2 and against a library setting of 2. An entry whose set_by current needs another count is refused, for example 150.0 uA a contact at two contacts (300.0 uA, one contact suffices) against 150.1 uA (two are needed).

Three faults are planted by signoff in a copy of the project, and each must fail esdcheck on CFGLATCH_X1. The first two are faults of the specification, the third guards the rail identity check.

| Fault | Patch | Fails |
|---|---|---|
| drain_to_vdd | the WEB strap runs on to the VDD rail, so the WE inverter's NMOS drain is tied to VDD beside a VSS source | ESD.NPN |
| extra_source_contact | one contact more than src_contacts on each rail-tied source with room for it | LU.SRC |
| vss_label_moved | the VSS label moves from its rail onto the M strap | rail identity |

## 8. Pin access

The ihp-sg13g2 platform lays its vertical Metal2 tracks at 0.42 um, which does not follow the 0.48 um site, so the router reaches a pin wherever a track happens to cross it or at the centre of a pin shape, and it lets the Metal1 pad of its Via1 reach past the pin. Where two cells abut, two such pads facing each other across the shared edge break M1.b (0.18 um) although both cells are clean. `crosspoint pinaccess` checks every signal pin of the library against that, on the LEF that the router reads and on the layout that DRC reads.

```
crosspoint pinaccess build/lef/*.lef --gds build/gds/CFGDFF_X1.gds --gds build/gds/CFGLATCH_X1.gds --gds build/gds/MUX4C_X1.gds --gds build/gds/TBUFC_X2.gds --report build/reports/pinaccess.txt
crosspoint pinaccess $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef --report build/reports/pinaccess_kit.txt
```

The landings are the least single-cut Via1 definitions of the kit's tech LEF, Via1_XX, Via1_XY, Via1_YX and Via1_YY (Metal1 pad 0.29 by 0.21 um in either orientation). The neighbours are every cell of the library and of the kit, each in R0 and MY on either side, which covers the flipped rows too, because cells in one row share their orientation family. The rows above and below meet only the shared rails. The rules are listed below.

| Rule | What is measured | Pass |
|---|---|---|
| landing | every Via1 at the centre of a pin shape, in each orientation: pad to cell edge and to neighbour Metal1 (and Metal2 to neighbour Metal2); at least one Via1 clear of the cell's own Metal1 of other nets and of its own Metal2 | at least one shape of each pin, with half of M1.b to the edge, M1.b to Metal1 and Mn.b to Metal2 |
| reach | every Via1 centred at either end of the width of every shape of the pin: pad to cell edge and to neighbour metal | every shape, with the same spaces |

The landing rule follows the kit's cells, all but one of which keep it (below). The reach rule is the library's own, because a routed block showed that the landing rule alone is not enough: with A0 and A2 of MUX4C_X1 at 0.11 um from the edges, where every centre landing kept 0.09 um, the router still dropped a Via1 on the Metal2 track that crossed A2 off its centre and broke M1.b against the next cell's A0 (table below). The kit is reported on both rules and gated on neither, and 26 of its 283 signal pins do not keep the reach, for example sg13g2_and2_1's A, whose pad at the shape's end lies 0.040 um outside the cell.

The pin-access figures of the library, from build/reports/pinaccess.txt of `make` on this machine (committed as reports/pinaccess.txt), are given below. Inset and space belong to the best centre landing of the pin, and reach to the Via1 at a shape's end that comes nearest the edge. Figures above 1 um are not measured exactly and print as >1.000. Each pin was tried against 348 neighbour placements: 87 cells, two orientations, two sides.

| Cell | Pin | Shapes | Landings | Inset (um) | Space to neighbour (um) | Reach (um) | Space at reach (um) |
|---|---|---|---|---|---|---|---|
| CFGDFF_X1 | D | 1 | 1 | 0.200 | 0.325 | 0.090 | 0.215 |
| CFGDFF_X1 | CLK | 3 | 3 | >1.000 | >1.000 | >1.000 | >1.000 |
| CFGDFF_X1 | Q | 2 | 2 | >1.000 | >1.000 | 0.650 | 0.775 |
| CFGDFF_X1 | QN | 1 | 1 | 0.360 | 0.485 | 0.250 | 0.375 |
| CFGLATCH_X1 | D | 1 | 1 | >1.000 | >1.000 | >1.000 | >1.000 |
| CFGLATCH_X1 | WE | 2 | 1 | 0.590 | 0.715 | 0.405 | 0.530 |
| CFGLATCH_X1 | Q | 3 | 3 | >1.000 | >1.000 | 0.455 | 0.580 |
| CFGLATCH_X1 | QN | 2 | 1 | 0.345 | 0.470 | 0.115 | 0.240 |
| MUX4C_X1 | A0 | 1 | 1 | 0.200 | 0.325 | 0.090 | 0.215 |
| MUX4C_X1 | A1 | 1 | 1 | >1.000 | >1.000 | >1.000 | >1.000 |
| MUX4C_X1 | A2 | 1 | 1 | 0.200 | 0.325 | 0.090 | 0.215 |
| MUX4C_X1 | A3 | 1 | 1 | >1.000 | >1.000 | >1.000 | >1.000 |
| MUX4C_X1 | S0 | 4 | 1 | >1.000 | >1.000 | >1.000 | >1.000 |
| MUX4C_X1 | S1 | 2 | 1 | >1.000 | >1.000 | >1.000 | >1.000 |
| MUX4C_X1 | X | 2 | 2 | >1.000 | >1.000 | >1.000 | >1.000 |

The kit report, reports/pinaccess_kit.txt, gives 282 of the 283 signal pins of the 84 kit cells a landing. The one without is D of sg13g2_sdfbbp_1, whose only shape lies under the cell's own Metal2 at its centre, so no Via1 can stand there and the router has to use another point of the pin. tests/test_pinaccess.py keeps that cell as an expected failure and checks every other kit cell. The least space from a kit landing to a kit neighbour is 0.345 um.

tests/cases/pinaccess.py describes the macros that the tests write: a strap whose centre landing stands 0.070, 0.085 and 0.090 um in from the left edge and 0.070 and 0.090 um from the right, a pin whose every Via1 lies 0.175 um from other-net Metal1 and the same at 0.180 um, a pin under its own Metal2, a strap whose end reaches 0.085 and 0.090 um in, two shapes in both orders, neighbours 0.085 and 0.090 um inside their edge and two neighbours in both orders, a tech LEF whose least Via1 comes first or last, and LEF files that are garbled, missing or hold no Via1. A pin shape that lies off the layout's Metal1 and a layout cell without a LEF macro also end the run with an error. The planted fault mux4c_edge_pin moves A0 and A2 back to 0.12 um from the edges, where a Via1 at their centre stands 0.085 um in, and `crosspoint pinaccess` must then fail on A0.

The abutted pairs were routed in a small OpenROAD block (tile/pairs), which stands in for the routing tile until the tile is built. It holds every row cell with itself in R0 R0, MX MX, R0 MY and MY R0, each at all seven positions of its shared edge against the 0.42 um Metal2 tracks, and each cell between kit neighbours (sg13g2_mux4_1, sg13g2_dlhq_1 and sg13g2_and2_1, whose A lies 0.105 um from its edge, the nearest of any kit signal metal). It is routed by OpenROAD-flow-scripts with the platform's own tracks and defaults, fixed placement and OR_SEED 42, on 2 cores, by `tile/pairs/run.sh`, which writes tile/pairs/route_report.txt. The detail-route violations of its runs are given below.

| Block and LEF | Violations after iterations 0, 1, 2, 3 and later | Final |
|---|---|---|
| one site position a pair, MUX4C_X1 of 125424e (A0 and A2 0.09 um from the edges) | 25, 16, 14, 3, then 3 or 4 to the end | 3, Metal1 spacing between A2 and the next cell's A0 in the R0 R0, MX MX and R0 MY pairs |
| one site position a pair, A0 and A2 0.11 um from the edges (centre landings kept, reach not) | 22, 12, 6, 3 | 3, at the same three places |
| seven site positions a pair, MUX4C_X1 of 125424e | 289, 102, 80, 46, then 27 to 33 up to iteration 52 | none: the run was ended after iteration 52, about 50 minutes into detail route, without converging |
| seven site positions a pair, MUX4C_X1 as drawn now, before CFGDFF_X1 joined | 204, 75, 58, 0 | 0, in 349 s on 2 cores; an earlier run of the same block gave the same counts in 329 s |
| the same with CFGDFF_X1 added, 102 groups and 222 instances | 370, 90, 46, 0 | 0, in 385 s on 2 cores; `make pairs` on the same block gave the same counts in 368 s |
| the same with TBUFC_X2 added, 136 groups and 296 instances | 332, 74, 49, 0 | 0, in 308 s on 2 cores |
| the same with CFGDFF_X1 of 18 sites and the CFGLATCH_X1 of its MB inverter | 393, 79, 90, 6, 0 | 0, in 244 s on 2 cores (tile/pairs/route_report.txt); `make pairs` on the same block gave the same counts in 233 s |

The first two rows come from an earlier version of the block with one site position for each pair, which was not kept. CFGDFF_X1 made the core 41 rows high instead of 30, because its 17-site pairs fit in no free stretch of the earlier rows, and the die grew from 166.08 by 156.24 um to 166.08 by 197.82 um. TBUFC_X2 added six rows (47, die 166.08 by 220.50 um), because its R0 groups needed three more R0 rows than the free stretches of rows 0 to 40 gave. No two TBUFC_X2 outputs share a net in the block, and netlist.py stops on a net with two drivers. The SB inverter made CFGDFF_X1 18 sites wide. The core kept its 47 rows. Each self-pair group of the flip-flop starts one site further left or was moved, one of its kit-neighbour groups was moved, and three groups of other cells were moved to free room. Its Q now lies within 1 um of its right edge, and netlist.py stops where two pins of one net face each other across a shared edge, so in the self pairs the right flop takes D from a port of its own, and beside the kit cells Q drives the right latch's GATE and no pin of the right AND gate. The router's count is its own check: it skips the LEF58_ENCLOSURE via rules of the kit's tech LEF (warning DRT-0349), and no KLayout DRC or LVS is run on the block, which stops at detail route. The kit-neighbour groups are placed at two of the seven positions each, and only with the kit cell in R0. `make pairs` runs the block in CI and fails on any violation, on a DRC report that disagrees with the route log, on a route log that ends before detail route completes, and on a broken abutment. tests/test_pairs.py checks that gate on small cuts of real route logs and DRC reports, and that tile/pairs/pairs.v is the netlist that tile/pairs/netlist.py writes from the group table.

## 9. Set-up

On a fresh machine the library is built and checked with two commands, run from the repository root:

```
make
make check
```

`make` builds the library. It creates the Python 3.12 virtual environment in build/venv, compares template.yaml with the kit, draws the cells with their LEF views into build/gds and build/lef, merges them into build/cells.gds, runs esdcheck and the pin-access check on the library and on the kit, compares the antenna measurement with the kit's LEF, extracts the cells and the kit cells that the benches use into build/extracted, and characterises the cells at typ and slow into build/lib, with Verilog views into build/verilog. `make check` runs the pytest suite and then `signoff run signoff/crosspoint.toml`; some tests read build/, so `make` comes first.

The kit is found through PDK_ROOT and the OpenROAD flow scripts through FLOW_HOME. The Makefile gives them the folders of this machine, /opt/pdk and /opt/orfs/flow, where they are not set, and exports them to every command, so a shell that sets neither builds the same. The read-back of the antenna data and tile/pairs/run.sh take the same flow folder when FLOW_HOME is not set.

The make targets are listed below.

| Target | Action |
|---|---|
| venv | build/venv with the packages of section 10, made once, and the layer map resolved into build/layers.json |
| template-check | `crosspoint template --check` against the kit |
| cells | `crosspoint build` for the cells in CELLS (default CFGLATCH_X1,CFGDFF_X1,MUX4C_X1,TBUFC_X2, comma-separated) |
| merge | build/cells.gds from build/gds/*.gds |
| esd | esdcheck on build/cells.gds (build/esd.txt, fails on an error) and on the kit (build/reports/esd_kit.txt) |
| pinaccess | `crosspoint pinaccess` on the library's LEF and GDS (build/reports/pinaccess.txt, fails on a pin without access) and on the kit's LEF (build/reports/pinaccess_kit.txt) |
| antenna | `crosspoint antenna`: the antenna measurement that writes the library's LEF, run on the kit's GDS and compared with the kit's LEF on every signal pin (build/reports/antenna_kit.txt); fails on any pin that differs by more than the LEF's rounding |
| reports | esd, pinaccess and antenna, then copies esd_kit.txt, antenna_kit.txt, pinaccess.txt and pinaccess_kit.txt to reports/ |
| library | venv, template-check, cells, merge, esd, pinaccess and antenna; marks the drawing done in build/library.done |
| extract | library where needed, then one `signoff extract` of the cells in CELLS and of sg13g2_buf_1, sg13g2_dlhq_1, sg13g2_dfrbpq_1, sg13g2_mux4_1 and sg13g2_ebufn_2 into build/extracted, marked done in build/extract.done; these are the only netlists that char, contacts and the tests read, and no later stage extracts |
| pairs | library where build/library.done is missing or older than the sources, then `tile/pairs/run.sh`, the routed block of abutted pairs (build/pairs, report build/pairs/route_report.txt), which fails on any detail-route violation or broken abutment |
| char | extract where build/extract.done is missing or older than the drawing, then `crosspoint char` at typ and slow into build/lib (the Liberty files and pin_capacitance.txt) and `crosspoint verilog` from the committed typical Liberty into build/verilog |
| views | copies the Liberty files and pin_capacitance.txt from build/lib to lib/ and writes verilog/ from the typical Liberty, after a full char run |
| char-cells | `crosspoint char --cells $(CHAR)` merged into lib/, then verilog/ (for example `make char-cells CHAR=MUX4C_X1`) |
| contacts | extract where needed, then `crosspoint contacts` (build/reports/contact_current.txt), the current through each rail-tied source contact |
| all | char, with the library drawn first where it needs to be (the default) |
| study | the whole topology studies of CFGDFF_X1, MUX4C_X1 and TBUFC_X2 into reports/topology_study.txt |
| test | extract where needed, then pytest on tests/ under pytest-xdist, one worker a core, each test module on one worker (`--dist loadfile`) |
| check | test, then `signoff run signoff/crosspoint.toml` |
| pairs-routed | the pairs block on to 6_final.odb and 6_final.gds, then `signoff run tile/pairs/routed.toml --only routed`, which times signoff's routed check on it; not part of the sign-off |
| budget | `python -m crosspoint.budget` on the output of a 2-core .ci/run (`make budget LOG=FILE`), with its build/ and the routed check of pairs-routed: the run projected to the ten cells of the release |
| clean | removes build/ |

Every cache is kept under build/, so the build does not depend on HOME. CI runs `bash .ci/run`, which installs the Debian packages it uses and then runs `make venv`, `make library`, `make extract`, `make char`, `make contacts`, `make pairs` and `make check` with an empty HOME, printing the time of each stage, the core count, the transients of each corner, the esdcheck report of the library, the contact-current report, the pending list and the ten slowest tests. On 2 cores the stages run one after another. On more, char, contacts and pairs run side by side after the extraction step, each into a log of its own that is printed when all three are done, and CI fails if any of them fails. tests/test_ci.py runs that part of .ci/run with a stand-in for make that fails each of the three stages in turn. pytest runs one worker a core.

The stage times below come from CI runs on clean clones with CI=true and an empty HOME: commit 60f7307 on 2 cores, the last before this budget work; de6a7c9 on 2 cores, the commit that brought it; b5b9396 on all 8 cores of this machine, which differs from de6a7c9 only in a printed line and the design review; 0002311 on 2 cores, with TBUFC_X2 as the fourth cell; and f8f3dbc on 2 cores, with the keepers of the storage cells fed from MB and SB and every constraint value tried at the five table loads. The budget is that of crosspoint-cells architecture, section 13, for ten cells, the tile and the guard strip.

| Stage | Budget on 2 cores | 60f7307, 2 cores (s) | de6a7c9, 2 cores (s) | b5b9396, 8 cores (s) | 0002311, 2 cores (s) | f8f3dbc, 2 cores (s) |
|---|---|---|---|---|---|---|
| environment (`make venv`) | 2 min | 49 | 47 | 27 | 43 | 57 |
| build, LEF, merge, esdcheck, pin access, antenna | 2 min | 22 | 16 | 17 | 16 | 17 |
| extraction (`make extract`) | 1 min | 2 | 2 | 1 | 2 | 3 |
| characterisation, typ and slow | 15 min | 136 | 138 | 140, side by side | 142 | 426 |
| contact currents | 1 min | 13 | 13 | 14, side by side | 14 | 24 |
| routed pairs | 8 min (routing tile) | 189 | 194 | 182, side by side | 189 | 209 |
| pytest | 4 min | 238 | 91 | 44 | 93 | 199 |
| `signoff run` | 17 min | 216 | 146 | 99 | 142 | 189 |
| whole .ci/run | 60 min | 870 | 650 | 372 | 644 | 1,128 |

On 8 cores the three stages side by side took 182 s. Against 60f7307, pytest gained most from the workers and from the short topology decks (the flip-flop study's fixture took 64 s before, its short deck 9 s), and the faults check of `signoff run` from the layer map resolved once: it took 118 s before and 47 s after, because a one-cell build takes 0.35 s instead of about 8 s (section 11).

`make pairs-routed` runs the pairs block on to 6_final and then signoff's routed check on it through tile/pairs/routed.toml, a configuration of its own outside signoff/. On the clone of de6a7c9 with 2 cores, the flow took 168 s and the check passed in 28 s (KLayout DRC with no violation, LVS with 4,196 devices matched, every row cell as drawn). With TBUFC_X2 in the block (the working tree of 0002311, 2 cores of this machine while a CI run held two others), the flow took 206 s and the check passed in 32 s.

### Projection to the release

`make budget LOG=FILE` projects a 2-core CI run to the ten cells of the release with the routing tile. Each cell not drawn yet takes the measured seconds of the drawn cell of its family, from char.log and from the signoff report's check times, scaled by its inputs against that cell's, as listed below.

| Cell | Scaled from | Factor | Reason |
|---|---|---|---|
| CFGDFF_X2 | CFGDFF_X1 | 1 | the same arcs and searches |
| MUX2C_X1, MUX2C_X2 | MUX4C_X1 | 3/6 | A0, A1 and S against six inputs |
| MUX8C_X1 | MUX4C_X1 | 11/6 | eleven inputs, with the side sweep limited to the inputs on the arc's path as planned for it |
| TBUFC_X4 | TBUFC_X2 | 1 | the same arcs |
| GUARDSTRIP | none | 0 | no logic, drawn checks only |

Characterisation takes the slower corner's sum of the cells, because the corners run side by side. The build, the pairs block and the drawn checks of signoff (drc, lvs, pex, lef, original) scale with the drawn cells (10 against 4), and contacts, pytest and the logic, arcs and spec checks with the logic cells weighted by their factors (8.83 against 4). Abutment scales with its junctions, 2((n + 3)^2 - 9) + 3 for n row cells beside the check's three kit cells, which gives the 57 that signoff reported for three cells and 323 for ten, but 83 for four, where signoff reported 84 in the run below (a listed miss in tests/test_budget.py). Faults scale from 5 to 7 with the guard strip's mosaic fault and the tile's enable fault, and the routed check with the drawn cells from its 32 s on the pairs block. The `signoff run` time scales with the sum of its checks' seconds, because the checks run side by side. The routing tile's flow takes its own budget of 7 min on 2 cores until `make tile` exists. The projection from the CI run of f8f3dbc is given below, with the routed check of `make pairs-routed` on the same clone (check 32 s, 6 of 6 items passed).

| Stage | Budget on 2 cores | f8f3dbc (s) | Projected (s) |
|---|---|---|---|
| environment | 2 min | 57 | 57 |
| build | 2 min | 17 | 42 |
| extraction | 1 min | 3 | 6 |
| characterisation | 15 min | 426 | 886 |
| contact currents | 1 min | 24 | 53 |
| routed pairs and routing tile | 8 min | 209 | 942 (522 and 420) |
| pytest | 4 min | 199 | 439 |
| `signoff run` | 17 min | 189 | 482 |
| whole .ci/run | 50 min with the margin | 1,128 | 2,910 (48.5 min) |

The whole run and characterisation fit the budget, at 48.5 and 14.8 minutes against 50 and 15. Every setup, hold and pulse value is tried at the five table loads, so CFGDFF_X1 took 209 s at slow in this run, and CFGDFF_X2 is taken to take as long. The CI run of 29e2a3d, which ran the hold trial that keeps the bit at every load as well, took 450 s for characterisation and projected 15.5 minutes. pytest comes to 439 s against 4 minutes, with tests/test_char_load.py's 72 decks on one worker, and the routed pairs and the routing tile together to 15.7 minutes against their 8, because the pairs block is taken to grow with the cells it pairs. signoff/pending keeps these two stages as plan:ci:pytest-stage and plan:ci:tile-stage. The pairs block, drc and abutment took longer in this run than in that of 29e2a3d on the same machine (209 against 167 s, 57 against 21 s and 81 against 48 s) with the same cells. The projection from 0002311, before the storage cells were repaired, came to 32.3 minutes for the whole run and 6.1 for characterisation, and that from de6a7c9, with three cells, to 38.4 and 6.8 minutes.

## 10. Required tools

The build needs the tools below on the machine.

| Tool | Use |
|---|---|
| GNU make | the build |
| Python 3.12 | the virtual environment (python3.12 on PATH, or the newest under /root/.pyenv/versions) |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | LEF, GDS and rule values for the row template, models for sign-off |
| signoff | sign-off of the library, with the kit's KLayout deck, Magic, Netgen and ngspice |
| ngspice with OSDI | the topology decks, the second simulations and the constraint cross-check in the tests, with the kit's models |
| libngspice (libngspice.so of ngspice 45, in /usr/local/lib, or named by NGSPICE_LIBRARY) | `crosspoint char`, which runs ngspice in its own process |

`make venv` installs uv into the environment and, through it, gdsfactory 9.51, gplugins 2.1 with sax, pdk-schema, scikit-rf, pytest, pytest-xdist 3.9, PyYAML and liberty-parser 0.0.29 from PyPI, then ihp-gdsfactory 2.0.1 without its dependencies and the crosspoint package itself in editable mode.

`signoff` is the sign-off tool, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything which failed stands on the pending list. signoff/pending holds that list, one row for each figure not met yet and for each planned cell, check or fault not built yet, with its reason.

## 11. Layout source

The generators draw on klayout.db with the layer map of ihp-gdsfactory 2.0.1. Importing that package with gdsfactory takes seconds in every process, so `make venv` resolves the map once into build/layers.json, with the package's version and the sha256 of its ihp/tech.py, where LAYER is defined. Every later build reads the map from there and fails when the file is missing or garbled, or when the installed package's version or tech.py differs from the one it was resolved from. When ihp-gdsfactory fails to load at `make venv`, the project's own SG13G2 layer map takes its place, and build/layers.json says so. `make venv` resolves the map again when the package is reinstalled. The environment variable PDK is cleared for every command of the build, because gdsfactory takes it as the name of the active PDK.

In the `make venv` runs on this machine, ihp-gdsfactory 2.0.1 loaded, and its map equals the own map (tests/test_layers.py compares both with the package). The cells drawn from the resolved map are the same shapes as those drawn through gdsfactory before, and their LEF files are byte for byte the same (compared on commit 60f7307 and the change that brought the resolved map). A one-cell build (`crosspoint build --cells CFGLATCH_X1`, 2 cores) took 7.9 to 8.3 s before and 0.35 s after, in three runs each made one after the other.

## 12. Repository layout

The repository holds the folders below.

| Folder | Holds |
|---|---|
| crosspoint/ | the Python package: cli, template, layers (the resolved layer map), names (the drawn cells' names), cells/, esd, char/, views/, extracted (the netlists of the extraction step), study (the whole topology studies), budget (the CI time projection) |
| cells/ | CDL schematics |
| lef/, lib/, verilog/ | committed views; lib/ also holds pin_capacitance.txt, the per-state input capacitances |
| benches/ | SPICE benches for energy and leakage, and the CFGDFF and MUX4C topology studies (whole and short decks over shared circuit files) |
| tile/ | tile Verilog, flow configuration, SDC; tile/pairs holds the block of abutted pairs routed for pin access, and routed.toml, which times signoff's routed check on it |
| signoff/ | crosspoint.toml, the locked limits file, pending |
| tests/ | pytest, cases/, fixtures/, faults/ |
| doc/ | datasheet, design review table |
| reports/ | short generated reports, compared with their rebuilt copies (esd_kit.txt, antenna_kit.txt, pinaccess.txt, pinaccess_kit.txt), and topology_study.txt of `make study`, whose digests the tests recompute |
| .ci/ | the CI script, run |
| build/ | virtual environment, caches and every built file, never committed |

template.yaml, at the root, is the row template written by `crosspoint template` from the kit, and esd.yaml holds the ESD and latchup settings.

## 13. Views

Each cell has the views below. All but the CDL are generated, and a committed generated view is compared with the one rebuilt in CI.

| View | Made by | Committed | Present now |
|---|---|---|---|
| generator source | Python in crosspoint/cells | yes | CFGLATCH_X1, CFGDFF_X1, MUX4C_X1 |
| CDL schematic (cells/CELL.cdl) | hand-written, never derived from the layout | yes | CFGLATCH_X1, CFGDFF_X1, MUX4C_X1 |
| GDS (build/gds/CELL.gds, build/cells.gds) | `crosspoint build`, `make merge` | no | CFGLATCH_X1, CFGDFF_X1, MUX4C_X1 |
| LEF (lef/CELL.lef) | `crosspoint build`, from the layout, with antenna data measured in it | yes, equal to the rebuilt one | CFGLATCH_X1, CFGDFF_X1, MUX4C_X1 |
| Verilog (verilog/CELL.v) | `crosspoint verilog`, with specify, from the committed typical Liberty | yes, exactly equal to the rebuilt one | CFGLATCH_X1, CFGDFF_X1, MUX4C_X1 |
| Liberty (lib/crosspoint_typ_1p20V_25C.lib, lib/crosspoint_slow_1p08V_125C.lib) | `crosspoint char` | yes, equal to the rebuilt one within 1% | CFGLATCH_X1, CFGDFF_X1, MUX4C_X1 |
| input capacitance in every state (lib/pin_capacitance.txt) | `crosspoint char`, beside the Liberty | yes, equal to the rebuilt one | CFGLATCH_X1, CFGDFF_X1, MUX4C_X1 |
| Liberty at fast (build/lib) | not made yet | no | none |
| datasheet (doc/datasheet.rst) | written before `signoff run` from the Liberty, the esdcheck report and the energy report | yes, exactly equal to the rebuilt one | later |

### Antenna data in the LEF

A block's antenna check and repair (OpenROAD's check_antennas and repair_antennas) read the gate and diffusion area of each pin from the cell LEF. `crosspoint build` measures both in the drawn layout and writes them as the kit's sg13g2_stdcell.lef does, between USE and PORT:

```
    ANTENNADIFFAREA 0.4726 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1716 LAYER Metal1 ;
```

- **Gate area:** the GatPoly over Activ of every poly shape on the pin's net. It goes on every pin that is not an output, as in the kit, where none of the 83 outputs carries one. CFGLATCH_X1 Q reaches 0.1807 um2 of gate (the QN inverter) and is written with its diffusion area only.
- **Diffusion area:** the Activ less GatPoly of every source or drain region that the net contacts, each region counted once however many devices share it. It goes on every pin that contacts diffusion: every output, and each transmission-gate data input (CFGDFF_X1 D, MUX4C_X1 A0 to A3), which has no gate area, as the kit's sg13g2_antennanp A.
- **Format:** um2 to four decimals with trailing zeros dropped (0.204, not 0.2040), as in the kit.
- **Errors:** a pin with no label, a label on no metal, labels of one pin on two nets, a net that reaches neither a gate nor diffusion, and an output that contacts no diffusion stop the build. None is written as a zero.

The nets are built flat from Activ less GatPoly, GatPoly, Cont, Metal1 to Metal5 and Via1 to Via4 (crosspoint/antenna.py), and a pin is found by its label on any metal, so a kit pin labelled on Metal2 (sg13g2_sdfbbp_1 D) is followed through Via1 to its gates.

**Kit comparison.** `make antenna` runs the same code on the kit's GDS for every signal pin of the kit's LEF and compares it with that LEF's figures:

```
crosspoint antenna --report build/reports/antenna_kit.txt
```

It fails on any pin that differs by more than the LEF's rounding (0.00005 um2), and names any pin it cannot find. On this machine (build/reports/antenna_kit.txt of `make antenna`, committed as reports/antenna_kit.txt), 283 signal pins of 84 cells were compared, holding 199 gate and 85 diffusion figures, and all 283 are equal. One pin, sg13g2_sdfbbp_1 D, is labelled on Metal2. A sum over devices that counted a shared drain once for each device would have given sg13g2_inv_2 Y 1.4136 um2 against the kit's 0.7068.

**Library figures.** Every signal pin of the library is listed below. The layout columns come from `crosspoint build` of the cells as drawn at this change, and the written figure is the one in lef/. "Read back" is the figure that OpenROAD 26Q2 holds after reading the platform's tech LEF and lef/*.lef, through `crosspoint.antenna.read_back`, the function that the read-back test of tests/test_antenna.py calls, run on this machine for this table. The two last columns come from Magic's extraction (build/extracted/CELL.spice of `signoff extract`): the W x L sum of the devices whose gate is on the pin's net, and the sum of AD and AS over the terminals on it. A dash means no statement.

| Cell | Pin | Direction | Gate in layout (um2) | Diffusion in layout (um2) | ANTENNAGATEAREA written / read back | ANTENNADIFFAREA written / read back | Extracted W x L (um2) | Extracted AD + AS (um2) |
|---|---|---|---|---|---|---|---|---|
| CFGLATCH_X1 | D | INPUT | 0.0858 | 0.0000 | 0.0858 / 0.0858 | - / - | 0.0858 | 0.0000 |
| CFGLATCH_X1 | WE | INPUT | 0.1716 | 0.0000 | 0.1716 / 0.1716 | - / - | 0.1716 | 0.0000 |
| CFGLATCH_X1 | Q | OUTPUT | 0.1807 | 0.4726 | - / - | 0.4726 / 0.4726 | 0.1807 | 0.4726 |
| CFGLATCH_X1 | QN | OUTPUT | 0.0000 | 0.5004 | - / - | 0.5004 / 0.5004 | 0.0000 | 0.5004 |
| CFGDFF_X1 | D | INPUT | 0.0000 | 0.2244 | - / - | 0.2244 / 0.2244 | 0.0000 | 0.2244 |
| CFGDFF_X1 | CLK | INPUT | 0.2574 | 0.0000 | 0.2574 / 0.2574 | - / - | 0.2574 | 0.0000 |
| CFGDFF_X1 | Q | OUTPUT | 0.1807 | 0.4726 | - / - | 0.4726 / 0.4726 | 0.1807 | 0.4726 |
| CFGDFF_X1 | QN | OUTPUT | 0.0000 | 0.5421 | - / - | 0.5421 / 0.5421 | 0.0000 | 0.5421 |
| MUX4C_X1 | A0 | INPUT | 0.0000 | 0.2244 | - / - | 0.2244 / 0.2244 | 0.0000 | 0.2244 |
| MUX4C_X1 | A1 | INPUT | 0.0000 | 0.2244 | - / - | 0.2244 / 0.2244 | 0.0000 | 0.2244 |
| MUX4C_X1 | A2 | INPUT | 0.0000 | 0.2244 | - / - | 0.2244 / 0.2244 | 0.0000 | 0.2244 |
| MUX4C_X1 | A3 | INPUT | 0.0000 | 0.2244 | - / - | 0.2244 / 0.2244 | 0.0000 | 0.2244 |
| MUX4C_X1 | S0 | INPUT | 0.3432 | 0.0000 | 0.3432 / 0.3432 | - / - | 0.3432 | 0.0000 |
| MUX4C_X1 | S1 | INPUT | 0.1716 | 0.0000 | 0.1716 / 0.1716 | - / - | 0.1716 | 0.0000 |
| MUX4C_X1 | X | OUTPUT | 0.0000 | 0.4726 | - / - | 0.4726 / 0.4726 | 0.0000 | 0.4726 |

Two figures were worked out from the schematic and the layout. CFGLATCH_X1 WE drives the write-enable inverter (PMOS 0.36 um, NMOS 0.30 um), the input stage's NMOS clock device (0.30 um) and the keeper's PMOS clock device (0.36 um), all 0.13 um long: (0.36 + 0.30 + 0.30 + 0.36) x 0.13 = 0.1716 um2. MUX4C_X1 A0 contacts one end region of its NMOS (0.30 um wide) and one of its PMOS (0.36 um wide), each 0.34 um from the gate to the end of the Activ: (0.30 + 0.36) x 0.34 = 0.2244 um2. tests/test_antenna.py holds both, and the kit's sg13g2_inv_1 A, (0.74 + 1.12) x 0.13 = 0.2418 um2.

**Fixed block.** tests/fixtures/antenna holds a block of one CFGLATCH_X1 whose WE is reached from a port by 400.955 um of Metal2, 0.2 um wide, and one Via1_XX (block.def), and the OpenROAD script that checks it (check.tcl). The platform's tech LEF allows a cumulative metal-to-gate area ratio of 200 on Metal2 for a pin without diffusion, and WE's 0.1716 um2 of gate allows about 34 um2 of wire, where the block has about 80 um2. check_antennas, run by tests/test_antenna.py on this machine with OpenROAD 26Q2:

| LEF | check_antennas |
|---|---|
| lef/CFGLATCH_X1.lef | u0/WE on Metal2: cumulative area ratio 467.60 against 200.00, VIOLATED; 1 net and 1 pin violation |
| the same with every ANTENNA statement removed | 0 net and 0 pin violations |

The ratio follows from the wire: 400.955 um x 0.2 um is 80.191 um2, and with the tech LEF's Metal2 WIREEXTENSION of 0.1 um at each end and the 0.045 um by which the Via1_XX Metal2 pad reaches past that extension, 80.240 um2, which over 0.1716 um2 gives OpenROAD's 467.60. A test also checks that the block's Via1 lands on WE's Metal1 in the committed LEF, so that a moved pin fails there and not as a silent pass.

**Tests.** tests/test_antenna.py draws the cases of tests/cases/antenna.py: a transmission-gate input that reaches only diffusion, an output whose strap also reaches a gate, a gate reached through a Metal1 strap of three shapes, a drain shared by two devices, an output on two regions of unequal length in both orders, an input labelled on Metal2, and four cases that must fail (a pin that reaches neither gate nor diffusion, no label, a label off metal, and labels on two nets). It checks the rounding bar at 0.00005 and just past it, in both orders, the statements against the kit's own text for sg13g2_inv_2, sg13g2_antennanp and sg13g2_sighold, garbled, missing and wrong-kit inputs, and the read-back with two planted writer faults: D's and WE's gate figures exchanged in CFGLATCH_X1, and MUX4C_X1 A0's diffusion figure written as gate area. Both must fail the read-back, and both do. It also compares every library pin's gate area with the W x L sum, and its diffusion area with the AD and AS sum, of the extracted netlist (Magic splits a shared region between the devices that share it, as the halves of sg13g2_inv_2's shared drain show), reads back LEF paths given relative to the caller, and rebuilds the kit report from a kit folder reached by another path.

## 14. Characterisation

`crosspoint char` writes the Liberty files of the library from the netlists in build/extracted, so the tables come from the same C-only extraction that signoff simulates again. Those netlists are written by the extraction step, `make extract`, one `signoff extract signoff/crosspoint.toml` of every cell and of the kit cells that the benches and tests use. `signoff extract` works in a folder named after the first cell it is given, so two extractions side by side would share it, and char, contacts and the tests only read its netlists. A missing netlist stops each of them with a message that names the step. Each corner runs as a process of its own with one ngspice session (libngspice, one thread) and its run folder build/char/CORNER, and the corners run side by side. Every arc of every cell is simulated inside that session. The Liberty files are built and written through liberty-parser, and they are written only when every corner has finished without an error.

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

Inputs are driven by straight ramps from ideal sources, and the tables use the kit's thresholds (50% delay, 20 to 80% slew, no derating). Every output carries the table's load, and both outputs of CFGLATCH_X1 and of CFGDFF_X1 are loaded alike. The table indices are listed below.

| Table | Index 1 | Index 2 |
|---|---|---|
| delay, slew and output internal power | input slew 0.0186, 0.0966, 0.3294, 1.263, 2.5074 ns | load 0.001, 0.01, 0.039, 0.108, 0.3 pF |
| input internal power | input slew, as above | none |
| setup and hold | D slew 0.0186, 0.0966, 0.6408, 2.5074 ns | WE or CLK slew, the same four |
| WE pulse width, CLK pulse width high and low | WE or CLK slew, the same four | none |

The setup, hold and pulse-width tables have no load index, so each of their values is tried with every load of the delay tables on Q and QN, 39, 10, 108, 1 and 300 fF in that order, and passes only where it passes at all five. The hold trial that keeps the stored bit runs at 1 fF alone, because a kept output strays less the more it is loaded and the keepers of both cells take an inner node, not an output. `make char` on this machine wrote the same Liberty files byte for byte with and without that exception, which cut CFGLATCH_X1 from 2,346 to 1,494 transients and CFGDFF_X1 from 3,474 to 2,731 at slow.

The measured quantities are defined as follows.

- Internal energy of an output edge is the energy drawn from VDD over the step, less the standing current at its end and less C V^2 for each load that the step charges. When Q and QN switch together, each is given half. At 300 fF, C V^2 is 432 fJ against an internal energy near 1.5 fJ, and the supply's charge summed on the transient's own time points is off by about 0.5%. So each load hangs on its output through a 0 V source, the energy that the supply put into a rising load is summed through that source on the same time points and taken off as summed, and the same error cancels. What the load still lacks of C V^2 at the step's end, C VDD (VDD less its swing), is taken off as a figure.
- Input internal energy is measured with the outputs quiet, at the lightest load.
- Pin capacitance is the charge from the pin's source over the swing at 50 ps into 1 fF loads, in every state of the other inputs and of the stored bit: all 32 states of the other five inputs for each MUX4C_X1 input, four a transient; for D, WE high and WE low over each stored level; for WE, closing and opening over a stored level equal to D, and opening to write 1 over 0 and 0 over 1. rise_capacitance and fall_capacitance are each the greatest over the states, so the load in the state where the input switches the output is never under-read. rise_capacitance_range and fall_capacitance_range run from the least state to the greatest, and capacitance is the greater of rise and fall. lib/pin_capacitance.txt, written with the Liberty files, gives each state's figures and marks the state that each pick came from.
- Leakage is found by operating point in each state, with the stored level set by nodeset, on Q and QN and in CFGDFF_X1 also on MA and MB, because while CLK is high its bit sits in the master loop, which Q does not feed. It is the power of every source, so inputs held high count too.

The data arcs of MUX4C_X1 carry `when` conditions on the selects and the select arcs conditions on the select and the two data inputs that it chooses between. For each arc one transient at 0.0966 ns and 10 fF steps through every state of the other data inputs, and the slowest state of each output edge is then run over the whole grid. In the CI run of this step (build/char/typ/results.json, which keeps the delay of every side state), the side states moved the S0 arcs by up to 38.8 ps (14.8%, X falling with S1 = 0, A0 = 1 and A1 = 0), the data arcs by up to 4.4 ps (1.8%) and the S1 arcs by up to 1.2 ps.

Setup and hold of D against the falling WE and the least WE pulse are searched by bisection. The search of each table entry starts from its neighbours (the entry to the left, or the one above, or the plane through three neighbours), finds a bracket by steps of 20 ps plus 0.2 times the larger slew, and then halves it six times. The table holds the passing end of the final interval. A setup or pulse trial passes only when the value is stored and the delay of every switching output, from D or from WE rising, is within 10% of its delay with early, stable data, so a path timed at the tabulated setup never sees a longer delay than the delay table gives with any of the five table loads on Q and QN. Loads between them are not tried. In a hold trial the output must not move, so it passes only when the value is kept and the output strays from its rail by at most 10% of the swing. A pulse shorter than its own ramps is not tried. The pulse entry is the larger of the widths that write 1 and 0.

CFGDFF_X1 is timed the same way against the rising CLK. Its arcs are CLK to Q and QN (rising_edge), setup_rising and hold_rising of D, and the least CLK pulse high and low, each pulse entry the larger of the widths that write 1 and write 0. The hold of a flip-flop takes two trials, and both must pass. In the first, CLK stores the bit that is already held and D moves after the edge, and Q and QN may stray at most 10% of the swing. In the second, CLK writes the other bit and D moves after the edge, and the bit must be stored with the clock-to-output delay within 10% of its value when D moves late. With the first trial alone, signoff's arcs check failed four hold entries, two at each corner, because it clocks in a new bit: at the entry of -51.5 ps the cell still failed at -44.3 ps, starting from D = 1, CLK = 0 and Q = 0. D's input power is taken with CLK low, where D drives the master node, and its capacitance while CLK is low and high over each stored level. CLK's capacitance is taken on edges that keep the stored bit and on edges that write 1 over 0 and 0 over 1.

TBUFC_X2's three-state output has a method of its own. A to Z is timed as a combinational arc with EN high. An enable arc (three_state_enable, EN rising) starts with Z at the rail opposite its final level, set by an initial condition with EN low, because that is where signoff's arcs check starts an enabled output; a start at the final rail is refused before the run, and a Z that does not start at the other rail fails the run. A disable arc (three_state_disable, EN falling) cannot be timed at 50%, because a released Z keeps its charge and never crosses it. A 100 kohm resistor therefore pulls Z towards the other rail, and the arc runs from EN's 50% point to a move of Z by 10% of the supply, cell_rise for 0 to Z and cell_fall for 1 to Z. The pull is 40 times the output stage's on resistance at slow (about 2.5 kohm), so a driven Z sits within 2.5% of its rail, and it still moves a released Z into 300 fF by 10% in about 3.5 ns of a 14.5 ns window. A driven Z more than 5% off its rail stops the run as a pull too strong, and a Z that has not moved 10% by the window's end stops it as a pull too weak, naming the cell, arc, grid point and corner. The disable transition tables repeat the delay tables, as the kit's do, because a floating Z has no slew of its own. The figure holds the pull's RC, so it grows with the load and errs late, the safe side for a handover between two drivers of a track.

signoff does not simulate a disable arc, so tests/test_char_tbuf.py compares one point of each edge with a second simulation, a deck of its own at a 2 ps step with the same pull (crosspoint.char.second). In its run on this machine at typ, 0.0966 ns and 10 fF, 1 to Z read 226.0 ps in the tables and 226.5 ps in the second simulation, and 0 to Z 286.7 ps against 286.7 ps, against a bound of 5% or 2 ps. The same test runs the pull at 300 fF 3% under and over the weakest pull that reaches 10% in the window, and the weaker one must fail with its error. Z's capacitance is the charge from a source on Z over the swing with EN low, at A low and A high, the greater taken, and EN's capacitance covers the states where its rise drives Z from the other rail. signoff does not compare an output's capacitance, so tests/test_char_pincap.py compares Z's in both states with a second simulation of the same source in a deck of its own (at typ, A low, 1.682 fF rising in lib/pin_capacitance.txt against 1.681 fF, bound 3% or 0.02 fF), as it does A's with EN high and low. Leakage is taken with Z high, Z low and Z off at each level of A, Z then left floating.

### Reuse of work within a corner

Characterisation is bound to one ngspice session a corner, so its time is cut by simulating less, never by a coarser search interval, time step or side-state sweep. Three kinds of work are shared inside a corner.

- **Lead-ups.** The steps that lead up to a constraint trial (storing a bit, closing the latch, moving D) are the same for every trial of a search and for many searches. Each distinct lead-up is run once a corner, judged by the cell's logic, and the volts of every node of the cell 0.2 ns before its end become `.ic` lines of a circuit of its own. A trial then starts in that circuit, 0.2 ns before its first edge, so it meets its edges as long after the lead-up as a whole run would, and it keeps the largest time step of the whole run. CFGDFF_X1's CLK to Q grid shares its lead-up in the same way, one for each load, and so does the input power of a pin whose quiet state is reached by steps.
- **Early-data references.** A reference is kept for every table of the cell. The setup trial of D rising and the hold capture of D falling both time a CLK rise that writes 1 over 0 with D settled, so at the same slews they share one run, and CFGDFF_X1 runs 48 references a corner instead of 80.
- **One-edge grids.** A MUX4C_X1 side state that is slowest for one output edge only is run over the grid for that edge alone, as one step of the related pin from the operating point before it, with the largest time step of the two-step toggle.

The lead-up cannot be replaced by an operating point with the stored bit set by nodeset. Inner nodes of off stacks keep the charge that the lead-up left (one of CFGDFF_X1's keeper stacks sits at -0.19 V), which an operating point does not give. tests/test_char_reuse.py runs CFGDFF_X1's hold capture of D falling 0.2 ns after CLK, both slews 2.5074 ns, at typ. After the shared lead-up, CLK to Q is 610.05 ps against 610.04 ps for the whole run, and from an operating point it is 603.7 ps. Because that hold entry is set by a 10% push-out on a delay that moves slowly with the offset, the operating point moved it from 0.259 to 0.143 ns in a probe run, so it is not used. The same test puts the one-edge fall of MUX4C_X1's A0 at 0.0966 ns and 39 fF 1.4 ps (0.4%) above the second step of the toggle, which follows a rise 1.3 ns earlier.

`crosspoint char` prints in each corner's char.log, for each cell, the transients and ngspice seconds of each kind of measurement, so that the run shows where its time goes. Leakage is counted in operating points, and the seconds include loading the circuits of lead-ups and nodesets.

The profile below comes from two runs of `crosspoint char` at typ and slow made side by side on this machine, each on 2 cores of its own with the netlists of one extraction: commit 65a7b89 with only the profile added (216 s), and 68aaa28 (143 s). Each entry gives the runs and the ngspice seconds at typ; the slow corner moves alike. The runs of 68aaa28 include its lead-ups, and its seconds include loading their circuits.

| Kind | CFGLATCH_X1 before | after | CFGDFF_X1 before | after | MUX4C_X1 before | after |
|---|---|---|---|---|---|---|
| delay and slew | 50, 4.9 s | 50, 4.8 s | 25, 8.0 s | 30, 6.2 s | 500, 51.6 s | 500, 33.4 s |
| side states | | | | | 12, 5.6 s | 12, 5.4 s |
| setup and hold | 528, 19.3 s | 528, 23.5 s | 645, 72.5 s | 650, 33.1 s | | |
| pulse width | 38, 2.7 s | 40, 1.9 s | 86, 9.8 s | 88, 5.4 s | | |
| early-data references | 40, 2.2 s | 40, 2.1 s | 80, 10.2 s | 48, 3.6 s | | |
| pin capacitance | 6, 0.4 s | 6, 0.4 s | 5, 0.6 s | 5, 0.7 s | 48, 15.6 s | 48, 15.4 s |
| input energy | 10, 0.4 s | 11, 0.5 s | 10, 0.9 s | 10, 0.5 s | 30, 1.3 s | 30, 1.3 s |
| leakage (operating points) | 6, 2.4 s | 6, 0.3 s | 8, 2.8 s | 8, 0.4 s | 64, 0.6 s | 64, 0.6 s |
| cell, wall clock | 33 s | 34 s | 106 s | 51 s | 76 s | 57 s |

The latch's searches have no lead-up and gain nothing, so their 19.3 s before and 23.5 s after are the spread between two runs of the same work on a shared machine. The leakage of the earlier version loaded a deck of its own for every stored state and the bench's deck again after it. The committed Liberty files were rebuilt with this version. Against those of 65a7b89, the delays and slews of CFGLATCH_X1 did not move, those of CFGDFF_X1 moved by at most 0.05% and 0.61%, and those of MUX4C_X1 by at most 1.33% (its one-edge grids). Internal powers moved by at most 1.11%, apart from four of CFGDFF_X1's input-power entries under 1 fJ, which moved by at most 0.01 fJ. The setup, hold and pulse entries moved by at most 26.8 ps, CFGDFF_X1's hold of D falling at a D slew of 2.5074 ns and a CLK slew of 0.0186 ns (1.476 to 1.503 ns, where a search interval is 8.1 ps). pin_capacitance.txt did not change.

The runs use the integration settings of signoff's re-simulation except trtol, which is 1 instead of 0.15, with the largest step a fiftieth of each run. A capacitance run, which steps through up to four states, takes the largest step of a two-step run of its shortest step instead. A run that starts after a shared lead-up, and a one-edge grid run, keep the largest step of the whole run that they stand for (see the reuse of work above). At the point that tests/test_char_setup.py simulates again at trtol 0.15, D to Q with early data is 158.3 ps against 158.1 ps in the table. A probe of three grid points of MUX4C_X1 in both settings, whose deck was not kept, moved delays by under 0.4% and energies by under 1%, and the runs took half as long.

In a run of `signoff run signoff/crosspoint.toml --only arcs,liberty,rebuilt` on this machine with the Liberty files of this repair, the arcs check passed the capacitance of every input of both cells at both corners. It measures charge over swing in states of its own choosing. Its highest state lies within 0.3% of the Liberty's greatest for every MUX4C_X1 input and for D (typ A0: 4.734 fF in the Liberty, 4.746 fF its highest). For CFGLATCH_X1's WE it tries no state that writes 0 over 1, so its 3.177 to 3.483 fF at typ lie below the Liberty's 3.861 fF, and at slow MUX4C_X1's S0 reads 9.208 fF against its 8.062 to 8.802 fF. tests/test_char_pincap.py simulates two states each of A0 and D again at a 2 ps step and reads the Liberty against lib/pin_capacitance.txt; the report's figures lay within 0.6% of the second simulation, mostly below it (A0 selected, rising: 4.732 fF against 4.753 fF).

ngspice reads a control command into a buffer of about 1,024 characters, and a longer `alter` of a PWL source was seen to set garbled points without an error (a 1,078-character command put 9.5 V on a 1.2 V source). The session refuses any command of over 1,000 characters, so an input with too many edges in one transient stops characterisation instead.

A missing netlist (named with the extraction step), a measurement that the waveform does not allow (an output that does not settle, a threshold never crossed), a netlist that ngspice cannot load, an unreadable result of a corner, an unknown corner and a cell outside the library each end the command with an error that names the cell, the arc or bench, and the corner. No Liberty is written then, and the files in `--lib` are left unchanged.

The Verilog views are written by `crosspoint verilog` from the committed typical Liberty, so they are rebuilt exactly. Each path delay is the cell_rise and cell_fall entry at 0.0966 ns (the kit's second slew index) and 10 fF. Each setup, hold and pulse-width limit is the entry at 0.0966 ns on both pins.

tests/test_char_setup.py applies one entry of each constraint table again in a deck of its own, run by the ngspice program at trtol 0.15. The figures of the last run on this machine, from lib/crosspoint_typ_1p20V_25C.lib of `make char`, are given below.

| Entry (typ, both slews 0.0966 ns, 1 fF) | Tabulated | At the entry | With early data or a long pulse | 30% short |
|---|---|---|---|---|
| setup, D rising | 213.2 ps | D to Q 153.1 ps | 153.3 ps (the D to Q table at 0.0966 ns and 1 fF gives 153.2 ps) | not stored |
| hold, D rising | -128.3 ps | Q strays 9.5% of VDD | | Q flips |
| pulse, writing 1 | 210.3 ps | WE to Q 153.2 ps | 153.4 ps | |
| CFGDFF_X1 setup, D rising | 139.8 ps | CLK to Q 176.8 ps | 160.3 ps | not stored |
| CFGDFF_X1 hold, D rising | -77.1 ps | over a stored 0, Q and QN stray 0.1% of VDD; writing 0 over 1, CLK to Q 253.6 ps | 231.3 ps with D moving 1.5 ns late | 0 not stored |
| CFGDFF_X1 pulse high and low | 243.6 and 164.3 ps | CLK to Q 160.3 and 165.5 ps | 160.3 ps | |

At the CFGDFF_X1 setup entry the second simulation puts CLK to Q 10.3% over its early-data delay, where the characteriser's own run at trtol 1 found it within 10%. The latch's setup and pulse entries and the flip-flop's high pulse are set by a heavier load, so at 1 fF their delays at the entry equal the early-data ones. The test holds each bound to within 1% of it, on both sides, for both cells.

tests/test_char_load.py applies the setup of a rising and of a falling D and the least WE pulse of CFGLATCH_X1, and the least CLK high pulse of CFGDFF_X1, at 0.0966 ns on both pins and 5% or 2 ps over the entry, with 10 fF, 39 fF and 0.3 pF on Q and QN, at typ and slow, in decks of its own run by the ngspice program on the extracted netlists. A row passes when the bit is stored and the delay of Q and of QN is within 10% of its delay with early data or a long pulse at the same load, and each pulse row writes both bits. In its run on this machine all 24 rows passed, the closest being CFGLATCH_X1's setup of a rising D at slow and 39 fF, where Q took 535.4 ps against 493.3 ps (8.5% over).

tests/test_char_energy.py simulates the heavy-load corner of the output internal-power tables again through crosspoint.char.second: a deck of its own, run by the ngspice program at a 2 ps largest step and reltol 1e-4, with windows longer than the characteriser's, the supply's current summed on that grid and C V^2 taken off as a figure. It compares the 300 fF entries of CFGLATCH_X1's D to Q rise_power and fall_power at 2.5074 ns, and of MUX4C_X1's A0 to X at 2.5074 ns and 0.0966 ns at typ and at 2.5074 ns at slow, in the side states that the characteriser picked (build/char/CORNER/results.json). An entry agrees when it lies within 5% of the second figure plus 0.1 fJ and is not negative where the second figure is not, and a copy of the typical Liberty with the A0 to X entry at 0.0966 ns turned negative must fail. In a run of the same simulations at a 1 ps step on this machine, the typical entries came out equal to four digits.

Only the edges that are compared, and a step after which the cell settles slowly, get the long window of 2 ns + 6e4 s/F x load after the ramp (18 ns at 300 fF). Any other step of a second simulation gets 2 ns + 1e4 s/F x load, and the run fails where an output moves more than 10% of VDD in it, or lies more than 0.5 aJ of its load's energy from a rail at either end of a compared step. CFGDFF_X1 starts from a .nodeset of Q at 0, checked at the operating point, and stores the 0 again with a CLK pulse, and D falls while CLK is high. The heavy-load comparison then took 34.6 s against 44.6 s, and the ten compared figures moved by at most 0.31 aJ (runs of tests/test_char_energy.py on 2 cores of this machine before and after the change).

The table below gives the entries of the Liberty files before this measurement was repaired (commit ee8b161) and after (this commit's lib/), beside the second simulation, from a one-off run of crosspoint.char.second on this machine that also took the 108 fF point. Run on the typical Liberty of ee8b161, the test failed at all three rise_power entries it then compared (CFGLATCH_X1 at 2.5074 ns, MUX4C_X1 at 2.5074 and 0.0966 ns) and passed the fall_power ones. Before the repair, 13 output internal-power entries in 4 tables of the typical Liberty and 5 in 2 tables of the slow one were negative; after it, none of the 800 in each file is.

| Entry | Load (fF) | Slew (ns) | Before (fJ) | After (fJ) | Second simulation (fJ) |
|---|---|---|---|---|---|
| typ, MUX4C_X1 A0 to X, rise_power | 108 | 0.0966 | 0.806 | 1.412 | 1.440 |
| typ, MUX4C_X1 A0 to X, rise_power | 300 | 0.0966 | -0.739 | 1.443 | 1.468 |
| typ, MUX4C_X1 A0 to X, fall_power | 300 | 0.0966 | 9.250 | 9.250 | 9.289 |
| typ, MUX4C_X1 A0 to X, rise_power | 300 | 2.5074 | 0.071 | 3.550 | 3.531 |
| typ, MUX4C_X1 A0 to X, fall_power | 300 | 2.5074 | 11.310 | 11.248 | 11.204 |
| typ, CFGLATCH_X1 D to Q, rise_power | 300 | 2.5074 | 5.557 | 6.206 | 6.199 |
| typ, CFGLATCH_X1 D to Q, fall_power | 300 | 2.5074 | 7.291 | 7.178 | 7.159 |
| slow, MUX4C_X1 A0 to X, rise_power | 300 | 2.5074 | -0.511 | 1.802 | 1.800 |
| slow, MUX4C_X1 A0 to X, fall_power | 300 | 2.5074 | 8.065 | 8.064 | 8.037 |

## 15. Energy and leakage

Each cell is compared with its nearest kit cell in one ngspice deck under benches/, run by signoff on the netlists that `signoff extract` writes for both cells. The deck places the two cells side by side, feeds each switching input through a kit sg13g2_buf_1 of its own from an ideal 0.1 ns ramp, hangs 10 fF on the output and gives every cell and every driver a supply of its own. Energy is summed from the supply currents over each window at a 2 ps largest step (gear, reltol 1e-4), less the standing current at the window's end. A side's figure is its cell's and its drivers' energy averaged over a rising and a falling output, less C V^2 / 2 of the load.

| Bench | Against | Stimulus | Figures |
|---|---|---|---|
| energy_CFGLATCH_X1 | sg13g2_dlhq_1 | a write of 0 to start, then a write of 1 and a write of 0, 8 ns each: D moves, WE rises 0.5 ns later, stays high 1 ns, and the output settles | ratio, leakage_ratio (the greater of the two stored bits) |
| energy_CFGDFF_X1 | sg13g2_dfrbpq_1, RESET_B tied to its own supply | the same write cycles, CLK in place of WE: D moves, CLK rises 0.5 ns later, stays high 1 ns, and the output settles | ratio, leakage_ratio (the greater of the two stored bits) |
| energy_MUX4C_X1 | sg13g2_mux4_1 | one pair of muxes for each select state, the selected input toggling, the selects and the other inputs static | ratio (the greatest of the four states), ratio_s1 and ratio_s0 (its state), ratio_00 to ratio_11 |
| energy_TBUFC_X2 | sg13g2_ebufn_2, TE_B low | A toggling with EN high, 20 fF on Z | ratio, leakage_ratio (the greatest of four states: enabled at A high and low, disabled with Z held at 1 and at 0 by a source) |

Leakage per stored bit is measured on four more copies of the latches, each holding one bit with WE low and D at that bit, set by an initial condition on the node of the storage loop (Q in CFGLATCH_X1, qint in sg13g2_dlhq_1). The flip-flops hold theirs with CLK low, set on both nodes of the slave loop (Q and SA in CFGDFF_X1, net5 and net2 in sg13g2_dfrbpq_1). It is the power of the cell's supply and of its D source, at the end of the run. The deck prints each energy, each leakage, the written and the stored levels, and `python -m crosspoint.energy latch`, `mux` or `tbuf`, run by signoff after the deck, prints the ratios from them. The latch post serves the flip-flop bench too. It fails, and the row then has no figure, when a name is missing or printed twice, a value is not a number, the kit's energy is not positive, or Q after a write or a stored level lies more than 10% of the supply off its rail. `signoff sim signoff/crosspoint.toml energy_CFGLATCH_X1 --corner typ` runs one bench alone in about 40 s.

tests/test_energy.py checks the benches against a hand calculation and against the Liberty files, running the committed decks with the header that signoff supplies (crosspoint.energy.run_deck, which refuses a deck that names the kit's sg13g2_stdcell.spice, because its cells could stand in for the extracted ones). The figures of its run on this machine are given below, those of CFGLATCH_X1 and CFGDFF_X1 from the same benches in the `signoff run` of the change that gave them the MB and SB inverters, with the same sums of Liberty entries. For the driver alone, both muxes are taken out and the 10 fF hangs on the driver, which sees a 0.06 ns input slew (20 to 80% of the ramp).

| Check (typ) | Bench (fJ) | Hand or Liberty (fJ) | Bound |
|---|---|---|---|
| driver alone, rising output | 18.27 | C V^2 14.40 + kit Liberty 5.72 = 20.12 | 15% |
| driver alone, falling output | 7.59 | kit Liberty 5.66 | 50% |
| driver alone, both edges less C V^2 | 11.47 | kit Liberty 11.38 | 5% |
| MUX4C_X1 share, A0 rising, S1 = S0 = 0 (22.0 ps input slew) | 1.32 | Liberty A0 to X rise_power 1.33 | 10% or 0.1 fJ, the larger |
| MUX4C_X1 share, A0 falling (18.6 ps) | 8.90 | Liberty fall_power 9.14 | 10% or 0.1 fJ, the larger |
| CFGLATCH_X1 share, write of 1, less C V^2 | 14.39 | Liberty D, WE to Q and QN, and WE entries 14.17 | 10% or 0.5 fJ, the larger |
| CFGLATCH_X1 share, write of 0 | 16.71 | 17.15 | 10% or 0.5 fJ, the larger |
| CFGLATCH_X1 leakage, 1 stored (pW) | 155.796 | Liberty D&!WE&Q 155.794 | 2% |
| CFGLATCH_X1 leakage, 0 stored (pW) | 150.233 | Liberty !D&!WE&!Q 150.233 | 2% |
| CFGDFF_X1 share, write of 1, less C V^2 (D 21.0 ps, CLK 26.7 and 23.7 ps) | 19.65 | Liberty D rise, CLK to Q rise, CLK to QN fall and CLK entries 20.25 | 10% or 0.5 fJ, the larger |
| CFGDFF_X1 share, write of 0 (D 18.3 ps) | 28.94 | 28.48 | 10% or 0.5 fJ, the larger |
| CFGDFF_X1 leakage, 1 stored (pW) | 181.600 | Liberty D&!CLK&Q 181.600 | 2% |
| CFGDFF_X1 leakage, 0 stored (pW) | 173.065 | Liberty !D&!CLK&!Q 173.064 | 2% |
| TBUFC_X2 share, A rising, 20 fF, less C V^2 (22.2 ps input slew) | 4.53 | Liberty A to Z rise_power 4.45 | 10% or 0.1 fJ, the larger |
| TBUFC_X2 share, A falling (19.7 ps) | 10.66 | Liberty fall_power 10.59 | 10% or 0.1 fJ, the larger |

The kit's Liberty gives sg13g2_buf_1 about the same internal energy on either edge, while its extracted netlist draws 3.9 fJ with the output rising and 7.6 fJ with it falling, when its first stage charges. So the edges are held loosely and their sum tightly. A factor of 2 in C V^2 or in the internal energy, or a swapped edge, fails at least one row. The Liberty entries are read at the slews that the bench measures at the cell's inputs, with lookups allowed a tenth of the end interval past the index (the falling A0 edge lies 0.01 ps under the 0.0186 ns index). QN of CFGLATCH_X1 and of CFGDFF_X1 is unloaded in the bench and read at the least load of the tables, 1 fF. The CFGDFF_X1 rows catch a swapped D or CLK edge (27.3 against 19.7 fJ for the write of 1), a factor of 2 in C V^2 and a factor of 2 in any arc entry of either write, but not Q's and QN's rise and fall entries exchanged, which differ by less than 0.5 fJ, nor a doubled D rise entry, which is -0.82 fJ.

`crosspoint contacts` reports the current through the contacts of every rail-tied source, for the ESD and latchup figures of section 7. It extracts MOS devices from each layout with klayout.db, maps them onto the extracted netlist by a netlist comparison, and splits every source region that esdcheck finds off its rail with a 0 V source in a copy of the extracted netlist, so that a source shared by two devices carries both currents. The stimulus is that of the benches at typ, with the output rising and falling once every 10 ns (100 MHz): CFGLATCH_X1 and CFGDFF_X1 write 1 and then 0 each period, D leading a 1 ns WE or CLK pulse by 0.5 ns, and MUX4C_X1 toggles the selected input in each select state, the greatest state being taken. Peak is the greatest current in the period and average its mean magnitude, each divided by the source's contacts. The figures below are those of build/reports/contact_current.txt from `make contacts` on this machine, beside the Process Specification's 0.3 mA per contact (section 2.15) and 17 ohm per contact (section 2.14).

| Cell | Most loaded source | Devices | Contacts | Peak (uA a contact) | Average (uA a contact) | Share of 0.3 mA, peak |
|---|---|---|---|---|---|---|
| CFGLATCH_X1 | VDD P+ at (4.410, 2.880) | Q and QN output PMOS | 1 | 109.0 | 2.05 | 36.3% |
| CFGLATCH_X1 | VSS N+ at (4.410, 0.755) | Q and QN output NMOS | 1 | 106.8 | 2.06 | 35.6% |
| CFGDFF_X1 | VDD P+ at (7.545, 2.880) | Q and QN output PMOS | 1 | 98.7 | 2.08 | 32.9% |
| CFGDFF_X1 | VSS N+ at (4.855, 0.630) | slave keeper and clock inverter NMOS | 1 | 108.4 | 1.76 | 36.1% |
| MUX4C_X1 | VDD P+ at (5.770, 2.880) | X output and clocked-inverter PMOS | 1 | 132.9 | 2.13 | 44.3% |
| MUX4C_X1 | VSS N+ at (5.770, 0.755) | X output and clocked-inverter NMOS | 1 | 124.5 | 2.16 | 41.5% |
| TBUFC_X2, 20 fF | VDD P+ at (4.320, 3.020) | right output finger PMOS | 1 | 102.0 | 1.45 | 34.0% |
| TBUFC_X2, 20 fF | VSS N+ at (3.320, 0.665) | left output finger and NOR enable NMOS | 1 | 109.9 | 1.45 | 36.6% |

Every one of the 30 sources stays within the limit, so one contact a source holds for all four cells. TBUFC_X2 drives a track and is measured at 20 fF, A toggling through a kit sg13g2_buf_1 with EN high; the other cells at 10 fF. Of CFGDFF_X1's other sources, the output stage's VSS source peaks at 97.0 uA (32.3%), and the five others at 76.5 uA or less. The 17 ohm of a contact at the greatest peak drops 2.3 mV. tests/test_contacts.py compares the pull-down of MUX4C_X1's output with a hand calculation: its drain current at VGS = VDS = 1.2 V is 211.6 uA, one contact is counted in the GDS, and the peak of 124.5 uA is 0.59 of it, because the clocked inverter that drives its gate rises slower than X falls (bound 0.45 to 0.85). Its average of 2.16 uA is 1.66 times C VDD f of the 10 fF and the 0.82 fF of wiring on X (1.30 uA), the rest being junction and crowbar charge and the clocked inverter's own discharge through the shared source (bound 1.0 to 2.0). For TBUFC_X2 the same test finds each pull-down finger's peak at 0.78 of its drain current at VGS = VDS = 1.2 V, 141.8 uA (bound 0.6 to 1.0), because Z is already down to 0.77 V when GN, pulled up through the NOR's two series PMOS, reaches 1.13 V. Its average is 1.17 times half of C VDD f of the 20 fF and the wiring on Z, the fingers sharing the discharge (bound 1.0 to 2.0), and the two fingers of each device peak within 5% of each other. The report is not a gate, but a file, netlist or tool that is missing, an ngspice error and a device that does not map onto a source stop `make contacts`, and CI with it.

In the CI run of this version on a clean clone with 2 cores (commit 77be071), the contacts stage took 20 s, pytest 210 s (472 tests, against 124 to 182 s before the benches), and `signoff run` 277 s, of which its spec check, which runs energy_CFGLATCH_X1 at typ and slow and energy_MUX4C_X1 at typ, took 103 s. The whole .ci/run took 1123 s. The bench figures and the contact-current report of that run equal those given above.

