Generator
=========

The generator (hitmr.layout, described on the library page) draws every cell of the library and a fixed list of test circuits. This page gives their widths, their area per device beside the kit, the solver counts that the tests hold them to, the flip-flop copy of two blocks, and every solver call that ended undecided or unknown.

Every figure on this page comes from one run of the generator at commit 2590f5c unless a paragraph names another commit. The run script called ``hitmr.layout.assemble.generate`` for each cell and test circuit in a process of its own, seven processes at a time on an 8-core machine, so each circuit had one core. It was started from the repository as ``.venv/bin/python gen.py r3 7 NAMES...``, where gen.py is the run script, which is not part of the repository, and NAMES are the three cells and the 21 test circuits. CPU seconds are the process time of one core that the generator reports for the whole circuit. The run drew layouts only. It ran no extraction and no sign-off check, so this page gives no wiring capacitance for these layouts.

The plan allows 60 s of one core a block. The figure is a benchmark of the plan, and no test fails on CPU time.

Cells
-----

The area goal of each cell is the area of its kit composition, the kit cells that Yosys and ABC map the same function onto, as the specification's goals state it. The area is the width in sites times the 3.6288 um2 of one site (0.48 by 7.56 um).

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - sites
     - area (um2)
     - um2 a device
     - area goal (um2)
     - over the goal (um2)
     - placements
     - routings
     - routed again
     - z3 checks
     - CP-SAT branches
     - z3 rlimit count
     - undecided
     - unknown
     - CPU (s)
   * - hitmr_stbuf_1
     - 8
     - 7
     - 25.40
     - 3.18
     - 21.77
     - 3.63
     - 3
     - 4
     - 1
     - 7
     - 41413
     - 23399304
     - 0
     - 2
     - 8.4
   * - hitmr_nmaj3_1
     - 10
     - 7
     - 25.40
     - 2.54
     - 21.77
     - 3.63
     - 1
     - 2
     - 1
     - 7
     - 20185
     - 16197184
     - 0
     - 2
     - 4.8
   * - hitmr_maj3_1
     - 12
     - 7
     - 25.40
     - 2.12
     - 23.59
     - 1.81
     - 6
     - 8
     - 4
     - 20
     - 138022
     - 47063069
     - 0
     - 7
     - 17.6

Every pin of the three cells offers two Via1 sites on the 0.48 um Metal2 grid as placed. Each cell was routed again with two sites held at least once (routed again), which the generator does after a first routing that leaves a pin with one site or ends unknown.

The same cells from the generator of commit 2d02b2f, the figures of the previous version of this page, are given below for comparison.

.. list-table::
   :header-rows: 1

   * - cell
     - sites at 2d02b2f
     - sites at 2590f5c
     - CPU at 2d02b2f (s)
     - CPU at 2590f5c (s)
   * - hitmr_stbuf_1
     - 7
     - 7
     - 16.6
     - 8.4
   * - hitmr_nmaj3_1
     - 7
     - 7
     - 6.1
     - 4.8
   * - hitmr_maj3_1
     - 9
     - 7
     - 40.7
     - 17.6

The kit reaches about 1.5 um2 a device in sg13g2_dfrbpq_1 and 1.8 to 2.3 um2 in small gates. No cell meets its area goal yet, and each is listed in signoff/pending with its reason. hitmr_stbuf_1 at 6 sites (three gate positions a half) would need its inner nets n1 and p1 to cross the rail in two jumper columns free of PMOS in both halves, and its four PMOS leave at most one. hitmr_nmaj3_1 at 6 sites keeps one gate position free of PMOS in one half only, and its output or inner nets must cross in a jumper. hitmr_maj3_1 now routes at 7 sites, 1.81 um2 over its goal. At 6 sites its seven PMOS fingers (the output PMOS in two) exceed the six gate positions of the 0.34 um grid, so it waits for the rule pitches.

All three cells stay within the plan's 60 s of one core. hitmr_maj3_1 takes 17.6 s, where it took 40.7 s at 2d02b2f. Two of its six placements failed in track assignment and three in routing before the sixth was drawn, and seven z3 calls ended unknown at their limits (listed below).

Test circuits
-------------

The test circuits are descriptions in tests/cases/circuits, each at minimum size (every device 0.30 um) or at the sizes of its nearest kit cell, as tests/circuits_list.py lists them. The two copies of the flip-flop are cells of two blocks, and their counts are the sums over both blocks (section Flip-flop copy below).

.. list-table::
   :header-rows: 1

   * - circuit
     - devices
     - sites
     - columns
     - placements
     - routings
     - routed again
     - z3 checks
     - CP-SAT branches
     - z3 rlimit count
     - undecided
     - unknown
     - CPU (s)
   * - case_aoi21_kit
     - 6
     - 9
     - 11
     - 2
     - 4
     - 2
     - 11
     - 95308
     - 81720924
     - 0
     - 6
     - 31.9
   * - case_dff_copy_kit
     - 24
     - 18
     - 15 and 9
     - 2
     - 3
     - 1
     - 12
     - 572237
     - 56539898
     - 0
     - 6
     - 34.6
   * - case_dff_copy_min
     - 24
     - 17
     - 13 and 9
     - 2
     - 3
     - 1
     - 9
     - 344739
     - 28666233
     - 0
     - 4
     - 20.6
   * - case_inv2_kit
     - 4
     - 6
     - 7
     - 1
     - 2
     - 1
     - 6
     - 2007
     - 14148598
     - 0
     - 2
     - 2.9
   * - case_inv2_min
     - 4
     - 4
     - 5
     - 3
     - 6
     - 3
     - 12
     - 1748
     - 11028616
     - 0
     - 2
     - 2.6
   * - case_latch_reset_kit
     - 14
     - 10
     - 13
     - 9
     - 18
     - 9
     - 34
     - 3255745
     - 335096175
     - 0
     - 18
     - 212.6
   * - case_maj3_kit
     - 12
     - 11
     - 15
     - 7
     - 11
     - 4
     - 16
     - 3318789
     - 154312527
     - 0
     - 10
     - 151.1
   * - case_maj3_min
     - 12
     - 7
     - 9
     - 1
     - 2
     - 1
     - 6
     - 25808
     - 11921832
     - 0
     - 2
     - 3.1
   * - case_mux2_min
     - 12
     - 7
     - 9
     - 2
     - 4
     - 2
     - 11
     - 68960
     - 47394467
     - 0
     - 5
     - 22.2
   * - case_nand2_kit
     - 4
     - 6
     - 7
     - 1
     - 2
     - 1
     - 6
     - 2486
     - 10972416
     - 0
     - 2
     - 2.1
   * - case_nand2_min
     - 4
     - 6
     - 7
     - 5
     - 10
     - 5
     - 13
     - 4129
     - 6328205
     - 0
     - 0
     - 3.4
   * - case_nand3_kit
     - 6
     - 7
     - 9
     - 1
     - 2
     - 1
     - 6
     - 13884
     - 11482590
     - 0
     - 2
     - 2.7
   * - case_nand3_min
     - 6
     - 7
     - 9
     - 5
     - 10
     - 5
     - 12
     - 22951
     - 15369532
     - 0
     - 2
     - 7.4
   * - case_nmaj3_kit
     - 10
     - 11
     - 15
     - 4
     - 6
     - 2
     - 10
     - 1874553
     - 56734264
     - 0
     - 5
     - 85.8
   * - case_nmaj3_min
     - 10
     - 7
     - 9
     - 1
     - 2
     - 1
     - 6
     - 20185
     - 11476996
     - 0
     - 2
     - 2.8
   * - case_stbuf_kit
     - 8
     - 7
     - 9
     - 14
     - 15
     - 1
     - 8
     - 203266
     - 22998625
     - 0
     - 2
     - 27.8
   * - case_stbuf_min
     - 8
     - 7
     - 9
     - 3
     - 4
     - 1
     - 7
     - 41413
     - 22889629
     - 0
     - 2
     - 8.6

tests/test_generator.py::test_circuit_width_and_counts asserts the width, the counts of placements, routings, routings again, z3 checks, CP-SAT branches and z3 rlimit, and the number of undecided and unknown calls of every routed circuit in the table that takes less than two minutes, and counts its pins' sites on the drawn GDS in both orientations. case_maj3_kit and case_latch_reset_kit route, but only after 151.1 and 212.6 s of CPU, so CI does not run them again and they stand in signoff/pending as misses of the 60 s a block.

``make cases`` draws the routed circuits that signoff/cases.toml lists, and ``signoff run signoff/cases.toml --only drc,lvs`` checks them. At commit 2d02b2f that check passed all ten circuits that the list then held. The two flip-flop copies passed drc and lvs in a sign-off run of those two copies at commit 09222e4, with areas of 61.69 and 65.318 um2. No sign-off run of the list at 2590f5c is given on this page.

The circuits below give no layout within their limits. Each stopped at the cap of forty placements or at the widening limit of eight gate positions, with its name, its counts and the number of failures at each step, and each stands in signoff/pending as generator:NAME.

.. list-table::
   :header-rows: 1

   * - circuit
     - devices
     - widest tried, sites
     - placements
     - routings
     - undecided
     - unknown
     - failures by step
     - CPU (s)
   * - case_dff_core_kit
     - 24
     - 21 (29 columns)
     - 40
     - 55
     - 1
     - 45
     - placement 1, routing 31, tracks 9
     - 1051.7
   * - case_dff_core_min
     - 24
     - 21 (29 columns)
     - 37
     - 65
     - 1
     - 59
     - routing 34, tracks 3
     - 1195.2
   * - case_latch_reset_min
     - 14
     - 14 (19 columns)
     - 40
     - 69
     - 0
     - 47
     - routing 40
     - 745.7
   * - case_mux2_kit
     - 12
     - 17 (23 columns)
     - 40
     - 69
     - 0
     - 43
     - routing 40
     - 993.3

Against the generator of commit 2d02b2f, case_stbuf_kit and case_nand3_kit now route at 7 sites where they failed up to 17 sites, and case_latch_reset_kit routes at 10 sites where it failed up to 19. case_maj3_kit routes at 11 sites in 151.1 s instead of 17 sites in 695.8 s, and case_nmaj3_kit keeps its 11 sites in 85.8 s instead of 88.9 s. case_mux2_kit, which routed at 21 sites in 1215.3 s, now fails, and every one of its forty placements failed in routing. The other routed circuits keep their widths. case_aoi21_kit, case_dff_copy_min and case_dff_copy_kit are new.

Every routed circuit at minimum size takes less than the plan's 60 s of one core a block, as do case_inv2_kit, case_nand2_kit, case_nand3_kit, case_stbuf_kit, case_aoi21_kit and both blocks of case_dff_copy_kit. case_nmaj3_kit (85.8 s), case_maj3_kit (151.1 s) and case_latch_reset_kit (212.6 s) take more, and the four circuits that fail spend 745.7 to 1195.2 s (12 to 20 minutes) before they stop.

In case_latch_reset_kit the drawing check of M1.e refused one drawing, whose Metal1 of net n3 lay 180 nm from a piece of net master wider than 0.30 um over more than 1.0 um. The layout kept is a later routing, which passed the check.

AOI21 at kit sizes
~~~~~~~~~~~~~~~~~~

case_aoi21_kit is an AOI21 at the sizes of sg13g2_a21oi_1 (0.74 um NMOS, 1.12 um PMOS in two fingers). The generator of commit a59eec3 could not route it. On a scratch copy of that commit with this description added, it failed up to 17 sites after 35 placements, 69 routings and 60 unknown calls. At 2590f5c it routes at 9 sites with its second placement in 31.9 s of CPU, within the plan's 60 s.

Flip-flop copy
--------------

One copy of a TMR flip-flop is the 24-device transmission-gate master-slave flip-flop without reset, described as two blocks. The master block holds the clock inverters, the data inverter, the master latch with its transmission gate and feedback, and the output inverter (16 devices). The slave block holds the slave transmission gate and latch (8 devices). Four nets join them (clkn, clkp, master_out and slave_out). case_dff_copy_min has every device at 0.30 um, and case_dff_copy_kit has the sizes of case_dff_core_kit, which are those of sg13g2_dfrbpq_1 without its reset devices. The same core as one block gives no layout (case_dff_core_min and case_dff_core_kit above).

The halves of the four nets were fixed before either block was placed. The descriptions fix none of them, so they were taken in turn by name, with clkn and master_out in the lower half and clkp and slave_out in the upper. Each block holds one Via1 site at each of these inner ports and two at each pin of the copy (CLK, D and Q). Each block routed with the first placement that CP-SAT found, at the narrowest width at which a placement exists.

.. list-table::
   :header-rows: 1

   * - copy
     - block
     - devices
     - columns
     - sites
     - placements
     - routings
     - routed again
     - z3 checks
     - CP-SAT branches
     - z3 rlimit count
     - undecided
     - unknown
     - CPU (s)
   * - case_dff_copy_min
     - master
     - 16
     - 13
     - 10
     - 1
     - 2
     - 1
     - 6
     - 327119
     - 16527625
     - 0
     - 2
     - 16.6
   * - case_dff_copy_min
     - slave
     - 8
     - 9
     - 7
     - 1
     - 1
     - 0
     - 3
     - 17620
     - 12138608
     - 0
     - 2
     - 3.9
   * - case_dff_copy_kit
     - master
     - 16
     - 15
     - 11
     - 1
     - 2
     - 1
     - 8
     - 559330
     - 39990558
     - 0
     - 3
     - 29.5
   * - case_dff_copy_kit
     - slave
     - 8
     - 9
     - 7
     - 1
     - 1
     - 0
     - 4
     - 12907
     - 16549340
     - 0
     - 3
     - 5.0

Every block stays within the plan's 60 s of one core. The master block takes 16.6 s at 0.30 um and 29.5 s at kit sizes, and the slave block 3.9 and 5.0 s.

The copy is as wide as its two blocks side by side. One sg13g2_dfrbpq_1 occupies 48.99 um2 (13.5 sites), which is a copy's share of the area goal of hitmr_tmrdfpq_1 (three sg13g2_dfrbpq_1 and the composition of hitmr_maj3_1, 170.55 um2).

.. list-table::
   :header-rows: 1

   * - copy
     - sites
     - width (um)
     - area (um2)
     - um2 a device
     - over 48.99 um2 (um2)
     - over 48.99 um2 (%)
     - CPU (s)
   * - case_dff_copy_min
     - 17
     - 8.16
     - 61.69
     - 2.57
     - 12.70
     - 26
     - 20.6
   * - case_dff_copy_kit
     - 18
     - 8.64
     - 65.32
     - 2.72
     - 16.33
     - 33
     - 34.6

Both copies are over their share, by 3.5 sites at 0.30 um and 4.5 sites at kit sizes. The CPU of each copy includes both blocks and the assembly.

The nets between the blocks are routed on Metal3 by the bridge router, one z3 problem for all four nets. Its first check chose every net's track and every terminal's Via1 site at an rlimit of 20,000,000, and up to two further checks, each at 5,000,000, bounded the total length of the Metal2 drops. In case_dff_copy_min the second of these ended unsat, so the first shortening found the least total drop length. Every check ended sat or unsat, and none ended unknown.

.. list-table::
   :header-rows: 1

   * - copy
     - variables
     - exclusions
     - drop choices
     - wire choices
     - route check (rlimit count)
     - first shortening (rlimit count)
     - second shortening (rlimit count)
     - z3 rlimit count in all
     - Metal2 drop length (um)
     - CPU (s)
   * - case_dff_copy_min
     - 124
     - 111
     - 66
     - 17
     - sat (8497)
     - sat (58000)
     - unsat (231564)
     - 300358
     - 6.94
     - 0.1
   * - case_dff_copy_kit
     - 121
     - 93
     - 65
     - 15
     - sat (7846)
     - sat (10389)
     - sat (2144)
     - 22765
     - 6.40
     - 0.1

The assembly takes 0.1 s of CPU in either copy. Each half holds six Metal3 tracks at a pitch of 0.42 um (0.84 to 2.94 um and 4.62 to 6.72 um above the cell's lower edge), and each copy reserves three a half for the nets of the TMR cell that pass through it (CLK, D and the far copy's Q). Both copies leave four tracks a half free over their whole width.

.. list-table::
   :header-rows: 1

   * - copy
     - half
     - nets and their Metal3 tracks (um)
     - free tracks (um)
   * - case_dff_copy_min
     - lower
     - clkn 1.26, master_out 1.68
     - 0.84, 2.10, 2.52, 2.94
   * - case_dff_copy_min
     - upper
     - slave_out 5.88, clkp 6.72
     - 4.62, 5.04, 5.46, 6.30
   * - case_dff_copy_kit
     - lower
     - clkn 1.68, master_out 2.10
     - 0.84, 1.26, 2.52, 2.94
   * - case_dff_copy_kit
     - upper
     - clkp 5.04, slave_out 6.72
     - 4.62, 5.46, 5.88, 6.30

TMR flip-flop
-------------

hitmr_tmrdfpq_1 was generated by ``make library`` at commit 1c6ea73 on a busy 8-core machine, and its figures below come from build/gds/hitmr_tmrdfpq_1.stats.json of that build. ``signoff run signoff/hitmr.toml`` on the same build passed drc, lvs, pex, lef, abutment and original for it, and its separation row. The copy is dff_copy (hitmr/cells/parts), the copy of two blocks at the sizes of case_dff_copy_kit with its pins fixed to the halves where its placement takes them when left free (CLK and Q in the upper half, D in the lower). It is assembled once and placed three times.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - sites
     - placements
     - routings
     - unknown calls
     - CPU (s)
   * - copy, master block
     - 16
     - 11
     - 1
     - 2
     - 3
     - 29.0
   * - copy, slave block
     - 8
     - 7
     - 1
     - 1
     - 3
     - 6.1
   * - copy (both blocks and their nets)
     - 24
     - 18
     - 2
     - 3
     - 6
     - 35.1
   * - output voter
     - 12
     - 7
     - 7
     - 9
     - 2
     - 13.1
   * - tie strip
     - 0
     - 4
     -
     -
     -
     -
   * - hitmr_tmrdfpq_1
     - 84
     - 65
     - 9
     - 12
     - 8
     - 48.4

The cell is 65 sites (31.20 um) wide, 235.87 um2 or 2.81 um2 a device, against its goal of 170.55 um2 (1.38 times), and each copy is 18 sites against the 13.5 of one sg13g2_dfrbpq_1. No call ended undecided. The eight unknown calls are routings in the windows' tracks and shortenings, each followed by a routing or kept result, so none cost the layout (master block: route in tracks and two shortenings of Metal1, slave block: route in tracks and shortenings of Metal2 and Metal1, voter: two shortenings of Metal1). The voter's mirror gate is drawn at 0.42 and 0.64 um, because at the widths of hitmr_maj3_1 all forty placements with its three inputs in the upper half failed in track assignment.

The cell's nets run on Metal3 in one call of the bridge router with 238 variables and 494 exclusions, sat at an rlimit count of 25,520, followed by two shortenings of Metal2 that ended sat, in 0.2 s of CPU. CLK, Q_a, Q_b and Q_c lie in the upper half (6.72, 5.88, 5.46 and 4.62 um) and D in the lower (1.26 um). The copies' own nets use two tracks a half, so the cell's four upper nets fill the four tracks that each copy left free there.

The least distance between diffusions of different copies is 2.260 um, between an island of copy b (nets slave_out_b and p2_b) and one of copy c (nets clkn_c and clkp_c) across the tie strip, as the bench separation_tmrdfpq_1 measures it on the drawn GDS.

The generation takes 48.4 s of CPU, so every block and the cell stay within the plan's 60 s of one core a block.

Undecided and unknown calls
---------------------------

Every solver call that ended undecided (CP-SAT at its deterministic-time limit) or unknown (z3 at its rlimit) in the cells and in the routed test circuits is listed below, with the step, the width in columns, the sites held and the limit, and the number of such calls. No call ended undecided in any of them. The blocks of the two copies are named after the copy. A routing in the windows' tracks that ends unknown is followed by the routing over the windows' columns, and a shortening call that ends unknown leaves the routing found before it, so neither costs the layout. A call listed as routing is a routing over the windows' columns that ended unknown. With one site held it is followed by a routing with two held, and with two held it fails its placement.

.. list-table::
   :header-rows: 1

   * - block
     - step
     - columns
     - sites held
     - limit
     - calls
   * - hitmr_stbuf_1
     - shorten Metal1
     - 9
     - 1
     - 5000000
     - 1
   * - hitmr_stbuf_1
     - shorten Metal1
     - 9
     - 2
     - 5000000
     - 1
   * - hitmr_nmaj3_1
     - shorten Metal1
     - 9
     - 1
     - 5000000
     - 1
   * - hitmr_nmaj3_1
     - shorten Metal1
     - 9
     - 2
     - 5000000
     - 1
   * - hitmr_maj3_1
     - route in tracks
     - 9
     - 1
     - 5000000
     - 3
   * - hitmr_maj3_1
     - shorten Metal1
     - 9
     - 1
     - 5000000
     - 4
   * - case_aoi21_kit
     - routing
     - 11
     - 1
     - 20000000
     - 1
   * - case_aoi21_kit
     - routing
     - 11
     - 2
     - 20000000
     - 1
   * - case_aoi21_kit
     - shorten Metal1
     - 11
     - 1
     - 5000000
     - 1
   * - case_aoi21_kit
     - route in tracks
     - 11
     - 2
     - 5000000
     - 1
   * - case_aoi21_kit
     - shorten Metal2
     - 11
     - 2
     - 5000000
     - 1
   * - case_aoi21_kit
     - shorten Metal1
     - 11
     - 2
     - 5000000
     - 1
   * - case_dff_copy_kit master
     - route in tracks
     - 15
     - 1
     - 5000000
     - 1
   * - case_dff_copy_kit master
     - shorten Metal1
     - 15
     - 1
     - 5000000
     - 1
   * - case_dff_copy_kit master
     - shorten Metal1
     - 15
     - 2
     - 5000000
     - 1
   * - case_dff_copy_kit slave
     - route in tracks
     - 9
     - 1
     - 5000000
     - 1
   * - case_dff_copy_kit slave
     - shorten Metal2
     - 9
     - 1
     - 5000000
     - 1
   * - case_dff_copy_kit slave
     - shorten Metal1
     - 9
     - 1
     - 5000000
     - 1
   * - case_dff_copy_min master
     - shorten Metal1
     - 13
     - 1
     - 5000000
     - 1
   * - case_dff_copy_min master
     - shorten Metal1
     - 13
     - 2
     - 5000000
     - 1
   * - case_dff_copy_min slave
     - shorten Metal2
     - 9
     - 1
     - 5000000
     - 1
   * - case_dff_copy_min slave
     - shorten Metal1
     - 9
     - 1
     - 5000000
     - 1
   * - case_inv2_kit
     - shorten Metal1
     - 7
     - 1
     - 5000000
     - 1
   * - case_inv2_kit
     - shorten Metal1
     - 7
     - 2
     - 5000000
     - 1
   * - case_inv2_min
     - shorten Metal1
     - 5
     - 1
     - 5000000
     - 1
   * - case_inv2_min
     - shorten Metal1
     - 5
     - 2
     - 5000000
     - 1
   * - case_latch_reset_kit
     - routing
     - 13
     - 1
     - 20000000
     - 7
   * - case_latch_reset_kit
     - routing
     - 13
     - 2
     - 20000000
     - 4
   * - case_latch_reset_kit
     - route in tracks
     - 13
     - 1
     - 5000000
     - 2
   * - case_latch_reset_kit
     - shorten Metal1
     - 13
     - 1
     - 5000000
     - 2
   * - case_latch_reset_kit
     - shorten Metal2
     - 13
     - 1
     - 5000000
     - 1
   * - case_latch_reset_kit
     - shorten Metal2
     - 13
     - 2
     - 5000000
     - 1
   * - case_latch_reset_kit
     - shorten Metal1
     - 13
     - 2
     - 5000000
     - 1
   * - case_maj3_kit
     - routing
     - 15
     - 1
     - 20000000
     - 3
   * - case_maj3_kit
     - routing
     - 15
     - 2
     - 20000000
     - 1
   * - case_maj3_kit
     - route in tracks
     - 15
     - 1
     - 5000000
     - 1
   * - case_maj3_kit
     - shorten Metal2
     - 15
     - 1
     - 5000000
     - 1
   * - case_maj3_kit
     - shorten Metal1
     - 15
     - 1
     - 5000000
     - 1
   * - case_maj3_kit
     - route in tracks
     - 15
     - 2
     - 5000000
     - 1
   * - case_maj3_kit
     - shorten Metal2
     - 15
     - 2
     - 5000000
     - 1
   * - case_maj3_kit
     - shorten Metal1
     - 15
     - 2
     - 5000000
     - 1
   * - case_maj3_min
     - shorten Metal1
     - 9
     - 1
     - 5000000
     - 1
   * - case_maj3_min
     - shorten Metal1
     - 9
     - 2
     - 5000000
     - 1
   * - case_mux2_min
     - route in tracks
     - 9
     - 1
     - 5000000
     - 2
   * - case_mux2_min
     - shorten Metal1
     - 9
     - 1
     - 5000000
     - 2
   * - case_mux2_min
     - shorten Metal1
     - 9
     - 2
     - 5000000
     - 1
   * - case_nand2_kit
     - shorten Metal1
     - 7
     - 1
     - 5000000
     - 1
   * - case_nand2_kit
     - shorten Metal1
     - 7
     - 2
     - 5000000
     - 1
   * - case_nand3_kit
     - shorten Metal1
     - 9
     - 1
     - 5000000
     - 1
   * - case_nand3_kit
     - shorten Metal1
     - 9
     - 2
     - 5000000
     - 1
   * - case_nand3_min
     - shorten Metal1
     - 9
     - 1
     - 5000000
     - 1
   * - case_nand3_min
     - shorten Metal1
     - 9
     - 2
     - 5000000
     - 1
   * - case_nmaj3_kit
     - routing
     - 15
     - 1
     - 20000000
     - 1
   * - case_nmaj3_kit
     - route in tracks
     - 15
     - 1
     - 5000000
     - 1
   * - case_nmaj3_kit
     - shorten Metal2
     - 15
     - 1
     - 5000000
     - 1
   * - case_nmaj3_kit
     - shorten Metal1
     - 15
     - 1
     - 5000000
     - 1
   * - case_nmaj3_kit
     - shorten Metal1
     - 15
     - 2
     - 5000000
     - 1
   * - case_nmaj3_min
     - shorten Metal1
     - 9
     - 1
     - 5000000
     - 1
   * - case_nmaj3_min
     - shorten Metal1
     - 9
     - 2
     - 5000000
     - 1
   * - case_stbuf_kit
     - route in tracks
     - 9
     - 1
     - 5000000
     - 1
   * - case_stbuf_kit
     - shorten Metal1
     - 9
     - 1
     - 5000000
     - 1
   * - case_stbuf_min
     - shorten Metal1
     - 9
     - 1
     - 5000000
     - 1
   * - case_stbuf_min
     - shorten Metal1
     - 9
     - 2
     - 5000000
     - 1
