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
     - energy drawn from VDD over the run, less the leakage over the same time and, on a rising output, less the load's C VDD^2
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
     - 39.9168
     - 7.2576
     - 5.50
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
     - 0.2329
     - 0.1422
     - 1.64
   * - delay, X rise
     - 0.0648
     - ns
     - 0.3469
     - 0.2567
     - 1.35
   * - delay, X rise
     - 0.18
     - ns
     - 0.6614
     - 0.5739
     - 1.15
   * - delay, X fall
     - 0.0234
     - ns
     - 0.2697
     - 0.1346
     - 2.00
   * - delay, X fall
     - 0.0648
     - ns
     - 0.3677
     - 0.2259
     - 1.63
   * - delay, X fall
     - 0.18
     - ns
     - 0.6289
     - 0.4785
     - 1.31
   * - transition, X rise
     - 0.0234
     - ns
     - 0.1081
     - 0.1034
     - 1.05
   * - transition, X rise
     - 0.0648
     - ns
     - 0.2686
     - 0.2688
     - 1.00
   * - transition, X rise
     - 0.18
     - ns
     - 0.7210
     - 0.7291
     - 0.99
   * - transition, X fall
     - 0.0234
     - ns
     - 0.0982
     - 0.0793
     - 1.24
   * - transition, X fall
     - 0.0648
     - ns
     - 0.2200
     - 0.2018
     - 1.09
   * - transition, X fall
     - 0.18
     - ns
     - 0.5733
     - 0.5436
     - 1.05
   * - energy, X rise
     - 0.0234
     - fJ
     - 9.307
     - 3.937
     - 2.36
   * - energy, X fall
     - 0.0234
     - fJ
     - 17.050
     - 7.670
     - 2.22
   * - energy, rise and fall
     - 0.0234
     - fJ
     - 26.357
     - 11.606
     - 2.27
   * - energy, X rise
     - 0.0648
     - fJ
     - 9.513
     - 4.052
     - 2.35
   * - energy, X fall
     - 0.0648
     - fJ
     - 17.266
     - 7.766
     - 2.22
   * - energy, rise and fall
     - 0.0648
     - fJ
     - 26.778
     - 11.818
     - 2.27
   * - energy, X rise
     - 0.18
     - fJ
     - 9.618
     - 4.101
     - 2.35
   * - energy, X fall
     - 0.18
     - fJ
     - 17.384
     - 7.808
     - 2.23
   * - energy, rise and fall
     - 0.18
     - fJ
     - 27.002
     - 11.909
     - 2.27
   * - leakage, A low
     -
     - pW
     - 158.32
     - 104.86
     - 1.51
   * - leakage, A high
     -
     - pW
     - 105.70
     - 96.96
     - 1.09
   * - leakage, mean
     -
     - pW
     - 132.01
     - 100.91
     - 1.31
   * - input capacitance, A rise
     -
     - fF
     - 5.366
     - 2.639
     - 2.03
   * - input capacitance, A fall
     -
     - fF
     - 5.357
     - 2.639
     - 2.03
   * - input capacitance, mean
     -
     - fF
     - 5.362
     - 2.639
     - 2.03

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

Over the three loads, hitmr_stbuf_1 is slower than sg13g2_buf_1 by 0.087 to 0.091 ns on a rising X and by 0.135 to 0.150 ns on a falling X. Both cells drive X with output devices of the same widths, and their output transitions differ by a ratio of 0.99 to 1.24. The Schmitt trigger switches when the input passes about 65% of VDD on a rise and 35% on a fall (Schmitt trigger thresholds, section Thresholds), not at 50%. At this bench's slew the input ramp takes 0.024 ns from 50% of VDD to such a threshold, and the delay of hitmr_stbuf_1 includes this time. It grows in proportion to the input slew, which this comparison holds at one value.

Run
---

Every figure on this page was made by ``PYTHONPATH=. .venv/bin/python -m hitmr.kitcompare`` at commit 09811a9. The command extracts both netlists on every run, and the runs are kept in build/kitcompare/CELL.
