Kit comparison
==============

Design
------

hitmr_stbuf_1 is the library's Schmitt-filtered buffer (X = A), double height. sg13g2_buf_1 is the kit's buffer of the same function, single height. This page sets the two side by side in one bench, to show what hitmr_stbuf_1 costs against the kit's plain buffer in area, speed, energy, leakage and input load. Its part on the voters sets the library's two voters beside the kit cells that Yosys and ABC map their functions onto, and then beside their nearest kit cells, in the same bench.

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
     - 25.4016
     - 7.2576
     - 3.50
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
     - 0.2220
     - 0.1422
     - 1.56
   * - delay, X rise
     - 0.0648
     - ns
     - 0.3368
     - 0.2567
     - 1.31
   * - delay, X rise
     - 0.18
     - ns
     - 0.6542
     - 0.5739
     - 1.14
   * - delay, X fall
     - 0.0234
     - ns
     - 0.2493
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
     - 0.1090
     - 0.1034
     - 1.05
   * - transition, X rise
     - 0.0648
     - ns
     - 0.2728
     - 0.2688
     - 1.01
   * - transition, X rise
     - 0.18
     - ns
     - 0.7331
     - 0.7291
     - 1.01
   * - transition, X fall
     - 0.0234
     - ns
     - 0.0922
     - 0.0793
     - 1.16
   * - transition, X fall
     - 0.0648
     - ns
     - 0.2096
     - 0.2018
     - 1.04
   * - transition, X fall
     - 0.18
     - ns
     - 0.5495
     - 0.5436
     - 1.01
   * - energy, X rise plus fall
     - 0.0234
     - fJ
     - 24.553
     - 11.606
     - 2.12
   * - energy, X rise plus fall
     - 0.0648
     - fJ
     - 24.954
     - 11.818
     - 2.11
   * - energy, X rise plus fall
     - 0.18
     - fJ
     - 25.188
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
     - 4.992
     - 2.639
     - 1.89
   * - input capacitance, A fall
     -
     - fF
     - 4.942
     - 2.639
     - 1.87
   * - input capacitance, mean
     -
     - fF
     - 4.967
     - 2.639
     - 1.88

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
     - 8.683
     - 8.684
     - 3.937
     - 5.779
   * - 0.0234
     - X fall
     - 15.869
     - 15.869
     - 7.670
     - 5.785
   * - 0.0234
     - rise plus fall
     - 24.553
     - 24.553
     - 11.606
     - 11.565
   * - 0.0648
     - X rise
     - 8.892
     - 8.894
     - 4.052
     - 5.885
   * - 0.0648
     - X fall
     - 16.062
     - 16.063
     - 7.766
     - 5.840
   * - 0.0648
     - rise plus fall
     - 24.954
     - 24.957
     - 11.818
     - 11.725
   * - 0.18
     - X rise
     - 9.011
     - 9.013
     - 4.101
     - 5.513
   * - 0.18
     - X fall
     - 16.177
     - 16.177
     - 7.808
     - 5.816
   * - 0.18
     - rise plus fall
     - 25.188
     - 25.190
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
     - 0.2532
     - +1.6%
     - 16.420
     - +3.5%
   * - hitmr_stbuf_1
     - 10
     - 0.2517
     - +1.0%
     - 16.208
     - +2.1%
   * - hitmr_stbuf_1
     - 100
     - 0.2507
     - +0.6%
     - 16.055
     - +1.2%
   * - hitmr_stbuf_1
     - settled
     - 0.2493
     -
     - 15.869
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

1 ns after a rise the fall delay of hitmr_stbuf_1 is 1.6% above and its energy 3.5% above the settled figures that the Liberty uses. The fall of sg13g2_buf_1 changes by less than 0.1% in delay and energy over the same times.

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

Over the three loads, hitmr_stbuf_1 is slower than sg13g2_buf_1 by 0.080 ns on a rising X and by 0.115 to 0.118 ns on a falling X. Both cells drive X with output devices of the same widths, and their output transitions differ by a ratio of 1.01 to 1.16. The Schmitt trigger switches when the input passes about 65% of VDD on a rise and 35% on a fall (Schmitt trigger thresholds, section Thresholds), not at 50%. At this bench's slew the input ramp takes 0.024 ns from 50% of VDD to such a threshold, and the delay of hitmr_stbuf_1 includes this time. It grows in proportion to the input slew, which this comparison holds at one value.

Voters
------

hitmr_maj3_1 (X = A&B | B&C | C&A, 12 transistors) and hitmr_nmaj3_1 (Y = !(A&B | B&C | C&A), 10 transistors) are the library's voters, the mirror majority gate with and without an output inverter. This part sets each voter beside its kit composition, the kit cells that Yosys and ABC map the same function onto, in the bench of the buffer above.

The command maps the function of each voter, held in hitmr/compositions/CELL.v, with Yosys 0.69+post (synth, then abc with the kit's Liberty at typ_1p20V_25C, then write_verilog). It stops unless the mapped netlist holds exactly the kit cells of the voter's area goal in the specification and gives the voter's function in all eight input states, with each kit cell taken at its Liberty function. It then writes a SPICE subcircuit that wires the kit cells' netlists, extracted by ``signoff extract`` from the kit's layouts, as the mapped netlist wires them, and simulates it as one cell. The nets between the kit cells are ideal, so the composition's figures leave out the wiring that placing and routing its cells would add, while the voter's include its own. The table gives each instance with the net on each pin, under the names that Yosys gave them.

.. list-table::
   :header-rows: 1

   * - voter
     - instance
     - kit cell
     - pins
   * - hitmr_maj3_1
     - _2_
     - sg13g2_nand2_1
     - A to C, B to A, Y to _0_
   * - hitmr_maj3_1
     - _3_
     - sg13g2_o21ai_1
     - A1 to C, A2 to A, B1 to B, Y to _1_
   * - hitmr_maj3_1
     - _4_
     - sg13g2_nand2_1
     - A to _0_, B to _1_, Y to X
   * - hitmr_nmaj3_1
     - _1_
     - sg13g2_a21o_1
     - A1 to C, A2 to A, B1 to B, X to _0_
   * - hitmr_nmaj3_1
     - _2_
     - sg13g2_o21ai_1
     - A1 to C, A2 to A, B1 to _0_, Y to Y

The bench is that of the buffer, with the same corner, models, slew, loads, time steps and measurements, except that each delay run lasts 40 ns per pF of load after the ramp instead of 20, so that the slowest output settles. Each input switches both ways from both side states in which it decides the output (the other two inputs unequal), at each load. Each delay row gives the slower of the two side states, named in the last two columns by the levels of the other inputs, and its transition row gives the transition of that same state, as the library's Liberty keeps them. Each voter and each composition has one ngspice run, kept in build/kitcompare/NAME with NAME the voter or CELL_composition. The other figures are as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - area
     - the voter's macro in the library's LEF, and for the composition the sum of its kit cells' macros in the kit's LEF
   * - energy
     - for each input, the energy of the output's rise and of its fall from that input, each as defined for the buffer and the mean over the two side states, and their sum
   * - leakage
     - power from every source in each of the eight input states, their mean, and the worst state
   * - input capacitance
     - input charge over the swing as for the buffer, with the first of the other two inputs low and the second high so that the output switches, the mean of a rising and a falling input

hitmr_maj3_1
~~~~~~~~~~~~

The ratio is the hitmr_maj3_1 figure over the composition's. The last two columns give the side state of each delay and transition row and the input state of the worst leakage.

.. list-table::
   :header-rows: 1

   * - figure
     - load (pF)
     - unit
     - hitmr_maj3_1
     - composition
     - ratio
     - hitmr_maj3_1 state
     - composition state
   * - area
     -
     - um2
     - 25.4016
     - 23.5872
     - 1.08
     -
     -
   * - delay, A rise to X rise
     - 0.0234
     - ns
     - 0.2042
     - 0.1659
     - 1.23
     - B=1 C=0
     - B=1 C=0
   * - delay, A rise to X rise
     - 0.0648
     - ns
     - 0.3189
     - 0.2804
     - 1.14
     - B=1 C=0
     - B=1 C=0
   * - delay, A rise to X rise
     - 0.18
     - ns
     - 0.6341
     - 0.5977
     - 1.06
     - B=1 C=0
     - B=1 C=0
   * - delay, A fall to X fall
     - 0.0234
     - ns
     - 0.2254
     - 0.2412
     - 0.93
     - B=0 C=1
     - B=1 C=0
   * - delay, A fall to X fall
     - 0.0648
     - ns
     - 0.3211
     - 0.4103
     - 0.78
     - B=1 C=0
     - B=1 C=0
   * - delay, A fall to X fall
     - 0.18
     - ns
     - 0.5749
     - 0.8785
     - 0.65
     - B=0 C=1
     - B=1 C=0
   * - delay, B rise to X rise
     - 0.0234
     - ns
     - 0.2045
     - 0.1679
     - 1.22
     - A=1 C=0
     - A=0 C=1
   * - delay, B rise to X rise
     - 0.0648
     - ns
     - 0.3192
     - 0.2827
     - 1.13
     - A=1 C=0
     - A=0 C=1
   * - delay, B rise to X rise
     - 0.18
     - ns
     - 0.6344
     - 0.6002
     - 1.06
     - A=1 C=0
     - A=0 C=1
   * - delay, B fall to X fall
     - 0.0234
     - ns
     - 0.2288
     - 0.2001
     - 1.14
     - A=1 C=0
     - A=0 C=1
   * - delay, B fall to X fall
     - 0.0648
     - ns
     - 0.3241
     - 0.3687
     - 0.88
     - A=1 C=0
     - A=0 C=1
   * - delay, B fall to X fall
     - 0.18
     - ns
     - 0.5777
     - 0.8366
     - 0.69
     - A=1 C=0
     - A=0 C=1
   * - delay, C rise to X rise
     - 0.0234
     - ns
     - 0.1943
     - 0.1740
     - 1.12
     - A=0 B=1
     - A=0 B=1
   * - delay, C rise to X rise
     - 0.0648
     - ns
     - 0.3086
     - 0.2888
     - 1.07
     - A=0 B=1
     - A=0 B=1
   * - delay, C rise to X rise
     - 0.18
     - ns
     - 0.6235
     - 0.6063
     - 1.03
     - A=0 B=1
     - A=0 B=1
   * - delay, C fall to X fall
     - 0.0234
     - ns
     - 0.2157
     - 0.2464
     - 0.88
     - A=0 B=1
     - A=0 B=1
   * - delay, C fall to X fall
     - 0.0648
     - ns
     - 0.3123
     - 0.4155
     - 0.75
     - A=0 B=1
     - A=0 B=1
   * - delay, C fall to X fall
     - 0.18
     - ns
     - 0.5660
     - 0.8837
     - 0.64
     - A=0 B=1
     - A=0 B=1
   * - transition, A rise to X rise
     - 0.0234
     - ns
     - 0.1077
     - 0.1097
     - 0.98
     - B=1 C=0
     - B=1 C=0
   * - transition, A rise to X rise
     - 0.0648
     - ns
     - 0.2683
     - 0.2747
     - 0.98
     - B=1 C=0
     - B=1 C=0
   * - transition, A rise to X rise
     - 0.18
     - ns
     - 0.7205
     - 0.7352
     - 0.98
     - B=1 C=0
     - B=1 C=0
   * - transition, A fall to X fall
     - 0.0234
     - ns
     - 0.0927
     - 0.1448
     - 0.64
     - B=0 C=1
     - B=1 C=0
   * - transition, A fall to X fall
     - 0.0648
     - ns
     - 0.2109
     - 0.3676
     - 0.57
     - B=1 C=0
     - B=1 C=0
   * - transition, A fall to X fall
     - 0.18
     - ns
     - 0.5493
     - 0.9907
     - 0.55
     - B=0 C=1
     - B=1 C=0
   * - transition, B rise to X rise
     - 0.0234
     - ns
     - 0.1077
     - 0.1102
     - 0.98
     - A=1 C=0
     - A=0 C=1
   * - transition, B rise to X rise
     - 0.0648
     - ns
     - 0.2683
     - 0.2751
     - 0.98
     - A=1 C=0
     - A=0 C=1
   * - transition, B rise to X rise
     - 0.18
     - ns
     - 0.7205
     - 0.7355
     - 0.98
     - A=1 C=0
     - A=0 C=1
   * - transition, B fall to X fall
     - 0.0234
     - ns
     - 0.0925
     - 0.1438
     - 0.64
     - A=1 C=0
     - A=0 C=1
   * - transition, B fall to X fall
     - 0.0648
     - ns
     - 0.2096
     - 0.3674
     - 0.57
     - A=1 C=0
     - A=0 C=1
   * - transition, B fall to X fall
     - 0.18
     - ns
     - 0.5487
     - 0.9906
     - 0.55
     - A=1 C=0
     - A=0 C=1
   * - transition, C rise to X rise
     - 0.0234
     - ns
     - 0.1072
     - 0.1102
     - 0.97
     - A=0 B=1
     - A=0 B=1
   * - transition, C rise to X rise
     - 0.0648
     - ns
     - 0.2678
     - 0.2751
     - 0.97
     - A=0 B=1
     - A=0 B=1
   * - transition, C rise to X rise
     - 0.18
     - ns
     - 0.7200
     - 0.7355
     - 0.98
     - A=0 B=1
     - A=0 B=1
   * - transition, C fall to X fall
     - 0.0234
     - ns
     - 0.0957
     - 0.1448
     - 0.66
     - A=0 B=1
     - A=0 B=1
   * - transition, C fall to X fall
     - 0.0648
     - ns
     - 0.2110
     - 0.3676
     - 0.57
     - A=0 B=1
     - A=0 B=1
   * - transition, C fall to X fall
     - 0.18
     - ns
     - 0.5485
     - 0.9906
     - 0.55
     - A=0 B=1
     - A=0 B=1
   * - energy, A, output rise plus fall
     - 0.0234
     - fJ
     - 20.649
     - 16.426
     - 1.26
     -
     -
   * - energy, A, output rise plus fall
     - 0.0648
     - fJ
     - 21.001
     - 16.622
     - 1.26
     -
     -
   * - energy, A, output rise plus fall
     - 0.18
     - fJ
     - 21.197
     - 16.737
     - 1.27
     -
     -
   * - energy, B, output rise plus fall
     - 0.0234
     - fJ
     - 21.655
     - 15.824
     - 1.37
     -
     -
   * - energy, B, output rise plus fall
     - 0.0648
     - fJ
     - 22.027
     - 15.965
     - 1.38
     -
     -
   * - energy, B, output rise plus fall
     - 0.18
     - fJ
     - 22.251
     - 16.041
     - 1.39
     -
     -
   * - energy, C, output rise plus fall
     - 0.0234
     - fJ
     - 18.837
     - 16.948
     - 1.11
     -
     -
   * - energy, C, output rise plus fall
     - 0.0648
     - fJ
     - 19.164
     - 17.160
     - 1.12
     -
     -
   * - energy, C, output rise plus fall
     - 0.18
     - fJ
     - 19.343
     - 17.283
     - 1.12
     -
     -
   * - leakage, A=0 B=0 C=0
     -
     - pW
     - 171.13
     - 268.66
     - 0.64
     -
     -
   * - leakage, A=0 B=0 C=1
     -
     - pW
     - 177.90
     - 296.24
     - 0.60
     -
     -
   * - leakage, A=0 B=1 C=0
     -
     - pW
     - 202.32
     - 284.64
     - 0.71
     -
     -
   * - leakage, A=0 B=1 C=1
     -
     - pW
     - 197.00
     - 205.52
     - 0.96
     -
     -
   * - leakage, A=1 B=0 C=0
     -
     - pW
     - 180.87
     - 322.18
     - 0.56
     -
     -
   * - leakage, A=1 B=0 C=1
     -
     - pW
     - 219.82
     - 339.11
     - 0.65
     -
     -
   * - leakage, A=1 B=1 C=0
     -
     - pW
     - 205.10
     - 255.51
     - 0.80
     -
     -
   * - leakage, A=1 B=1 C=1
     -
     - pW
     - 166.63
     - 353.13
     - 0.47
     -
     -
   * - leakage, mean
     -
     - pW
     - 190.10
     - 290.63
     - 0.65
     -
     -
   * - leakage, worst
     -
     - pW
     - 219.82
     - 353.13
     - 0.62
     - A=1 B=0 C=1
     - A=1 B=1 C=1
   * - input capacitance, A
     -
     - fF
     - 5.065
     - 5.936
     - 0.85
     -
     -
   * - input capacitance, B
     -
     - fF
     - 5.155
     - 3.640
     - 1.42
     -
     -
   * - input capacitance, C
     -
     - fF
     - 2.995
     - 5.443
     - 0.55
     -
     -

hitmr_nmaj3_1
~~~~~~~~~~~~~

The ratio is the hitmr_nmaj3_1 figure over the composition's. The last two columns give the side state of each delay and transition row and the input state of the worst leakage.

.. list-table::
   :header-rows: 1

   * - figure
     - load (pF)
     - unit
     - hitmr_nmaj3_1
     - composition
     - ratio
     - hitmr_nmaj3_1 state
     - composition state
   * - area
     -
     - um2
     - 25.4016
     - 21.7728
     - 1.17
     -
     -
   * - delay, A rise to Y fall
     - 0.0234
     - ns
     - 0.1732
     - 0.2136
     - 0.81
     - B=1 C=0
     - B=0 C=1
   * - delay, A rise to Y fall
     - 0.0648
     - ns
     - 0.3426
     - 0.3432
     - 1.00
     - B=1 C=0
     - B=0 C=1
   * - delay, A rise to Y fall
     - 0.18
     - ns
     - 0.8111
     - 0.7990
     - 1.02
     - B=1 C=0
     - B=1 C=0
   * - delay, A fall to Y rise
     - 0.0234
     - ns
     - 0.2613
     - 0.2393
     - 1.09
     - B=0 C=1
     - B=1 C=0
   * - delay, A fall to Y rise
     - 0.0648
     - ns
     - 0.5454
     - 0.5239
     - 1.04
     - B=0 C=1
     - B=1 C=0
   * - delay, A fall to Y rise
     - 0.18
     - ns
     - 1.3307
     - 1.3129
     - 1.01
     - B=0 C=1
     - B=1 C=0
   * - delay, B rise to Y fall
     - 0.0234
     - ns
     - 0.1723
     - 0.2198
     - 0.78
     - A=0 C=1
     - A=0 C=1
   * - delay, B rise to Y fall
     - 0.0648
     - ns
     - 0.3408
     - 0.3895
     - 0.87
     - A=0 C=1
     - A=0 C=1
   * - delay, B rise to Y fall
     - 0.18
     - ns
     - 0.8087
     - 0.8601
     - 0.94
     - A=0 C=1
     - A=0 C=1
   * - delay, B fall to Y rise
     - 0.0234
     - ns
     - 0.2577
     - 0.2247
     - 1.15
     - A=1 C=0
     - A=0 C=1
   * - delay, B fall to Y rise
     - 0.0648
     - ns
     - 0.5401
     - 0.3631
     - 1.49
     - A=1 C=0
     - A=0 C=1
   * - delay, B fall to Y rise
     - 0.18
     - ns
     - 1.3245
     - 0.7473
     - 1.77
     - A=0 C=1
     - A=0 C=1
   * - delay, C rise to Y fall
     - 0.0234
     - ns
     - 0.1654
     - 0.2114
     - 0.78
     - A=0 B=1
     - A=1 B=0
   * - delay, C rise to Y fall
     - 0.0648
     - ns
     - 0.3342
     - 0.3393
     - 0.98
     - A=0 B=1
     - A=1 B=0
   * - delay, C rise to Y fall
     - 0.18
     - ns
     - 0.8022
     - 0.8047
     - 1.00
     - A=0 B=1
     - A=0 B=1
   * - delay, C fall to Y rise
     - 0.0234
     - ns
     - 0.2473
     - 0.2443
     - 1.01
     - A=1 B=0
     - A=0 B=1
   * - delay, C fall to Y rise
     - 0.0648
     - ns
     - 0.5303
     - 0.5287
     - 1.00
     - A=1 B=0
     - A=0 B=1
   * - delay, C fall to Y rise
     - 0.18
     - ns
     - 1.3150
     - 1.3174
     - 1.00
     - A=1 B=0
     - A=0 B=1
   * - transition, A rise to Y fall
     - 0.0234
     - ns
     - 0.1614
     - 0.1101
     - 1.47
     - B=1 C=0
     - B=0 C=1
   * - transition, A rise to Y fall
     - 0.0648
     - ns
     - 0.3857
     - 0.2825
     - 1.37
     - B=1 C=0
     - B=0 C=1
   * - transition, A rise to Y fall
     - 0.18
     - ns
     - 1.0094
     - 1.0009
     - 1.01
     - B=1 C=0
     - B=1 C=0
   * - transition, A fall to Y rise
     - 0.0234
     - ns
     - 0.2836
     - 0.2613
     - 1.09
     - B=0 C=1
     - B=1 C=0
   * - transition, A fall to Y rise
     - 0.0648
     - ns
     - 0.6773
     - 0.6542
     - 1.04
     - B=0 C=1
     - B=1 C=0
   * - transition, A fall to Y rise
     - 0.18
     - ns
     - 1.7718
     - 1.7469
     - 1.01
     - B=0 C=1
     - B=1 C=0
   * - transition, B rise to Y fall
     - 0.0234
     - ns
     - 0.1582
     - 0.1501
     - 1.05
     - A=0 C=1
     - A=0 C=1
   * - transition, B rise to Y fall
     - 0.0648
     - ns
     - 0.3823
     - 0.3769
     - 1.01
     - A=0 C=1
     - A=0 C=1
   * - transition, B rise to Y fall
     - 0.18
     - ns
     - 1.0058
     - 1.0074
     - 1.00
     - A=0 C=1
     - A=0 C=1
   * - transition, B fall to Y rise
     - 0.0234
     - ns
     - 0.2783
     - 0.1335
     - 2.08
     - A=1 C=0
     - A=0 C=1
   * - transition, B fall to Y rise
     - 0.0648
     - ns
     - 0.6718
     - 0.3306
     - 2.03
     - A=1 C=0
     - A=0 C=1
   * - transition, B fall to Y rise
     - 0.18
     - ns
     - 1.7718
     - 0.8799
     - 2.01
     - A=0 C=1
     - A=0 C=1
   * - transition, C rise to Y fall
     - 0.0234
     - ns
     - 0.1582
     - 0.1102
     - 1.44
     - A=0 B=1
     - A=1 B=0
   * - transition, C rise to Y fall
     - 0.0648
     - ns
     - 0.3823
     - 0.2825
     - 1.35
     - A=0 B=1
     - A=1 B=0
   * - transition, C rise to Y fall
     - 0.18
     - ns
     - 1.0058
     - 1.0074
     - 1.00
     - A=0 B=1
     - A=0 B=1
   * - transition, C fall to Y rise
     - 0.0234
     - ns
     - 0.2783
     - 0.2613
     - 1.07
     - A=1 B=0
     - A=0 B=1
   * - transition, C fall to Y rise
     - 0.0648
     - ns
     - 0.6718
     - 0.6542
     - 1.03
     - A=1 B=0
     - A=0 B=1
   * - transition, C fall to Y rise
     - 0.18
     - ns
     - 1.7658
     - 1.7469
     - 1.01
     - A=1 B=0
     - A=0 B=1
   * - energy, A, output rise plus fall
     - 0.0234
     - fJ
     - 11.423
     - 16.724
     - 0.68
     -
     -
   * - energy, A, output rise plus fall
     - 0.0648
     - fJ
     - 11.744
     - 17.221
     - 0.68
     -
     -
   * - energy, A, output rise plus fall
     - 0.18
     - fJ
     - 11.919
     - 17.643
     - 0.68
     -
     -
   * - energy, B, output rise plus fall
     - 0.0234
     - fJ
     - 11.956
     - 23.824
     - 0.50
     -
     -
   * - energy, B, output rise plus fall
     - 0.0648
     - fJ
     - 12.088
     - 23.969
     - 0.50
     -
     -
   * - energy, B, output rise plus fall
     - 0.18
     - fJ
     - 12.176
     - 24.037
     - 0.51
     -
     -
   * - energy, C, output rise plus fall
     - 0.0234
     - fJ
     - 9.589
     - 16.997
     - 0.56
     -
     -
   * - energy, C, output rise plus fall
     - 0.0648
     - fJ
     - 9.817
     - 17.206
     - 0.57
     -
     -
   * - energy, C, output rise plus fall
     - 0.18
     - fJ
     - 9.923
     - 17.343
     - 0.57
     -
     -
   * - leakage, A=0 B=0 C=0
     -
     - pW
     - 86.84
     - 217.18
     - 0.40
     -
     -
   * - leakage, A=0 B=0 C=1
     -
     - pW
     - 98.20
     - 244.73
     - 0.40
     -
     -
   * - leakage, A=0 B=1 C=0
     -
     - pW
     - 131.00
     - 225.91
     - 0.58
     -
     -
   * - leakage, A=0 B=1 C=1
     -
     - pW
     - 173.73
     - 277.88
     - 0.63
     -
     -
   * - leakage, A=1 B=0 C=0
     -
     - pW
     - 105.06
     - 266.18
     - 0.39
     -
     -
   * - leakage, A=1 B=0 C=1
     -
     - pW
     - 196.55
     - 313.76
     - 0.63
     -
     -
   * - leakage, A=1 B=1 C=0
     -
     - pW
     - 185.94
     - 301.93
     - 0.62
     -
     -
   * - leakage, A=1 B=1 C=1
     -
     - pW
     - 151.57
     - 272.35
     - 0.56
     -
     -
   * - leakage, mean
     -
     - pW
     - 141.11
     - 264.99
     - 0.53
     -
     -
   * - leakage, worst
     -
     - pW
     - 196.55
     - 313.76
     - 0.63
     - A=1 B=0 C=1
     - A=1 B=0 C=1
   * - input capacitance, A
     -
     - fF
     - 5.276
     - 5.818
     - 0.91
     -
     -
   * - input capacitance, B
     -
     - fF
     - 5.016
     - 3.058
     - 1.64
     -
     -
   * - input capacitance, C
     -
     - fF
     - 3.005
     - 5.542
     - 0.54
     -
     -

Liberty check of the voters
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The simulated cell_rise of each voter from A, from its slower side state, is compared with the library's Liberty at typ_1p20V_25C, whose tables keep the slowest side state at each point, at the grid point of 0.0966 ns and 0.18 pF. The Liberty is characterised from the same extracted netlist with the same thresholds, so the check passes when the simulated value lies within 2% of the table value and further than that from cell_fall at the same point. There cell_fall differs from cell_rise by 9% for hitmr_maj3_1 and 39% for hitmr_nmaj3_1, more than twice the tolerance, so a swapped edge fails the check as well as a factor of 2.

.. list-table::
   :header-rows: 1

   * - voter
     - table
     - related pin
     - slew (ns)
     - load (pF)
     - Liberty (ns)
     - simulated (ns)
     - error
     - cell_fall (ns)
     - simulated less cell_fall (ns)
     - result
   * - hitmr_maj3_1
     - cell_rise
     - A
     - 0.0966
     - 0.18
     - 0.6341
     - 0.6341
     - +0.0%
     - 0.5749
     - +0.0592
     - pass
   * - hitmr_nmaj3_1
     - cell_rise
     - A
     - 0.0966
     - 0.18
     - 1.3307
     - 1.3307
     - -0.0%
     - 0.8111
     - +0.5197
     - pass

Findings on the voters
~~~~~~~~~~~~~~~~~~~~~~

hitmr_maj3_1 takes 25.40 um2, 1.08 times the 23.59 um2 of its composition. At 0.0648 pF its slowest arc, B fall to X fall, takes 0.3241 ns, and the composition's slowest, C fall to X fall, 0.4155 ns. Over every arc and load its delay is 1.03 to 1.23 times the composition's on a rising X and 0.64 to 1.14 times on a falling X, its energy per input 1.11 to 1.39 times and its mean leakage 0.65 times. The input capacitance of its pins lies between 2.995 and 5.155 fF, and that of the composition's pins between 3.640 and 5.936 fF.

hitmr_nmaj3_1 takes 25.40 um2, 1.17 times the 21.77 um2 of its composition. At 0.0648 pF its slowest arc, A fall to Y rise, takes 0.5454 ns, and the composition's slowest, C fall to Y rise, 0.5287 ns. Over every arc and load its delay is 1.00 to 1.77 times the composition's on a rising Y and 0.78 to 1.02 times on a falling Y, its energy per input 0.50 to 0.68 times and its mean leakage 0.53 times. The input capacitance of its pins lies between 3.005 and 5.276 fF, and that of the composition's pins between 3.058 and 5.818 fF.

Voters beside their nearest kit cells
-------------------------------------

Each voter's cell description names its nearest kit cell, the kit cell whose device widths the voter takes. These are sg13g2_a21o_1 (X = ((A1&A2)|B1)) for hitmr_maj3_1 and sg13g2_a21oi_1 (Y = !((A1&A2)|B1)) for hitmr_nmaj3_1. A majority gate and an AND-OR gate are different functions, and neither kit cell can vote. This part compares cost only, the area, delay, transition, energy, leakage and input capacitance of the two cells, at the arcs where both compute the same thing from the same input.

Each kit pin is driven by the voter input that the table of each voter names. In both cells the first two inputs (A and B, A1 and A2) form the series pair of the AND term in the pull-down network of the stage that they drive, with the first (A, A1) next to that stage's output node. The third input (C, B1) gates one device in each network of that stage, while in the voter A and B gate two each. With these pins both cells pass the switching input to the output in the same sense in the compared side states of the table, so each compared arc runs through the same stack position in both cells. In the side states that the table leaves out, B1 is high and holds the kit cell's output. The kit cell's own side state with A1 and A2 both low, for an arc from B1, is left out as well, since there the voter's output holds.

The bench is that of the compositions at typ_1p20V_25C, with the same slew, loads, time steps, run lengths and measurements. The kit cell, extracted by ``signoff extract`` from the kit's layout, is wired to the voter's ports by ideal nets in a subcircuit CELL_nearest. The voter and that subcircuit each have one ngspice run of the compared arcs, kept in build/kitcompare/nearest/NAME. Each delay and transition row gives the slower of the compared side states, and each energy the mean over them. The input capacitance of each input is taken in its first compared side state, so that both outputs switch. The leakage is taken in the eight states of the voter's inputs, with each kit pin at the level of the voter input that drives it. The area of the kit cell is its macro in the kit's LEF.

hitmr_maj3_1 and sg13g2_a21o_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - hitmr_maj3_1 pin
     - sg13g2_a21o_1 pin
     - side states compared
     - side states left out
   * - A
     - A1
     - B=1 C=0
     - B=0 C=1
   * - B
     - A2
     - A=1 C=0
     - A=0 C=1
   * - C
     - B1
     - A=0 B=1, A=1 B=0
     - none
   * - X
     - X
     -
     -

The ratio is the hitmr_maj3_1 figure over the sg13g2_a21o_1 figure. The last two columns give the side state of each delay and transition row and the input state of the worst leakage, by the levels of the hitmr_maj3_1 pins.

.. list-table::
   :header-rows: 1

   * - figure
     - load (pF)
     - unit
     - hitmr_maj3_1
     - sg13g2_a21o_1
     - ratio
     - hitmr_maj3_1 state
     - sg13g2_a21o_1 state
   * - area
     -
     - um2
     - 25.4016
     - 12.7008
     - 2.00
     -
     -
   * - delay, A rise to X rise
     - 0.0234
     - ns
     - 0.2042
     - 0.1720
     - 1.19
     - B=1 C=0
     - B=1 C=0
   * - delay, A rise to X rise
     - 0.0648
     - ns
     - 0.3189
     - 0.2871
     - 1.11
     - B=1 C=0
     - B=1 C=0
   * - delay, A rise to X rise
     - 0.18
     - ns
     - 0.6341
     - 0.6049
     - 1.05
     - B=1 C=0
     - B=1 C=0
   * - delay, A fall to X fall
     - 0.0234
     - ns
     - 0.2247
     - 0.1733
     - 1.30
     - B=1 C=0
     - B=1 C=0
   * - delay, A fall to X fall
     - 0.0648
     - ns
     - 0.3211
     - 0.2655
     - 1.21
     - B=1 C=0
     - B=1 C=0
   * - delay, A fall to X fall
     - 0.18
     - ns
     - 0.5748
     - 0.5183
     - 1.11
     - B=1 C=0
     - B=1 C=0
   * - delay, B rise to X rise
     - 0.0234
     - ns
     - 0.2045
     - 0.1736
     - 1.18
     - A=1 C=0
     - A=1 C=0
   * - delay, B rise to X rise
     - 0.0648
     - ns
     - 0.3192
     - 0.2887
     - 1.11
     - A=1 C=0
     - A=1 C=0
   * - delay, B rise to X rise
     - 0.18
     - ns
     - 0.6344
     - 0.6064
     - 1.05
     - A=1 C=0
     - A=1 C=0
   * - delay, B fall to X fall
     - 0.0234
     - ns
     - 0.2288
     - 0.1809
     - 1.26
     - A=1 C=0
     - A=1 C=0
   * - delay, B fall to X fall
     - 0.0648
     - ns
     - 0.3241
     - 0.2735
     - 1.19
     - A=1 C=0
     - A=1 C=0
   * - delay, B fall to X fall
     - 0.18
     - ns
     - 0.5777
     - 0.5265
     - 1.10
     - A=1 C=0
     - A=1 C=0
   * - delay, C rise to X rise
     - 0.0234
     - ns
     - 0.1943
     - 0.1459
     - 1.33
     - A=0 B=1
     - A=1 B=0
   * - delay, C rise to X rise
     - 0.0648
     - ns
     - 0.3086
     - 0.2603
     - 1.19
     - A=0 B=1
     - A=1 B=0
   * - delay, C rise to X rise
     - 0.18
     - ns
     - 0.6235
     - 0.5775
     - 1.08
     - A=0 B=1
     - A=1 B=0
   * - delay, C fall to X fall
     - 0.0234
     - ns
     - 0.2157
     - 0.1722
     - 1.25
     - A=0 B=1
     - A=1 B=0
   * - delay, C fall to X fall
     - 0.0648
     - ns
     - 0.3123
     - 0.2648
     - 1.18
     - A=0 B=1
     - A=1 B=0
   * - delay, C fall to X fall
     - 0.18
     - ns
     - 0.5660
     - 0.5179
     - 1.09
     - A=0 B=1
     - A=1 B=0
   * - transition, A rise to X rise
     - 0.0234
     - ns
     - 0.1077
     - 0.1057
     - 1.02
     - B=1 C=0
     - B=1 C=0
   * - transition, A rise to X rise
     - 0.0648
     - ns
     - 0.2683
     - 0.2704
     - 0.99
     - B=1 C=0
     - B=1 C=0
   * - transition, A rise to X rise
     - 0.18
     - ns
     - 0.7205
     - 0.7306
     - 0.99
     - B=1 C=0
     - B=1 C=0
   * - transition, A fall to X fall
     - 0.0234
     - ns
     - 0.0950
     - 0.0840
     - 1.13
     - B=1 C=0
     - B=1 C=0
   * - transition, A fall to X fall
     - 0.0648
     - ns
     - 0.2109
     - 0.2042
     - 1.03
     - B=1 C=0
     - B=1 C=0
   * - transition, A fall to X fall
     - 0.18
     - ns
     - 0.5485
     - 0.5455
     - 1.01
     - B=1 C=0
     - B=1 C=0
   * - transition, B rise to X rise
     - 0.0234
     - ns
     - 0.1077
     - 0.1057
     - 1.02
     - A=1 C=0
     - A=1 C=0
   * - transition, B rise to X rise
     - 0.0648
     - ns
     - 0.2683
     - 0.2704
     - 0.99
     - A=1 C=0
     - A=1 C=0
   * - transition, B rise to X rise
     - 0.18
     - ns
     - 0.7205
     - 0.7306
     - 0.99
     - A=1 C=0
     - A=1 C=0
   * - transition, B fall to X fall
     - 0.0234
     - ns
     - 0.0925
     - 0.0846
     - 1.09
     - A=1 C=0
     - A=1 C=0
   * - transition, B fall to X fall
     - 0.0648
     - ns
     - 0.2096
     - 0.2047
     - 1.02
     - A=1 C=0
     - A=1 C=0
   * - transition, B fall to X fall
     - 0.18
     - ns
     - 0.5487
     - 0.5459
     - 1.01
     - A=1 C=0
     - A=1 C=0
   * - transition, C rise to X rise
     - 0.0234
     - ns
     - 0.1072
     - 0.1029
     - 1.04
     - A=0 B=1
     - A=1 B=0
   * - transition, C rise to X rise
     - 0.0648
     - ns
     - 0.2678
     - 0.2682
     - 1.00
     - A=0 B=1
     - A=1 B=0
   * - transition, C rise to X rise
     - 0.18
     - ns
     - 0.7200
     - 0.7285
     - 0.99
     - A=0 B=1
     - A=1 B=0
   * - transition, C fall to X fall
     - 0.0234
     - ns
     - 0.0957
     - 0.0846
     - 1.13
     - A=0 B=1
     - A=1 B=0
   * - transition, C fall to X fall
     - 0.0648
     - ns
     - 0.2110
     - 0.2047
     - 1.03
     - A=0 B=1
     - A=1 B=0
   * - transition, C fall to X fall
     - 0.18
     - ns
     - 0.5485
     - 0.5459
     - 1.00
     - A=0 B=1
     - A=1 B=0
   * - energy, A, output rise plus fall
     - 0.0234
     - fJ
     - 21.137
     - 15.041
     - 1.41
     -
     -
   * - energy, A, output rise plus fall
     - 0.0648
     - fJ
     - 21.476
     - 15.289
     - 1.40
     -
     -
   * - energy, A, output rise plus fall
     - 0.18
     - fJ
     - 21.662
     - 15.426
     - 1.40
     -
     -
   * - energy, B, output rise plus fall
     - 0.0234
     - fJ
     - 21.946
     - 16.116
     - 1.36
     -
     -
   * - energy, B, output rise plus fall
     - 0.0648
     - fJ
     - 22.315
     - 16.386
     - 1.36
     -
     -
   * - energy, B, output rise plus fall
     - 0.18
     - fJ
     - 22.536
     - 16.545
     - 1.36
     -
     -
   * - energy, C, output rise plus fall
     - 0.0234
     - fJ
     - 18.837
     - 13.072
     - 1.44
     -
     -
   * - energy, C, output rise plus fall
     - 0.0648
     - fJ
     - 19.164
     - 13.305
     - 1.44
     -
     -
   * - energy, C, output rise plus fall
     - 0.18
     - fJ
     - 19.343
     - 13.415
     - 1.44
     -
     -
   * - leakage, A=0 B=0 C=0
     -
     - pW
     - 171.13
     - 146.67
     - 1.17
     -
     -
   * - leakage, A=0 B=0 C=1
     -
     - pW
     - 177.90
     - 139.42
     - 1.28
     -
     -
   * - leakage, A=0 B=1 C=0
     -
     - pW
     - 202.32
     - 162.24
     - 1.25
     -
     -
   * - leakage, A=0 B=1 C=1
     -
     - pW
     - 197.00
     - 142.90
     - 1.38
     -
     -
   * - leakage, A=1 B=0 C=0
     -
     - pW
     - 180.87
     - 140.79
     - 1.28
     -
     -
   * - leakage, A=1 B=0 C=1
     -
     - pW
     - 219.82
     - 142.90
     - 1.54
     -
     -
   * - leakage, A=1 B=1 C=0
     -
     - pW
     - 205.10
     - 158.78
     - 1.29
     -
     -
   * - leakage, A=1 B=1 C=1
     -
     - pW
     - 166.63
     - 117.37
     - 1.42
     -
     -
   * - leakage, mean
     -
     - pW
     - 190.10
     - 143.88
     - 1.32
     -
     -
   * - leakage, worst
     -
     - pW
     - 219.82
     - 162.24
     - 1.35
     - A=1 B=0 C=1
     - A=0 B=1 C=0
   * - input capacitance, A
     -
     - fF
     - 5.069
     - 2.752
     - 1.84
     -
     -
   * - input capacitance, B
     -
     - fF
     - 5.145
     - 2.777
     - 1.85
     -
     -
   * - input capacitance, C
     -
     - fF
     - 2.995
     - 3.058
     - 0.98
     -
     -

hitmr_maj3_1 takes 25.40 um2, 2.00 times the 12.70 um2 of sg13g2_a21o_1. At 0.0648 pF its slowest arc, B fall to X fall, takes 0.3241 ns, and sg13g2_a21o_1's slowest, B rise to X rise, 0.2887 ns. Over every compared arc and load its delay is 1.05 to 1.33 times sg13g2_a21o_1's on a rising X and 1.09 to 1.30 times on a falling X, its energy per input 1.36 to 1.44 times and its mean leakage 1.32 times. The input capacitance of its pins lies between 2.995 and 5.145 fF, and that of sg13g2_a21o_1's pins between 2.752 and 3.058 fF.

hitmr_nmaj3_1 and sg13g2_a21oi_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - hitmr_nmaj3_1 pin
     - sg13g2_a21oi_1 pin
     - side states compared
     - side states left out
   * - A
     - A1
     - B=1 C=0
     - B=0 C=1
   * - B
     - A2
     - A=1 C=0
     - A=0 C=1
   * - C
     - B1
     - A=0 B=1, A=1 B=0
     - none
   * - Y
     - Y
     -
     -

The ratio is the hitmr_nmaj3_1 figure over the sg13g2_a21oi_1 figure. The last two columns give the side state of each delay and transition row and the input state of the worst leakage, by the levels of the hitmr_nmaj3_1 pins.

.. list-table::
   :header-rows: 1

   * - figure
     - load (pF)
     - unit
     - hitmr_nmaj3_1
     - sg13g2_a21oi_1
     - ratio
     - hitmr_nmaj3_1 state
     - sg13g2_a21oi_1 state
   * - area
     -
     - um2
     - 25.4016
     - 9.0720
     - 2.80
     -
     -
   * - delay, A rise to Y fall
     - 0.0234
     - ns
     - 0.1732
     - 0.1589
     - 1.09
     - B=1 C=0
     - B=1 C=0
   * - delay, A rise to Y fall
     - 0.0648
     - ns
     - 0.3426
     - 0.3279
     - 1.04
     - B=1 C=0
     - B=1 C=0
   * - delay, A rise to Y fall
     - 0.18
     - ns
     - 0.8111
     - 0.7962
     - 1.02
     - B=1 C=0
     - B=1 C=0
   * - delay, A fall to Y rise
     - 0.0234
     - ns
     - 0.2497
     - 0.2011
     - 1.24
     - B=1 C=0
     - B=1 C=0
   * - delay, A fall to Y rise
     - 0.0648
     - ns
     - 0.5331
     - 0.4393
     - 1.21
     - B=1 C=0
     - B=1 C=0
   * - delay, A fall to Y rise
     - 0.18
     - ns
     - 1.3184
     - 1.1000
     - 1.20
     - B=1 C=0
     - B=1 C=0
   * - delay, B rise to Y fall
     - 0.0234
     - ns
     - 0.1713
     - 0.1607
     - 1.07
     - A=1 C=0
     - A=1 C=0
   * - delay, B rise to Y fall
     - 0.0648
     - ns
     - 0.3402
     - 0.3296
     - 1.03
     - A=1 C=0
     - A=1 C=0
   * - delay, B rise to Y fall
     - 0.18
     - ns
     - 0.8084
     - 0.7978
     - 1.01
     - A=1 C=0
     - A=1 C=0
   * - delay, B fall to Y rise
     - 0.0234
     - ns
     - 0.2577
     - 0.2070
     - 1.24
     - A=1 C=0
     - A=1 C=0
   * - delay, B fall to Y rise
     - 0.0648
     - ns
     - 0.5401
     - 0.4449
     - 1.21
     - A=1 C=0
     - A=1 C=0
   * - delay, B fall to Y rise
     - 0.18
     - ns
     - 1.3244
     - 1.1054
     - 1.20
     - A=1 C=0
     - A=1 C=0
   * - delay, C rise to Y fall
     - 0.0234
     - ns
     - 0.1654
     - 0.1052
     - 1.57
     - A=0 B=1
     - A=1 B=0
   * - delay, C rise to Y fall
     - 0.0648
     - ns
     - 0.3342
     - 0.1964
     - 1.70
     - A=0 B=1
     - A=1 B=0
   * - delay, C rise to Y fall
     - 0.18
     - ns
     - 0.8022
     - 0.4492
     - 1.79
     - A=0 B=1
     - A=1 B=0
   * - delay, C fall to Y rise
     - 0.0234
     - ns
     - 0.2473
     - 0.1991
     - 1.24
     - A=1 B=0
     - A=1 B=0
   * - delay, C fall to Y rise
     - 0.0648
     - ns
     - 0.5303
     - 0.4376
     - 1.21
     - A=1 B=0
     - A=1 B=0
   * - delay, C fall to Y rise
     - 0.18
     - ns
     - 1.3150
     - 1.0986
     - 1.20
     - A=1 B=0
     - A=1 B=0
   * - transition, A rise to Y fall
     - 0.0234
     - ns
     - 0.1614
     - 0.1478
     - 1.09
     - B=1 C=0
     - B=1 C=0
   * - transition, A rise to Y fall
     - 0.0648
     - ns
     - 0.3857
     - 0.3722
     - 1.04
     - B=1 C=0
     - B=1 C=0
   * - transition, A rise to Y fall
     - 0.18
     - ns
     - 1.0094
     - 0.9958
     - 1.01
     - B=1 C=0
     - B=1 C=0
   * - transition, A fall to Y rise
     - 0.0234
     - ns
     - 0.2790
     - 0.2078
     - 1.34
     - B=1 C=0
     - B=1 C=0
   * - transition, A fall to Y rise
     - 0.0648
     - ns
     - 0.6726
     - 0.5393
     - 1.25
     - B=1 C=0
     - B=1 C=0
   * - transition, A fall to Y rise
     - 0.18
     - ns
     - 1.7668
     - 1.4617
     - 1.21
     - B=1 C=0
     - B=1 C=0
   * - transition, B rise to Y fall
     - 0.0234
     - ns
     - 0.1614
     - 0.1478
     - 1.09
     - A=1 C=0
     - A=1 C=0
   * - transition, B rise to Y fall
     - 0.0648
     - ns
     - 0.3857
     - 0.3722
     - 1.04
     - A=1 C=0
     - A=1 C=0
   * - transition, B rise to Y fall
     - 0.18
     - ns
     - 1.0094
     - 0.9958
     - 1.01
     - A=1 C=0
     - A=1 C=0
   * - transition, B fall to Y rise
     - 0.0234
     - ns
     - 0.2783
     - 0.2143
     - 1.30
     - A=1 C=0
     - A=1 C=0
   * - transition, B fall to Y rise
     - 0.0648
     - ns
     - 0.6718
     - 0.5461
     - 1.23
     - A=1 C=0
     - A=1 C=0
   * - transition, B fall to Y rise
     - 0.18
     - ns
     - 1.7658
     - 1.4688
     - 1.20
     - A=1 C=0
     - A=1 C=0
   * - transition, C rise to Y fall
     - 0.0234
     - ns
     - 0.1582
     - 0.0822
     - 1.92
     - A=0 B=1
     - A=1 B=0
   * - transition, C rise to Y fall
     - 0.0648
     - ns
     - 0.3823
     - 0.2035
     - 1.88
     - A=0 B=1
     - A=1 B=0
   * - transition, C rise to Y fall
     - 0.18
     - ns
     - 1.0058
     - 0.5454
     - 1.84
     - A=0 B=1
     - A=1 B=0
   * - transition, C fall to Y rise
     - 0.0234
     - ns
     - 0.2783
     - 0.2143
     - 1.30
     - A=1 B=0
     - A=1 B=0
   * - transition, C fall to Y rise
     - 0.0648
     - ns
     - 0.6718
     - 0.5461
     - 1.23
     - A=1 B=0
     - A=1 B=0
   * - transition, C fall to Y rise
     - 0.18
     - ns
     - 1.7658
     - 1.4688
     - 1.20
     - A=1 B=0
     - A=1 B=0
   * - energy, A, output rise plus fall
     - 0.0234
     - fJ
     - 11.605
     - 7.111
     - 1.63
     -
     -
   * - energy, A, output rise plus fall
     - 0.0648
     - fJ
     - 11.895
     - 7.324
     - 1.62
     -
     -
   * - energy, A, output rise plus fall
     - 0.18
     - fJ
     - 12.041
     - 7.446
     - 1.62
     -
     -
   * - energy, B, output rise plus fall
     - 0.0234
     - fJ
     - 12.107
     - 8.257
     - 1.47
     -
     -
   * - energy, B, output rise plus fall
     - 0.0648
     - fJ
     - 12.233
     - 8.390
     - 1.46
     -
     -
   * - energy, B, output rise plus fall
     - 0.18
     - fJ
     - 12.311
     - 8.488
     - 1.45
     -
     -
   * - energy, C, output rise plus fall
     - 0.0234
     - fJ
     - 9.589
     - 5.229
     - 1.83
     -
     -
   * - energy, C, output rise plus fall
     - 0.0648
     - fJ
     - 9.817
     - 5.514
     - 1.78
     -
     -
   * - energy, C, output rise plus fall
     - 0.18
     - fJ
     - 9.923
     - 5.677
     - 1.75
     -
     -
   * - leakage, A=0 B=0 C=0
     -
     - pW
     - 86.84
     - 78.60
     - 1.10
     -
     -
   * - leakage, A=0 B=0 C=1
     -
     - pW
     - 98.20
     - 115.12
     - 0.85
     -
     -
   * - leakage, A=0 B=1 C=0
     -
     - pW
     - 131.00
     - 98.69
     - 1.33
     -
     -
   * - leakage, A=0 B=1 C=1
     -
     - pW
     - 173.73
     - 120.55
     - 1.44
     -
     -
   * - leakage, A=1 B=0 C=0
     -
     - pW
     - 105.06
     - 72.75
     - 1.44
     -
     -
   * - leakage, A=1 B=0 C=1
     -
     - pW
     - 196.55
     - 120.55
     - 1.63
     -
     -
   * - leakage, A=1 B=1 C=0
     -
     - pW
     - 185.94
     - 137.20
     - 1.36
     -
     -
   * - leakage, A=1 B=1 C=1
     -
     - pW
     - 151.57
     - 94.13
     - 1.61
     -
     -
   * - leakage, mean
     -
     - pW
     - 141.11
     - 104.70
     - 1.35
     -
     -
   * - leakage, worst
     -
     - pW
     - 196.55
     - 137.20
     - 1.43
     - A=1 B=0 C=1
     - A=1 B=1 C=0
   * - input capacitance, A
     -
     - fF
     - 5.246
     - 3.125
     - 1.68
     -
     -
   * - input capacitance, B
     -
     - fF
     - 5.034
     - 3.000
     - 1.68
     -
     -
   * - input capacitance, C
     -
     - fF
     - 3.005
     - 3.247
     - 0.93
     -
     -

hitmr_nmaj3_1 takes 25.40 um2, 2.80 times the 9.07 um2 of sg13g2_a21oi_1. At 0.0648 pF its slowest arc, B fall to Y rise, takes 0.5401 ns, and sg13g2_a21oi_1's slowest, B fall to Y rise, 0.4449 ns. Over every compared arc and load its delay is 1.20 to 1.24 times sg13g2_a21oi_1's on a rising Y and 1.01 to 1.79 times on a falling Y, its energy per input 1.45 to 1.83 times and its mean leakage 1.35 times. The input capacitance of its pins lies between 3.005 and 5.246 fF, and that of sg13g2_a21oi_1's pins between 3.000 and 3.247 fF.

Run
---

Every figure on this page was made by ``.venv/bin/python -m hitmr.cli kitcompare`` at commit 7061ef6. The command extracts every netlist on every run, and the runs are kept in build/kitcompare/NAME.
