CI budget
=========

CI must finish within 60 minutes on the machine that runs it, which may have only 2 cores. The budget is kept as counts of simulations and solver calls, each with its cost. The plan's estimates came from single-thread ngspice runs of kit-cell stand-ins with the kit's models. The measured figures below come from the cells built so far: hitmr_stbuf_1, hitmr_nmaj3_1, hitmr_maj3_1 and hitmr_tmrdfpq_1, which has no Liberty yet.

Stages
------

.. list-table::
   :header-rows: 1

   * - stage
     - count in the plan
     - estimated CPU minutes
     - measured count
     - measured cost
   * - generation
     - 9 cells
     - 9
     - 4 cells, and 17 test circuits for signoff's drc and lvs (``make cases``)
     - 155 s of CPU for the cells, one core a block, in the CI run of commit d4dd1e1 (below), and 482 s wall for ``make cases``
   * - delay tables, 2 corners
     - 8 combinational arcs and 7 flip-flop tables a corner
     - 13
     - 2 arcs of hitmr_stbuf_1 and 12 of each voter a corner. Each voter arc runs from both of its side states, so a corner takes 50 ngspice processes of 49 transient runs, with one process a cell for leakage and one for each input edge's capacitance
     - hitmr_stbuf_1 59.5 s of CPU for both corners (0.30 s a point), 33 s wall under ``taskset -c 0,1``. The voters 1,236 s of CPU for both corners (0.53 s a point), 668 s wall under ``taskset -c 0,1``, at commit 7061ef6 (below)
   * - constraints, 2 corners
     - 34 searches of 4 points and 6 steps, 11 pulse widths of 6 steps
     - 36
     - none yet (no flip-flop)
     -
   * - block
     - 1
     - 8
     - 2 placements of tmr_bank (2,834 devices, 41 of them hitmr cells) through the stock flow on 2 threads, each signed off for its routed check
     - 217 s wall for both placements and 34 s for the routed check of the second, on 2 cores in the CI run of commit d4dd1e1
   * - spec rows
     - 3 x 200 hysteresis and 2 x 200 vote samples, about 60 corner runs
     - 10
     - 200 mismatch samples and 2 corner runs of hysteresis_stbuf_1, and the same of vote_maj3_1 and of vote_nmaj3_1
     - hysteresis 114 s of CPU (0.56 s a run), 17 s wall on 8 cores. The 404 vote runs 726 s of CPU (1.8 s a run), 370 s wall under ``taskset -c 0,1``
   * - signoff's own checks
     - DRC, LVS, abutment, arcs, routed
     - 15
     - DRC, LVS, extraction, LEF, abutment, logic, liberty and arcs of three cells, and the routed check of the block
     - the checks run side by side. On 2 cores in the CI run of commit d4dd1e1 the longest of them besides spec was arcs, 96 s
   * - faults
     - 5 single-cell rebuilds, each with one row run
     - 8
     - 3. cut_m3_feedback and cut_m6_feedback each rebuild hitmr_stbuf_1 and run stbuf_1_hysteresis at both corners, and voter_input_stuck rebuilds hitmr_maj3_1 and runs maj3_1_votes at both corners
     - 81 s wall for the three, on 2 cores in the CI run of commit d4dd1e1

The spec costs were measured at commit bc11eda with ``signoff run signoff/hitmr.toml`` (47 s wall, 160 s of CPU on 8 cores), and the characterisation costs as in the section Characterisation on two cores. A mismatch sample of the hysteresis bench costs 0.56 s against the 0.4 s of the estimate, because the bench runs at reltol = 1e-4. At that rate the 1,000 mismatch samples of the full library cost about 9 CPU minutes. The estimates add up to about 100 CPU minutes, or 50 minutes on 2 cores if every stage keeps both cores busy. Constraint searches are the largest line.

CI stage times
--------------

The CI run of commit d4dd1e1 was made on two cores of this machine, ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone, with nothing else running on the machine. ``make check`` took 3,221 s (54 minutes) and printed these stage times.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time on 2 cores
   * - make library (generation of four cells, extraction, characterisation of three cells at both corners)
     - 756 s
   * - unit tests (478 tests passed, and seven listed misses)
     - 1,148 s
   * - make block (both placements of tmr_bank, 41 hitmr instances each)
     - 217 s
   * - signoff run, routed check of the placement under the stripes
     - 34 s
   * - make cases (17 test circuits drawn, signoff's drc and lvs on them)
     - 482 s
   * - signoff run, with 202 hysteresis and 404 vote runs, three faults and the routed check
     - 568 s

In that run the spec check took 486 s and the faults check 81 s. The run ends inside 60 minutes with 6 minutes to spare, and it is past the 30 minutes that the factor-2 margin leaves. Every stage took 1.5 to 2.1 times as long as in the two-core run of commit 2a19901 (1,805 s), the stages that this commit left unchanged as well, so most of the difference is the speed of the machine. The characteriser's settled windows add about a fifth to the characterisation (section Characterisation on two cores).

Generation
----------

The generator draws the four cells of the library in 155 s of CPU together. The figures below are the CPU seconds of each cell's generation (build/gds/CELL.stats.json) in the CI run of commit d4dd1e1, one core a cell. The solver counts of each cell and of every test circuit are on the Generator page.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - placements
     - CPU (s)
   * - hitmr_stbuf_1
     - 8
     - 3
     - 19.0
   * - hitmr_nmaj3_1
     - 10
     - 1
     - 9.9
   * - hitmr_maj3_1
     - 12
     - 6
     - 37.8
   * - hitmr_tmrdfpq_1
     - 84
     - 9
     - 88.7

Every cell of one block stays inside the plan's 60 s a block. hitmr_tmrdfpq_1 holds the two blocks of its copy, which is placed three times, and the output voter, so its 88.7 s covers three blocks. The CPU of the test circuits that the unit tests generate, and of the listed misses that they do not run again, is on the Generator page.

Characterisation on two cores
-----------------------------

The characteriser's cost was measured at commit 7061ef6 on cores 0 and 1 of this 8-core machine, with the built library. Each cell was characterised at each corner in turn by ``characterise_cell`` under ``taskset -c 0,1``, with two workers, and the CPU time is that of the ngspice processes. A second characterisation ran on cores 2 and 3 and a kit comparison run on the other cores at the same time, so the figures may be somewhat high. A point runs until its output has settled (Characterisation on the library page), so the slow outputs of hitmr_nmaj3_1 cost the most at slow_1p08V_125C.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - arc points
     - CPU (s)
     - wall under ``taskset -c 0,1`` (s)
   * - hitmr_stbuf_1
     - typ_1p20V_25C
     - 98
     - 34.9
     - 19.9
   * - hitmr_stbuf_1
     - slow_1p08V_125C
     - 98
     - 24.6
     - 13.1
   * - hitmr_maj3_1
     - typ_1p20V_25C
     - 588
     - 340.1
     - 183.3
   * - hitmr_maj3_1
     - slow_1p08V_125C
     - 588
     - 281.0
     - 145.4
   * - hitmr_nmaj3_1
     - typ_1p20V_25C
     - 588
     - 302.6
     - 164.9
   * - hitmr_nmaj3_1
     - slow_1p08V_125C
     - 588
     - 312.2
     - 174.0
   * - all three
     - both
     - 2,548
     - 1,295
     - 701

Besides its arc points, each cell takes one leakage process and two input capacitance processes for each input at each corner, which are included above. A point costs 0.30 s of CPU in hitmr_stbuf_1 and 0.53 s in each voter. The voters' delay tables take 21 CPU minutes, against 13 in the plan for every delay table of the library, because each arc is run from both side states.

Vote rows on two cores
----------------------

The vote rows were measured at commit 2c975bf on two cores of this machine, in a scratch copy of the tree with the built library, by ``taskset -c 0,1 signoff run signoff/hitmr.toml --only spec`` with a configuration that held only the two vote benches, so that spec ran the four vote rows and nothing else. A kit comparison run was going on at the same time and was not pinned, so the figures may be somewhat high.

.. list-table::
   :header-rows: 1

   * - work
     - runs
     - CPU (s)
     - wall under ``taskset -c 0,1`` (s)
   * - maj3_1_votes, nmaj3_1_votes and their mismatch rows
     - 404 vote bench runs
     - 726
     - 370

The vote rows take 12 CPU minutes, against 10 in the plan for every spec row. At these rates the flip-flops' tables are likely to need the 5 x 5 grid that the plan allows.

TMR flip-flop points
--------------------

One CLK to Q point and one setup trial of hitmr_tmrdfpq_1 were simulated at both corners to plan the Liberty of the TMR flip-flops. Each point is one ngspice process on one thread with the kit's models. It simulates the extracted netlist (build/extracted/hitmr_tmrdfpq_1.spice, 100 devices and 313 parasitic capacitors) with a maximum step of 1 ps, as the plan's stand-in did. CLK and D ramp with the kit's grid transition of 0.0966 ns, and Q drives 0.0648 pF. The CLK edge starts at 1.0 ns and the window ends at 2.957 ns, the least window of the arc decks for this transition and load. Each slave starts at the old value, because the copies power up in any state and one edge is to be simulated. After the edge every point reads Q and the master and slave node of each copy at the end of the window.

In the CLK to Q points D changes at 0.1 ns. In the setup trial D rises with its 50% point 100 ps before that of CLK, and the trial passes only if Q and all three copies hold the new value.

The points were run at commit 1c6ea73 with ``taskset -c 0,1 .venv/bin/python /work/runs/budget/points.py``, a script outside the repository, on cores 0 and 1 of this 8-core machine. The two corners ran side by side, one process each at a time. The machine was otherwise idle (load average 0.3 before the run and 0.6 after it), so a busy machine can give higher figures. The six processes took 21.4 s of CPU in 11.0 s of wall time.

.. list-table::
   :header-rows: 1

   * - corner
     - point
     - result
     - CPU (s)
     - wall (s)
   * - typ_1p20V_25C
     - CLK to Q, Q rising
     - 503.6 ps, all copies captured
     - 3.43
     - 3.43
   * - typ_1p20V_25C
     - CLK to Q, Q falling
     - 519.6 ps, all copies captured
     - 4.27
     - 4.27
   * - typ_1p20V_25C
     - setup trial, D rising 100 ps before CLK
     - pass
     - 3.28
     - 3.29
   * - slow_1p08V_125C
     - CLK to Q, Q rising
     - 792.0 ps, all copies captured
     - 3.40
     - 3.40
   * - slow_1p08V_125C
     - CLK to Q, Q falling
     - 825.7 ps, all copies captured
     - 3.63
     - 3.64
   * - slow_1p08V_125C
     - setup trial, D rising 100 ps before CLK
     - fail, Q and all three copies kept the old value
     - 3.41
     - 3.41

Every run took 2,977 time points, so the cost of a point follows the length of its window over the maximum step. The transient analysis was about nine tenths of each process's CPU, and the rest was loading the models and the netlist, which the characteriser shares among the points of one arc. A point costs 3.4 to 4.3 s of CPU, about twice the stand-in's 1.9 s for a single-edge point. At the slow corner the setup time of D is above 100 ps, so a setup search there must start its bracket above that.

Cost of the plan's counts
~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's counts for the five TMR flip-flops at 3 x 3 come to 450 runs a corner. The cost below gives every single-edge run the mean CPU of the two CLK to Q points of its corner (3.85 s at typ_1p20V_25C, 3.52 s at slow_1p08V_125C) and every search trial the CPU of the setup trial (3.28 s and 3.41 s). Wall time on two cores is half the CPU time, as in the measured run.

.. list-table::
   :header-rows: 1

   * - stage
     - runs a corner
     - CPU for both corners (s)
   * - CLK to Q tables, rise and fall, 3 x 3
     - 90
     - 663
   * - held-copy CLK to Q points
     - 30
     - 221
   * - strikes on each copy's master and slave nodes
     - 60
     - 442
   * - constraint and pulse-width searches, 45 of 6 trials
     - 270
     - 1,808
   * - total
     - 450
     - 3,133

The total is 52 CPU minutes, or 26 minutes on two cores. With the 3,221 s of the two-core CI run of commit d4dd1e1, a CI run would take about 80 minutes on two cores, past the hour, before the generation and sign-off of the five flip-flops are added. At 5 x 5 tables the flip-flops alone take 72 CPU minutes, or 36 minutes on two cores.

The Liberty of the TMR flip-flops therefore cannot be planned on the plan's counts. That run leaves 6 minutes of two cores, about a quarter of the 3 x 3 counts, and no factor-2 margin, so the other stages must be cut before the flip-flops' Liberty is added. The search trials are 58% of the cost, so the constraint and pulse-width searches are the first line to plan again, and the tables stay at 3 x 3.
