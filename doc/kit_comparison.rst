Kit comparison
==============

Design
------

hitmr_stbuf_1 is the library's Schmitt-filtered buffer (X = A), double height. sg13g2_buf_1 is the kit's buffer of the same function, single height. This page sets the two side by side in one bench, to show what hitmr_stbuf_1 costs against the kit's plain buffer in area, speed, energy, leakage and input load.

Bench
-----

Both cells are simulated at typ_1p20V_25C (tt, 1.2 V, 25 C) with the kit's models. Both netlists are extracted by ``signoff extract`` from the layouts, hitmr_stbuf_1 from the library's generated layout and sg13g2_buf_1 from the kit's own layout. The input A is a straight ramp whose 20 to 80% time is 0.0966 ns, so its full swing takes 0.161 ns. X drives a capacitor of 0.0234, 0.0648 or 0.18 pF. The slew and the loads are points of the kit's Liberty grid. The input edge starts at 0.1 ns. Each delay run lasts until 0.5 ns plus 20 ns per pF of load after the ramp's end, and each input charge run until 0.5 ns plus two ramp times after it, with time steps of at most 1 ps. Each cell has one ngspice run with every edge, load and input state in it. The figures follow the conventions of the kit's Liberty, as in the table below.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - area
     - width times height of the macro in its LEF (the library's LEF and the kit's)
   * - output width
     - total width of the devices whose drain or source is X, from the extracted netlist
   * - delay
     - input at 50% of VDD to output at 50%
   * - transition
     - output from 20% to 80% of VDD
   * - energy
     - energy drawn from VDD over the run of one edge, less the leakage over the same time and, on a rising output, less the load's C VDD^2, and the sum over a rise and a fall
   * - leakage
     - power from every source with A held low or high, and the mean of the two states
   * - input capacitance
     - input charge over the swing on a rising and on a falling input at 0.0966 ns, with X unloaded, and the mean of the two

Results
-------

The ratio is the hitmr_stbuf_1 figure over the sg13g2_buf_1 figure. A load is given for the figures that depend on it.

.. list-table::
   :header-rows: 1

   * - figure
     - load (pF)
     - unit
     - hitmr_stbuf_1
     - sg13g2_buf_1
     - ratio
   * - area
     -
     - um2
     - 32.6592
     - 7.2576
     - 4.50
   * - output NMOS width
     -
     - um
     - 0.74
     - 0.74
     - 1.00
   * - output PMOS width
     -
     - um
     - 1.12
     - 1.12
     - 1.00
   * - delay, X rise
     - 0.0234
     - ns
     - 0.2276
     - 0.1422
     - 1.60
   * - delay, X rise
     - 0.0648
     - ns
     - 0.3423
     - 0.2567
     - 1.33
   * - delay, X rise
     - 0.18
     - ns
     - 0.6596
     - 0.5739
     - 1.15
   * - delay, X fall
     - 0.0234
     - ns
     - 0.2489
     - 0.1346
     - 1.85
   * - delay, X fall
     - 0.0648
     - ns
     - 0.3433
     - 0.2259
     - 1.52
   * - delay, X fall
     - 0.18
     - ns
     - 0.5962
     - 0.4785
     - 1.25
   * - transition, X rise
     - 0.0234
     - ns
     - 0.1096
     - 0.1034
     - 1.06
   * - transition, X rise
     - 0.0648
     - ns
     - 0.2730
     - 0.2688
     - 1.02
   * - transition, X rise
     - 0.18
     - ns
     - 0.7334
     - 0.7291
     - 1.01
   * - transition, X fall
     - 0.0234
     - ns
     - 0.0936
     - 0.0793
     - 1.18
   * - transition, X fall
     - 0.0648
     - ns
     - 0.2105
     - 0.2018
     - 1.04
   * - transition, X fall
     - 0.18
     - ns
     - 0.5500
     - 0.5436
     - 1.01
   * - energy, X rise plus fall
     - 0.0234
     - fJ
     - 24.525
     - 11.606
     - 2.11
   * - energy, X rise plus fall
     - 0.0648
     - fJ
     - 24.954
     - 11.818
     - 2.11
   * - energy, X rise plus fall
     - 0.18
     - fJ
     - 25.215
     - 11.909
     - 2.12
   * - leakage, A low
     -
     - pW
     - 156.97
     - 104.86
     - 1.50
   * - leakage, A high
     -
     - pW
     - 111.05
     - 96.96
     - 1.15
   * - leakage, mean
     -
     - pW
     - 134.01
     - 100.91
     - 1.33
   * - input capacitance, A rise
     -
     - fF
     - 4.626
     - 2.639
     - 1.75
   * - input capacitance, A fall
     -
     - fF
     - 4.630
     - 2.639
     - 1.75
   * - input capacitance, mean
     -
     - fF
     - 4.628
     - 2.639
     - 1.75

Energy
------

The energy of a full cycle of X, one rise and one fall, is the figure to compare, because the two Liberty files split it between the edges differently. The kit's Liberty gives each edge about half of the energy of a full cycle, while the library's Liberty gives each edge the supply energy drawn during that edge, as this bench does. The table sets the simulated energies at 0.0966 ns beside each cell's Liberty at typ_1p20V_25C.

.. list-table::
   :header-rows: 1

   * - load (pF)
     - energy
     - hitmr_stbuf_1 (fJ)
     - hitmr_stbuf_1 Liberty (fJ)
     - sg13g2_buf_1 (fJ)
     - sg13g2_buf_1 Liberty (fJ)
   * - 0.0234
     - X rise
     - 9.053
     - 9.053
     - 3.937
     - 5.779
   * - 0.0234
     - X fall
     - 15.472
     - 15.472
     - 7.670
     - 5.785
   * - 0.0234
     - rise plus fall
     - 24.525
     - 24.525
     - 11.606
     - 11.565
   * - 0.0648
     - X rise
     - 9.278
     - 9.279
     - 4.052
     - 5.885
   * - 0.0648
     - X fall
     - 15.676
     - 15.676
     - 7.766
     - 5.840
   * - 0.0648
     - rise plus fall
     - 24.954
     - 24.956
     - 11.818
     - 11.725
   * - 0.18
     - X rise
     - 9.413
     - 9.414
     - 4.101
     - 5.513
   * - 0.18
     - X fall
     - 15.802
     - 15.802
     - 7.808
     - 5.816
   * - 0.18
     - rise plus fall
     - 25.215
     - 25.217
     - 11.909
     - 11.329

Over the three loads the simulated full cycle of sg13g2_buf_1 differs from its Liberty's by +0.4% to +5.1%, and that of hitmr_stbuf_1 from the library's by less than 0.1%.

Fall soon after a rise
----------------------

The fall of X in hitmr_stbuf_1 depends on how long ago the last rise was. After a rise M6 discharges node p1 from VDD, and slowly once p1 nears the threshold voltage of M6, so a fall soon after a rise starts with p1 higher than in the settled state. The Liberty's tables and the falls above start from the settled state, the operating point with A held high. In the runs below A rises as in the bench and falls again the given time after the start of the rise, at 0.0966 ns and 0.0234 pF. Each run is saved from 0.1 ns before the fall for as long as the settled fall run, and the leakage taken off its energy is that of the settled state with A high.

.. list-table::
   :header-rows: 1

   * - cell
     - time since the rise (ns)
     - delay, X fall (ns)
     - change
     - energy, X fall (fJ)
     - change
   * - hitmr_stbuf_1
     - 1
     - 0.2545
     - +2.2%
     - 16.148
     - +4.4%
   * - hitmr_stbuf_1
     - 10
     - 0.2524
     - +1.4%
     - 15.883
     - +2.7%
   * - hitmr_stbuf_1
     - 100
     - 0.2509
     - +0.8%
     - 15.699
     - +1.5%
   * - hitmr_stbuf_1
     - settled
     - 0.2489
     -
     - 15.472
     -
   * - sg13g2_buf_1
     - 1
     - 0.1346
     - +0.0%
     - 7.670
     - +0.0%
   * - sg13g2_buf_1
     - 10
     - 0.1346
     - +0.0%
     - 7.670
     - +0.0%
   * - sg13g2_buf_1
     - 100
     - 0.1346
     - +0.0%
     - 7.670
     - +0.0%
   * - sg13g2_buf_1
     - settled
     - 0.1346
     -
     - 7.670
     -

1 ns after a rise the fall delay of hitmr_stbuf_1 is 2.2% above and its energy 4.4% above the settled figures that the Liberty uses. The fall of sg13g2_buf_1 changes by less than 0.1% in delay and energy over the same times.

Liberty check
-------------

The simulated cell_rise of sg13g2_buf_1 (pin X related to A) is compared with the kit's Liberty at typ_1p20V_25C, at the grid point of 0.0966 ns and 0.18 pF. The check passes when the simulated value lies within 7% of the table value (0.0410 ns) and further than that from cell_fall at the same point. The point is chosen where cell_fall differs from cell_rise by 16%, more than twice the tolerance, so a swapped edge fails the check as well as a factor of 2.

.. list-table::
   :header-rows: 1

   * - table
     - slew (ns)
     - load (pF)
     - Liberty (ns)
     - simulated (ns)
     - error
     - cell_fall (ns)
     - simulated less cell_fall (ns)
     - result
   * - cell_rise
     - 0.0966
     - 0.18
     - 0.5852
     - 0.5739
     - -1.9%
     - 0.4916
     - +0.0823
     - pass

Findings
--------

Over the three loads, hitmr_stbuf_1 is slower than sg13g2_buf_1 by 0.085 to 0.086 ns on a rising X and by 0.114 to 0.118 ns on a falling X. Both cells drive X with output devices of the same widths, and their output transitions differ by a ratio of 1.01 to 1.18. The Schmitt trigger switches when the input passes about 65% of VDD on a rise and 35% on a fall (Schmitt trigger thresholds, section Thresholds), not at 50%. At this bench's slew the input ramp takes 0.024 ns from 50% of VDD to such a threshold, and the delay of hitmr_stbuf_1 includes this time. It grows in proportion to the input slew, which this comparison holds at one value.

Run
---

Every figure on this page was made by ``PYTHONPATH=. .venv/bin/python -m hitmr.kitcompare`` at commit 97756be. The command extracts both netlists on every run, and the runs are kept in build/kitcompare/CELL.
