.. ============================================================================
.. design_review.rst : failing cases found against the plan
.. ============================================================================

==============================
crosspoint-cells design review
==============================

This document keeps every case that was found to fail against the plan of the
library (crosspoint-cells architecture). Each row gives the failing case with
its numbers, its severity, the fix or the reason why there is none, and the
test or run that covers it. Where that test belongs to a later step of the
order of work (crosspoint-cells architecture, section 15), the row names the
step, and the part stays on the pending list under a ``plan:`` row until it is
built. A case is rated high when it would stop the normal flow or CI, and
medium when it would leave a figure or a check in error.

The fixes in Table 1 are already part of the architecture. The fixes in
Table 2 are rules for later steps, built as those steps land. Table 3 keeps the
cases met while MUX4C_X1 was drawn, which change how the cell is built, and
Table 4 those met while the first two cells were characterised. Table 5 keeps
the cases met while the router's access to the pins was repaired, Table 6
those met while the characterisation was repaired, Table 7 those met
while the energy and leakage benches of the first two cells were written,
Table 8 those met while CFGDFF_X1 was drawn, characterised and measured, and
Table 9 those met while esdcheck was given rail identity and per-cell source
contacts, and Table 10 those met while the LEF was given its antenna data.


1. Findings of the plan review
==============================

The plan review produced twelve findings, and Table 1 keeps the numbering of
Design review of the crosspoint-cells plan, section 2.

.. list-table:: Table 1. Findings of the plan review
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tile stops in synthesis
     - Yosys in the flow runs ``check -assert``, which refuses a net driven
       by two three-state track drivers ("multiple conflicting drivers"), so
       no 6_final.odb is written and the routed check fails for want of it. In
       addition, the default FILL_CELLS of the platform puts in decap cells,
       which violate M1.b.
     - high
     - The tile is a structural netlist passed through SYNTH_NETLIST_FILES.
       FILL_CELLS holds only sg13g2_fill_1 and sg13g2_fill_2, the library
       instances are dont_touch, and MAKE_TRACKS uses the pitches of the
       tech LEF (crosspoint-cells architecture, section 10).
     - ``make tile`` in CI and the routed check of signoff, in step 6, not
       built yet. Pending under the ``plan:`` row of the routing tile.
   * - 2
     - Track drivers fight
     - Because CFGDFF has no reset, both enables of a track can be 1 at
       power-up or during a shift while the two data inputs differ. Current
       then flows from VDD to VSS through sources that carry one contact
       each, and signoff has no check that would see it.
     - high
     - Both enables of a track are taken from Q and QN of the same chain bit.
     - A tile testbench that steps all 256 chain states and requires exactly
       one enabled driver on every track, in step 6, not built yet. Pending
       under the ``plan:`` row of the routing tile.
   * - 3
     - Characterisation overruns CI
     - A 7 by 7 grid costs each corner about 2,200 delay transients plus as
       many as 5,900 bisection runs, at about 0.33 s a run. This comes to 24
       to 46 min per corner and a CI run of 70 to 90 min.
     - high
     - Delay tables of 5 by 5 points spanning the index range of the kit,
       constraint tables of 4 by 4 points by six-step bisection that starts
       at the neighbouring point,
       ``crosspoint char --cells`` for a changed cell, and a CI budget with
       10 min of margin (crosspoint-cells architecture, section 13).
     - Stage times printed by .ci/run on 2 cores. With CFGLATCH_X1 and
       MUX4C_X1 (step 4) the char stage ran 119 s and 131 s in two CI runs,
       with 1174 transients at typ and 1250 at slow. It is measured again when the sequential
       cells land (step 5).
   * - 4
     - Committed views that cannot be rebuilt
     - Verilog derived from the rebuilt Liberty may shift inside the 1%
       tolerance of the Liberty pair and then fail its own exact pair. A
       datasheet built from the signoff report can only exist after
       ``signoff run``, and nothing in CI rebuilds a fast-corner Liberty
       kept in the repository.
     - high
     - Verilog is generated from the committed Liberty, and its pair is
       exact. The datasheet is generated ahead of ``signoff run`` with
       rounded figures, and its pair is exact too. The fast-corner Liberty
       stays out of the repository until CI has time to rebuild it.
     - The ``[[rebuilt]]`` pairs of lef/, lib/ (within 1%) and verilog/
       (exact) run in ``signoff run`` from step 4 on, the Verilog being
       written from the committed typical Liberty. The datasheet pair comes
       in step 11, not built yet, and is pending under ``plan:datasheet``.
   * - 5
     - Pending rows for parts not built fail
     - A pending row keyed ``crosspoint:...`` for a cell missing from the
       cell list covers nothing that fails, and signoff requires a row like
       that to be deleted.
     - high
     - Rows for parts that signoff does not see yet carry the prefix
       ``plan:``, as in ``plan:cell:MUX8C_X1``.
     - ``signoff run`` in CI on every run, from step 1 on.
   * - 6
     - Steps too large
     - As first planned, step 1 held the package, the template, two cells
       and CI, and step 7 held five cells. Each would take longer than three
       hours once its flow runs are counted.
     - high
     - Step 1 holds CFGLATCH_X1 alone and MUX4C_X1 follows in step 2. The
       five second-order cells are spread over three steps, and energy tuning
       takes one cell an issue.
     - The order of work itself (crosspoint-cells architecture, section 15).
   * - 7
     - Three-state arcs defeat the ordinary timing method
     - Once EN falls, Z is left floating at its previous level and never
       passes 50%, so the delay cannot be measured and the whole corner
       halts. An enable arc begun at the operating point also differs from
       the re-simulation in signoff, which begins with Z at the other rail.
     - high
     - Enable arcs start at the opposite rail. Disable arcs are timed with a
       resistive pull to a 10% move of the output and compared once with a
       second simulation (crosspoint-cells architecture, section 8).
     - Characterisation tests and the arcs check of signoff on TBUFC_X2, in
       step 5, not built yet. Pending as ``plan:cell:TBUFC_X2``.
   * - 8
     - Guard-strip count loses an instance
     - In floating point (0.84 - 0.5) / 0.34 comes out as
       0.9999999999999999, so fix() yields 0, and a 19.88 um side yields 56
       instances where 57 fit. The hand-computed cases then fail and can no
       longer catch the off-by-one fault.
     - high
     - K is computed in integer nanometres with floor division. The bench
       counts instances in the GDS and computes K independently, and the
       cases
       include an exact fit, an exact fit less one 5 nm grid step and the
       least width.
     - Guard-strip tests and the mosaic_off_by_one fault, in step 7, not
       built yet. Pending under the ``plan:`` rows of the guard strip and
       its fault.
   * - 9
     - esdcheck on cells without anything to measure
     - Neither the fill nor the antenna cells of the kit hold a rail-tied
       MOS, and GUARDSTRIP carries only one rail. A least distance with
       nothing to measure then comes out as an error, which the kit run must
       not give, or as 0, which looks like a worst case.
     - medium
     - A third outcome, "no pair", which is never written as 0. The labels
       that esdcheck finds are checked against the ports of the cell itself,
       and GUARDSTRIP has VSS as its only port.
     - tests/test_esd.py: the fill case and a one-rail case print "no pair"
       for every rule, and the run on the kit's 84 cells exits zero with the
       five fill and antenna cells at "no pair" for LU.PNPN (step 3).
   * - 10
     - Energy check uses the term it removes
     - The energy figure subtracts C V^2 / 2 of the load, and the check was
       made against that very term, so it could not catch the cell's share
       being off by a factor of 2.
     - medium
     - The check runs with the cell removed and compares the driver into the
       load with C V^2 plus the driver's energy from the kit Liberty. The
       cell's share is compared with the internal power in its own Liberty.
     - tests/test_energy.py on the committed benches (step 4b): the driver
       alone into 10 fF draws 18.27 fJ rising and 7.59 fJ falling against
       20.12 and 5.66 fJ from C V^2 and the kit Liberty, 11.47 fJ for both
       edges less C V^2 against 11.38 fJ; MUX4C_X1's own share is 1.32 and
       8.90 fJ against 1.33 and 9.14 fJ in its Liberty (README, section
       14).
   * - 11
     - SITE taken from the wrong LEF
     - sg13g2_tech.lef holds no CoreSite, which sg13g2_stdcell.lef defines.
       The platform's default tracks put vertical Metal2 at a 0.42 um pitch,
       which misses the 0.48 um site.
     - medium
     - SITE is read from sg13g2_stdcell.lef and the routing pitches from the
       PITCH of each layer in the tech LEF. The tile flow sets MAKE_TRACKS.
     - The template test (tests/test_template.py), which derives the values
       from the kit and compares them with template.yaml, from step 1 on.
       MAKE_TRACKS is covered with the routing tile in step 6.
   * - 12
     - Side states of MUX8C_X1
     - Every data arc of MUX8C_X1 sees 128 side states and every select arc
       512, and a full grid for each of them would run for hours.
     - medium
     - ``when`` conditions on the other selects. One long transient at a
       single grid point finds the slowest side state, and only that state
       is run over the full grid. The time of ``signoff run --only arcs`` on
       MUX8C_X1 is measured before the cell joins the library.
     - MUX4C_X1 is characterised this way from step 4 on, and signoff's
       arcs check compares each of its delays with the slowest side state
       that its ``when`` allows. A side-state transient costs about one
       grid transient a state, so sweeping all 128 or 64 states of each
       MUX8C_X1 arc would take about 9 min a corner on 2 cores. The sweep is
       to be cut to the inputs that reach the arc's path, pending as
       ``plan:char:mux8c-side-states``. MUX8C_X1 is step 9, not built yet,
       pending as ``plan:cell:MUX8C_X1``.


2. Findings of the second review
================================

A second review of the plan, filed later as project issue 6, found the two
cases in Table 2.

.. list-table:: Table 2. Findings of the second review
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Energy benches of the latch and flip-flops leave out write and clock
       energy
     - The bench of crosspoint-cells architecture, section 9, drives one
       switching input through a buffer and holds enables static, so for
       CFGLATCH_X1 WE stays high while D toggles. A latch that draws 10 fJ
       more per WE pulse than sg13g2_dlhq_1 then still shows a ratio below
       1.0. In CFGDFF the master switches when D changes while CLK is low,
       before the output edge, and the falling CLK edge comes after it. A
       window around the output edge misses both, and an ideal source on D
       supplies charge that no supply figure counts.
     - high
     - A rule for the energy bench of step 4. In sequential cells D and WE
       (or CLK) are each driven through a kit sg13g2_buf_1 of their own whose
       supply is counted. Energy is integrated over whole write cycles that
       contain the D change, both WE or CLK edges and the settled output.
     - benches/energy_CFGLATCH_X1.sp (step 4b): D and WE each through a
       counted sg13g2_buf_1, windows of 8 ns holding the D change, the WE
       pulse and the settled output. The WE driver draws 15.7 and 16.6 fJ a
       write, near the cell's own 28.9 and 15.9 fJ, so a bench without it
       would have left out a third of the energy. The flip-flops follow in
       step 5 under their own ``crosspoint:spec:energy_`` rows.
   * - 2
     - Setup and hold searches have no bound on clock-to-output delay
     - A bisection that passes a trial whenever Q ends at the right value
       converges on the metastable edge, where clock-to-Q grows without
       bound, while the CLK to Q table is measured with D settled early. A
       timing tool then reports zero slack on a path that fails in silicon,
       and the rebuilt Liberty still matches the committed one because both
       come from the same search.
     - high
     - A rule for characterisation in steps 4 and 5. A trial passes only if
       the value is captured and the output delay is within 10% of its value
       with early, stable data. The constraint reported is the passing end
       of the final interval.
     - tests/test_char_rules.py (a delay of 1.0999 times the early-data
       delay accepted, 1.1001 times refused) and tests/test_char_setup.py,
       which applies D at one tabulated setup of CFGLATCH_X1 in a second
       simulation (step 4). CFGDFF_X1 follows in step 5.

Both cases hold for the plan as read. The first was not simulated, because
step 1 contains no energy bench. The second is answered in step 4 by the rule
of the characteriser.


3. Cases met in drawing MUX4C_X1
================================

The cases in Table 3 were found while MUX4C_X1 was laid out, each with the
layout or run that showed it.

.. list-table:: Table 3. Cases met in drawing MUX4C_X1
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Metal1 and GatPoly alone cannot wire a transmission-gate pair
     - In a pair with split gates, S0 runs from the upper half of one gate
       to the lower half of the other and S0B the other way, and both cross
       the shared node, which has to join its NMOS and PMOS diffusion. Three
       nets that cross one another in one place need three layers.
     - high
     - The shared node is joined across the rows on Metal2, so S0 crosses on
       GatPoly and S0B on Metal1. S0B, S1B and XB are joined on Metal2 too,
       which leaves the six channel tracks free for horizontal routes. X
       crosses the rows on a GatPoly riser, so no Metal2 lies over the
       output.
     - ``signoff run``: drc, lvs and abutment of MUX4C_X1. How the Metal2
       of the cell affects routing is measured with the routing tile in
       step 6, not built yet.
   * - 2
     - S0B has no track through the middle
     - The two pairs sit at the ends of the cell because each of them is
       closed by its data straps. With one S0 inverter, S0 and S0B both have
       to cross the clocked inverters and the output stage, where all six
       tracks are already taken.
     - medium
     - Each pair has its own S0 inverter, so only S0 crosses the middle. The
       cell has 24 transistors instead of 22. The second inverter does not
       switch while the selects are static, so it adds leakage and no
       energy per data transition.
     - lvs and logic of MUX4C_X1 in ``signoff run``.
   * - 3
     - Pin pads under Metal2
     - In the first drawing the S0 and S1 pads lay beside the Metal2 joins
       of S0B and S1B, so a router could not place a Via1 on them and keep
       the Metal2 space.
     - medium
     - The S0 pad moved to the other side of its gate and the S1 pad was
       made wider, away from the join.
     - tests/test_mux4c.py, a clear Via1 landing on every signal pin.
   * - 4
     - Area row reads the bounding box
     - The specification's area row for MUX4C_X1 takes the bounding box of
       the layout with the NWell and the rails, 46.36 um2, while its limit
       of 38.10 um2 is the boundary of sg13g2_mux4_1. A cell of exactly the
       kit cell's 21 sites misses it by 22%.
     - medium
     - None in this step. It is a stretch row, and the miss stands on the
       pending list as ``plan:area:MUX4C_X1`` until the cell is made
       narrower.
     - The stretch note of ``signoff run``.


4. Cases met in characterising CFGLATCH_X1 and MUX4C_X1
=======================================================

The cases in Table 4 were found while ``crosspoint char`` was written, each
with the run that showed it.

.. list-table:: Table 4. Cases met in characterisation
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Leakage read at the end of a transient
     - Read as the supply current at the end of a 20 ns step, the leakage of
       CFGLATCH_X1 with WE low came out at 685 pW in state !D&!WE&!Q at typ,
       where signoff's operating point gives 124 pW. Nodes between two off
       devices are still drifting, and signoff's arcs check failed on it.
     - medium
     - Leakage is found by operating point in each state, with the stored
       level set by nodeset.
     - The leakage items of signoff's arcs check at typ and slow.
   * - 2
     - One side state for both edges of a mux arc
     - In MUX4C_X1 the slowest side state of a select arc is often not the
       same for the rising and the falling output. At typ the side states
       move the S0 arcs by up to 38.8 ps (14.8%) and the data arcs by up to
       4.4 ps. One state for both edges would leave one table below the
       slowest state.
     - medium
     - The slowest state is picked for each output edge, and the grid is
       run for each state picked.
     - The delay items of signoff's arcs check, which compare each table
       with the slowest side state that its ``when`` allows.


5. Cases met in the pin-access repair
=====================================

The cases in Table 5 were found while the pin-access check was written and
the abutted pairs were routed (README, section 7), each with the run that
showed it. They follow finding 18 of the design review of the plan, the 23
Metal1 spacing violations between abutted MUX4C_X1 in a routed block.

.. list-table:: Table 5. Cases met in the pin-access repair
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Centre landings alone do not keep abutted pins apart
     - With A0 and A2 of MUX4C_X1 moved from 0.09 to 0.11 um off the
       edges, every Via1 at a pin centre kept half of M1.b inside the edge,
       yet the routed pairs block still ended at 3 Metal1 spacing
       violations. The router dropped a Via1 on the Metal2 track that
       crossed the left cell's A2 off its centre, and its pad reached
       within 0.105 um of the shared edge, facing a pad on the next cell's
       A0 (R0 R0, MX MX and R0 MY pairs alike).
     - high
     - A second rule of ``crosspoint pinaccess``, reach: a Via1 centred at
       either end of a shape's width keeps the same spaces, gated on the
       library. A0 and A2 are 0.22 um wide and stand 0.235 um in, using
       210 nm of the 260 nm slack of the 21-site width.
     - tests/test_pinaccess.py (a strap end 0.085 and 0.090 um in), the
       fault mux4c_edge_pin, and the pairs block at every track phase
       (tile/pairs/route_report.txt).
   * - 2
     - Pin centres under the cell's own Metal2
     - The centre of MUX4C_X1's A3 strap lay under the N23 jog on Metal2,
       and both shapes of S1 had Metal2 within 0.120 and 0.165 um of a
       Via1 at their centres, under Mn.b (0.21 um). The earlier test found a
       clear landing somewhere on each pin and passed, while the router
       lands at the centre or on a track.
     - medium
     - The right pair's jog runs at level 2 and N23 rises to level 3 on
       Metal1; the S1 pad reaches 90 nm further right. The landing rule
       requires one Via1 at a shape's centre clear of the cell's own Metal2.
     - tests/test_pinaccess.py on both library cells, in CI.
   * - 3
     - One kit cell has no centre landing on a pin
     - The only shape of D of sg13g2_sdfbbp_1 lies under the cell's own
       Metal2 at its centre, so no Via1 fits there. The kit's cells are the
       reference of the landing rule, and this one misses it.
     - medium
     - None: it is the kit's cell. The kit is reported and never gated,
       and the test lists the cell as an expected failure.
     - reports/pinaccess_kit.txt and tests/test_pinaccess.py.
   * - 4
     - The kit does not keep the reach rule
     - 26 of the 283 signal pins of the kit do not keep the reach, for
       example sg13g2_and2_1's A, where a Via1 at the shape's end reaches
       0.040 um outside the cell.
     - medium
     - None: the reach rule is the library's own. The kit is reported on
       it, and sg13g2_and2_1 stands beside each library cell in the pairs
       block.
     - reports/pinaccess_kit.txt and the kit-neighbour groups of the pairs
       block.


6. Cases met in the characterisation repairs
============================================

The first case in Table 6 was found while the internal power at heavy loads
and the capacitance of state-dependent inputs were repaired (findings 15 and
17 of the design review of the plan; README, section 13), with the run that
showed it, and the second while the constraint tables were applied with the
outputs loaded.

.. list-table:: Table 6. Cases met in the characterisation repairs
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Long ngspice commands are garbled without an error
     - The first sweep of MUX4C_X1's A0 through all 32 side states in one
       transient sent an ``alter`` of 2,491 characters for A0's PWL. ngspice
       reported nothing, A0 never rose, and only the characteriser's logic
       check stopped the run (X did not settle at 1). On a resistor deck, a
       1,078-character ``alter`` put 9.5 V on a 1.2 V source, while
       commands up to 1,026 characters were read whole.
     - high
     - The session refuses any command of over 1,000 characters, and the
       capacitance sweep runs four states a transient. Before this, the
       longest command of a characterisation run was 643 characters.
     - tests/test_char_waves.py (commands of 1,000 and 1,001 characters)
       and tests/test_char_pincap.py (every PWL of the sweep within the
       limit).
   * - 2
     - Keepers fed from the loaded Q
     - With 10 fF on Q and QN, CFGLATCH_X1 stored the wrong bit 5% over
       its tabulated setup.
     - high
     - Keepers take inner inverters, MB and SB. Constraints pass at every
       table load.
     - tests/test_char_load.py


7. Cases met in the energy benches
==================================

The cases in Table 7 were found while the energy and leakage benches of
CFGLATCH_X1 and MUX4C_X1 were written and checked (README, section 14), each
with the run that showed it.

.. list-table:: Table 7. Cases met in the energy benches
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A nodeset does not hold a stored bit
     - The first leakage deck set each latch's bit with ``.nodeset`` on Q
       and read the supplies at an operating point. Both CFGLATCH_X1 copies
       settled with Q high and both sg13g2_dlhq_1 copies with Q low, so the
       "stored 0" leakage of CFGLATCH_X1 read 150.4 pW of a stored 1. In the
       kit cell Q is buffered from the loop, so even an initial condition
       on Q was lost.
     - high
     - The bit is set by ``.ic`` on the node of the storage loop (Q in
       CFGLATCH_X1, qint in sg13g2_dlhq_1) and read at the end of a
       transient. The deck prints each copy's Q, and crosspoint.energy fails
       when it lies more than 10% of the supply off the bit's rail.
     - tests/test_energy.py: a stored 0 at 0.121 V of 1.2 V refused and at
       0.119 V accepted, a stored 1 at 1.07 V refused; the leakage equals the
       Liberty's operating points (145.177 against 145.176 pW).
   * - 2
     - Leakage of a held-high input missing
     - Reading the cell's supply alone gave CFGLATCH_X1 138.9 pW with 1
       stored and D high, against 145.2 pW in its Liberty, which counts the
       power of inputs held high. The rest is gate leakage into D.
     - medium
     - Each leakage copy has its own D source, whose power is counted for
       both cells alike.
     - tests/test_energy.py, within 2% of the Liberty states D&!WE&Q and
       !D&!WE&!Q (equal to 0.01 pW at both corners in the ``signoff run``
       of this step).
   * - 3
     - The kit's Liberty splits a driver's energy evenly between its edges
     - The hand check of finding 10 expects the driver alone to draw C V^2
       plus its Liberty energy rising and its Liberty energy falling. The
       kit's sg13g2_buf_1 tables give 5.72 and 5.66 fJ, while its extracted
       netlist draws 3.87 fJ over C V^2 rising and 7.59 fJ falling, when its
       first stage charges. Each edge misses by about 1.9 fJ, and both
       together agree to 0.8%.
     - medium
     - None in the kit. The hand check holds both edges together to 5%, the
       rising edge to 15% and the falling one to 50%, so a factor of 2 in
       C V^2 or in the internal energy, or a swapped edge, still fails.
     - tests/test_energy.py, driver alone.
   * - 4
     - The bench's input slews lie at the edge of the tables
     - The kit buffer drives the cells' inputs with 16 to 23 ps edges, and
       MUX4C_X1's A0 falls in 18.592 ps, under the least slew index of
       0.0186 ns, so a lookup of its Liberty stops.
     - medium
     - Lookups may run a tenth of the end interval past an index, along
       the end interval's line.
     - tests/test_energy.py: 0.99 and 1.01 tenths of the interval under
       the least index, and 1.01 over the greatest.


8. Cases met in CFGDFF_X1
=========================

The cases in Table 8 were found while CFGDFF_X1 was drawn, characterised and
measured against sg13g2_dfrbpq_1 (README, section 4), each with the run that
showed it.

.. list-table:: Table 8. Cases met in CFGDFF_X1
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A notch under the CLK bar
     - In the first drawing, the CLK export pad hung 70 nm below the bar
       that carries CLK across MA, 90 nm from the keeper's lower gate,
       which the bar also feeds. The kit's deck flagged Gat.b there,
       although both shapes are CLK.
     - medium
     - The gap between the gate and the pad is filled with GatPoly down to
       the pad's lower edge.
     - signoff's drc check on CFGDFF_X1.
   * - 2
     - A hold trial that keeps its bit
     - The first hold search stored a bit, clocked the same bit in again and
       moved D after the edge. signoff's arcs check clocks in a new bit and
       failed four hold entries, two at each corner: at the typical entry
       of -51.5 ps the cell still failed at -44.3 ps, from D = 1, CLK = 0
       and Q = 0.
     - high
     - A second trial writes the other bit with D moving after the edge,
       and passes only when the bit is stored within 10% of its delay with
       D moving late. Both trials must pass.
     - tests/test_char_flop.py (both trials required),
       tests/test_char_setup.py (the hold entry again in a deck of its
       own) and signoff's arcs check.
   * - 3
     - A nodeset on Q misses the master's bit
     - With CLK high the stored bit sits in the master loop, which Q does
       not feed back into. A nodeset on Q and QN alone gave the wrong state
       in all four CLK-high leakage states.
     - high
     - The leakage states also set MA and MB, and a net name that is not
       in the extracted netlist stops characterisation.
     - tests/test_char_flop.py (nodeset on internal nets, a missing net
       refused) and signoff's arcs check of the leakage states.
   * - 4
     - A write that did not take still gives a ratio
     - The energy post read the energies and the stored levels of the
       leakage copies, but not Q after each write, so a bench whose write
       failed would still print a ratio.
     - medium
     - Q after each write of both sides must lie within 10% of the supply
       of its rail, in the latch and the flip-flop benches.
     - tests/test_energy.py, the cell's write of 1 at 1.07 V and the kit
       cell's write of 0 at 0.13 V refused, of 1.2 V.
   * - 5
     - The flip-flop's hand check has two blind spots
     - The cell's share of each write is compared with the sum of its
       Liberty entries within 10% or 0.5 fJ. Q's and QN's rise and fall
       entries differ by less than 0.5 fJ, so an exchange of them passes,
       and the D rise entry is -0.82 fJ, so a factor of 2 in it passes.
     - medium
     - None yet. A swapped D or CLK edge, a factor of 2 in C V^2 and a
       factor of 2 in any CLK arc entry fail.
     - open; named in the hand-check rows of README, section 14.


9. Cases met in the esdcheck repair
===================================

The cases in Table 9 were found while esdcheck was taught the identity of each
rail and a source-contact setting for each cell (README, section 6), each with
the run that showed it. The repair itself answers findings 16 and 22 of Design
review of the crosspoint-cells plan.

.. list-table:: Table 9. Cases met in the esdcheck repair
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The VDD moves were caught by chance
     - The esdcheck of the previous release, run on each library cell with
       the VDD label moved onto each of its 12 unlabelled Metal1 nets,
       failed all 12, but only by ESD.NPN, because every such net reaches
       an NMOS drain that then reads as VDD-tied N+ beside a VSS source.
       A net with no N+ would have passed. The same run passed all 12
       copies with the VSS label moved.
     - high
     - The VDD net must reach a well tie and the VSS net a substrate tie,
       and a rail-tied source of the wrong type is an error. A cell that
       fails gets no figures.
     - tests/test_esd.py (every internal net of every cell, both rails),
       the cases of tests/cases/esd.py and the planted fault
       vss_label_moved.
   * - 2
     - Stopped cells counted as "no pair"
     - The LU.PNPN summary line counted every cell without a figure as no
       pair, so a library cell stopped by a rail error read as "LU.PNPN no
       pair in any cell".
     - medium
     - The line counts no pair and stopped cells apart ("not measured in 1
       for their errors").
     - tests/test_esd.py (a kit cell with a rail error).
   * - 3
     - An entry's currents are typed
     - An entry of cell_src_contacts must hold a count that follows from
       its own peak_ua or average_ua against 0.3 mA a contact, but the
       two currents are written into esd.yaml from the report of
       ``crosspoint contacts``, and nothing compares them with it. A stale
       figure after a redrawn output stage would keep the old count.
     - medium
     - None yet. No cell has an entry, so there is nothing to compare.
     - open; to be taken up with the first entry (TBUFC_X2).


10. Cases met in the antenna data
=================================

The cases in Table 10 were found while the LEF writer was given the kit's
antenna statements (README, section 12), each with the run that showed it.
The work itself answers findings 24 to 28 of Design review of the
crosspoint-cells plan, section 6: the read-back through OpenROAD (24), the
kit comparison with its bar (25), the fixed block (26), gate area on inputs
only with CFGLATCH_X1 Q as a case (27), and the kit pin labelled on Metal2
followed through Via1 with the pin list taken from the kit's LEF (28).

.. list-table:: Table 10. Cases met in the antenna data
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The read-back lost relative paths
     - OpenROAD runs in its own folder, so the first read-back given
       lef/CFGLATCH_X1.lef as a relative path, in the run that made the
       library table of README, section 12, ended with exit 1 and no
       figures. The tests had passed, because they give absolute paths.
     - medium
     - Every LEF path is made absolute before OpenROAD starts.
     - tests/test_antenna.py (a read-back given a relative path).
   * - 2
     - The kit report named this machine's kit folder
     - The first antenna_kit.txt named the kit's GDS and LEF by their
       full paths on this machine, so the committed report would differ
       from one rebuilt on a machine whose PDK_ROOT lies elsewhere.
     - medium
     - The report names the kit's files under $PDK_ROOT.
     - tests/test_antenna.py (the report from a kit folder reached by
       another path is the same text).


11. Cases met in the characterisation budget
============================================

The cases in Table 11 were found while characterisation was made to reuse
its work within each corner (README, section 13), each with the run that
showed it. The work itself answers findings 29, 30 and 32 of Design review
of the crosspoint-cells plan, section 6: targets in stage seconds with every
search ending on today's interval (29), the side-state sweep kept whole (30)
and one extraction step before every stage that reads a netlist (32).

.. list-table:: Table 11. Cases met in the characterisation budget
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An operating point is not the state that a lead-up leaves
     - The first form of the reuse started each constraint trial from an
       operating point, with the stored bit set by nodeset, in place of
       its lead-up steps. In a probe run of both corners, CFGDFF_X1's
       hold of D falling at typ moved from 0.259 to 0.143 ns at slews of
       2.5074 ns, and 27 entries of its typical setup and hold tables
       moved by more than one search interval. At 0.2 ns the hold
       capture's CLK to Q came out
       603.7 ps from the operating point against 610.0 ps after the
       lead-up, because an inner node of a keeper stack keeps -0.19 V of
       charge from the lead-up.
     - high
     - Each lead-up is run once a corner and its node volts start the
       trials through .ic lines; CLK to Q then comes out 610.05 ps.
     - tests/test_char_reuse.py (the shared lead-up against the whole run,
       and the operating point told apart from it).
   * - 2
     - A name of the contacts module hid the extraction step
     - contacts.py has its own STEP, the 2 ps time step of its deck, so
       the first message for a missing netlist read "the extraction step,
       2e-12, writes it".
     - low
     - The step is named as extracted.STEP through the module.
     - tests/test_contacts.py (a missing netlist and a missing driver
       netlist name make extract).

The cases in Table 12 were met while the rest of the CI run was made to
fit its budget (README, section 8), each with the run that showed it. The
work answers findings 31 and 33 of Design review of the crosspoint-cells
plan, section 7: the routed check measured on the pairs block, the layer
map resolved once and the projection made per cell family (31), and the
topology studies kept in CI as short decks with a committed whole study
whose digests a test recomputes (33).

.. list-table:: Table 12. Cases met in the test and sign-off budget
   :header-rows: 1
   :widths: 4 14 32 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A short window after an unmeasured step leaves energy in the next
     - In probe runs of the heavy-load second simulation at 300 fF, an
       unmeasured step of ramp + 2 ns left MUX4C_X1's X 9 uV from VDD
       (21 uV at slow), up to 6.7 aJ in the next measured step. With every
       other step of CFGDFF_X1 short, the CLK fall that flips the master
       put a supply-current tail of 6.3 aJ into the falling CLK to Q
       edge.
     - medium
     - Unmeasured steps take ramp + 2 ns + 1e4 s/F x load, the CLK fall
       before the compared edge keeps the long window, and a run fails
       where an output is more than 0.5 aJ from its rail at either end of
       a measured step or moves in an unmeasured one. The ten compared
       figures moved by at most 0.31 aJ.
     - tests/test_char_second.py (a kick of 9.9% and 10.1% of VDD, an
       output 4.1 and 4.2 uV from its rail), tests/test_char_energy.py.
   * - 2
     - An operating point alone does not store the flip-flop's first bit
     - Starting CFGDFF_X1's second simulation from a .nodeset of Q = 0,
       without the CLK pulse that stores the 0, read the rising edge's
       energy 40 aJ lower, 7.4% of the agreement bound.
     - low
     - The .nodeset stays, checked at the operating point, and the CLK
       pulse is kept in two short steps.
     - tests/test_char_second.py (an operating point that does not hold
       the stored bit).
   * - 3
     - Netlist order moves a study figure
     - With the drawn flip-flop candidate placed first in the whole deck,
       the kit's figure moved from 66.5371 to 66.5198 fJ (0.026%),
       because the solver orders its matrix by the netlist.
     - low
     - The whole decks include the drawn candidate's file after the
       others, and the short decks must equal the report within 0.1%,
       fifteen times under the closest margin (tg_tri under tri_tg,
       1.5%).
     - tests/test_topology.py (the short figures against the report).
   * - 4
     - The flow's finish target does not follow on from a routed block
     - After `make pairs`, the flow's finish target ran the whole flow
       again from synthesis (194 s), because an intermediate file of
       synthesis is removed once the flow has used it.
     - low
     - `tile/pairs/run.sh --finish` runs the flow to 6_final in one call,
       and `make pairs-routed` uses it before the routed check.
     - tests/test_pairs.py (the report names the flow's end).
