.. Written by bench/sizing_table.py from `make sizing`; do not edit.

Cases
-----

Each entry gives wrong rails out of the evaluations judged, then the energy per cycle in fJ from VPC, VPCB and VDD.

===============  ===========  ==========  ==============  =============  ============
case             pal          lpal        lpal_pmos_head  pal_paper      pal_landed
===============  ===========  ==========  ==============  =============  ============
tt 25 C 1 fF     0/356, 200   0/178, 95   0/178, 107      193/356, 171   0/356, 216
tt 25 C 5 fF     0/356, 226   0/178, 104  0/178, 114      194/356, 231   0/356, 236
tt 25 C 100 fF   0/356, 1096  0/178, 548  0/178, 661      204/356, 1911  0/356, 1242
ss 125 C 1 fF    0/356, 186   0/178, 96   0/178, 98       184/356, 138   0/356, 200
ss 125 C 5 fF    0/356, 208   0/178, 104  0/178, 109      176/356, 223   0/356, 221
ss 125 C 100 fF  0/356, 1074  0/178, 577  0/178, 642      192/356, 1478  0/356, 1253
ff -40 C 1 fF    0/356, 233   0/178, 114  0/178, 135      254/356, 239   181/356, 316
ff -40 C 5 fF    0/356, 262   0/178, 107  0/178, 146      188/356, 270   0/356, 401
ff -40 C 100 fF  0/356, 1144  0/178, 517  0/178, 653      212/356, 1954  0/356, 1250
ff 25 C 1 fF     0/356, 272   0/178, 278  0/178, 240      23/356, 225    159/356, 241
ff 25 C 5 fF     0/356, 286   0/178, 121  0/178, 163      23/356, 339    181/356, 369
ff 25 C 100 fF   0/356, 1160  0/178, 510  0/178, 643      192/356, 1716  0/356, 1283
ff 125 C 1 fF    0/356, 437   0/178, 893  0/178, 703      45/356, 355    150/356, 316
ff 125 C 2 fF    0/356, 420   0/178, 716  0/178, 588      44/356, 323    150/356, 312
ff 125 C 3 fF    0/356, 411   0/178, 592  0/178, 507      42/356, 363    159/356, 322
ff 125 C 5 fF    0/356, 402   0/178, 431  0/178, 406      33/356, 346    159/356, 311
ff 125 C 100 fF  0/356, 1258  0/178, 544  0/178, 674      264/356, 1990  0/356, 1485
ss -40 C 1 fF    0/356, 219   0/178, 117  48/178, 94      179/356, 139   0/356, 230
ss -40 C 5 fF    0/356, 250   0/178, 132  94/178, 102     181/356, 228   0/356, 262
ss -40 C 100 fF  0/356, 1355  0/178, 731  94/178, 701     202/356, 1267  0/356, 1536
===============  ===========  ==========  ==============  =============  ============

Cores tried
-----------

The PAL chain with each core of ``bench/cores/explored.spice``, entries as above.

=========================  =============  ============  ===============  ============  =============
core                       ff 125 C 5 fF  tt 25 C 5 fF  ss -40 C 100 fF  ff 25 C 5 fF  ff 125 C 1 fF
=========================  =============  ============  ===============  ============  =============
conditional discharge      9/356, 401     180/356, 165  178/356, 1151    22/356, 287   9/356, 320
cross coupled discharge    22/356, 1123   180/356, 213  179/356, 1932    22/356, 892   23/356, 1068
clock reset                0/356, 949     0/356, 457    112/356, 2515    0/356, 676    0/356, 940
clock reset cross coupled  0/356, 1893    0/356, 433    0/356, 2345      0/356, 1045   0/356, 1920
conditional long l060      181/356, 542   0/356, 295    0/356, 1561      195/356, 602  181/356, 573
conditional long l100      0/356, 719     0/356, 292    0/356, 1568      0/356, 547    181/356, 445
stacked discharge 2        181/356, 374   0/356, 228    0/356, 1531      0/356, 400    159/356, 244
stacked discharge 3        0/356, 487     0/356, 228    0/356, 1533      0/356, 317    181/356, 324
stacked discharge 4        0/356, 401     0/356, 229    0/356, 1536      0/356, 287    181/356, 285
=========================  =============  ============  ===============  ============  =============

Sweep
-----

Widths are in um. A point passes when its chain has no wrong rail in any of the 13 cases, the 12 of the cases table at 5 fF and 0.1 pF and ff 125 C at 1 fF. Energy is per cycle in fJ at tt, 25 C.

PAL chain

=========  ====  ====  ===========  =====  ======  ========  ======
discharge  pair  pass  wrong rails  5 fF   0.1 pF  drawable
=========  ====  ====  ===========  =====  ======  ========  ======
0.3        0.3   0.3   184          263.7  1491.9  yes
0.5        0.3   0.3   181          276.9  1519.5  yes
0.3        0.5   0.3   0            236.0  1283.2  yes
0.5        0.5   0.3   181          248.7  1306.6  yes
0.3        0.8   0.3   0            218.3  1135.3  yes
0.5        0.8   0.3   0            231.0  1155.6  yes
0.3        0.3   0.5   181          264.8  1453.9  yes
0.5        0.3   0.5   181          278.4  1481.0  yes
0.3        0.5   0.5   16           237.6  1251.2  yes
0.5        0.5   0.5   181          250.5  1274.1  yes
0.3        0.8   0.5   0            220.2  1108.5  yes
0.5        0.8   0.5   105          233.0  1128.4  yes
0.3        0.3   0.8   184          270.7  1434.6  yes
0.5        0.3   0.8   181          284.8  1461.6  yes
0.3        0.5   0.8   0            243.5  1235.5  yes
0.5        0.5   0.8   181          256.8  1258.1  yes
0.3        0.8   0.8   0            226.1  1096.2  yes       chosen
0.5        0.8   0.8   161          239.1  1115.7  yes
=========  ====  ====  ===========  =====  ======  ========  ======

LPAL chain

=========  ====  ====  ====  ===========  =====  ======  ========  ======
discharge  head  pair  pass  wrong rails  5 fF   0.1 pF  drawable
=========  ====  ====  ====  ===========  =====  ======  ========  ======
0.3        0.5   0.3   0.3   92           132.6  794.2   yes
0.3        1.0   0.3   0.3   92           124.5  736.8   yes
0.5        0.5   0.3   0.3   91           138.7  809.8   yes
0.5        1.0   0.3   0.3   91           130.4  751.2   yes
0.3        0.5   0.5   0.3   4            121.5  712.0   yes
0.3        1.0   0.5   0.3   4            111.9  644.2   yes
0.5        0.5   0.5   0.3   91           127.3  726.2   yes
0.5        1.0   0.5   0.3   91           117.4  656.9   yes
0.3        0.5   0.8   0.3   0            114.7  654.8   yes
0.3        1.0   0.8   0.3   0            103.8  578.8   yes
0.5        0.5   0.8   0.3   4            120.4  668.0   yes
0.5        1.0   0.8   0.3   4            109.3  590.1   yes
0.3        0.5   0.3   0.5   89           131.5  771.0   yes
0.3        1.0   0.3   0.5   89           123.2  712.4   yes
0.5        0.5   0.3   0.5   91           137.7  786.3   yes
0.5        1.0   0.3   0.5   91           129.1  726.4   yes
0.3        0.5   0.5   0.5   4            120.6  691.2   yes
0.3        1.0   0.5   0.5   4            110.8  622.6   yes
0.5        0.5   0.5   0.5   91           126.5  705.0   yes
0.5        1.0   0.5   0.5   91           116.4  635.0   yes
0.3        0.5   0.8   0.5   0            113.9  635.7   yes
0.3        1.0   0.8   0.5   0            102.8  559.3   yes
0.5        0.5   0.8   0.5   72           119.6  648.5   yes
0.5        1.0   0.8   0.5   67           108.3  570.3   yes
0.3        0.5   0.3   0.8   90           132.8  758.4   yes
0.3        1.0   0.3   0.8   91           124.2  698.0   yes
0.5        0.5   0.3   0.8   91           139.3  773.5   yes
0.5        1.0   0.3   0.8   91           130.3  711.7   yes
0.3        0.5   0.5   0.8   4            121.9  680.2   yes
0.3        1.0   0.5   0.8   4            111.8  610.2   yes
0.5        0.5   0.5   0.8   91           128.0  693.9   yes
0.5        1.0   0.5   0.8   91           117.5  622.3   yes
0.3        0.5   0.8   0.8   0            115.2  626.0   yes
0.3        1.0   0.8   0.8   0            103.8  548.3   yes       chosen
0.5        0.5   0.8   0.8   93           121.1  638.7   yes
0.5        1.0   0.8   0.8   78           109.3  559.2   yes
=========  ====  ====  ====  ===========  =====  ======  ========  ======

