.. made by scripts/model_records.py from the runs of make model-records

tt, temperature
~~~~~~~~~~~~~~~

==== =========== ============== =================== ========== ================== ==================
temp stored code held rail (mV) code 9 failure (mV) slope (mV) rail step min (mV) rail step max (mV)
==== =========== ============== =================== ========== ================== ==================
0    1           312.08         390                 165.2      9.998              9.999
5    1           312.11         389                 111.6      9.998              9.999
10   1           312.15         388                 122.4      9.998              9.999
15   1           312.19         387                 157.8      9.998              9.999
20   1           312.22         386                 217.9      9.998              9.999
25   1           312.26         385                 250.3      9.998              9.999
30   1           312.29         384                 228.2      9.998              9.999
35   2           322.32         384                 128.2      9.998              9.999
40   3           332.34         383                 119.6      9.998              9.998
45   5           352.37         382                 82.66      9.998              9.998
50   5           352.39         381                 80.77      9.998              9.999
55   6           362.41         380                 61.23      9.998              9.999
60   7           372.43         379                 53.31      9.998              9.999
65   7           372.45         378                 54.56      9.998              9.999
70   7           372.46         377                 50.91      9.998              9.999
==== =========== ============== =================== ========== ================== ==================

tt, supply
~~~~~~~~~~

==== =========== ============== =================== ========== ================== ==================
vdd  stored code held rail (mV) code 9 failure (mV) slope (mV) rail step min (mV) rail step max (mV)
==== =========== ============== =================== ========== ================== ==================
1.62 1           312.37         377                 268.3      9.998              9.999
1.71 1           312.31         381                 268.3      9.998              9.999
1.8  1           312.27         385                 256.2      9.998              9.999
1.89 1           312.24         389                 244.6      9.998              9.999
1.98 1           312.22         393                 233.6      9.998              9.999
==== =========== ============== =================== ========== ================== ==================

ss_cold, temperature
~~~~~~~~~~~~~~~~~~~~

==== =========== ============== =================== ========== ================== ==================
temp stored code held rail (mV) code 9 failure (mV) slope (mV) rail step min (mV) rail step max (mV)
==== =========== ============== =================== ========== ================== ==================
0    1           312.13         371                 157.8      9.998              9.999
5    1           312.17         370                 177.1      9.998              9.999
10   1           312.21         369                 181.2      9.998              9.999
15   1           312.24         369                 208.1      9.998              9.999
20   1           312.28         368                 208.1      9.998              9.999
25   1           312.31         367                 140.6      9.998              9.999
30   1           312.34         367                 140.6      9.998              9.999
35   1           312.37         366                 154.2      9.998              9.999
40   1           312.39         366                 189.8      9.998              9.999
45   1           312.42         365                 233.6      9.998              9.999
50   1           312.44         364                 256.2      9.998              9.999
55   1           312.46         364                 330.2      9.998              9.999
60   1           312.48         363                 330.2      9.998              9.999
65   1           312.5          362                 301.1      9.998              9.999
70   1           312.51         362                 189.8      9.997              9.999
==== =========== ============== =================== ========== ================== ==================

ss_cold, supply
~~~~~~~~~~~~~~~

==== =========== ============== =================== ========== ================== ==================
vdd  stored code held rail (mV) code 9 failure (mV) slope (mV) rail step min (mV) rail step max (mV)
==== =========== ============== =================== ========== ================== ==================
1.62 1           312.13         371                 157.8      9.998              9.999
1.71 failed
1.8  1           312.04         380                 194.2      9.998              9.999
1.89 1           312.02         386                 194.2      9.998              9.999
1.98 1           312            394                 119.6      9.998              9.999
==== =========== ============== =================== ========== ================== ==================

At vdd = 1.71 the bench failed: no failure voltage found at trim codes [0].

ff_hot, temperature
~~~~~~~~~~~~~~~~~~~

==== =========== ============== =================== ========== ================== ==================
temp stored code held rail (mV) code 9 failure (mV) slope (mV) rail step min (mV) rail step max (mV)
==== =========== ============== =================== ========== ================== ==================
0    5           352.05         415                 88.59      9.998              9.999
5    6           362.08         414                 84.59      9.998              9.999
10   8           382.12         413                 64.12      9.998              9.999
15   9           392.15         412                 57.13      9.998              9.999
20   9           392.19         410                 46.42      9.998              9.999
25   10          402.22         409                 47.5       9.998              9.999
30   10          402.26         408                 46.42      9.998              9.999
35   10          402.29         407                 47.5       9.998              9.999
40   10          402.32         406                 48.61      9.998              9.999
45   10          402.34         405                 46.42      9.998              9.999
50   10          402.37         404                 45.36      9.279              10.718
55   10          402.39         403                 37.71      9.998              9.999
60   10          402.41         403                 43.31      9.971              10.027
65   10          402.42         402                 41.36      9.562              10.436
70   10          402.43         401                 32.08      9.998              9.999
==== =========== ============== =================== ========== ================== ==================

ff_hot, supply
~~~~~~~~~~~~~~

==== =========== ============== =================== ========== ================== ==================
vdd  stored code held rail (mV) code 9 failure (mV) slope (mV) rail step min (mV) rail step max (mV)
==== =========== ============== =================== ========== ================== ==================
1.62 8           382.58         379                 48.61      9.997              9.999
1.71 8           382.52         384                 46.42      9.998              9.999
1.8  9           392.48         390.1               45.36      9.998              9.999
1.89 10          402.45         395                 36.01      9.998              9.999
1.98 10          402.43         401                 32.08      9.998              9.999
==== =========== ============== =================== ========== ================== ==================

sf_hot, temperature
~~~~~~~~~~~~~~~~~~~

==== =========== ============== =================== ========== ================== ==================
temp stored code held rail (mV) code 9 failure (mV) slope (mV) rail step min (mV) rail step max (mV)
==== =========== ============== =================== ========== ================== ==================
0    failed
5    1           312.13         407                 114.2      9.998              9.998
10   1           312.16         405                 109        9.998              9.998
15   failed
20   failed
25   1           312.27         402                 111.6      9.998              9.998
30   1           312.3          401                 111.6      9.998              9.998
35   1           312.33         401                 150.6      9.998              9.998
40   1           312.36         400                 169.1      9.852              10.145
45   1           312.38         399                 213        9.998              9.998
50   1           312.41         399                 228.2      9.998              9.999
55   1           312.43         398                 287.5      9.998              9.998
60   1           312.45         397                 322.7      9.998              9.999
65   1           312.47         397                 406.5      9.998              9.999
70   1           312.49         396                 456.2      9.998              9.999
==== =========== ============== =================== ========== ================== ==================

At temp = 0 the bench failed: stopped at the bench's 10-minute limit with nothing printed. At temp = 15 the bench failed: stopped at the bench's 10-minute limit with nothing printed. At temp = 20 the bench failed: stopped at the bench's 10-minute limit with nothing printed.

sf_hot, supply
~~~~~~~~~~~~~~

==== =========== ============== =================== ========== ================== ==================
vdd  stored code held rail (mV) code 9 failure (mV) slope (mV) rail step min (mV) rail step max (mV)
==== =========== ============== =================== ========== ================== ==================
1.62 1           312.49         396                 456.2      9.998              9.999
1.71 1           312.42         400                 466.8      9.998              9.999
1.8  1           312.38         404                 445.8      9.998              9.999
1.89 2           322.34         408                 435.6      9.981              10.016
1.98 3           332.32         412                 445.8      9.998              9.999
==== =========== ============== =================== ========== ================== ==================

fs_hot, temperature
~~~~~~~~~~~~~~~~~~~

==== =========== ============== =================== ========== ================== ==================
temp stored code held rail (mV) code 9 failure (mV) slope (mV) rail step min (mV) rail step max (mV)
==== =========== ============== =================== ========== ================== ==================
0    4           342.14         371                 73.65      9.998              9.999
5    4           342.18         370                 67.15      9.998              9.999
10   5           352.21         369                 53.31      9.998              9.999
15   6           362.25         369                 57.13      9.998              9.999
20   6           362.28         368                 52.09      9.998              9.999
25   6           362.31         367                 45.36      9.998              9.999
30   6           362.34         366                 48.61      9.998              9.999
35   6           362.37         366                 57.13      9.998              9.999
40   6           362.4          365                 49.74      9.998              9.998
45   6           362.42         364                 18.44      9.998              9.998
50   6           362.45         364                 15.69      9.998              9.999
55   6           362.47         363                 7.669      9.998              9.999
60   6           362.48         362                 4.615      9.998              9.999
65   6           362.5          362                 4.51       9.998              9.999
70   6           362.51         362                 4.018      9.997              9.999
==== =========== ============== =================== ========== ================== ==================

fs_hot, supply
~~~~~~~~~~~~~~

==== =========== ============== =================== ========== ================== ==================
vdd  stored code held rail (mV) code 9 failure (mV) slope (mV) rail step min (mV) rail step max (mV)
==== =========== ============== =================== ========== ================== ==================
1.62 5           352.64         345                 5.3        9.997              9.999
1.71 5           352.59         349                 4.723      9.997              9.999
1.8  6           362.55         353                 5.3        9.997              9.999
1.89 7           372.52         378                 189.8      9.997              9.999
1.98 6           362.51         362                 4.018      9.997              9.999
==== =========== ============== =================== ========== ================== ==================

Rail DAC and static rail (mV) at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==== ======= ============ =========== =========== =========== ======== ============= ============ ============ ============
code tt VSET ss_cold VSET ff_hot VSET sf_hot VSET fs_hot VSET tt VRAIL ss_cold VRAIL ff_hot VRAIL sf_hot VRAIL fs_hot VRAIL
==== ======= ============ =========== =========== =========== ======== ============= ============ ============ ============
0    150.00  150.00       149.99      149.99      149.99      302.27   302.14        302.49       302.49       302.55
1    155.00  155.00       154.99      154.99      154.99      312.27   312.14        312.49       312.49       312.55
2    160.00  160.00       159.99      159.99      159.99      322.27   322.13        322.48       322.49       322.55
3    165.00  165.00       164.99      164.99      164.99      332.27   332.13        332.48       332.48       332.55
4    170.00  170.00       169.99      169.99      169.99      342.26   342.13        342.48       342.48       342.54
5    175.00  175.00       174.99      174.99      174.99      352.26   352.13        352.48       352.48       352.54
6    180.00  180.00       179.99      179.99      179.99      362.26   362.13        362.47       362.47       362.54
7    185.00  185.00       184.99      184.99      184.99      372.26   372.12        372.47       372.47       372.54
8    190.00  190.00       189.99      189.99      189.99      382.26   382.12        382.47       382.47       382.53
9    195.00  195.00       194.99      194.99      194.99      392.26   392.12        392.47       392.47       392.53
10   200.00  200.00       199.99      199.99      199.99      402.25   402.12        402.47       402.47       402.53
11   205.00  205.00       204.99      204.99      204.99      412.25   412.12        412.46       412.46       412.53
12   210.00  210.00       209.99      209.99      209.99      422.25   422.12        422.46       422.46       422.52
13   215.00  215.00       214.99      214.99      214.99      432.25   432.11        432.46       432.46       432.52
14   220.00  220.00       219.99      219.99      219.99      442.25   442.11        442.46       442.46       442.52
15   225.00  225.00       224.99      224.99      224.99      452.25   452.11        452.45       452.45       452.52
16   230.00  230.00       229.99      229.99      229.99      462.25   462.11        462.45       462.45       462.51
17   235.00  235.00       234.99      234.99      234.99      472.24   472.11        472.45       472.45       472.51
18   240.00  240.00       239.99      239.99      239.99      482.24   482.11        482.45       482.45       482.51
19   245.00  245.00       244.99      244.99      244.99      492.24   492.10        492.45       492.45       492.51
20   250.00  250.00       249.99      249.99      249.99      502.24   502.10        502.45       502.44       502.51
21   255.00  255.00       254.99      254.99      254.99      512.24   512.10        512.44       512.44       512.50
22   260.00  260.00       259.99      259.99      259.99      522.24   522.10        522.44       522.44       522.50
23   265.00  265.00       264.99      264.99      264.99      532.23   532.10        532.44       532.44       532.50
24   270.00  270.00       269.99      269.99      269.99      542.23   542.10        542.44       542.43       542.50
25   275.00  275.00       274.99      274.99      274.99      552.23   552.09        552.44       552.43       552.50
26   280.00  280.00       279.99      279.99      279.99      562.23   562.09        562.43       562.43       562.50
27   285.00  285.00       284.99      284.99      284.99      572.23   572.09        572.43       572.43       572.49
28   290.00  290.00       289.99      289.99      289.99      582.23   582.09        582.43       582.43       582.49
29   295.00  295.00       294.99      294.99      294.99      592.22   592.09        592.43       592.42       592.49
30   300.00  300.00       299.99      299.99      299.99      602.22   602.09        602.43       602.42       602.49
31   305.00  305.00       304.99      304.99      304.99      612.22   612.08        612.42       612.42       612.49
32   310.00  310.00       309.99      309.99      309.99      622.22   622.08        622.42       622.42       622.48
33   315.00  315.00       314.99      314.99      314.99      632.22   632.08        632.42       632.42       632.48
34   320.00  320.00       319.99      319.99      319.99      642.22   642.08        642.42       642.42       642.48
35   325.00  325.00       324.99      324.99      324.99      652.21   652.08        652.42       652.41       652.48
36   330.00  330.00       329.99      329.99      329.99      662.21   662.08        662.42       662.41       662.48
37   335.00  335.00       334.99      334.99      334.99      672.21   672.07        672.41       672.41       672.48
38   340.00  340.00       339.99      339.99      339.99      682.21   682.07        682.41       682.41       682.47
39   345.00  345.00       344.99      344.99      344.99      692.21   692.07        692.41       692.41       692.47
40   350.00  350.00       349.99      349.99      349.99      702.21   702.07        702.41       702.40       702.47
41   355.00  355.00       354.99      354.99      354.99      712.20   712.07        712.41       712.40       712.47
42   360.00  360.00       359.99      359.99      359.99      722.20   722.07        722.41       722.40       722.47
43   365.00  365.00       364.99      364.99      364.99      732.20   732.06        732.40       732.40       732.46
44   370.00  370.00       369.99      369.99      369.99      742.20   742.06        742.40       742.40       742.46
45   375.00  375.00       374.99      374.99      374.99      752.20   752.06        752.40       752.39       752.46
46   380.00  380.00       379.99      379.99      379.99      762.20   762.06        762.40       762.39       762.46
47   385.00  385.00       384.99      384.99      384.99      772.20   772.06        772.40       772.39       772.46
48   390.00  390.00       389.99      389.99      389.99      782.19   782.06        782.40       782.39       782.46
49   395.00  395.00       394.99      394.99      394.99      792.19   792.06        792.39       792.39       792.46
50   400.00  400.00       399.99      399.99      399.99      802.19   802.05        802.39       802.39       802.45
51   405.00  405.00       404.99      404.98      404.98      812.19   812.05        812.39       812.38       812.45
52   410.00  410.00       409.99      409.99      409.99      822.19   822.05        822.39       822.38       822.45
53   415.00  415.00       414.99      414.99      414.99      832.19   832.05        832.39       832.38       832.45
54   420.00  420.00       419.99      419.99      419.99      842.19   842.05        842.39       842.38       842.45
55   425.00  425.00       424.99      424.99      424.99      852.18   852.05        852.39       852.38       852.45
56   430.00  430.00       429.99      429.99      429.99      862.18   862.05        862.38       862.38       862.44
57   435.00  435.00       434.99      434.99      434.99      872.18   872.04        872.38       872.38       872.44
58   440.00  440.00       439.99      439.99      439.99      882.18   882.04        882.38       882.37       882.44
59   445.00  445.00       444.99      444.99      444.99      892.18   892.04        892.38       892.37       892.44
60   450.00  450.00       449.99      449.99      449.99      902.18   902.04        902.38       902.37       902.44
61   455.00  455.00       454.99      454.99      454.99      912.17   912.04        912.38       912.37       912.44
62   460.00  460.00       459.99      459.99      459.99      922.17   922.04        922.38       922.37       922.44
63   465.00  465.00       464.99      464.99      464.99      932.17   932.04        932.38       932.37       932.43
==== ======= ============ =========== =========== =========== ======== ============= ============ ============ ============

VCTRL DAC and canary failure (mV) at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==== ======== ============= ============ ============ ============ ========== =============== ============== ============== ==============
trim tt VCTRL ss_cold VCTRL ff_hot VCTRL sf_hot VCTRL fs_hot VCTRL tt failure ss_cold failure ff_hot failure sf_hot failure fs_hot failure
==== ======== ============= ============ ============ ============ ========== =============== ============== ============== ==============
0    0.0      0.0           0.0          0.0          0.0          216.0      183.0           264.0          231.0          242.0
1    59.3     59.2          59.5         59.2         59.7         227.0      197.0           272.0          242.0          248.0
2    94.9     94.8          95.2         94.8         95.5         242.0      218.0           281.0          256.0          255.0
3    118.6    118.5         119.0        118.5        119.3        257.0      237.0           290.0          270.0          262.0
4    142.3    142.2         142.8        142.2        143.2        276.0      258.0           303.0          288.0          271.0
5    166.0    165.9         166.5        165.9        167.0        297.0      280.0           319.0          308.0          284.0
6    189.7    189.6         190.3        189.6        190.8        318.0      303.0           338.0          330.0          300.0
7    213.4    213.3         214.0        213.3        214.6        340.0      325.0           358.0          352.0          319.0
8    237.1    237.0         237.8        237.0        238.4        363.0      348.0           379.0          374.0          340.0
9    260.8    260.7         261.6        260.7        262.2        385.0      371.0           401.0          396.0          362.0
10   284.6    284.4         285.3        284.4        286.0        407.0      394.0           423.0          418.0          384.0
11   308.3    308.1         309.0        308.1        309.7        430.0      416.0           444.0          441.0          406.0
12   332.0    331.8         332.8        331.8        333.5        452.0      439.0           466.0          463.0          428.0
13   355.7    355.5         356.5        355.5        357.3        474.0      462.0           488.0          485.0          450.0
14   379.4    379.2         380.2        379.2        381.0        497.0      485.0           510.0          508.0          472.0
15   403.1    402.9         404.0        402.9        404.8        519.0      508.0           532.0          530.0          494.0
==== ======== ============= ============ ============ ============ ========== =============== ============== ============== ==============
