Design review
=============

The plan was reviewed before design work began, and one finding (11) was added from a place-and-route run afterwards. The table gives each finding, the change made to the plan, and the test or run that covers it at present. A row marked open names the part of the plan that will cover it once that part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - number
     - finding and failing case
     - severity
     - fix
     - covered by
   * - 1
     - A 15% hysteresis floor does not catch a cut M3. With M3 cut, M6 alone still lowers VIL, so the trigger keeps about 16% of VDD in width, while the intact trigger has 29 to 31%.
     - high
     - The width floor is 22% of VDD, VIH has a lower bound of 58% and VIL an upper bound of 42%, so each feedback device has its own bound. A second fault cuts M6.
     - The faults cut_m3_feedback and cut_m6_feedback (tests/faults) are caught by spec:stbuf_1_hysteresis in ``signoff run signoff/hitmr.toml`` at commit bc11eda. With M3 cut the width falls to 14.2% of VDD and VIH to about 50%, and with M6 cut the width falls to 14.0% and VIL to about 51%, at slow_1p08V_125C. The intact cell as drawn at commit eee4b1b keeps at least 28.9% over 200 mismatch samples (Monte Carlo page), and both faults are still caught in the CI run of that commit.
   * - 2
     - Cell Metal2 near the middle VDD rail shorts to the block's power grid, whose via stacks put Metal2 pads on the rails wherever a stripe crosses them. One crossing collides in about 3.7% of placements, so a block with 20 to 40 crossings shorts with a probability of 50 to 80%.
     - high
     - No metal above Metal1 lies within 0.43 um of a rail centre. Nets between the halves cross in GatPoly, as a gate column through both halves or a poly jumper through a gap in the well tie.
     - tests/test_layout.py::test_no_metal_above_metal1_near_a_rail runs hitmr.layout.checks.rail_clearance (Via1, Metal2, Via2 and Metal3 against 0.43 um) on every generated cell, tests/test_assembly.py::test_no_metal_above_metal1_near_a_rail runs it on both flip-flop copies, whose nets between blocks are on Metal3, and tests/test_layout.py::test_halves_meet_in_poly_only checks that no metal but VDD's lies on the middle rail. The check itself is tested with a bar just inside and just outside the limit. The block's second placement (build/block_stripe) fixes two hitmr_stbuf_1 under TopMetal1 stripes of the stock grid, one under a VDD and one under a VSS stripe, before global placement, and ``signoff run signoff/hitmr.toml --only routed -D block=block_stripe`` passes its DRC and LVS in every CI run.
   * - 3
     - The block flow deletes or exchanges hitmr cells. remove_buffers removes buffers, and repair_timing's unbuffer, sizeup and swap can exchange cells with equal footprints, so the routed check finds cells missing.
     - high
     - Every hitmr instance is set dont_touch before the floorplan, every hitmr cell is in DONT_USE_CELLS, and each cell has its own cell_footprint.
     - flow/block/config.mk puts hitmr_* in DONT_USE_CELLS, and flow/block/dont_touch.tcl sets every hitmr instance dont_touch in PRE_FLOORPLAN_TCL, before remove_buffers and repair_timing. ``make block`` runs hitmr.block.check on both placements, which compares the hitmr instances of the synthesised and the final netlists (none removed, swapped or added), and the routed check finds every row cell as drawn. tests/test_blockcheck.py holds the check's own cases. Each cell has its own cell_footprint in the Liberty.
   * - 4
     - A single feedback voter shared by the three copies of hitmr_tmredfpq_1 is a single point of failure. A strike on it just before a clock edge with DE low writes the wrong value into all three copies, and a bench that strikes only storage nodes passes.
     - high
     - Each copy has its own feedback voter beside the output voter. The upset bench strikes each feedback voter around the clock edge (row tmredfpq_1_holds_voter_strike).
     - Open. Covered by the held figure at both corners and the fault shared_feedback_voter once hitmr_tmredfpq_1 is built.
   * - 5
     - Characterisation does not fit CI. Three corners of 7 x 7 flip-flop tables and 4 x 4 constraint tables with 10 bisection steps need about 410 CPU minutes.
     - high
     - Liberty is made at tt and ss first and at ff once the measured cost fits. Flip-flop delay tables may drop to 5 x 5. Constraints use a 2 x 2 grid and 6 bisection steps from a bracket. One ngspice process runs every point of an arc.
     - Liberty is made at typ_1p20V_25C and slow_1p08V_125C. One ngspice process runs the 49 points of one arc at one corner. For hitmr_stbuf_1 both corners cost 50 s of CPU, and for the two voters, whose arcs run from both side states, 1,400 s of CPU and 731 s of wall time under ``taskset -c 0,1`` at commit 2c975bf (CI budget page, Voters on two cores). The CI run of commit 67f8514 took 31 minutes on two cores. The flip-flop tables and constraint searches are open until the flip-flops are built.
   * - 6
     - Mismatch rows for upset masking do not fit CI. Five flip-flops with 200 samples of 2 to 5 s each need 1,000 transient runs, about 46 minutes on two cores.
     - high
     - Upset rows run at every corner without mismatch. Mismatch rows are kept for hysteresis (three cells) and voting (two voters). The locked specification has this form.
     - The hysteresis mismatch rows of hitmr_stbuf_1 run 200 samples in 114 s of CPU at commit bc11eda, and the four vote rows of the two voters run 404 samples in 726 s of CPU, 370 s wall under ``taskset -c 0,1`` at commit 2c975bf (CI budget page). Upset rows and their benches are open until the flip-flops are built.
   * - 7
     - Every planted fault rebuilds and characterises the whole library, so three faults cost three full builds.
     - high
     - ``make cell CELL=NAME`` regenerates one cell without characterisation, and every fault uses it as its build. voter_bypassed names a corner row, not a mismatch row.
     - ``make cell CELL=NAME`` regenerates one cell's layout, its macro and the netlists in build/ without characterisation, in 6.0 s on one core for hitmr_stbuf_1 at commit a71f4e4 (CI budget page, generation). It is the build of both faults, and the faults check took 28 s for the two at commit bc11eda.
   * - 8
     - With one voter input stuck, most delay measures of the vote bench find no crossing, and the run is voided instead of failed.
     - medium
     - correct is computed from level samples after each settle time, which always exist. The delay measures are listed in may_fail, and the worst delay is taken over the changes that switched.
     - benches/vote_maj3_1.sp and benches/vote_nmaj3_1.sp sample the output after each of the 24 single-input changes and list the crossing measure in may_fail. The fault voter_input_stuck (input C of hitmr_maj3_1 tied to VSS inside the cell) fails spec:maj3_1_votes with correct = 0 at both corners and no void run, in ``signoff run signoff/hitmr.toml --only faults`` at commit 9d93022 of the bench branch (the same files as 1a47612). tests/test_vote.py holds the bench's worst delay to the slowest of twelve single-edge runs of the extracted hitmr_maj3_1 within 3%.
   * - 9
     - A half's channel holds only a few Metal1 tracks, and widening the cell adds none, so a retry loop that only widens returns the same failing order.
     - medium
     - The track count is computed from the rules and the drawn devices. Placement has a density constraint at each column boundary, and the tallest devices are folded before the cell is widened.
     - In the second form of the generator Metal1 also runs over the rows, and each half has nine tracks (tests/test_generator.py::test_track_grid_from_the_rules). The free tracks at a contacted column follow from the drawn stripes: five between kit-sized rows (test_free_tracks_at_a_contacted_column). test_density_one_track_below_the_need_fails and test_density_at_the_need_succeeds place the mirror majority gate at 7 sites with 0 tracks a cut (infeasible) and 1 (solved). At a gate column the contact of its gate net is counted against the same free tracks (test_gate_column_leaves_a_track_for_its_contact and test_gate_contact_tracks_beside_kit_sized_devices). Devices wider than a row allows are folded before placement (hitmr.layout.place.fold), and a width is widened only after twenty placements fail at the first width that places or five at a wider one, at most forty in all (test_first_width_takes_twenty_placements_and_wider_ones_five). The drawn checks on hitmr_tmrdfpq_1 are open until that cell is built.
   * - 10
     - The sizing loop cannot finish one pattern-search step of a TMR flip-flop with 80 free widths.
     - medium
     - Widths are tied by role, so a flip-flop has about eight variables, and ``make optimise CELL=NAME`` sizes one cell.
     - Open. Covered by a timed ``make optimise CELL=hitmr_tmrdfpq_1`` on two cores once the sizing loop is built.
   * - 11
     - Double-height cells on CoreSite rows are placed on rows whose lower rail is VDD. In the stock ihp-sg13g2 flow, 5 of 8 stand-in instances landed on such rows, which shorts VSS to VDD.
     - high
     - The library's LEF defines its own double site, and every cell uses it. The block names the site in ADDITIONAL_SITES, and library.abuts names the kit cells for the abutment check.
     - lef/hitmr.lef defines the site hitmr_dbl and every cell uses it (tests/test_layout.py::test_abstract_uses_the_double_site). In the CI run of commit c9c9e9a, the lef check passed and the abutment check laid hitmr_stbuf_1 beside sg13g2_nand2_1, sg13g2_dfrbpq_1 and sg13g2_fill_1 without a violation. The block names hitmr_dbl in ADDITIONAL_SITES, and ``make block`` checks with hitmr.block.check and flow/block/check_rows.tcl that all 41 hitmr instances (nine hitmr_stbuf_1, eight hitmr_maj3_1 and 24 hitmr_nmaj3_1) sit on hitmr_dbl rows that start on VSS rails, as in the make block run of commit fafdd58. The routed check passes on both placements in every CI run.

Second round: the generator's second form
-----------------------------------------

The first form of the generator could not lay out a ten-transistor voter, so the plan's generator was rewritten and reviewed again. Findings 12 to 16 come from that round. Rows 12, 14 and 15 are covered in the parts that a cell of one block uses. Rows 14 and 15 are also covered in the flip-flop copy of two blocks, and their parts for the TMR cells are open. Row 13 is covered for the copy of hitmr_tmrdfpq_1, and row 16 concerns the TMR flip-flops, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - number
     - finding and failing case
     - severity
     - fix
     - covered by
   * - 12
     - The rail crossings were counted by a split step while each half was placed alone, and no step chose or drew the crossing column. For hitmr_maj3_1 the halves' placements line up both shared inputs in only 2 of 8 combinations, and hitmr_stbuf_1 ended at 7 sites.
     - high
     - One CP-SAT model places both halves of a block, with each rail crossing as a column variable (a gate line through both halves, or a poly jumper clear of both PMOS rows and of the well tie, over NMOS of other gates if need be). The crossings' poly and contacts are fixed shapes for routing.
     - hitmr.layout.place places both halves in one model and draws each crossing. tests/test_generator.py::test_crossing_rides_on_a_gate_column shows a crossing that takes no column of its own, and test_jumper_leaves_the_nmos_rows_free a jumper over an NMOS. hitmr_stbuf_1 (7 sites), hitmr_nmaj3_1 (7 sites) and hitmr_maj3_1 (9 sites) passed drc and lvs in ``signoff run signoff/hitmr.toml`` at commit 2d02b2f. The generator of commit 2590f5c draws hitmr_maj3_1 at 7 sites (Generator page). The 6-site targets are not met, and the reasons are in signoff/pending (generator:six_sites).
   * - 13
     - A flip-flop copy was one block of 26 to 40 devices, four times the gate that the first form could not route.
     - high
     - A copy is built from blocks of at most about twelve transistors a half (core, mux, feedback voter, Schmitt trigger), assembled once and placed three times.
     - The copy of hitmr_tmrdfpq_1 is two blocks of 16 and 8 devices (case_dff_copy_min and case_dff_copy_kit), which route at 17 and 18 sites at commit 2590f5c (Generator page, Flip-flop copy), with their widths and counts held by tests/test_generator.py::test_circuit_width_and_counts and their blocks by tests/test_assembly.py::test_description_states_two_blocks_joined_by_four_nets. The same core as one block of 24 devices still gives no layout (generator:case_dff_core_min and generator:case_dff_core_kit in signoff/pending). The blocks of the other copies (reset, mux, feedback voter, Schmitt trigger) are open.
   * - 14
     - The cell's top-level nets had no tracks through the copies. At the kit's pitch a half has six Metal1 tracks, kit-sized devices leave one outside both rows, and straps cut the rest.
     - high
     - Free tracks are computed from the rules and the drawn devices. Top-level nets run on horizontal Metal3, 0.43 um from rail centres, and drop to ports on columns that the blocks keep free.
     - hitmr.layout.tracks computes the state of every Metal1 node from the drawn stripes, and tests/test_generator.py::test_track_grid_from_the_rules and test_free_tracks_at_a_contacted_column cover the count. hitmr.layout.bridge routes the nets between blocks on Metal3 and leaves the reserved tracks free over the whole width. In both flip-flop copies the four nets between the blocks run on Metal3, and tests/test_assembly.py::test_copy_leaves_its_pass_through_tracks_free checks that at least the three reserved tracks a half stay free over the whole copy (four a half in the run of commit 2590f5c). tests/test_bridge.py::test_reserved_tracks_stay_free_over_the_whole_width covers the reserve in the router itself. The cell's own nets through the copies come with hitmr_tmrdfpq_1 and hitmr_tmredfpq_1, which are not built yet, and the routed block with every flip-flop is open.
   * - 15
     - Top-level nets cannot change halves, but each block chose its halves alone, so a copy output could end in the wrong half for the voter.
     - high
     - The assembly fixes the half of every top-level net first and passes it to each block's placement as the half of its ports.
     - hitmr.layout.place takes the halves of the ports as an input, and tests/test_generator.py::test_port_half_is_an_input_to_placement places a NAND2 with its input A fixed to each half in turn. hitmr.layout.assemble fixes the half of every net between blocks before placing the blocks, and tests/test_assembly.py::test_nets_between_blocks_keep_one_half checks in both flip-flop copies that each such net has its block ports and its Via1, Metal2, Via2 and Metal3 in its fixed half. The cell's own nets (CLK, D and each copy's Q) are open until hitmr_tmrdfpq_1 is built.
   * - 16
     - CLK to Q with one copy held at its old value is slower than the Liberty's all-switching tables, which signoff's arcs check re-simulates, so it has no home there.
     - medium
     - The project's bench measures the held-copy CLK to Q at every corner, and lib/hitmr_derate.sdc carries a late cell-delay derate for each TMR flip-flop.
     - Open. The bench and the derate file come with hitmr_tmrdfpq_1 (case:copy_late_clk_to_q in signoff/pending).

Third round
-----------

A diagnosis of the generator's second form found four rules that cost most of its area: two pin sites held in the first routing call, a rail crossing that needed a column empty in both halves, far-row supply junctions that walled off their column, and a search that stopped at its first undecided answer. The plan was changed for each, and a third review of the changed plan and of the first TMR flip-flop gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - number
     - finding and failing case
     - severity
     - fix
     - covered by
   * - 17
     - The TMR flip-flops' characterisation did not fit CI. A voter point costs 0.6 s, so a point of an 80-device flip-flop costs several seconds, and the plan's 2 x 2 constraint grids and 7 x 7 tables came to about 140 CPU minutes for the flip-flops alone.
     - high
     - Flip-flop tables are 5 x 5, constraints scalar with each trial judged at the three storage nodes, and the first drawn TMR flip-flop measures one point of each kind on two cores before its Liberty is planned.
     - Open. The measured points come with hitmr_tmrdfpq_1 (cell:hitmr_tmrdfpq_1 in signoff/pending) and go into the CI budget page.
   * - 18
     - Copy separation held only between the drains of latch, storage and clock nodes. A feedback-voter output of one copy can sit one Activ space and a tie from the master node of the next, and one strike before a clock edge with DE low writes two copies.
     - high
     - The separation holds between every diffusion of one copy and every diffusion of another, the gap is filled with the output voter or ties, and the closest cross-copy pair is reported and struck together by an upset bench.
     - hitmr_tmrdfpq_1 places copy a, the output voter, copy b, a tie strip of four sites and copy c, and hitmr.layout.separation measures the least distance between Activ islands of different copies on the drawn GDS, which the bench separation_tmrdfpq_1 prints for the specification's row tmrdfpq_1_copy_separation (2.260 um at commit 1c6ea73, between copies b and c across the tie strip). tests/test_separation.py holds the measurement to layouts just inside and just outside the distance, unequal pairs in both orders and missing, garbled and incompletely labelled layouts, and tests/test_assembly.py::test_tmr_parts_in_order_and_copies_apart measures the generated cell. The fourth round replaced the strike on the closest pair by this row. The other four TMR flip-flops are not built, and their rows stand in signoff/pending.
   * - 19
     - The TMR faults would void instead of fail, because under a planted layout fault a bench reaches only nets labelled in the top cell and only pins were labelled.
     - medium
     - Every net that a bench strikes or reads carries a text label of its own in the top cell, and a fault that removes a node keeps the labels of what remains.
     - Every net of hitmr_tmrdfpq_1 that has Metal1 carries a text label of its own without a pin shape (master_a, slave_b and so on), tested by tests/test_assembly.py::test_tmr_storage_nodes_are_labelled_but_no_pins, and the cell passes lvs and lef with them. The faults voter_bypassed and shared_feedback_voter, and the upset benches that they must fail, are open (signoff/pending).
   * - 20
     - An access site that kept free only its Via1 landing could not be used, because the Metal2 minimum area (0.144 um2) needs more of the column than the landing, and on the platform's 0.42 um Metal2 tracks a 0.48 um pin range has two sites at only 2 of 7 phases.
     - medium
     - A site keeps free a run of the minimum Metal2 area with its spacing, and sites are counted on the block's Metal2 grid in both orientations.
     - hitmr.layout.sites counts the sites of every pin on the drawn layout, as placed and mirrored, and tests/test_sites.py holds it to each rule just inside and just past its limit. tests/test_layout.py::test_every_pin_offers_two_sites counts every pin of every cell, and tests/test_generator.py::test_circuit_width_and_counts every pin of every test circuit that is routed. The block runs its Metal2 at 0.48 um from the rows' origin (flow/block/make_tracks.tcl), and both placements pass signoff's routed check.
   * - 21
     - At the rules' 0.51 um gate pitch a poly jumper does not fit a gate position. Between two contacted PMOS junctions, whose contacts sit 0.255 um from it, 0.04 um is left to its poly against the 0.07 um of Gat.d.
     - medium
     - The technology table gives the jumper its own clearance, 0.285 um from each contacted junction centre.
     - tech.JUMPER_CLEARANCE with tests/test_generator.py::test_jumper_clearance_from_the_rules. hitmr_stbuf_1 draws its jumper of p1 in the upper half between two contacted PMOS junctions, and passes drc and lvs in ``signoff run signoff/hitmr.toml``. A jumper over an NMOS of another gate (case_jumper_over_nmos, the inverter pair with its devices fixed so that Y1 crosses over MN1) passes drc and lvs in ``signoff run signoff/cases.toml --only drc,lvs``, which ``make cases`` runs at commit 2d02b2f, and tests/test_generator.py::test_jumper_over_an_nmos_is_drawn_above_its_gate_contact holds its contacts two tracks apart.

Fourth round
------------

The 24-device flip-flop core did not route as one block, and small circuits at the kit's own sizes failed at every width. Measured on scratch copies of the project at commit 8dc129a, the core cut where its stages meet routes as a 16-device block (clock and data inverters, master latch, output inverter) and an 8-device block (slave latch), with the four nets between them held at one Via1 site. Drawing tied pins in the freer half, or trying twenty placements a width, each routed case_nand3_kit at 7 sites. The placement's track bound counted gate-contact tracks that kit-sized devices leave no room for, and a 12-device mux was drawn with Metal1 0.18 um from a wide piece, which fails M1.e. The plan was changed for each. It takes 2.0 um as the separation of the copies, the 130 nm range that Qi et al. give in Radiation-Hardened Memory Cell for Ultralow Power Space Applications (Section III), citing Amusan et al., Charge Collection and Charge Sharing in a 130 nm CMOS Technology. A strike on two copies with full charge upsets any TMR cell, so the separation row of the specification replaced the strike on the closest pair of row 18. A fourth review of the changed plan gave the findings below. The drawing's M1.e check is tested in tests/test_wide_metal.py, from a gap just inside the rule (test_gap_just_inside_the_rule_fails) to a rejected placement (test_conflict_rejects_the_placement).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - number
     - finding and failing case
     - severity
     - fix
     - covered by
   * - 22
     - The reset flip-flop had no split known to route. Reset adds about four devices to each latch, and the master latch with reset (case_latch_reset, 14 devices) routed at no width up to 19 sites at either sizing after 35 to 40 placements and 1,065 to 1,164 s of CPU.
     - high
     - The copy of hitmr_tmrdfrbpq_1 is three blocks (clock and output inverters, input NAND2 with the master latch, slave latch with reset). Every block of every copy is a test circuit that must route before its cell is built, and the cell stays pending until then.
     - Open. The three blocks of the reset copy are not among the test circuits yet, and they come with hitmr_tmrdfrbpq_1 (cell:hitmr_tmrdfrbpq_1 in signoff/pending). In the run of commit 2590f5c the master latch with reset routes at 10 sites at kit sizes in 212.6 s (case_latch_reset_kit) and gives no layout up to 14 sites at 0.30 um (case_latch_reset_min), both listed in signoff/pending (Generator page).
   * - 23
     - A block that cannot route ran past CI's hour. Twenty placements a width over nine widths allow 180 placements, and at 26.6 to 39.2 s a failing placement one failing block takes 80 to 118 minutes of one core, so CI is killed before the generator names the block.
     - high
     - Twenty placements at the first width that places and five at each wider one, at most forty, after which the block stops with its name and step. The 16-device block's 62 to 79 s is a listed miss of the plan's 60 s.
     - tests/test_generator.py::test_block_that_cannot_route_stops_at_the_cap, test_first_width_takes_twenty_placements_and_wider_ones_five and test_placements_are_solved_as_they_are_asked_for, and tests/test_assembly.py::test_a_block_that_fails_names_the_block. In the run of commit 2590f5c the four circuits that give no layout stop after 37 to 40 placements and 745.7 to 1195.2 s of CPU, each with its name, counts and failures by step, and the 16-device master block of the flip-flop copy takes 16.6 s at 0.30 um and 29.5 s at kit sizes (Generator page).
   * - 24
     - The flip-flops' characterisation at 5 x 5 did not fit CI. The five flip-flops need about 610 transient runs a corner, and at 1.9 to 5.2 s a point on one core two corners take at least 39 CPU minutes, which with generation and the rest of CI passes the factor-2 margin.
     - high
     - Flip-flop tables are 3 x 3 at first and grow to 5 x 5 only when a measured CI run with the flip-flops leaves room. The first drawn TMR flip-flop measures its points before its Liberty is planned.
     - Open. hitmr_tmrdfpq_1 and its Liberty are not built, so its points are not measured yet (cell:hitmr_tmrdfpq_1 in signoff/pending). They go into the CI budget page.
   * - 25
     - The cell's assembly call could short a cell net to a copy's inner net. It saw only the blocks' Metal1, Via1 and Metal2, while the copy's call had already put clkn, clkp and the two latch outputs on Metal3, and CLK on the track of clkn is an LVS short that nothing routes again, since the copy is routed once.
     - medium
     - The cell's call takes every placed copy's Metal3, Via2 and Metal2 as blockages, and the copy's call leaves free across the whole copy the tracks that the passing nets need (three in hitmr_tmrdfpq_1, six in hitmr_tmredfpq_1).
     - The copy's part is built. hitmr.layout.assemble passes every block's Metal1, Via1, Metal2, Via2 and Metal3 to the bridge router as blockages, and both flip-flop copies leave at least their three reserved tracks a half free (tests/test_assembly.py::test_copy_leaves_its_pass_through_tracks_free, tests/test_bridge.py::test_reserved_tracks_stay_free_over_the_whole_width and test_reserve_larger_than_the_free_tracks_fails). The cell's call of hitmr_tmrdfpq_1 takes the placed copies' shapes, with their nets named apart (clkn_a, clkn_b), as blockages, and the cell passes lvs in ``signoff run signoff/hitmr.toml``.
   * - 26
     - The TMR flip-flops' area goals cannot be met on the 0.34 um grid. A copy is 17 to 18 sites, so hitmr_tmrdfpq_1 comes to about 64 sites (232 um2) against 47 (170.55 um2), and with these rows pending no release can be cut.
     - medium
     - The plan states the misses and their figures. The goals stay, each miss stays pending, and the rule pitches (0.51 and 0.31 um), taken once the first TMR flip-flop is drawn, narrow them, with longer diffusion islands as the step after.
     - Open for the cells, which are not built (hitmr:goals:hitmr_tmrdfpq_1.area_um2 and the other goals rows in signoff/pending). In the run of commit 2590f5c the flip-flop copy is 17 sites (61.69 um2) at 0.30 um and 18 sites (65.32 um2) at kit sizes, against the 48.99 um2 of one sg13g2_dfrbpq_1 that is a copy's share of the goal of hitmr_tmrdfpq_1 (Generator page, Flip-flop copy).

Faults found in the library
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - number
     - finding and failing case
     - severity
     - fix
     - covered by
   * - 27
     - Rise energies of hitmr_nmaj3_1 went negative at slow_1p08V_125C, because each window ended before Y settled while the whole C VDD^2 was taken off.
     - high
     - Each point runs until its output is within 0.01% of VDD of its rail.
     - tests/test_energy_window.py

Cases from the second review
----------------------------

A second review of the plan found four more cases by reading the plan and the specification, without simulation. Each concerns a part that is not built yet, so none has been simulated here, and each is listed in signoff/pending. Each rule below is part of the description of its part on the library page (section Rules for parts not built yet), and the part is built to it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 18 54

   * - number
     - case
     - status
     - rule
   * - 1
     - One ion upsets two copies of a TMR flip-flop whose storage drains are placed close together.
     - not built yet, listed as case:copy_separation
     - Placement keeps sensitive diffusions (storage and clock nodes) of different copies apart by a minimum distance, a hard constraint with its published source. The distance is measured on the drawn layout and reported for each flip-flop.
   * - 2
     - Constraint searches that watch only the voted Q pass while one copy captures the wrong value.
     - not built yet, listed as case:copy_constraints
     - A setup, hold, recovery, removal or pulse-width trial passes only if the storage nodes of all three copies and Q hold the right value after the edge.
   * - 3
     - CLK to Q is slower when one copy holds the old value, because only one branch of the voter conducts.
     - not built yet, listed as case:copy_late_clk_to_q
     - CLK to Q is also characterised with each copy in turn held at its old value. The slowest result is published for setup analysis, and the normal delay is kept for hold analysis.
   * - 4
     - The hysteresis bench of hitmr_tmrstdfpq_1 reads one of the three triggers, so a mismatch sample with another trigger out of its limits passes.
     - not built yet, listed as case:schmitt_three_nodes
     - The bench reads all three filtered nodes in every run and prints the least width, the VIH furthest from 66.5% and the VIL furthest from 33.5% of VDD, so any copy outside a limit fails the row.
