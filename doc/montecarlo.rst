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
     - ``.venv/bin/python -m hitmr.montecarlo``
   * - commit
     - ab2c2d3
   * - values file
     - build/signoff/hitmr/spec/values.csv (SHA-256 721c8360ec7fe4f4...)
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
     - 28.6982 (seed 40)
     - 32.2706 (seed 82)
     - 0
     - 98.51%
     - 98.5% at 95% confidence
     - met
   * - stbuf_1_vih_mismatch
     - 58 to 75
     - % of VDD
     - 200
     - 200
     - 63.2074 (seed 168)
     - 67.5263 (seed 82)
     - 0
     - 98.51%
     - 98.5% at 95% confidence
     - met
   * - stbuf_1_vil_mismatch
     - 25 to 42
     - % of VDD
     - 200
     - 200
     - 33.4436 (seed 168)
     - 36.0269 (seed 12)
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
     - 200
     - 200
     - 1.0 (seed 1)
     - 1.0 (seed 1)
     - 0
     - 98.51%
     - 98.5% at 95% confidence
     - met
   * - nmaj3_1_votes_mismatch
     - at least 1
     - 1 or 0
     - 200
     - 200
     - 1.0 (seed 1)
     - 1.0 (seed 1)
     - 0
     - 98.51%
     - 98.5% at 95% confidence
     - met

Misses
------

No sample of a row that was run lies outside its limits.

Samples of hitmr_stbuf_1
------------------------

The table gives each sample's values, in % of VDD, joined by seed across the rows of hitmr_stbuf_1 that were run. A value outside its row's limits is set in bold.

====  =======  =======  =======
seed  width    VIH      VIL
====  =======  =======  =======
1     29.8025  64.3999  34.5974
2     30.6145  65.2926  34.6781
3     30.4415  65.6499  35.2084
4     30.0668  64.9679  34.901
5     30.2043  65.1775  34.9732
6     30.4283  65.6815  35.2532
7     29.9918  64.7962  34.8044
8     31.7341  66.7289  34.9948
9     31.5019  66.1863  34.6844
10    30.2807  63.9857  33.705
11    29.8197  65.1897  35.37
12    31.3475  67.3744  36.0269
13    29.1049  64.3431  35.2382
14    30.9481  65.3374  34.3893
15    29.6989  63.7715  34.0726
16    30.8166  65.5197  34.7031
17    30.1753  65.0299  34.8547
18    31.009   65.3447  34.3357
19    30.1848  65.2982  35.1133
20    30.5122  65.1799  34.6676
21    29.9742  65.6759  35.7017
22    30.6802  65.0378  34.3576
23    29.9288  65.4191  35.4903
24    30.3453  65.7693  35.424
25    30.8569  66.2165  35.3596
26    31.5103  66.4516  34.9413
27    29.2453  64.1827  34.9374
28    29.5292  64.862   35.3328
29    30.4657  65.0272  34.5615
30    29.9784  64.8146  34.8362
31    30.4766  65.5103  35.0337
32    28.9585  64.0294  35.0709
33    29.44    64.5539  35.1139
34    30.9771  65.8395  34.8623
35    29.8955  64.3691  34.4735
36    30.2576  65.7049  35.4473
37    29.759   64.4691  34.7101
38    30.1373  65.4573  35.32
39    30.6451  65.7814  35.1363
40    28.6982  64.051   35.3529
41    30.5899  65.6497  35.0598
42    30.7936  64.5831  33.7895
43    31.1861  66.5762  35.3901
44    30.6539  66.1303  35.4763
45    30.978   65.7337  34.7557
46    31.3098  65.8593  34.5495
47    30.6518  65.6514  34.9995
48    29.5578  64.4422  34.8844
49    29.3845  63.9514  34.5669
50    31.1881  65.392   34.2038
51    31.943   65.9274  33.9844
52    30.2807  64.9086  34.6279
53    30.9258  66.6762  35.7504
54    30.1113  64.1109  33.9996
55    29.5597  64.8083  35.2486
56    30.7412  65.8043  35.0631
57    30.4207  65.3657  34.9451
58    30.6404  66.5365  35.8961
59    31.6566  66.6509  34.9944
60    30.4754  64.8398  34.3644
61    30.8175  65.6891  34.8716
62    30.9202  65.2216  34.3014
63    29.6913  64.1029  34.4116
64    28.8073  63.8527  35.0454
65    30.1623  65.0691  34.9068
66    31.2534  65.7156  34.4623
67    30.4123  65.8466  35.4344
68    30.735   65.5381  34.8031
69    30.2217  65.6877  35.4661
70    31.975   66.4379  34.4629
71    31.0435  65.8999  34.8563
72    32.201   67.4641  35.2631
73    31.0217  65.79    34.7683
74    30.5348  64.7894  34.2546
75    31.654   66.8466  35.1926
76    31.7743  66.7878  35.0135
77    30.2776  64.8685  34.5909
78    29.9818  63.9524  33.9705
79    30.3633  65.5321  35.1688
80    31.0052  65.5395  34.5343
81    29.9782  65.0577  35.0795
82    32.2706  67.5263  35.2557
83    29.744   64.7785  35.0345
84    31.0477  65.5946  34.5469
85    29.9632  64.68    34.7168
86    31.2013  66.7223  35.521
87    30.2241  65.5565  35.3324
88    30.4868  64.6581  34.1712
89    30.5933  65.6086  35.0153
90    30.0552  64.8283  34.7731
91    30.9103  65.9151  35.0048
92    29.769   64.9529  35.1839
93    30.3016  64.0438  33.7421
94    31.1056  66.0677  34.9621
95    29.8654  63.8205  33.9551
96    31.3358  66.3632  35.0274
97    30.1791  65.0457  34.8666
98    31.3734  66.0454  34.672
99    30.4696  64.7068  34.2371
100   30.3443  65.0881  34.7437
101   30.6162  64.7793  34.1631
102   30.9175  65.0053  34.0878
103   30.546   65.1973  34.6514
104   29.5143  63.9866  34.4723
105   31.0514  66.6313  35.5799
106   29.7825  65.0151  35.2325
107   30.274   66.0054  35.7314
108   30.1258  65.2299  35.1041
109   30.9935  65.6565  34.663
110   30.6812  65.5292  34.848
111   29.7426  63.9148  34.1722
112   31.0823  65.5753  34.4931
113   30.5663  64.9772  34.4109
114   30.171   65.2289  35.0579
115   30.312   64.6112  34.2991
116   29.7189  65.1215  35.4027
117   29.6206  65.3232  35.7026
118   30.3903  65.3656  34.9753
119   31.0216  65.7854  34.7638
120   29.7247  64.6855  34.9608
121   31.0225  65.0919  34.0694
122   31.1402  65.0949  33.9548
123   31.0551  65.8764  34.8213
124   29.0979  64.0103  34.9123
125   30.168   65.3722  35.2041
126   30.7088  65.7514  35.0426
127   30.9211  65.0484  34.1273
128   30.7907  66.1058  35.3151
129   30.6158  65.219   34.6031
130   30.5574  65.7019  35.1445
131   30.7031  65.1488  34.4457
132   30.4792  65.4391  34.9599
133   29.2072  64.7435  35.5363
134   30.5587  65.7644  35.2057
135   30.1863  65.4053  35.2191
136   31.3418  66.4989  35.1571
137   30.7882  66.2859  35.4978
138   30.0384  64.8004  34.762
139   30.5189  65.5548  35.0359
140   30.1056  65.1069  35.0013
141   30.6871  65.6066  34.9196
142   30.6851  65.416   34.7309
143   30.3377  64.2248  33.8871
144   29.3301  64.4619  35.1318
145   29.2601  64.8159  35.5559
146   29.6509  64.3546  34.7037
147   30.3049  64.3381  34.0332
148   31.284   66.7766  35.4926
149   30.6993  65.3073  34.608
150   30.4942  64.9967  34.5026
151   30.9605  65.6629  34.7024
152   30.15    65.183   35.0329
153   30.6692  65.6238  34.9546
154   30.9756  65.8478  34.8722
155   30.6335  64.7372  34.1038
156   30.7564  65.9915  35.2351
157   29.3808  64.8688  35.488
158   30.3746  64.6451  34.2704
159   30.7898  65.7307  34.9409
160   29.8843  63.6751  33.7909
161   30.3813  65.3469  34.9656
162   29.7067  64.7976  35.0908
163   31.065   65.9503  34.8854
164   30.0303  65.1636  35.1333
165   30.8421  65.7912  34.9491
166   30.2798  64.9801  34.7003
167   30.1762  65.1497  34.9736
168   29.7638  63.2074  33.4436
169   30.4788  64.9412  34.4624
170   29.4918  64.7109  35.2191
171   30.5129  65.8032  35.2902
172   29.8615  63.9144  34.0529
173   29.241   64.6019  35.3609
174   30.0325  63.9562  33.9237
175   30.6402  65.8229  35.1827
176   30.4345  65.8129  35.3784
177   29.6758  64.1034  34.4276
178   30.0944  65.1757  35.0813
179   30.3846  66.1127  35.7281
180   29.6271  63.8225  34.1954
181   30.489   65.1496  34.6606
182   29.2016  64.665   35.4633
183   30.3513  65.338   34.9867
184   30.7704  64.6302  33.8598
185   30.0973  65.6626  35.5653
186   30.3379  65.1985  34.8606
187   31.5178  66.1311  34.6133
188   29.6853  64.018   34.3327
189   30.4311  65.4673  35.0362
190   31.2141  66.3427  35.1286
191   31.1502  65.7933  34.6431
192   31.0011  65.9315  34.9304
193   30.897   65.9688  35.0718
194   29.814   64.3171  34.5031
195   30.0248  65.2476  35.2228
196   31.0356  65.5513  34.5158
197   30.1683  64.9791  34.8108
198   31.1325  65.6656  34.5331
199   30.2268  64.521   34.2943
200   30.9687  64.4588  33.4901
====  =======  =======  =======

Samples of hitmr_maj3_1
-----------------------

The table gives each sample's values, in 1 or 0, joined by seed across the rows of hitmr_maj3_1 that were run. A value outside its row's limits is set in bold.

====  =======
seed  correct
====  =======
1     1.0
2     1.0
3     1.0
4     1.0
5     1.0
6     1.0
7     1.0
8     1.0
9     1.0
10    1.0
11    1.0
12    1.0
13    1.0
14    1.0
15    1.0
16    1.0
17    1.0
18    1.0
19    1.0
20    1.0
21    1.0
22    1.0
23    1.0
24    1.0
25    1.0
26    1.0
27    1.0
28    1.0
29    1.0
30    1.0
31    1.0
32    1.0
33    1.0
34    1.0
35    1.0
36    1.0
37    1.0
38    1.0
39    1.0
40    1.0
41    1.0
42    1.0
43    1.0
44    1.0
45    1.0
46    1.0
47    1.0
48    1.0
49    1.0
50    1.0
51    1.0
52    1.0
53    1.0
54    1.0
55    1.0
56    1.0
57    1.0
58    1.0
59    1.0
60    1.0
61    1.0
62    1.0
63    1.0
64    1.0
65    1.0
66    1.0
67    1.0
68    1.0
69    1.0
70    1.0
71    1.0
72    1.0
73    1.0
74    1.0
75    1.0
76    1.0
77    1.0
78    1.0
79    1.0
80    1.0
81    1.0
82    1.0
83    1.0
84    1.0
85    1.0
86    1.0
87    1.0
88    1.0
89    1.0
90    1.0
91    1.0
92    1.0
93    1.0
94    1.0
95    1.0
96    1.0
97    1.0
98    1.0
99    1.0
100   1.0
101   1.0
102   1.0
103   1.0
104   1.0
105   1.0
106   1.0
107   1.0
108   1.0
109   1.0
110   1.0
111   1.0
112   1.0
113   1.0
114   1.0
115   1.0
116   1.0
117   1.0
118   1.0
119   1.0
120   1.0
121   1.0
122   1.0
123   1.0
124   1.0
125   1.0
126   1.0
127   1.0
128   1.0
129   1.0
130   1.0
131   1.0
132   1.0
133   1.0
134   1.0
135   1.0
136   1.0
137   1.0
138   1.0
139   1.0
140   1.0
141   1.0
142   1.0
143   1.0
144   1.0
145   1.0
146   1.0
147   1.0
148   1.0
149   1.0
150   1.0
151   1.0
152   1.0
153   1.0
154   1.0
155   1.0
156   1.0
157   1.0
158   1.0
159   1.0
160   1.0
161   1.0
162   1.0
163   1.0
164   1.0
165   1.0
166   1.0
167   1.0
168   1.0
169   1.0
170   1.0
171   1.0
172   1.0
173   1.0
174   1.0
175   1.0
176   1.0
177   1.0
178   1.0
179   1.0
180   1.0
181   1.0
182   1.0
183   1.0
184   1.0
185   1.0
186   1.0
187   1.0
188   1.0
189   1.0
190   1.0
191   1.0
192   1.0
193   1.0
194   1.0
195   1.0
196   1.0
197   1.0
198   1.0
199   1.0
200   1.0
====  =======

Samples of hitmr_nmaj3_1
------------------------

The table gives each sample's values, in 1 or 0, joined by seed across the rows of hitmr_nmaj3_1 that were run. A value outside its row's limits is set in bold.

====  =======
seed  correct
====  =======
1     1.0
2     1.0
3     1.0
4     1.0
5     1.0
6     1.0
7     1.0
8     1.0
9     1.0
10    1.0
11    1.0
12    1.0
13    1.0
14    1.0
15    1.0
16    1.0
17    1.0
18    1.0
19    1.0
20    1.0
21    1.0
22    1.0
23    1.0
24    1.0
25    1.0
26    1.0
27    1.0
28    1.0
29    1.0
30    1.0
31    1.0
32    1.0
33    1.0
34    1.0
35    1.0
36    1.0
37    1.0
38    1.0
39    1.0
40    1.0
41    1.0
42    1.0
43    1.0
44    1.0
45    1.0
46    1.0
47    1.0
48    1.0
49    1.0
50    1.0
51    1.0
52    1.0
53    1.0
54    1.0
55    1.0
56    1.0
57    1.0
58    1.0
59    1.0
60    1.0
61    1.0
62    1.0
63    1.0
64    1.0
65    1.0
66    1.0
67    1.0
68    1.0
69    1.0
70    1.0
71    1.0
72    1.0
73    1.0
74    1.0
75    1.0
76    1.0
77    1.0
78    1.0
79    1.0
80    1.0
81    1.0
82    1.0
83    1.0
84    1.0
85    1.0
86    1.0
87    1.0
88    1.0
89    1.0
90    1.0
91    1.0
92    1.0
93    1.0
94    1.0
95    1.0
96    1.0
97    1.0
98    1.0
99    1.0
100   1.0
101   1.0
102   1.0
103   1.0
104   1.0
105   1.0
106   1.0
107   1.0
108   1.0
109   1.0
110   1.0
111   1.0
112   1.0
113   1.0
114   1.0
115   1.0
116   1.0
117   1.0
118   1.0
119   1.0
120   1.0
121   1.0
122   1.0
123   1.0
124   1.0
125   1.0
126   1.0
127   1.0
128   1.0
129   1.0
130   1.0
131   1.0
132   1.0
133   1.0
134   1.0
135   1.0
136   1.0
137   1.0
138   1.0
139   1.0
140   1.0
141   1.0
142   1.0
143   1.0
144   1.0
145   1.0
146   1.0
147   1.0
148   1.0
149   1.0
150   1.0
151   1.0
152   1.0
153   1.0
154   1.0
155   1.0
156   1.0
157   1.0
158   1.0
159   1.0
160   1.0
161   1.0
162   1.0
163   1.0
164   1.0
165   1.0
166   1.0
167   1.0
168   1.0
169   1.0
170   1.0
171   1.0
172   1.0
173   1.0
174   1.0
175   1.0
176   1.0
177   1.0
178   1.0
179   1.0
180   1.0
181   1.0
182   1.0
183   1.0
184   1.0
185   1.0
186   1.0
187   1.0
188   1.0
189   1.0
190   1.0
191   1.0
192   1.0
193   1.0
194   1.0
195   1.0
196   1.0
197   1.0
198   1.0
199   1.0
200   1.0
====  =======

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

Each corner was run with ``signoff sim CONFIG hysteresis_stbuf_1 --corner CORNER --samples 300 --seed SEED -j 3``. With --seed S, sample N uses the ngspice seed 10000 S + N. A run is counted as aborted when its log reports a time step too small. The rows between the first and the last two ran the deck of commit baf2608 with only its .option or .tran line changed as shown. Every run in this section simulated hitmr_stbuf_1 as the first form of the generator drew it (commit baf2608), and the deck of the last two rows is that of commit 3abf4a1. The 200-sample report above was made with the same deck on the cell as the second form draws it.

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
     - 3abf4a1
     - 9
     - 300
     - 0
     - 0
     - 0
   * - reltol=1e-4 trtol=0.01 (new)
     - 3abf4a1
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
