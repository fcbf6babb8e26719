CI budget
=========

CI must finish within 60 minutes on the machine that runs it, which may have only 2 cores. The budget is kept as counts of simulations and solver calls, each with its cost. The estimates come from single-thread ngspice runs of kit-cell stand-ins with the kit's models, and the extracted cells are expected to be slower.

Stages
------

The measured column holds the stage times that ``make check`` printed in the CI run of commit c9c9e9a (``CI=true HOME=$(mktemp -d) bash .ci/run`` on a clean clone, on a machine where ``nproc`` reports 8 cores). Only hitmr_stbuf_1 is built, and nothing is characterised yet.

.. list-table::
   :header-rows: 1

   * - stage
     - count in the plan
     - estimated cost
     - estimated CPU minutes
     - measured
   * - unit tests
     - 45 tests, two generations of every cell among them
     -
     -
     - 46 s
   * - generation and extraction
     - 9 cells
     - about 1 core-minute a cell
     - 9
     - 11 s for one cell (make library)
   * - delay tables, 2 corners
     - 8 combinational arcs and 7 flip-flop tables a corner
     - 5 s a combinational table, 50 s a flip-flop table
     - 13
     - not built
   * - constraints, 2 corners
     - 34 searches of 4 points and 6 steps, 11 pulse widths of 6 steps
     - 1.2 s a step
     - 36
     - not built
   * - block
     - 1
     -
     - 8
     - not built (0 s)
   * - spec rows
     - 3 x 200 hysteresis and 2 x 200 vote samples, about 60 corner runs
     - 0.4 s a sample, 2 to 5 s a corner run
     - 10
     - no bench yet
   * - signoff's own checks
     - DRC, LVS, abutment, arcs, routed
     -
     - 15
     - 9 s for one cell (signoff run)
   * - faults
     - 5 single-cell rebuilds, each with one row run
     -
     - 8
     - none listed yet

The whole of ``make check`` took 66 s in that run. The estimates add up to about 100 CPU minutes, or 50 minutes on 2 cores if every stage keeps both cores busy. Constraint searches are the largest line.

Generation of hitmr_stbuf_1
---------------------------

Generation is measured as a benchmark, not as a timed test, with ``taskset -c 0 .venv/bin/python -m hitmr.cli cell hitmr_stbuf_1`` on one core. The counts are written by every generation to build/gds/CELL.stats.json.

.. list-table::
   :header-rows: 1

   * - solver step
     - calls
     - count
   * - CP-SAT placement
     - 2 (the unfolded circuit is infeasible at once, the folded one is solved to optimum)
     - 100,594 branches
   * - CP-SAT track assignment
     - 2 (one a half)
     -
   * - z3 routing
     - 3 checks over 2 halves (one half needed the second metal budget)
     - rlimit count 8.5 million for the two routings that succeeded
   * - whole generation
     -
     - 7.2 s of CPU and 7.2 s wall time on one core

The target is under 60 s on one core, so hitmr_stbuf_1 leaves a wide margin. The TMR flip-flops, with about ten times the devices, are the ones to watch.
