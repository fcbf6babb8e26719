Monte Carlo mismatch
====================

Design
------

The mismatch rows of the specification are the rows that give a number of samples. signoff runs each of them at the typical corner on the extracted netlist, once for each sample. Sample N is an ngspice run of the row's bench with the option seed=N and the kit's mismatch sections of its device models, which give every transistor its own Gaussian offsets of threshold voltage, mobility, width and length. The spread of threshold and mobility shrinks with the square root of the gate area. The process stays at its typical corner, so the samples show mismatch alone, and any sample can be rerun from its seed.

A sample misses when its value lies outside its row's limits, and a value equal to a limit holds. signoff run leaves the values in build/signoff/hitmr/spec/values.csv, and signoff sim with one bench leaves them in build/signoff/hitmr.sim.BENCH/spec/values.csv.

Yield
-----

The description of each row with 200 samples in the specification gives its yield target, 98.5% at 95% confidence. A row that holds in all n samples demonstrates a yield p at confidence 1 - p^n, so its demonstrated yield is 0.05^(1/n). 200 samples without a miss demonstrate 98.51%, because 0.985^200 = 0.049.

With k misses the demonstrated yield is the exact binomial (Clopper-Pearson) lower bound, the yield at which k misses or fewer in n samples have the chance 1 - C for the confidence C. The report finds it by bisection and rounds it down. A row with more samples than the specification asks is judged on all of them. A row with fewer stops the report, as does a values file that cannot be read. A row with no values in the file is listed as not run.

Run
---

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - command
     - ``PYTHONPATH=. .venv/bin/python -m hitmr.montecarlo``
   * - commit
     - 247b403
   * - values file
     - build/signoff/hitmr/spec/values.csv (SHA-256 51b1ab84a87d2e95...)
   * - values made by
     - ``signoff run signoff/hitmr.toml``, by the folder's name
   * - corner
     - typ_1p20V_25C (tt, 1.2 V, 25 C)
   * - netlist
     - layout

Rows
----

.. list-table::
   :header-rows: 1

   * - row
     - limits
     - unit
     - samples found
     - samples expected
     - least
     - greatest
     - misses
     - demonstrated yield
     - target
     - status
   * - stbuf_1_hysteresis_mismatch
     - at least 22
     - % of VDD
     - 200
     - 200
     - 28.1168 (seed 173)
     - 32.2649 (seed 26)
     - 0
     - 98.51%
     - 98.5% at 95% confidence
     - met
   * - stbuf_1_vih_mismatch
     - 58 to 75
     - % of VDD
     - 200
     - 200
     - 63.2118 (seed 173)
     - 67.0703 (seed 70)
     - 0
     - 98.51%
     - 98.5% at 95% confidence
     - met
   * - stbuf_1_vil_mismatch
     - 25 to 42
     - % of VDD
     - 200
     - 200
     - 33.708 (seed 126)
     - 35.8233 (seed 32)
     - 0
     - 98.51%
     - 98.5% at 95% confidence
     - met
   * - stbuf_2_hysteresis_mismatch
     - at least 22
     - % of VDD
     -
     - 200
     -
     -
     -
     -
     - 98.5% at 95% confidence
     - not run
   * - stbuf_2_vih_mismatch
     - 58 to 75
     - % of VDD
     -
     - 200
     -
     -
     -
     -
     - 98.5% at 95% confidence
     - not run
   * - stbuf_2_vil_mismatch
     - 25 to 42
     - % of VDD
     -
     - 200
     -
     -
     -
     -
     - 98.5% at 95% confidence
     - not run
   * - tmrstdfpq_1_hysteresis_mismatch
     - at least 22
     - % of VDD
     -
     - 200
     -
     -
     -
     -
     - 98.5% at 95% confidence
     - not run
   * - tmrstdfpq_1_vih_mismatch
     - 58 to 75
     - % of VDD
     -
     - 200
     -
     -
     -
     -
     - 98.5% at 95% confidence
     - not run
   * - tmrstdfpq_1_vil_mismatch
     - 25 to 42
     - % of VDD
     -
     - 200
     -
     -
     -
     -
     - 98.5% at 95% confidence
     - not run
   * - maj3_1_votes_mismatch
     - at least 1
     - 1 or 0
     -
     - 200
     -
     -
     -
     -
     - 98.5% at 95% confidence
     - not run
   * - nmaj3_1_votes_mismatch
     - at least 1
     - 1 or 0
     -
     - 200
     -
     -
     -
     -
     - 98.5% at 95% confidence
     - not run

Misses
------

No sample of a row that was run lies outside its limits.

Samples of hitmr_stbuf_1
------------------------

The table gives each sample's values, in % of VDD, joined by seed across the rows of hitmr_stbuf_1 that were run. A value outside its row's limits is set in bold.

====  =======  =======  =======
seed  width    VIH      VIL
====  =======  =======  =======
1     30.0511  65.6661  35.615
2     30.1631  65.1257  34.9626
3     29.8689  65.0251  35.1562
4     30.6145  64.8818  34.2673
5     31.2275  66.0999  34.8724
6     30.233   64.819   34.586
7     30.2282  65.6483  35.4201
8     31.7833  66.7929  35.0096
9     30.8523  66.423   35.5707
10    29.558   65.1907  35.6327
11    31.1471  66.6897  35.5426
12    29.6067  65.023   35.4163
13    29.8627  64.1441  34.2814
14    30.0364  65.7896  35.7532
15    29.885   64.0834  34.1984
16    31.2592  66.2984  35.0393
17    31.0727  66.0501  34.9774
18    30.5809  64.8215  34.2406
19    29.8188  65.3455  35.5268
20    30.5742  65.7216  35.1475
21    29.5386  64.7688  35.2303
22    31.5634  66.8795  35.3161
23    29.3064  63.4929  34.1865
24    29.6818  64.3734  34.6916
25    30.376   65.438   35.062
26    32.2649  66.2523  33.9874
27    30.0484  64.5168  34.4684
28    30.6509  65.2524  34.6015
29    31.3576  66.5409  35.1833
30    30.9718  66.5858  35.614
31    29.7022  64.6722  34.9699
32    30.638   66.4613  35.8233
33    29.7345  64.9305  35.196
34    31.2773  66.0212  34.7439
35    30.6415  65.9617  35.3202
36    30.1032  64.5276  34.4244
37    30.8824  66.3018  35.4195
38    31.4634  66.0697  34.6063
39    30.1308  64.8399  34.7092
40    29.1635  63.5632  34.3996
41    30.7295  66.0039  35.2744
42    30.8919  65.2748  34.3829
43    29.4629  64.1478  34.6849
44    30.5341  64.8545  34.3204
45    30.6546  66.191   35.5364
46    32.2048  66.2268  34.022
47    31.0388  66.269   35.2301
48    30.833   64.8678  34.0349
49    30.6696  65.1062  34.4365
50    29.2687  64.32    35.0513
51    31.0168  65.8847  34.8678
52    30.5135  65.5915  35.078
53    30.6368  65.766   35.1292
54    31.8183  66.3142  34.4959
55    29.9582  65.5387  35.5805
56    29.8165  63.7348  33.9183
57    30.6228  65.9967  35.3739
58    29.0747  63.9241  34.8493
59    31.717   66.4503  34.7333
60    30.7931  66.3861  35.593
61    30.0841  64.9064  34.8223
62    30.4602  65.5721  35.1119
63    30.1135  64.3711  34.2576
64    29.8929  64.5366  34.6437
65    30.4403  64.4471  34.0068
66    30.6579  65.4127  34.7548
67    30.3106  64.9902  34.6796
68    31.2595  66.1542  34.8947
69    29.7247  64.0057  34.281
70    31.8409  67.0703  35.2293
71    31.6658  66.0927  34.4269
72    30.4875  64.908   34.4205
73    30.0873  65.1087  35.0213
74    30.7903  65.4671  34.6768
75    31.7847  66.9398  35.1551
76    31.5961  66.0959  34.4998
77    30.8667  66.4023  35.5356
78    30.5076  65.7182  35.2106
79    30.7699  65.785   35.0152
80    30.682   66.1832  35.5013
81    30.1846  64.8986  34.714
82    31.5686  66.4126  34.844
83    30.4687  65.1905  34.7219
84    31.0642  64.9482  33.884
85    30.6611  65.176   34.5149
86    30.0461  64.4571  34.411
87    29.1996  64.4972  35.2976
88    30.4772  65.4927  35.0155
89    30.0956  65.3846  35.289
90    30.9971  65.2565  34.2594
91    31.4546  66.3845  34.9298
92    30.6306  65.0302  34.3995
93    30.798   65.6811  34.883
94    31.6865  66.319   34.6325
95    29.7723  65.0048  35.2325
96    30.8234  65.5211  34.6977
97    30.579   65.5765  34.9975
98    31.0656  65.1994  34.1337
99    30.2537  64.9079  34.6543
100   29.8378  64.4702  34.6324
101   29.9784  65.3238  35.3453
102   30.8087  65.4784  34.6697
103   30.615   65.2362  34.6212
104   30.0612  65.0068  34.9456
105   30.1243  65.8386  35.7142
106   29.1227  64.6249  35.5021
107   29.9973  64.9143  34.917
108   31.4324  66.0333  34.6009
109   29.3925  65.0218  35.6294
110   30.8699  65.3734  34.5035
111   30.5999  64.8317  34.2318
112   30.3885  65.6358  35.2473
113   29.9705  65.6746  35.7041
114   31.6249  66.2993  34.6744
115   30.7276  65.4491  34.7215
116   30.0665  64.5671  34.5006
117   30.1143  64.957   34.8427
118   31.2535  66.6598  35.4063
119   31.0746  65.3336  34.259
120   30.6286  64.9618  34.3332
121   31.3878  66.16    34.7722
122   30.5063  65.573   35.0667
123   30.9463  65.4325  34.4862
124   29.759   64.3726  34.6136
125   30.5833  64.9872  34.4039
126   30.76    64.4681  33.708
127   31.6212  66.2155  34.5943
128   29.1122  64.9244  35.8122
129   30.2     65.2206  35.0206
130   31.0553  65.6577  34.6023
131   30.8754  65.3645  34.4891
132   30.3352  65.2221  34.8869
133   29.6037  64.4894  34.8857
134   31.3197  65.755   34.4353
135   28.9812  64.7731  35.7919
136   30.3378  65.5915  35.2537
137   31.0592  65.5288  34.4696
138   30.2322  65.3844  35.1522
139   30.4399  65.219   34.7791
140   29.2245  64.4617  35.2372
141   30.1234  64.2968  34.1734
142   29.8931  63.8221  33.929
143   30.2584  65.2548  34.9965
144   29.2973  63.6987  34.4014
145   30.6782  65.172   34.4938
146   30.8527  65.7456  34.8929
147   30.795   65.049   34.254
148   29.5677  63.9978  34.4301
149   31.3655  66.6935  35.3279
150   30.6383  65.0059  34.3676
151   31.1949  65.5164  34.3215
152   30.3697  64.5679  34.1982
153   30.8926  66.3301  35.4375
154   30.8488  65.4475  34.5986
155   30.3     65.0963  34.7963
156   30.169   65.6008  35.4319
157   29.3432  64.4704  35.1272
158   30.5662  65.8696  35.3034
159   31.3354  65.4356  34.1002
160   30.3975  65.7436  35.3462
161   30.4658  65.2209  34.7551
162   30.1814  64.5939  34.4126
163   30.0839  65.1859  35.102
164   30.522   65.9884  35.4664
165   30.9086  66.2884  35.3798
166   30.5742  64.7548  34.1806
167   31.0577  66.3683  35.3106
168   32.0148  66.97    34.9552
169   30.9481  65.6216  34.6736
170   30.5284  65.6083  35.0799
171   30.0039  65.215   35.2111
172   30.2988  64.7828  34.484
173   28.1168  63.2118  35.095
174   30.2805  65.5343  35.2538
175   30.572   65.2716  34.6996
176   30.0232  64.8748  34.8516
177   29.8058  64.6375  34.8317
178   30.759   65.1026  34.3436
179   30.1429  64.9922  34.8493
180   29.6738  65.262   35.5883
181   30.2717  65.138   34.8663
182   29.4363  64.0217  34.5854
183   29.9416  63.8346  33.893
184   30.8287  65.7404  34.9117
185   29.9736  64.2071  34.2335
186   30.4907  64.6949  34.2043
187   30.1479  65.6528  35.5049
188   30.4376  66.0893  35.6517
189   29.9478  65.1199  35.172
190   30.3404  65.2385  34.8981
191   31.1996  66.5088  35.3092
192   30.7847  66.0826  35.298
193   30.6343  65.2949  34.6606
194   30.1034  65.3967  35.2934
195   29.1624  64.6524  35.49
196   30.8785  66.2166  35.3381
197   30.06    63.9023  33.8423
198   30.7227  65.3505  34.6278
199   30.3992  65.7552  35.356
200   31.0019  66.7433  35.7414
====  =======  =======  =======

Integration settings of the hysteresis bench
--------------------------------------------

The hysteresis bench ramps A up and down over 20 us each way with a maximum time step of 20 ns, and y1 snaps over at each threshold, in about 0.6 ns at the fast corner. The PSP model of the kit has no voltage limiting between Newton iterations. With the default trtol of 7, ngspice crosses the snap in a few long steps, and in one sample at the fast corner a single step moved y1 by 1.03 V. At such a step a Newton iterate can run off to a very large voltage, where the junction model takes the square root of a small negative number and returns NaN. ngspice starts every shorter retry of the time point from that iterate, so the run stops with a time step too small on node y1.

The bench therefore sets trtol=0.01 next to reltol=1e-4. In the same sample the largest step of y1 falls to 35 mV, and the run takes about 10% more time points. On nine samples at the typical corner the thresholds then agree within 0.002% of VDD with a run at a maximum step of 1 ns and trtol=0.001, while the old settings gave every one of these samples a width 0.04 to 0.15% of VDD narrower than that run. Neither method=gear nor a maximum step of 5 ns prevents the aborts.

The runs below were made from the project's root with a configuration outside the repository, so that signoff/hitmr.toml keeps its two corners. That configuration holds these lines.

.. code-block:: toml

   include = "signoff/hitmr.toml"
   name = "hitmr"

   [[corner]]
   name = "fast_1p32V_m40C"
   process = "ff"
   vdd = 1.32
   temp = -40

Each corner was run with ``signoff sim CONFIG hysteresis_stbuf_1 --corner CORNER --samples 300 --seed SEED -j 3``. With --seed S, sample N uses the ngspice seed 10000 S + N. A run is counted as aborted when its log reports a time step too small. The rows between the first and the last two ran the deck of commit baf2608 with only its .option or .tran line changed as shown.

.. list-table::
   :header-rows: 1

   * - settings
     - commit
     - seed
     - samples per corner
     - aborted at typ_1p20V_25C
     - aborted at slow_1p08V_125C
     - aborted at fast_1p32V_m40C
   * - reltol=1e-4, trtol 7 (old)
     - baf2608
     - 9
     - 300
     - 0
     - 2
     - 3
   * - reltol=1e-4 method=gear
     - baf2608
     - 9
     - 300
     - 1
     - 0
     - 1
   * - reltol=1e-4, maximum step 5 ns
     - baf2608
     - 9
     - 300
     - 2
     - 0
     - 2
   * - reltol=1e-4 trtol=1
     - baf2608
     - 9
     - 300
     - 1
     - 0
     - 4
   * - reltol=1e-4 xmu=0.4
     - baf2608
     - 9
     - 300
     - 0
     - 1
     - 2
   * - reltol=1e-4 klu
     - baf2608
     - 9
     - 300
     - 1
     - 0
     - 1
   * - reltol=1e-4 method=gear klu
     - baf2608
     - 9
     - 300
     - 1
     - 2
     - 2
   * - reltol=1e-5
     - baf2608
     - 9
     - 300
     - 3
     - 1
     - 4
   * - reltol=1e-4 trtol=0.1
     - baf2608
     - 9
     - 300
     - 0
     - 3
     - 1
   * - reltol=1e-4 trtol=0.01 (new)
     - 247b403
     - 9
     - 300
     - 0
     - 0
     - 0
   * - reltol=1e-4 trtol=0.01 (new)
     - 247b403
     - 10
     - 300
     - 0
     - 0
     - 0

The old settings aborted samples 90020 and 90204 at slow_1p08V_125C and samples 90008, 90106 and 90204 at fast_1p32V_m40C. The new settings give these five samples widths of 29.19 to 30.56% of VDD.

The table compares the figures of seed 9 under the old and the new settings, in % of VDD, over the samples that did not abort. The shift is the mean change of a sample's value. The new settings widen the window by about 0.1% of VDD, which is the error of the old settings at the snap, and leave the spread unchanged.

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - old mean
     - old sigma
     - new mean
     - new sigma
     - shift
   * - typ_1p20V_25C
     - width
     - 30.35
     - 0.65
     - 30.44
     - 0.66
     - +0.10
   * - typ_1p20V_25C
     - VIH
     - 65.26
     - 0.76
     - 65.30
     - 0.77
     - +0.05
   * - typ_1p20V_25C
     - VIL
     - 34.91
     - 0.53
     - 34.86
     - 0.53
     - -0.05
   * - slow_1p08V_125C
     - width
     - 29.22
     - 0.69
     - 29.36
     - 0.69
     - +0.13
   * - slow_1p08V_125C
     - VIH
     - 65.17
     - 0.84
     - 65.23
     - 0.84
     - +0.06
   * - slow_1p08V_125C
     - VIL
     - 35.94
     - 0.57
     - 35.87
     - 0.56
     - -0.07
   * - fast_1p32V_m40C
     - width
     - 30.48
     - 0.69
     - 30.55
     - 0.68
     - +0.07
   * - fast_1p32V_m40C
     - VIH
     - 65.06
     - 0.74
     - 65.10
     - 0.74
     - +0.04
   * - fast_1p32V_m40C
     - VIL
     - 34.58
     - 0.51
     - 34.54
     - 0.51
     - -0.04
