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
     - 1 cell
     - 6.0 s wall on one core (below)
   * - delay tables, 2 corners
     - 8 combinational arcs and 7 flip-flop tables a corner
     - 13
     - 2 arcs a corner, each one ngspice process of 49 transient runs, with one process for leakage and two for input capacitance
     - 50 s of CPU for both corners (0.25 s a point), 24 s wall under ``taskset -c 0,1``
   * - constraints, 2 corners
     - 34 searches of 4 points and 6 steps, 11 pulse widths of 6 steps
     - 36
     - none yet (no flip-flop)
     -
   * - block
     - 1
     - 8
     - 2 placements of tmr_bank (about 2,700 devices) through the stock flow on 2 threads, each signed off for its routed check
     - 120 s wall for both placements, and 16 s for each routed check
   * - spec rows
     - 3 x 200 hysteresis and 2 x 200 vote samples, about 60 corner runs
     - 10
     - 200 mismatch samples and 2 corner runs of hysteresis_stbuf_1
     - 114 s of CPU (0.56 s a run), 17 s wall on 8 cores
   * - signoff's own checks
     - DRC, LVS, abutment, arcs, routed
     - 15
     - DRC, LVS, extraction, LEF, abutment, logic, liberty and arcs of one cell
     - about 30 s wall on 8 cores
   * - faults
     - 5 single-cell rebuilds, each with one row run
     - 8
     - 2 (cut_m3_feedback and cut_m6_feedback), each a rebuild of hitmr_stbuf_1 and one run of stbuf_1_hysteresis at both corners
     - 28 s wall on 8 cores for both

The spec and characterisation costs were measured at commit bc11eda with ``signoff run signoff/hitmr.toml`` (47 s wall, 160 s of CPU on 8 cores) and with ``taskset -c 0,1 .venv/bin/python -m hitmr.cli characterise``. A mismatch sample of the hysteresis bench costs 0.56 s against the 0.4 s of the estimate, because the bench runs at reltol = 1e-4. At that rate the 1,000 mismatch samples of the full library cost about 9 CPU minutes. The estimates add up to about 100 CPU minutes, or 50 minutes on 2 cores if every stage keeps both cores busy. Constraint searches are the largest line.

CI stage times
--------------

In the CI run of commit dea2af8 (``CI=true HOME=$(mktemp -d) bash .ci/run`` on a clean clone, on a machine where ``nproc`` reports 8 cores), ``make check`` printed these stage times. The whole of ``make check`` took 266 s, and the flow ran on 2 threads.

.. list-table::
   :header-rows: 1

   * - stage
     - wall time
   * - make library (generation, extraction, characterisation at both corners)
     - 27 s
   * - unit tests (122 tests, the crosscheck runs among them)
     - 42 s
   * - make block (both placements of tmr_bank)
     - 120 s
   * - signoff run, routed check of the placement under the stripes
     - 16 s
   * - signoff run, with 202 hysteresis runs, two faults and the routed check
     - 61 s

A block placement took 56 s and 59 s under ``taskset -c 0,1`` on this machine, so the block stays near 2 minutes on a 2-core CI machine. The whole run stays well inside 60 minutes.

The block times come from ``taskset -c 0,1 make block`` run just before commit dea2af8.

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

The voters add 24 arc runs a corner to the characterisation, since each of their 12 arcs is simulated from both of its side states. The hysteresis bench now runs at trtol = 0.01, which takes about 10% more time points a run (Monte Carlo page, Integration settings of the hysteresis bench). These costs were not measured under ``taskset -c 0,1``, which is still to be done for the voters.
