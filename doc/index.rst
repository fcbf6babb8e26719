hitmr library
=============

Design
------

hitmr cells are double height (7.56 um) and fit the 3.78 um rows of sg13g2_stdcell. Metal1 rails 0.44 um wide lie at y = 0 (VSS), 3.78 um (VDD) and 7.56 um (VSS), so the rails read VSS, VDD, VSS from the bottom in orientation N and FS alike. The two VSS rails are labelled pieces of one port, which the level above joins. The lower half is laid out as an unflipped kit row and the upper half as its mirror, with one NWell over both PMOS rows. Substrate and well ties sit under the rails, so no tap cell is needed.

Cell widths are multiples of 0.48 um. Every cell uses the library's own site hitmr_dbl (0.48 by 7.56 um, symmetry X and Y), which is defined in lef/hitmr.lef. A block must lay rows of this site only where the lower rail is VSS.

Devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um at 1.2 V. Nets that join the two halves cross the VDD rail in GatPoly. No metal above Metal1 lies within 0.43 um of a rail centre, because the block's power grid drops via stacks onto the rails. Pins are on Metal1, and Metal2 inside a cell is vertical on the 0.48 um grid and appears as OBS in the LEF.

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
     - layout and views built, not characterised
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
     - the circuit description
   * - timing and power
     - lib/hitmr_CORNER.lib
     - the characteriser, not built yet

The sign-off corners are typ_1p20V_25C (tt, 1.2 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C). Items that are not met or not built yet are listed in signoff/pending. The findings of the design review and the tests that cover them are in design_review.rst, and the CI budget is in budget.rst.
