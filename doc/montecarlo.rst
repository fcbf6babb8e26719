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
     - 09811a9
   * - values file
     - build/signoff/hitmr/spec/values.csv (SHA-256 a7389851cb58735d...)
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
     - 27.927 (seed 173)
     - 32.1719 (seed 26)
     - 0
     - 98.51%
     - 98.5% at 95% confidence
     - met
   * - stbuf_1_vih_mismatch
     - 58 to 75
     - % of VDD
     - 200
     - 200
     - 63.1693 (seed 173)
     - 66.9489 (seed 168)
     - 0
     - 98.51%
     - 98.5% at 95% confidence
     - met
   * - stbuf_1_vil_mismatch
     - 25 to 42
     - % of VDD
     - 200
     - 200
     - 33.7481 (seed 126)
     - 35.933 (seed 128)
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
1     29.8983  65.5458  35.6475
2     30.0498  65.0693  35.0194
3     29.8027  64.9693  35.1665
4     30.5284  64.8692  34.3408
5     31.1523  66.0736  34.9213
6     30.1335  64.7862  34.6528
7     30.1512  65.6175  35.4664
8     31.7195  66.7568  35.0372
9     30.7025  66.3693  35.6668
10    29.413   65.1319  35.7189
11    31.0101  66.6613  35.6512
12    29.4423  64.9864  35.5441
13    29.6904  64.0459  34.3556
14    29.973   65.7818  35.8088
15    29.8578  64.0712  34.2134
16    31.0763  66.1458  35.0694
17    30.9613  65.9458  34.9844
18    30.477   64.8092  34.3322
19    29.779   65.3225  35.5435
20    30.4892  65.6693  35.1801
21    29.3443  64.6497  35.3054
22    31.4142  66.8229  35.4088
23    29.2017  63.4229  34.2213
24    29.6265  64.3517  34.7252
25    30.3217  65.4164  35.0948
26    32.1719  66.2344  34.0625
27    29.9245  64.4458  34.5213
28    30.4128  65.1459  34.7331
29    31.2245  66.4458  35.2213
30    30.8659  66.5319  35.666
31    29.6571  64.6615  35.0045
32    30.5851  66.413   35.8279
33    29.6204  64.8458  35.2254
34    31.1915  65.9458  34.7543
35    30.5664  65.9301  35.3637
36    29.9808  64.4458  34.465
37    30.8279  66.2964  35.4686
38    31.3978  66.0229  34.6251
39    30.053   64.8084  34.7555
40    29.0984  63.5445  34.4461
41    30.6391  65.9644  35.3253
42    30.8229  65.2319  34.409
43    29.3503  64.0458  34.6955
44    30.3798  64.8277  34.4479
45    30.5975  66.1568  35.5592
46    32.1548  66.2199  34.065
47    30.9142  66.2229  35.3088
48    30.6801  64.8255  34.1454
49    30.5918  65.0738  34.482
50    29.1375  64.2862  35.1488
51    30.9501  65.8319  34.8818
52    30.4611  65.5568  35.0956
53    30.6202  65.7619  35.1417
54    31.7391  66.2458  34.5067
55    29.8234  65.4459  35.6225
56    29.6807  63.6459  33.9652
57    30.4678  65.9229  35.4551
58    28.9134  63.8459  34.9325
59    31.6429  66.43    34.7871
60    30.7154  66.3229  35.6075
61    29.9263  64.8693  34.943
62    30.416   65.5619  35.1458
63    30.0534  64.3622  34.3088
64    29.87    64.5258  34.6557
65    30.3332  64.3693  34.036
66    30.5216  65.3738  34.8522
67    30.2421  64.9824  34.7403
68    31.1806  66.113   34.9324
69    29.5173  63.9459  34.4286
70    31.6121  66.9459  35.3338
71    31.6156  66.0613  34.4457
72    30.3872  64.896   34.5088
73    30.0606  65.0906  35.03
74    30.747   65.441   34.694
75    31.667   66.8693  35.2023
76    31.4627  66.0229  34.5602
77    30.8264  66.3958  35.5694
78    30.3808  65.6458  35.265
79    30.5893  65.7319  35.1427
80    30.6213  66.1764  35.5551
81    30.0974  64.8644  34.7669
82    31.5209  66.3908  34.8699
83    30.4056  65.1319  34.7263
84    30.9374  64.8693  33.9319
85    30.4128  65.0459  34.6331
86    29.8133  64.3459  34.5326
87    29.1224  64.4464  35.324
88    30.3013  65.4336  35.1322
89    30.0138  65.3229  35.3091
90    30.9153  65.2334  34.3181
91    31.3368  66.3691  35.0322
92    30.4939  65.0262  34.5322
93    30.7167  65.634   34.9172
94    31.5854  66.2458  34.6604
95    29.7508  64.9943  35.2434
96    30.6907  65.4458  34.7551
97    30.5005  65.5319  35.0315
98    30.8907  65.1229  34.2322
99    30.1632  64.8954  34.7322
100   29.7752  64.4319  34.6567
101   29.8784  65.2509  35.3725
102   30.5902  65.3459  34.7557
103   30.5125  65.1459  34.6334
104   29.98    64.9923  35.0123
105   30.0029  65.8351  35.8323
106   29.0694  64.6184  35.5491
107   29.8934  64.8693  34.9759
108   31.3326  65.9693  34.6367
109   29.2856  65.0177  35.7321
110   30.7678  65.3229  34.5551
111   30.4905  64.7506  34.26
112   30.309   65.5862  35.2772
113   29.8163  65.5459  35.7296
114   31.4678  66.2229  34.7551
115   30.6626  65.43    34.7674
116   29.9786  64.5319  34.5533
117   30.08    64.9512  34.8712
118   31.2134  66.6512  35.4378
119   30.9431  65.2978  34.3548
120   30.4808  64.8458  34.365
121   31.2593  66.0459  34.7866
122   30.4264  65.5391  35.1127
123   30.8521  65.3458  34.4937
124   29.7197  64.3388  34.6191
125   30.5032  64.9229  34.4198
126   30.5978  64.3459  33.7481
127   31.4894  66.1459  34.6566
128   28.9129  64.8459  35.933
129   30.142   65.1693  35.0273
130   30.8697  65.613   34.7433
131   30.8224  65.3416  34.5192
132   30.3017  65.2173  34.9156
133   29.5708  64.4613  34.8905
134   31.2371  65.713   34.476
135   28.9355  64.7606  35.8251
136   30.2508  65.583   35.3321
137   30.972   65.4693  34.4973
138   30.1305  65.3319  35.2014
139   30.3245  65.1458  34.8213
140   29.0657  64.4175  35.3518
141   30.0423  64.2458  34.2034
142   29.8532  63.8182  33.965
143   30.1538  65.23    35.0762
144   29.1997  63.6458  34.4461
145   30.6494  65.1652  34.5158
146   30.7944  65.7405  34.9461
147   30.7691  65.0416  34.2725
148   29.5226  63.9876  34.465
149   31.2083  66.6613  35.4529
150   30.534   64.9891  34.4551
151   31.0711  65.5033  34.4322
152   30.2677  64.541   34.2733
153   30.8182  66.2693  35.4511
154   30.8088  65.436   34.6272
155   30.2826  65.0886  34.806
156   30.0495  65.5817  35.5321
157   29.1982  64.3458  35.1475
158   30.5167  65.8319  35.3152
159   31.2884  65.4258  34.1375
160   30.3417  65.713   35.3713
161   30.4149  65.2108  34.7959
162   30.1078  64.5738  34.466
163   30.0044  65.1229  35.1185
164   30.4802  65.9663  35.4861
165   30.7245  66.1458  35.4213
166   30.4474  64.713   34.2656
167   30.9754  66.3229  35.3475
168   31.9459  66.9489  35.003
169   30.8734  65.5693  34.6958
170   30.4546  65.5693  35.1147
171   29.9315  65.1965  35.265
172   30.2378  64.752   34.5141
173   27.927   63.1693  35.2423
174   30.2457  65.5081  35.2625
175   30.3898  65.2319  34.8422
176   29.9319  64.8229  34.891
177   29.6135  64.5458  34.9322
178   30.712   65.0814  34.3694
179   30.0552  64.9568  34.9015
180   29.5849  65.23    35.6451
181   30.1557  65.0503  34.8947
182   29.2188  63.9509  34.7321
183   29.8292  63.7459  33.9167
184   30.8199  65.7367  34.9168
185   29.8667  64.1988  34.3321
186   30.3761  64.6319  34.2558
187   30.0984  65.6445  35.5461
188   30.3694  66.0319  35.6626
189   29.8899  65.0738  35.1839
190   30.2307  65.1458  34.9151
191   31.1559  66.4855  35.3296
192   30.5907  66.0229  35.4322
193   30.5142  65.2229  34.7088
194   30.0653  65.3643  35.299
195   29.1438  64.6486  35.5048
196   30.8116  66.2028  35.3912
197   29.9831  63.8459  33.8628
198   30.6791  65.3199  34.6408
199   30.3398  65.73    35.3902
200   30.947   66.713   35.766
====  =======  =======  =======
