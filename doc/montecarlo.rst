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
     - ``python -m hitmr.montecarlo --values build/signoff/hitmr.sim.hysteresis_stbuf_1/spec/values.csv --doc doc/montecarlo.rst``
   * - commit
     - 680ae61, with uncommitted changes in the work tree
   * - values file
     - build/signoff/hitmr.sim.hysteresis_stbuf_1/spec/values.csv (SHA-256 5e03110cf311c674...)
   * - values made by
     - ``signoff sim signoff/hitmr.toml hysteresis_stbuf_1``, by the folder's name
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
     - 28.6625 (seed 191)
     - 32.2328 (seed 197)
     - 0
     - 98.51%
     - 98.5% at 95% confidence
     - met
   * - stbuf_1_vih_mismatch
     - 58 to 75
     - % of VDD
     - 200
     - 200
     - 62.4905 (seed 91)
     - 67.3968 (seed 113)
     - 0
     - 98.51%
     - 98.5% at 95% confidence
     - met
   * - stbuf_1_vil_mismatch
     - 25 to 42
     - % of VDD
     - 200
     - 200
     - 33.3812 (seed 26)
     - 36.2 (seed 173)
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
1     30.9406  66.753   35.8125
2     30.1531  65.1968  35.0437
3     29.9562  65.2437  35.2875
4     30.5156  64.853   34.3375
5     29.3406  63.7405  34.4
6     29.5343  63.8343  34.3
7     30.1437  65.578   35.4343
8     30.4265  65.214   34.7875
9     30.1406  65.553   35.4125
10    30.3906  66.2343  35.8437
11    29.0375  63.953   34.9156
12    29.2985  64.5405  35.242
13    30.6422  65.1796  34.5375
14    29.3152  64.9437  35.6285
15    31.0531  65.778   34.725
16    30.5531  65.5656  35.0125
17    29.3695  63.8851  34.5156
18    31.5624  66.0624  34.5
19    29.4414  64.807   35.3656
20    29.9531  64.8905  34.9375
21    30.4121  65.953   35.541
22    30.0781  65.178   35.1
23    31.6614  66.8171  35.1557
24    31.9906  67.278   35.2875
25    30.3406  65.378   35.0375
26    30.0593  63.4405  33.3812
27    30.5314  65.1313  34.6
28    30.4796  65.1405  34.6609
29    30.5289  65.5288  35.0
30    28.6906  63.5905  34.9
31    30.3285  65.5656  35.2371
32    29.7086  65.2655  35.5569
33    30.3281  65.953   35.625
34    30.0187  64.578   34.5593
35    30.9248  66.3655  35.4407
36    29.8625  64.1187  34.2562
37    30.9109  66.4453  35.5343
38    29.961   64.2485  34.2875
39    30.8906  65.9905  35.1
40    31.1906  66.3905  35.2
41    30.1531  65.3437  35.1906
42    30.7314  65.178   34.4467
43    29.5781  64.378   34.8
44    30.116   64.3504  34.2343
45    29.2877  64.4752  35.1875
46    30.7406  64.5343  33.7937
47    29.2218  63.678   34.4562
48    31.3406  65.553   34.2125
49    31.1103  65.7999  34.6896
50    30.8125  66.2655  35.453
51    29.4999  64.0124  34.5125
52    29.5906  64.4905  34.9
53    29.2984  63.8109  34.5125
54    29.7018  64.1343  34.4325
55    30.1511  65.9761  35.825
56    31.0251  65.4188  34.3937
57    29.6781  64.778   35.1
58    29.1203  64.1452  35.025
59    29.7093  63.9343  34.225
60    29.6093  64.953   35.3437
61    30.4242  65.4655  35.0414
62    30.7156  65.9406  35.225
63    30.0463  64.578   34.5318
64    30.7445  65.737   34.9925
65    30.9824  65.2495  34.2672
66    30.5843  65.3749  34.7906
67    29.8478  64.3477  34.5
68    29.2906  63.5905  34.3
69    30.7579  65.7454  34.9875
70    29.7093  64.5218  34.8125
71    30.3593  64.553   34.1937
72    30.4218  64.8655  34.4437
73    31.4984  66.978   35.4797
74    30.5156  65.253   34.7375
75    29.1406  63.653   34.5125
76    30.5031  64.6906  34.1875
77    30.6688  66.2655  35.5967
78    31.2906  66.6905  35.4
79    30.6499  65.6624  35.0125
80    29.6656  64.953   35.2875
81    29.405   63.8495  34.4445
82    28.9406  62.953   34.0125
83    30.031   64.5655  34.5346
84    31.0218  64.978   33.9562
85    30.813   65.3452  34.5322
86    30.5531  65.278   34.725
87    29.0234  64.2452  35.2218
88    30.4007  65.4405  35.0398
89    29.3234  64.278   34.9546
90    30.3343  64.5343  34.2
91    28.6671  62.4905  33.8234
92    29.8656  64.053   34.1875
93    30.4436  65.4655  35.0219
94    29.5906  63.878   34.2875
95    30.9234  66.4671  35.5437
96    29.964   64.4515  34.4875
97    30.4968  65.4968  35.0
98    31.2807  65.4655  34.1848
99    30.8683  65.8562  34.9878
100   30.9781  65.8781  34.9
101   30.5313  66.1313  35.6
102   30.0     64.6124  34.6125
103   30.6624  65.3437  34.6812
104   30.8593  66.153   35.2937
105   29.1453  64.5453  35.4
106   29.3898  65.1171  35.7273
107   30.1781  65.178   35.0
108   30.5109  64.978   34.4672
109   30.3781  66.378   36.0
110   30.0718  64.453   34.3812
111   31.9406  66.4405  34.5
112   29.1795  64.0905  34.911
113   31.4593  67.3968  35.9375
114   31.0211  65.6495  34.6285
115   30.6621  65.4495  34.7875
116   30.3843  65.0405  34.6562
117   30.1781  65.078   34.9
118   29.9171  64.978   35.0609
119   29.9406  63.9405  34.0
120   31.2439  65.8905  34.6467
121   30.9187  65.678   34.7594
122   29.9631  64.9671  35.004
123   30.4131  64.8655  34.4524
124   30.8276  65.8275  35.0
125   29.9843  64.0655  34.0812
126   31.3987  65.4313  34.0326
127   30.3593  64.7968  34.4375
128   29.2311  65.353   36.1219
129   30.8171  66.178   35.3609
130   29.7683  64.1968  34.4285
131   30.0288  64.3452  34.3164
132   30.3343  65.278   34.9437
133   31.0     66.2124  35.2125
134   30.2781  64.478   34.2
135   29.5464  65.5656  36.0192
136   29.6218  64.7343  35.1125
137   30.2406  64.478   34.2375
138   29.4531  64.3968  34.9437
139   31.1187  66.1437  35.025
140   30.1063  65.9313  35.825
141   30.6875  65.0437  34.3562
142   30.7221  64.9343  34.2122
143   30.2438  65.3905  35.1467
144   30.9522  66.0773  35.1251
145   30.5626  65.0626  34.5
146   30.0421  64.8015  34.7593
147   31.2801  65.6457  34.3656
148   29.9812  64.6187  34.6375
149   29.3143  64.3468  35.0325
150   30.986   65.5327  34.5467
151   30.5281  64.853   34.325
152   31.0531  65.678   34.625
153   29.2656  64.1655  34.9
154   30.3218  64.8343  34.5125
155   30.3343  65.178   34.8437
156   29.5742  64.8741  35.3
157   30.1407  65.4516  35.3109
158   30.7406  66.253   35.5125
159   31.6343  65.7905  34.1562
160   30.4532  65.8999  35.4467
161   29.6203  64.0437  34.4234
162   31.2931  66.0218  34.7287
163   29.8968  65.1218  35.225
164   29.9547  65.3495  35.3949
165   29.8188  65.0655  35.2467
166   30.8218  65.1343  34.3125
167   30.0531  65.278   35.225
168   30.4515  65.3515  34.9
169   30.0906  64.5343  34.4437
170   29.4468  64.3905  34.9437
171   29.175   63.9905  34.8156
172   31.8781  66.6218  34.7437
173   29.9999  66.1999  36.2
174   30.2531  65.653   35.4
175   30.2159  64.9626  34.7467
176   30.7343  65.778   35.0437
177   30.9122  66.1655  35.2533
178   29.9406  64.078   34.1375
179   30.4906  65.4343  34.9437
180   30.3328  66.078   35.7453
181   30.2683  65.1495  34.8812
182   30.8781  65.878   35.0
183   31.7985  66.6171  34.8186
184   30.3749  65.278   34.9031
185   30.2156  64.7405  34.525
186   30.2531  64.578   34.325
187   29.9406  65.378   35.4375
188   29.7064  65.353   35.6467
189   30.2968  65.6343  35.3375
190   30.4314  65.478   35.0467
191   28.6625  63.3655  34.7031
192   30.1217  65.3655  35.2439
193   30.3625  64.9968  34.6343
194   29.5131  64.6568  35.1437
195   29.6477  65.3762  35.7285
196   29.6968  64.7968  35.1
197   32.2328  66.7327  34.5
198   30.7406  65.478   34.7375
199   29.9015  65.2015  35.3
200   30.6781  66.478   35.8
====  =======  =======  =======
