Kit comparison
==============

Design
------

hitmr_stbuf_1 is the library's Schmitt-filtered buffer (X = A), double height. sg13g2_buf_1 is the kit's buffer of the same function, single height. This page sets the two side by side in one bench, to show what hitmr_stbuf_1 costs against the kit's plain buffer in area, speed, energy, leakage and input load. Its part on the voters sets the library's two voters beside the kit cells that Yosys and ABC map their functions onto, in the same bench.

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
     - 32.6592
     - 23.5872
     - 1.38
     -
     -
   * - delay, A rise to X rise
     - 0.0234
     - ns
     - 0.1950
     - 0.1659
     - 1.18
     - B=1 C=0
     - B=1 C=0
   * - delay, A rise to X rise
     - 0.0648
     - ns
     - 0.3095
     - 0.2804
     - 1.10
     - B=1 C=0
     - B=1 C=0
   * - delay, A rise to X rise
     - 0.18
     - ns
     - 0.6245
     - 0.5977
     - 1.04
     - B=1 C=0
     - B=1 C=0
   * - delay, A fall to X fall
     - 0.0234
     - ns
     - 0.2142
     - 0.2412
     - 0.89
     - B=0 C=1
     - B=1 C=0
   * - delay, A fall to X fall
     - 0.0648
     - ns
     - 0.3088
     - 0.4103
     - 0.75
     - B=0 C=1
     - B=1 C=0
   * - delay, A fall to X fall
     - 0.18
     - ns
     - 0.5627
     - 0.8785
     - 0.64
     - B=0 C=1
     - B=1 C=0
   * - delay, B rise to X rise
     - 0.0234
     - ns
     - 0.1937
     - 0.1679
     - 1.15
     - A=0 C=1
     - A=0 C=1
   * - delay, B rise to X rise
     - 0.0648
     - ns
     - 0.3078
     - 0.2827
     - 1.09
     - A=0 C=1
     - A=0 C=1
   * - delay, B rise to X rise
     - 0.18
     - ns
     - 0.6225
     - 0.6002
     - 1.04
     - A=0 C=1
     - A=0 C=1
   * - delay, B fall to X fall
     - 0.0234
     - ns
     - 0.2131
     - 0.2001
     - 1.06
     - A=1 C=0
     - A=0 C=1
   * - delay, B fall to X fall
     - 0.0648
     - ns
     - 0.3075
     - 0.3687
     - 0.83
     - A=1 C=0
     - A=0 C=1
   * - delay, B fall to X fall
     - 0.18
     - ns
     - 0.5610
     - 0.8366
     - 0.67
     - A=1 C=0
     - A=0 C=1
   * - delay, C rise to X rise
     - 0.0234
     - ns
     - 0.1862
     - 0.1740
     - 1.07
     - A=0 B=1
     - A=0 B=1
   * - delay, C rise to X rise
     - 0.0648
     - ns
     - 0.3003
     - 0.2888
     - 1.04
     - A=0 B=1
     - A=0 B=1
   * - delay, C rise to X rise
     - 0.18
     - ns
     - 0.6151
     - 0.6063
     - 1.01
     - A=0 B=1
     - A=0 B=1
   * - delay, C fall to X fall
     - 0.0234
     - ns
     - 0.2043
     - 0.2464
     - 0.83
     - A=0 B=1
     - A=0 B=1
   * - delay, C fall to X fall
     - 0.0648
     - ns
     - 0.2998
     - 0.4155
     - 0.72
     - A=0 B=1
     - A=0 B=1
   * - delay, C fall to X fall
     - 0.18
     - ns
     - 0.5533
     - 0.8837
     - 0.63
     - A=0 B=1
     - A=0 B=1
   * - transition, A rise to X rise
     - 0.0234
     - ns
     - 0.1064
     - 0.1097
     - 0.97
     - B=1 C=0
     - B=1 C=0
   * - transition, A rise to X rise
     - 0.0648
     - ns
     - 0.2675
     - 0.2747
     - 0.97
     - B=1 C=0
     - B=1 C=0
   * - transition, A rise to X rise
     - 0.18
     - ns
     - 0.7198
     - 0.7352
     - 0.98
     - B=1 C=0
     - B=1 C=0
   * - transition, A fall to X fall
     - 0.0234
     - ns
     - 0.0905
     - 0.1448
     - 0.62
     - B=0 C=1
     - B=1 C=0
   * - transition, A fall to X fall
     - 0.0648
     - ns
     - 0.2086
     - 0.3676
     - 0.57
     - B=0 C=1
     - B=1 C=0
   * - transition, A fall to X fall
     - 0.18
     - ns
     - 0.5484
     - 0.9907
     - 0.55
     - B=0 C=1
     - B=1 C=0
   * - transition, B rise to X rise
     - 0.0234
     - ns
     - 0.1060
     - 0.1102
     - 0.96
     - A=0 C=1
     - A=0 C=1
   * - transition, B rise to X rise
     - 0.0648
     - ns
     - 0.2671
     - 0.2751
     - 0.97
     - A=0 C=1
     - A=0 C=1
   * - transition, B rise to X rise
     - 0.18
     - ns
     - 0.7194
     - 0.7355
     - 0.98
     - A=0 C=1
     - A=0 C=1
   * - transition, B fall to X fall
     - 0.0234
     - ns
     - 0.0901
     - 0.1438
     - 0.63
     - A=1 C=0
     - A=0 C=1
   * - transition, B fall to X fall
     - 0.0648
     - ns
     - 0.2081
     - 0.3674
     - 0.57
     - A=1 C=0
     - A=0 C=1
   * - transition, B fall to X fall
     - 0.18
     - ns
     - 0.5478
     - 0.9906
     - 0.55
     - A=1 C=0
     - A=0 C=1
   * - transition, C rise to X rise
     - 0.0234
     - ns
     - 0.1060
     - 0.1102
     - 0.96
     - A=0 B=1
     - A=0 B=1
   * - transition, C rise to X rise
     - 0.0648
     - ns
     - 0.2671
     - 0.2751
     - 0.97
     - A=0 B=1
     - A=0 B=1
   * - transition, C rise to X rise
     - 0.18
     - ns
     - 0.7194
     - 0.7355
     - 0.98
     - A=0 B=1
     - A=0 B=1
   * - transition, C fall to X fall
     - 0.0234
     - ns
     - 0.0933
     - 0.1448
     - 0.64
     - A=0 B=1
     - A=0 B=1
   * - transition, C fall to X fall
     - 0.0648
     - ns
     - 0.2092
     - 0.3676
     - 0.57
     - A=0 B=1
     - A=0 B=1
   * - transition, C fall to X fall
     - 0.18
     - ns
     - 0.5475
     - 0.9906
     - 0.55
     - A=0 B=1
     - A=0 B=1
   * - energy, A, output rise plus fall
     - 0.0234
     - fJ
     - 18.872
     - 16.426
     - 1.15
     -
     -
   * - energy, A, output rise plus fall
     - 0.0648
     - fJ
     - 19.192
     - 16.622
     - 1.15
     -
     -
   * - energy, A, output rise plus fall
     - 0.18
     - fJ
     - 19.371
     - 16.737
     - 1.16
     -
     -
   * - energy, B, output rise plus fall
     - 0.0234
     - fJ
     - 19.730
     - 15.824
     - 1.25
     -
     -
   * - energy, B, output rise plus fall
     - 0.0648
     - fJ
     - 20.069
     - 15.965
     - 1.26
     -
     -
   * - energy, B, output rise plus fall
     - 0.18
     - fJ
     - 20.282
     - 16.041
     - 1.26
     -
     -
   * - energy, C, output rise plus fall
     - 0.0234
     - fJ
     - 17.252
     - 16.948
     - 1.02
     -
     -
   * - energy, C, output rise plus fall
     - 0.0648
     - fJ
     - 17.552
     - 17.160
     - 1.02
     -
     -
   * - energy, C, output rise plus fall
     - 0.18
     - fJ
     - 17.715
     - 17.283
     - 1.02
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
     - 5.194
     - 5.936
     - 0.88
     -
     -
   * - input capacitance, B
     -
     - fF
     - 4.592
     - 3.640
     - 1.26
     -
     -
   * - input capacitance, C
     -
     - fF
     - 2.820
     - 5.443
     - 0.52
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
     - 0.1726
     - 0.2136
     - 0.81
     - B=1 C=0
     - B=0 C=1
   * - delay, A rise to Y fall
     - 0.0648
     - ns
     - 0.3420
     - 0.3432
     - 1.00
     - B=1 C=0
     - B=0 C=1
   * - delay, A rise to Y fall
     - 0.18
     - ns
     - 0.8105
     - 0.7990
     - 1.01
     - B=1 C=0
     - B=1 C=0
   * - delay, A fall to Y rise
     - 0.0234
     - ns
     - 0.2592
     - 0.2393
     - 1.08
     - B=0 C=1
     - B=1 C=0
   * - delay, A fall to Y rise
     - 0.0648
     - ns
     - 0.5433
     - 0.5239
     - 1.04
     - B=0 C=1
     - B=1 C=0
   * - delay, A fall to Y rise
     - 0.18
     - ns
     - 1.3286
     - 1.3129
     - 1.01
     - B=0 C=1
     - B=1 C=0
   * - delay, B rise to Y fall
     - 0.0234
     - ns
     - 0.1709
     - 0.2198
     - 0.78
     - A=0 C=1
     - A=0 C=1
   * - delay, B rise to Y fall
     - 0.0648
     - ns
     - 0.3394
     - 0.3895
     - 0.87
     - A=0 C=1
     - A=0 C=1
   * - delay, B rise to Y fall
     - 0.18
     - ns
     - 0.8074
     - 0.8601
     - 0.94
     - A=1 C=0
     - A=0 C=1
   * - delay, B fall to Y rise
     - 0.0234
     - ns
     - 0.2561
     - 0.2247
     - 1.14
     - A=1 C=0
     - A=0 C=1
   * - delay, B fall to Y rise
     - 0.0648
     - ns
     - 0.5384
     - 0.3631
     - 1.48
     - A=1 C=0
     - A=0 C=1
   * - delay, B fall to Y rise
     - 0.18
     - ns
     - 1.3227
     - 0.7473
     - 1.77
     - A=1 C=0
     - A=0 C=1
   * - delay, C rise to Y fall
     - 0.0234
     - ns
     - 0.1648
     - 0.2114
     - 0.78
     - A=0 B=1
     - A=1 B=0
   * - delay, C rise to Y fall
     - 0.0648
     - ns
     - 0.3336
     - 0.3393
     - 0.98
     - A=0 B=1
     - A=1 B=0
   * - delay, C rise to Y fall
     - 0.18
     - ns
     - 0.8017
     - 0.8047
     - 1.00
     - A=0 B=1
     - A=0 B=1
   * - delay, C fall to Y rise
     - 0.0234
     - ns
     - 0.2460
     - 0.2443
     - 1.01
     - A=1 B=0
     - A=0 B=1
   * - delay, C fall to Y rise
     - 0.0648
     - ns
     - 0.5291
     - 0.5287
     - 1.00
     - A=1 B=0
     - A=0 B=1
   * - delay, C fall to Y rise
     - 0.18
     - ns
     - 1.3138
     - 1.3174
     - 1.00
     - A=1 B=0
     - A=0 B=1
   * - transition, A rise to Y fall
     - 0.0234
     - ns
     - 0.1603
     - 0.1101
     - 1.46
     - B=1 C=0
     - B=0 C=1
   * - transition, A rise to Y fall
     - 0.0648
     - ns
     - 0.3847
     - 0.2825
     - 1.36
     - B=1 C=0
     - B=0 C=1
   * - transition, A rise to Y fall
     - 0.18
     - ns
     - 1.0084
     - 1.0009
     - 1.01
     - B=1 C=0
     - B=1 C=0
   * - transition, A fall to Y rise
     - 0.0234
     - ns
     - 0.2807
     - 0.2613
     - 1.07
     - B=0 C=1
     - B=1 C=0
   * - transition, A fall to Y rise
     - 0.0648
     - ns
     - 0.6744
     - 0.6542
     - 1.03
     - B=0 C=1
     - B=1 C=0
   * - transition, A fall to Y rise
     - 0.18
     - ns
     - 1.7689
     - 1.7469
     - 1.01
     - B=0 C=1
     - B=1 C=0
   * - transition, B rise to Y fall
     - 0.0234
     - ns
     - 0.1568
     - 0.1501
     - 1.04
     - A=0 C=1
     - A=0 C=1
   * - transition, B rise to Y fall
     - 0.0648
     - ns
     - 0.3810
     - 0.3769
     - 1.01
     - A=0 C=1
     - A=0 C=1
   * - transition, B rise to Y fall
     - 0.18
     - ns
     - 1.0084
     - 1.0074
     - 1.00
     - A=1 C=0
     - A=0 C=1
   * - transition, B fall to Y rise
     - 0.0234
     - ns
     - 0.2761
     - 0.1335
     - 2.07
     - A=1 C=0
     - A=0 C=1
   * - transition, B fall to Y rise
     - 0.0648
     - ns
     - 0.6695
     - 0.3306
     - 2.03
     - A=1 C=0
     - A=0 C=1
   * - transition, B fall to Y rise
     - 0.18
     - ns
     - 1.7636
     - 0.8799
     - 2.00
     - A=1 C=0
     - A=0 C=1
   * - transition, C rise to Y fall
     - 0.0234
     - ns
     - 0.1568
     - 0.1102
     - 1.42
     - A=0 B=1
     - A=1 B=0
   * - transition, C rise to Y fall
     - 0.0648
     - ns
     - 0.3810
     - 0.2825
     - 1.35
     - A=0 B=1
     - A=1 B=0
   * - transition, C rise to Y fall
     - 0.18
     - ns
     - 1.0044
     - 1.0074
     - 1.00
     - A=0 B=1
     - A=0 B=1
   * - transition, C fall to Y rise
     - 0.0234
     - ns
     - 0.2761
     - 0.2613
     - 1.06
     - A=1 B=0
     - A=0 B=1
   * - transition, C fall to Y rise
     - 0.0648
     - ns
     - 0.6695
     - 0.6542
     - 1.02
     - A=1 B=0
     - A=0 B=1
   * - transition, C fall to Y rise
     - 0.18
     - ns
     - 1.7636
     - 1.7469
     - 1.01
     - A=1 B=0
     - A=0 B=1
   * - energy, A, output rise plus fall
     - 0.0234
     - fJ
     - 11.078
     - 16.724
     - 0.66
     -
     -
   * - energy, A, output rise plus fall
     - 0.0648
     - fJ
     - 11.406
     - 17.221
     - 0.66
     -
     -
   * - energy, A, output rise plus fall
     - 0.18
     - fJ
     - 11.584
     - 17.643
     - 0.66
     -
     -
   * - energy, B, output rise plus fall
     - 0.0234
     - fJ
     - 11.581
     - 23.824
     - 0.49
     -
     -
   * - energy, B, output rise plus fall
     - 0.0648
     - fJ
     - 11.709
     - 23.969
     - 0.49
     -
     -
   * - energy, B, output rise plus fall
     - 0.18
     - fJ
     - 11.793
     - 24.037
     - 0.49
     -
     -
   * - energy, C, output rise plus fall
     - 0.0234
     - fJ
     - 9.295
     - 16.997
     - 0.55
     -
     -
   * - energy, C, output rise plus fall
     - 0.0648
     - fJ
     - 9.536
     - 17.206
     - 0.55
     -
     -
   * - energy, C, output rise plus fall
     - 0.18
     - fJ
     - 9.648
     - 17.343
     - 0.56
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
     - 5.322
     - 5.818
     - 0.91
     -
     -
   * - input capacitance, B
     -
     - fF
     - 5.017
     - 3.058
     - 1.64
     -
     -
   * - input capacitance, C
     -
     - fF
     - 3.075
     - 5.542
     - 0.55
     -
     -

Liberty check of the voters
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The simulated cell_rise of each voter from A, from its slower side state, is compared with the library's Liberty at typ_1p20V_25C, whose tables keep the slowest side state at each point, at the grid point of 0.0966 ns and 0.18 pF. The Liberty is characterised from the same extracted netlist with the same thresholds, so the check passes when the simulated value lies within 2% of the table value and further than that from cell_fall at the same point. There cell_fall differs from cell_rise by 10% for hitmr_maj3_1 and 39% for hitmr_nmaj3_1, more than twice the tolerance, so a swapped edge fails the check as well as a factor of 2.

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
     - 0.6245
     - 0.6245
     - +0.0%
     - 0.5627
     - +0.0618
     - pass
   * - hitmr_nmaj3_1
     - cell_rise
     - A
     - 0.0966
     - 0.18
     - 1.3286
     - 1.3286
     - +0.0%
     - 0.8105
     - +0.5181
     - pass

Findings on the voters
~~~~~~~~~~~~~~~~~~~~~~

hitmr_maj3_1 takes 32.66 um2, 1.38 times the 23.59 um2 of its composition. At 0.0648 pF its slowest arc, A rise to X rise, takes 0.3095 ns, and the composition's slowest, C fall to X fall, 0.4155 ns. Over every arc and load its delay is 1.01 to 1.18 times the composition's on a rising X and 0.63 to 1.06 times on a falling X, its energy per input 1.02 to 1.26 times and its mean leakage 0.65 times. The input capacitance of its pins lies between 2.820 and 5.194 fF, and that of the composition's pins between 3.640 and 5.936 fF.

hitmr_nmaj3_1 takes 25.40 um2, 1.17 times the 21.77 um2 of its composition. At 0.0648 pF its slowest arc, A fall to Y rise, takes 0.5433 ns, and the composition's slowest, C fall to Y rise, 0.5287 ns. Over every arc and load its delay is 1.00 to 1.77 times the composition's on a rising Y and 0.78 to 1.01 times on a falling Y, its energy per input 0.49 to 0.66 times and its mean leakage 0.53 times. The input capacitance of its pins lies between 3.075 and 5.322 fF, and that of the composition's pins between 3.058 and 5.818 fF.

Run
---

Every figure on this page was made by ``.venv/bin/python -m hitmr.cli kitcompare`` at commit e5760c5. The command extracts every netlist on every run, and the runs are kept in build/kitcompare/NAME.
