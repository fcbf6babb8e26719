CI budget
=========

CI must finish within 60 minutes on the machine that runs it, which may have only 2 cores. The budget is kept as counts of simulations and solver calls, each with its cost. The estimates come from single-thread ngspice runs of kit-cell stand-ins with the kit's models, and the extracted cells are expected to be slower. The measured column holds the figures of the last CI run once they are recorded.

.. list-table::
   :header-rows: 1

   * - stage
     - count
     - estimated cost
     - estimated CPU minutes
     - measured
   * - generation
     - 9 cells
     - about 1 core-minute a cell
     - 9
     - not measured yet
   * - delay tables, 2 corners
     - 8 combinational arcs and 7 flip-flop tables a corner
     - 5 s a combinational table, 50 s a flip-flop table
     - 13
     - not measured yet
   * - constraints, 2 corners
     - 34 searches of 4 points and 6 steps, 11 pulse widths of 6 steps
     - 1.2 s a step
     - 36
     - not measured yet
   * - block
     - 1
     -
     - 8
     - not measured yet
   * - spec rows
     - 3 x 200 hysteresis and 2 x 200 vote samples, about 60 corner runs
     - 0.4 s a sample, 2 to 5 s a corner run
     - 10
     - not measured yet
   * - signoff's own checks
     - DRC, LVS, abutment, arcs, routed
     -
     - 15
     - not measured yet
   * - faults
     - 5 single-cell rebuilds, each with one row run
     -
     - 8
     - not measured yet

The estimates add up to about 100 CPU minutes, or 50 minutes on 2 cores if every stage keeps both cores busy. Constraint searches are the largest line. Generation of hitmr_stbuf_1 must take less than 60 s on one core, and its solver calls, their counts and its wall time are recorded here once measured.

``nproc`` reports 8 cores on the machine on which the project is developed. Stage times are therefore to be taken under ``taskset -c 0,1`` so that they stand for a 2-core CI machine.
