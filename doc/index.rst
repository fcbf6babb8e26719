hitmr library
=============

Design
------

hitmr cells are double height (7.56 um) and fit the 3.78 um rows of sg13g2_stdcell. Metal1 rails 0.44 um wide lie at y = 0 (VSS), 3.78 um (VDD) and 7.56 um (VSS), so the rails read VSS, VDD, VSS from the bottom in orientation N and FS alike. The two VSS rails are labelled pieces of one port, which the level above joins. The lower half is laid out as an unflipped kit row and the upper half as its mirror, with one NWell over both PMOS rows. Substrate and well ties sit under the rails, so no tap cell is needed.

Cell widths are multiples of 0.48 um. Every cell uses the library's own site hitmr_dbl (0.48 by 7.56 um, symmetry X and Y), which is defined in lef/hitmr.lef. A block must lay rows of this site only where the lower rail is VSS.

Devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um at 1.2 V. Nets that join the two halves cross the VDD rail in GatPoly, as one gate line through both halves with the well tie cut around it. No metal above Metal1 lies within 0.43 um of a rail centre, because the block's power grid drops via stacks onto the rails. Pins are Metal1 bars in a channel, each long enough for two Via1 sites on the 0.48 um grid with the track above it kept clear. Metal2 inside a cell runs vertically over diffusion contact columns (x = 0.26 + 0.68 k um), not on the block's Metal2 track grid; it lies inside the pin of its net or in OBS in the LEF.

Generator
---------

``make cell CELL=NAME`` runs the generator on one cell description in hitmr/cells, one step a module:

1. hitmr.circuits reads the description and checks it: every device has its terminals, every net is declared, every width is positive and on the 10 nm grid, and the kit is ihp-sg13g2 (hitmr.tech).
2. hitmr.tech holds the template's numbers, each rule with its section of the SG13G2 Layout Rules, and the number of Metal1 tracks that a half's channel holds between its tallest NMOS and PMOS.
3. hitmr.place orders the fingers with CP-SAT: the half, column and orientation of every finger, diffusion shared only on one net, a gate line through both halves for every net that reaches both, and in each half no more segments over a column than its tracks (the density constraint). It minimises the sum of the width (1000 for each position of 0.34 um), 2500 for every diffusion stub that would have to cross another net's segment, and the segments' spans in positions.
4. hitmr.place.assign_tracks, a second CP-SAT model on the fixed placement, gives each net's segment its track.
5. hitmr.route routes each half with z3 over the Metal1 tracks and Metal2 columns, with the spacing of Via1 landings and gate pads written into the constraints. It first allows no more metal than the straight routes of the track assignment, then a fixed series of larger budgets, and last none.
6. hitmr.draw draws the layout with klayout.db into build/gds/CELL.gds, and hitmr.abstract writes the LEF from the drawn shapes.

Every solver call has one worker, a fixed seed and a limit by count (CP-SAT deterministic time, z3 rlimit); an undecided call stops the cell with its name and step. The generator tries a fixed list of foldings (as described, then the widest device of each kind in two fingers, then the two widest), and for each up to four placements, each excluding those before; there is no other router. hitmr_stbuf_1 is routed with its output inverter in two fingers.

Cells
-----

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
     - not built
   * - hitmr_nmaj3_1
     - Y = !(A&B | B&C | C&A)
     - A, B, C, Y, VDD, VSS
     - not built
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

``make library`` writes every view into build/, where signoff reads them, and ``make views`` copies them into the repository. signoff's rebuilt check holds the committed views equal to a fresh build, Liberty figures within 1% or 0.5 ps.

Characterisation
----------------

The characteriser simulates build/extracted/CELL.spice at each corner with the kit's models. One ngspice process runs every point of one arc, in its own folder under build/characterise, and the processes share the cores. The grid is the kit's 7 x 7 grid (input transition 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF). The input is a straight ramp whose 20 to 80% time is the table's transition.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input at 50% of VDD to output at 50%
   * - transition
     - output from 20% to 80% of VDD
   * - internal energy
     - energy drawn from VDD over the transition, less leakage and, on a rising output, less the load's C VDD^2
   * - leakage
     - power from every source in each input state, and their mean as the cell's figure
   * - input capacitance
     - input charge over the swing on a rising and on a falling input, at a 0.0966 ns transition with the output unloaded

The Verilog model's specify delays are the typical tables at 0.0966 ns and 0.0234 pF. A Schmitt input switches at VIH or VIL rather than at 50% of VDD, so its delay includes the time the input takes from 50% to the threshold, which grows with the input transition.

Studies
-------

The Schmitt thresholds page compares the hand forms with the extracted sweeps, the Monte Carlo page lists every mismatch sample of the hysteresis rows, and the kit comparison page sets hitmr_stbuf_1 beside sg13g2_buf_1.

Block
-----

flow/block holds tmr_bank, an 8-bit register bank with three copies of kit flip-flops, a majority vote of each bit, and hitmr_stbuf_1 on every data input and on the enable (nine instances). ``make block`` runs it through OpenROAD-flow-scripts on the ihp-sg13g2 platform with the stock power grid, into build/block, and then a second time into build/block_stripe with two of the buffers fixed under TopMetal1 stripes.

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

The sign-off corners are typ_1p20V_25C (tt, 1.2 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C). Items that are not met or not built yet are listed in signoff/pending. The findings of the design review and the tests that cover them are on the Design review page, and the CI budget is on the CI budget page.
