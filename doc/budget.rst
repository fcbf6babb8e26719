CI budget
=========

CI must finish within 60 minutes on the machine that runs it, which may have only 2 cores. The budget is kept as counts of simulations and solver calls, each with its cost. The plan's estimates came from single-thread ngspice runs of kit-cell stand-ins with the kit's models. The measured figures below come from the cells built so far: hitmr_stbuf_1, hitmr_nmaj3_1 and hitmr_maj3_1.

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
     - 3 cells
     - 59 s of CPU, one core a cell, in the CI run of commit 67f8514 (below)
   * - delay tables, 2 corners
     - 8 combinational arcs and 7 flip-flop tables a corner
     - 13
     - 2 arcs of hitmr_stbuf_1 and 12 of each voter a corner. Each voter arc runs from both of its side states, so a corner takes 50 ngspice processes of 49 transient runs, with one process a cell for leakage and one for each input edge's capacitance
     - hitmr_stbuf_1 50 s of CPU for both corners (0.25 s a point), 24 s wall under ``taskset -c 0,1``. The voters 1,400 s of CPU for both corners (0.6 s a point), 731 s wall under ``taskset -c 0,1``
   * - constraints, 2 corners
     - 34 searches of 4 points and 6 steps, 11 pulse widths of 6 steps
     - 36
     - none yet (no flip-flop)
     -
   * - block
     - 1
     - 8
     - 2 placements of tmr_bank (2,834 devices, 41 of them hitmr cells) through the stock flow on 2 threads, each signed off for its routed check
     - 245 s wall for both placements and 40 s for a routed check, on 2 cores in the CI run of commit 67f8514
   * - spec rows
     - 3 x 200 hysteresis and 2 x 200 vote samples, about 60 corner runs
     - 10
     - 200 mismatch samples and 2 corner runs of hysteresis_stbuf_1, and the same of vote_maj3_1 and of vote_nmaj3_1
     - hysteresis 114 s of CPU (0.56 s a run), 17 s wall on 8 cores. The 404 vote runs 726 s of CPU (1.8 s a run), 370 s wall under ``taskset -c 0,1``
   * - signoff's own checks
     - DRC, LVS, abutment, arcs, routed
     - 15
     - DRC, LVS, extraction, LEF, abutment, logic, liberty and arcs of three cells, and the routed check of the block
     - the checks run side by side. On 2 cores in the CI run of commit 67f8514 the longest of them besides spec was arcs, 87 s
   * - faults
     - 5 single-cell rebuilds, each with one row run
     - 8
     - 3. cut_m3_feedback and cut_m6_feedback each rebuild hitmr_stbuf_1 and run stbuf_1_hysteresis at both corners, and voter_input_stuck rebuilds hitmr_maj3_1 and runs maj3_1_votes at both corners
     - 45 s wall for the three, on 2 cores in the CI run of commit 67f8514

The spec and characterisation costs were measured at commit bc11eda with ``signoff run signoff/hitmr.toml`` (47 s wall, 160 s of CPU on 8 cores) and with ``taskset -c 0,1 .venv/bin/python -m hitmr.cli characterise``. A mismatch sample of the hysteresis bench costs 0.56 s against the 0.4 s of the estimate, because the bench runs at reltol = 1e-4. At that rate the 1,000 mismatch samples of the full library cost about 9 CPU minutes. The estimates add up to about 100 CPU minutes, or 50 minutes on 2 cores if every stage keeps both cores busy. Constraint searches are the largest line.

CI stage times
--------------

The CI run of commit 67f8514 was made on two cores of this machine, ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone with nothing else pinned to those cores. It took 1,876 s (31 minutes) from start to end, installs included, and ``make check`` printed these stage times.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time on 2 cores
   * - make library (generation of three cells, extraction, characterisation of three cells at both corners)
     - 779 s
   * - unit tests (282 tests, seven of them listed misses)
     - 163 s
   * - make block (both placements of tmr_bank, 41 hitmr instances each)
     - 245 s
   * - signoff run, routed check of the placement under the stripes
     - 40 s
   * - signoff run, with 202 hysteresis and 404 vote runs, three faults and the routed check
     - 617 s

In that run the spec check took 570 s and the faults check 45 s. The run stays inside 60 minutes on two cores with 29 minutes to spare, which the flip-flops' tables, constraint searches and upset rows will have to share.

Generation
----------

The second form of the generator draws the three cells of the library in 80 s of CPU together. The figures below are the CPU seconds that ``make library`` printed for each cell in the CI run of commit 1d2e4c1, one core a cell. The solver counts of each cell and of every test circuit are on the Generator page.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - placements routed in turn
     - CPU (s)
   * - hitmr_stbuf_1
     - 8
     - 1
     - 16.3
   * - hitmr_nmaj3_1
     - 10
     - 1
     - 10.9
   * - hitmr_maj3_1
     - 12
     - 13
     - 53.3

Every cell stays inside the plan's 60 s a block, hitmr_maj3_1 by a small margin, because ten placements at 7 and 8 sites are tried and fail before one at 9 sites routes. The unit tests generate the seven test circuits that route (about 70 s of CPU in all) and do not run the seven listed misses again, since each takes up to two minutes to reach its solver limit.

In the CI run of commit 1d2e4c1 (``CI=true HOME=$(mktemp -d) bash .ci/run`` on a clean clone, 8 cores), ``make check`` printed these stage times, and took 994 s in all.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
   * - make library (generation of three cells, extraction, characterisation of three cells at both corners)
     - 333 s
   * - unit tests (230 tests, seven of them listed misses)
     - 222 s
   * - make block (both placements of tmr_bank)
     - 267 s
   * - signoff run, routed check of the placement under the stripes
     - 41 s
   * - signoff run, with 202 hysteresis runs, the voters' arcs, two faults and the routed check
     - 99 s

The voters add 24 arc runs a corner to the characterisation, since each of their 12 arcs is simulated from both of its side states. The hysteresis bench now runs at trtol = 0.01, which takes about 10% more time points a run (Monte Carlo page, Integration settings of the hysteresis bench).

Voters on two cores
-------------------

The voters' costs were measured at commit 2c975bf on two cores of this machine, in a scratch copy of the tree with the built library. The characteriser was run for hitmr_maj3_1 and hitmr_nmaj3_1 at both corners under ``taskset -c 0,1``, with two workers. The vote rows were run by ``taskset -c 0,1 signoff run signoff/hitmr.toml --only spec`` with a configuration that held only the two vote benches, so that spec ran the four vote rows and nothing else. A kit comparison run was going on at the same time and was not pinned, so both figures may be somewhat high.

.. list-table::
   :header-rows: 1

   * - work
     - runs
     - CPU (s)
     - wall under ``taskset -c 0,1`` (s)
   * - characterisation of both voters, both corners
     - 96 arc processes of 49 points, 4 leakage and 24 input capacitance processes
     - 1,400
     - 731
   * - maj3_1_votes, nmaj3_1_votes and their mismatch rows
     - 404 vote bench runs
     - 726
     - 370

Both figures are above the plan's estimates. The voters' delay tables alone take 23 CPU minutes, against 13 in the plan for every delay table of the library, because each arc is run from both side states and a voter point takes 0.6 s against the buffer's 0.25 s. The vote rows take 12 CPU minutes, against 10 in the plan for every spec row. At these rates the flip-flops' tables are likely to need the 5 x 5 grid that the plan allows.
