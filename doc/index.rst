hitmr library
=============

Design
------

hitmr cells are double height (7.56 um) and fit the 3.78 um rows of sg13g2_stdcell. Metal1 rails 0.44 um wide lie at y = 0 (VSS), 3.78 um (VDD) and 7.56 um (VSS), so the rails read VSS, VDD, VSS from the bottom in orientation N and FS alike. The two VSS rails are labelled pieces of one port, which the level above joins. The lower half is laid out as an unflipped kit row and the upper half as its mirror, with one NWell over both PMOS rows. Substrate and well ties sit under the rails, so no tap cell is needed.

Cell widths are multiples of 0.48 um. Every cell uses the library's own site hitmr_dbl (0.48 by 7.56 um, symmetry X and Y), which is defined in lef/hitmr.lef. A block must lay rows of this site only where the lower rail is VSS.

Devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um at 1.2 V. Nets that join the two halves cross the VDD rail in GatPoly, as a gate line through both halves or a poly jumper, with the well tie cut around it. No metal above Metal1 lies within 0.43 um of a rail centre, because the block's power grid drops via stacks onto the rails. Every signal pin offers at least two Via1 sites on the block's 0.48 um Metal2 grid, in the cell as placed and mirrored. A site is a place on the pin's Metal1 where a Via1 landing fits and a vertical Metal2 run of the minimum Metal2 area (0.72 um at 0.20 um width) can be drawn inside the rail keep-outs with M2.b to every other net's Metal2 and V1.b to every other net's Via1. Metal2 inside a cell runs vertically on the same grid and lies inside the pin of its net or in OBS in the LEF.

Generator
---------

``make cell CELL=NAME`` runs the generator on one cell description in hitmr/cells, which hitmr.circuits reads. The generator is the package hitmr.layout, one module a step. A small cell (a buffer or a voter) is one block, and every block spans both halves of the cell. A description with [[block]] tables names the devices of each block, and its blocks are drawn one at a time and assembled side by side (section Assembly).

.. list-table::
   :header-rows: 1

   * - step
     - module
     - tool
     - result
   * - description
     - hitmr.circuits
     - Python
     - the devices and nets of a cell, its blocks, the nets between blocks, and the halves and reserve that the description states
   * - technology
     - hitmr.layout.tech
     - Python
     - every rule with its section of the SG13G2 Layout Rules (Via2 and Metal3 included), the row limits, the column and track grid
   * - placement
     - hitmr.layout.place
     - CP-SAT
     - the half, gate column and orientation of every finger, and the column of every rail crossing
   * - tracks
     - hitmr.layout.tracks
     - CP-SAT
     - the fixed shapes of the placed block, the state of every Metal1 node, and a window for every net
   * - routing
     - hitmr.layout.route
     - z3
     - Metal1, Via1 and Metal2 of every net of the block
   * - width search
     - hitmr.layout.search
     - Python
     - the widths and placements of one block in turn, and the drawing of the first one that routes
   * - assembly
     - hitmr.layout.assemble
     - Python
     - the cell, either one block from the width search or several blocks side by side with the nets between them
   * - nets between blocks
     - hitmr.layout.bridge
     - z3
     - Via1, Metal2, Via2 and Metal3 of every net between blocks
   * - drawing
     - hitmr.layout.draw, hitmr.layout.abstract
     - klayout.db
     - build/gds/CELL.gds and the cell's LEF macro

Grid
~~~~

Source, gate and drain each own a column of a 0.34 um grid (x = 0.26 + 0.34 j um), so neighbouring devices share a diffusion column. Each half holds nine horizontal Metal1 tracks at the same pitch, from 0.52 um above its VSS rail (M1.e from the 0.44 um rail) to 3.24 um. Metal1 runs over the diffusion rows as well as between them. Every node of the grid is free, owned by a contact stripe, or held to the net of a stripe within M1.b of it, and the free tracks at every column follow from the drawn devices. NMOS fingers are at most 0.84 um and PMOS fingers 1.20 um wide, so that a gate contact still fits between the rows, and wider devices are folded into equal fingers. A signal junction carries one contact at its rail side, and a supply junction up to two. Metal2 runs vertically on the block's 0.48 um grid and meets Metal1 through a Via1 whose landing lies on a Metal1 wire between two columns. Via1 and Metal2 are kept to tracks 1 to 7, so that no metal above Metal1 comes within 0.43 um of a rail centre.

Placement
~~~~~~~~~

One CP-SAT model places both halves of a block at a given width. An NMOS and a PMOS finger share a gate column only when they share a gate net. Neighbouring fingers of a row share their diffusion column only on one net, and an empty gate column breaks the diffusion. A net with terminals in both halves crosses the VDD rail in GatPoly. Where the devices of a column gate with the net in a half, their gate line runs on across the rail and the crossing costs no column of its own. Elsewhere the net crosses as a poly jumper, whose column must be free of PMOS of other gates in both halves. An NMOS of another gate may stay under a jumper, and its poly then ends in the channel, with the jumper's contact two tracks or more above its own. The well tie is cut around every crossing. The jumper keeps 0.285 um from the centre of every contact in the PMOS row beside it (half the gate, Gat.d, Cnt.c and half a contact), which the 0.34 um grid gives.

A supply junction on the row away from its rail (VDD of M3 and VSS of M6 in the Schmitt trigger) must not lie under the other supply, and the other row of its column holds the same supply or no diffusion. It reaches its rail through Via1 and Metal2 to the last Via1 track before the rail (track 7 below VDD, track 1 above VSS) and through Metal1 from there, so that the tracks between stay open to other nets. Its own Metal1 keeps to its stripe's tracks, that last Via1 track and the track next to the rail. At every diffusion column of a half, the signal nets whose terminals lie on both sides must fit the free tracks, which are counted once for the block at a contacted column between its tallest NMOS and PMOS. At every gate column of a half, the nets that pass over the column and the contact of its gate net together must fit the same count. The gate net's own wire can run on its contact's track, so it is not counted twice. A gate line that runs on through the rail needs its contact in one half only, and the model then leaves that contact out of the count of both halves, because it does not choose the half.

The objective is 10 for every slot up to the last one used in the fuller half, the sum of the nets' spans in each half, 2 for each rail crossing, 8 for each half in which a crossing is a jumper, and 20 for each far-row supply junction without the same supply in the other row. The first term spreads a block over both halves. It is weighed against the crossings that spreading costs rather than placed above them, because a small block spread by force takes more rail crossings than its routing can carry. The placements of a width are solved one at a time, each when the search asks for the next. Each excludes the placements before it by a no-good on the half, slot and terminal nets of every finger, whichever finger of its device holds the place, so that two placements that differ only in the order of one device's fingers are one.

Track assignment and routing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The track step gives each net a window in each half: the columns between its terminals (widened for a port until two Via1 sites on the 0.48 um grid fit) and one or two trunk tracks, chosen by CP-SAT with no two trunks on one track over the same columns. Ports are placed on tracks with at least two free Via1 sites, and a trunk that lies between another net's stripe and that net's own trunk costs 20. A port whose half the assembly fixed is drawn in that half. Any other port is drawn in the half where it has more terminal columns. A port with as many terminal columns in each half is drawn in the half with fewer fixed or blocked Metal1 nodes over its columns and one column either side, and in the lower half where both have as many. z3 then routes the block over a grid of Metal1 nodes, Via1 landings and Metal2 nodes. Every node holds one net at most, and every spacing conflict (a gate contact's Metal1 end, a Via1 landing beside a wire, two Via1 one track apart) is an exclusion. Connection is proved by levels: every piece of a net except its root has a neighbour of the same net with a lower level. The first call keeps horizontal wires to the windows' tracks and the tracks beside them at a quarter of the rlimit, and a second call, made only if the first does not end satisfiable, allows them anywhere over the windows' columns. The routing found is pruned to a spanning tree of each net, and two more calls bound the Via1 and Metal2 count and then the Metal1 edges below those of the pruned routing.

The first routing holds one Via1 site a port. An inner port, a net that joins the block to another block, holds one site in every routing, because the assembly reaches it on Metal3. A held site keeps clear the neighbours of its Via1 landing and, in the one or other direction, the four Metal2 nodes (three at the end tracks) that a run of the minimum Metal2 area and its M2.b spacing reach, never the whole column. After routing and drawing, the sites of every pin are counted on the drawn layout (hitmr.layout.sites) in both orientations. A block with a pin of the cell that has fewer than two sites, or whose first routing ended unknown, is routed again with two sites held at distinct Metal2 columns for each pin of the cell, and its sites are counted again. A first routing that is unsatisfiable is final, because holding more sites cannot help.

The drawing fails its own checks where a gap within one net's Metal1 or Metal2 stays below the space rule after filling, where a piece of Metal1 is below the minimum area, or where Metal1 lies closer than M1.e (0.22 um) to a piece of Metal1 wider than 0.30 um over a parallel run longer than 1.0 um. The pieces wider than 0.30 um are found as the kit's deck finds them, by shrinking the Metal1 by half that width and growing it back.

The width search starts at the fewest gate positions that hold every finger in the two halves. At each width the placements are routed in turn. A placement whose track step or routing is unsatisfiable or unknown at its limit, or whose drawing fails its own checks, is followed by the next. Up to twenty placements are tried at the first width where CP-SAT finds one and up to five at each wider width, at most forty in all. A width whose placements are used up or all fail, or whose first placement call ends undecided at its limit, is widened by one gate position (0.68 um), up to eight gate positions beyond the width where the search starts. A block that no width routes stops with its name, its counts, and the number of placements that failed at each step. Every solver call has one worker, a fixed seed and a limit by count (CP-SAT deterministic time, z3 rlimit). Every undecided and unknown call is kept in the cell's statistics with its step, width and limit, and the Generator page lists them, so that a search that stopped early is never taken for a proof. The same description gives the same GDS byte for byte.

Assembly
~~~~~~~~

A cell whose description states [[block]] tables is drawn block by block. Besides the devices of each block, the description may state the nets between blocks (joins, which must equal the nets that reach devices in more than one block), the half of a net (halves) and the number of Metal3 tracks a half that must stay free over the whole cell (reserve). The half of every net between blocks is fixed before any block is placed, as the description states it, or else lower and upper in turn by name. Each block is then a circuit of its own, whose ports are the cell's pins that it reaches and its inner ports, and it goes through the width search with those halves fixed. The blocks are placed side by side in the order stated, and the pin shapes and labels of inner ports are left out.

hitmr.layout.bridge routes the nets between blocks on horizontal Metal3 in one z3 problem. Metal3 tracks lie at the 0.42 um pitch of the kit's tech LEF, and their wires keep 0.43 um from every rail centre, which leaves six tracks a half (0.84 to 2.94 um above the rail below). Each terminal drops from its net's track to one of its block's held Via1 sites through Via2, a vertical Metal2 run of at least the minimum area, and Via1. The problem has one Boolean for each possible drop, wire and free track. Every net takes one track and one wire, each of its terminals takes one drop, and every two choices that break a rule together exclude each other. The shapes already drawn are blockages (every block's Metal1, Via1, Metal2, Via2 and Metal3), and so is a Metal2 run of the minimum area at each held site of the cell's pins, so that the pins keep their sites. Where the description states a reserve, at least that many tracks a half stay free over the whole width for the nets of the level above. The first check has an rlimit of 20,000,000, and up to two more, at a quarter of it each, shorten the total Metal2 drop length. The drawn shapes are then checked for shorts, spacing, the wider spacing beside wide lines, minimum area, enclosures, the rail keep-out, and half a space from the cell's sides. A net that cannot be routed stops the cell with the names of the nets in the unsat core, and a check that ends unknown stops it too, so no GDS is written. Metal3 is an obstruction in the LEF, whatever its net.

The widths, solver counts and CPU times of every cell, of the generator's test circuits and of the flip-flop copy are on the Generator page.

Cells
-----

hitmr_nmaj3_1 is the ten-transistor mirror majority gate: the NMOS network (A and B in series) in parallel with (C in series with A or B) pulls Y low, and the PMOS network of the same form pulls it high. A and B each drive two NMOS and two PMOS gates and C one of each. hitmr_maj3_1 is the same gate with an output inverter from its inner net Y1 to X.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - pins
     - status
   * - hitmr_stbuf_1
     - X = A through a Schmitt trigger
     - A, X, VDD, VSS
     - layout, views and Liberty at both corners
   * - hitmr_stbuf_2
     - as hitmr_stbuf_1 with twice the output drive
     - A, X, VDD, VSS
     - not built
   * - hitmr_maj3_1
     - X = A&B | B&C | C&A
     - A, B, C, X, VDD, VSS
     - layout, views, Liberty at both corners and the vote bench; the block to come
   * - hitmr_nmaj3_1
     - Y = !(A&B | B&C | C&A)
     - A, B, C, Y, VDD, VSS
     - layout, views, Liberty at both corners and the vote bench; the block to come
   * - hitmr_tmrdfpq_1
     - three flip-flops on rising CLK, voted Q
     - CLK, D, Q, VDD, VSS
     - not built
   * - hitmr_tmrdfrbpq_1
     - as hitmr_tmrdfpq_1 with asynchronous reset, active low
     - CLK, D, RESET_B, Q, VDD, VSS
     - not built
   * - hitmr_tmredfpq_1
     - as hitmr_tmrdfpq_1 with data enable and a feedback voter in each copy
     - CLK, D, DE, Q, VDD, VSS
     - not built
   * - hitmr_tmrsdfpq_1
     - as hitmr_tmrdfpq_1 with scan mux
     - CLK, D, SCD, SCE, Q, VDD, VSS
     - not built
   * - hitmr_tmrstdfpq_1
     - as hitmr_tmrdfpq_1 with a Schmitt trigger in front of each copy's D
     - CLK, D, Q, VDD, VSS
     - not built

Views
-----

.. list-table::
   :header-rows: 1

   * - view
     - path
     - written from
   * - layout
     - build/gds/CELL.gds (not committed)
     - the generator
   * - abstract
     - lef/hitmr.lef
     - the drawn shapes
   * - schematic
     - spice/hitmr.spice
     - the circuit description
   * - Verilog model
     - verilog/hitmr.v
     - the circuit description, with specify delays from the typical Liberty
   * - timing and power
     - lib/hitmr_typ_1p20V_25C.lib, lib/hitmr_slow_1p08V_125C.lib
     - the characteriser, on the netlist that ``signoff extract`` writes

Package
-------

The Python package follows the flow, one subpackage a stage, and the command line sits on top of them. No module imports one that imports it back.

.. list-table::
   :header-rows: 1

   * - subpackage
     - modules
     - contents
   * - hitmr.circuits
     -
     - the cell descriptions, read by every step
   * - hitmr.layout
     - tech, place, tracks, route, search, assemble, bridge, draw, abstract, sites, checks
     - the generator, the LEF abstract, the pin-site count and the rail clearance
   * - hitmr.views
     - netlists, verilog, liberty
     - the schematic, Verilog and Liberty views
   * - hitmr.characterise
     - spice, arcs
     - the corners and ngspice runs, and the delay, power and capacitance tables
   * - hitmr.studies
     - schmitt, montecarlo, kitcompare, votecompare, comparison, pages
     - the study pages of doc/ and their shared page writers
   * - hitmr.block
     - check
     - the block's netlist check after place and route
   * - hitmr.cli
     -
     - the commands of the Makefile, but for the block check, and of the study pages

``make library`` writes every view into build/, where signoff reads them, and ``make views`` copies them into the repository. signoff's rebuilt check holds the committed views equal to a fresh build, Liberty figures within 1% or 0.5 ps.

Characterisation
----------------

The characteriser simulates build/extracted/CELL.spice at each corner with the kit's models. One ngspice process runs every point of one arc, in its own folder under build/characterise, and the processes share the cores. The grid is the kit's 7 x 7 grid (input transition 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF). The input is a straight ramp whose 20 to 80% time is the table's transition. An arc is simulated once for every state of the other inputs that lets its input decide the output, so each voter input is simulated with the other two at 0 and 1 and at 1 and 0. At each grid point the table keeps the delay of the slowest state, with the transition and energy of that same state.

Each point runs for a least window, 0.5 ns plus 20 ns per pF of load past the end of the input ramp, and then on until the output lies within 0.01% of VDD of its rail, so that the load's charge has been drawn from VDD before its C VDD^2 is taken off. ngspice ends the point at the first time step that meets both conditions. A point whose output has not settled 100 ns after its least window fails the characterisation.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input at 50% of VDD to output at 50%
   * - transition
     - output from 20% to 80% of VDD
   * - internal energy
     - energy drawn from VDD from the start of the run until the output has settled, less leakage and, on a rising output, less the load's C VDD^2
   * - leakage
     - power from every source in each input state, and their mean as the cell's figure
   * - input capacitance
     - input charge over the swing on a rising and on a falling input, at a 0.0966 ns transition with the output unloaded

The Verilog model's specify delays are the typical tables at 0.0966 ns and 0.0234 pF. A Schmitt input switches at VIH or VIL rather than at 50% of VDD, so its delay includes the time the input takes from 50% to the threshold, which grows with the input transition.

Studies
-------

The Schmitt thresholds page compares the hand forms with the extracted sweeps, the Monte Carlo page lists every mismatch sample of the hysteresis and vote rows, and the kit comparison page sets hitmr_stbuf_1 beside sg13g2_buf_1 and each voter beside its kit composition.

Block
-----

flow/block holds tmr_bank, an 8-bit register bank with three copies of kit flip-flops (sg13g2_dfrbp_1) and hitmr_stbuf_1 on every data input and on the enable (nine instances). hitmr_maj3_1 votes each bit of the output (eight instances). Each copy reloads through a feedback voter of its own, so that an upset voter corrupts only one copy. The feedback voter is hitmr_nmaj3_1 over the three flops' inverted outputs (24 instances), which gives the true vote without an inverter because the majority function is self-dual. The block therefore places and routes every row cell of the library. ``make block`` runs it through OpenROAD-flow-scripts on the ihp-sg13g2 platform with the stock power grid, into build/block, and then a second time into build/block_stripe with two of the buffers fixed under TopMetal1 stripes.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - library views
     - ADDITIONAL_LEFS, ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_GDS from build/
   * - fast corner
     - no Liberty yet. The platform sets no CORNERS, so the flow reads only the typical Liberty
   * - rows
     - ADDITIONAL_SITES = hitmr_dbl, whose rows start on the VSS rails
   * - protection
     - hitmr_* in DONT_USE_CELLS, and every hitmr instance dont_touch before the floorplan
   * - core
     - (17.76, 18.9) to (123.36, 124.74) um, on the 0.48 um site grid
   * - Metal2 tracks
     - pitch 0.48 um from x = 0 (flow/block/make_tracks.tcl), so that every pin's two Via1 sites lie on tracks. The platform's own pitch of 0.42 um misses them

The stock global_connect skips dont_touch instances, so the dont_touch hook joins the hitmr cells' supply pins to VDD and VSS itself. The flow leaves the nine input ports unbuffered, because each drives a dont_touch buffer.

Rules for parts not built yet
-----------------------------

These rules come from a second review of the plan (Design review page, cases from the second review). Each part is listed in signoff/pending until it is built, and each rule is part of its description.

- TMR flip-flop placement: sensitive diffusions of different copies (storage and clock nodes) keep a minimum distance, with its published source, as a hard constraint of the placement; the distance is measured on the drawn layout and reported for each flip-flop.
- Constraint searches of the TMR flip-flops (setup, hold, recovery, removal and pulse width): a trial passes only if Q and the storage nodes of all three copies hold the right value after the edge.
- CLK to Q of the TMR flip-flops: also characterised with each copy in turn held at its old value; the slowest result is published for setup analysis, and the delay with all copies switching is kept for hold analysis.
- hysteresis_tmrstdfpq_1: the bench reads all three filtered nodes in every run and prints the least width, the VIH furthest from 66.5% and the VIL furthest from 33.5% of VDD.

The sign-off corners are typ_1p20V_25C (tt, 1.2 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C). Items that are not met or not built yet are listed in signoff/pending. The findings of the design review and the tests that cover them are on the Design review page, the TMR flip-flops and the separation of their copies on the TMR flip-flops page, and the CI budget is on the CI budget page.
