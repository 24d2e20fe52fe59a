.. Written by bench/sizing_table.py from `make sizing`; do not edit.

Cases
-----

Each entry gives wrong rails out of the evaluations judged, then the energy per cycle in fJ from VPC, VPCB and VDD. Where a held rail crossed VDD/2 in a standby window, the count of such windows follows in parentheses.

===============  ===========  ==========  =====================  =============  ============
case             pal          lpal        lpal_pmos_head         pal_paper      pal_landed
===============  ===========  ==========  =====================  =============  ============
tt 25 C 1 fF     0/356, 200   0/178, 98   0/178, 107             193/356, 171   0/356, 216
tt 25 C 5 fF     0/356, 226   0/178, 109  0/178, 114             194/356, 231   0/356, 236
tt 25 C 100 fF   0/356, 1096  0/178, 555  0/178, 661             204/356, 1911  0/356, 1242
ss 125 C 1 fF    0/356, 186   0/178, 99   0/178, 98              184/356, 138   0/356, 200
ss 125 C 5 fF    0/356, 208   0/178, 108  0/178, 109             176/356, 223   0/356, 221
ss 125 C 100 fF  0/356, 1074  0/178, 583  0/178, 642             192/356, 1478  0/356, 1253
ff -40 C 1 fF    0/356, 233   0/178, 102  0/178 (6 held), 135    254/356, 239   181/356, 316
ff -40 C 5 fF    0/356, 262   0/178, 113  0/178 (6 held), 146    188/356, 270   0/356, 401
ff -40 C 100 fF  0/356, 1144  0/178, 523  0/178, 653             212/356, 1954  0/356, 1250
ff 25 C 1 fF     0/356, 272   0/178, 113  0/178 (3 held), 240    23/356, 225    159/356, 241
ff 25 C 5 fF     0/356, 286   0/178, 120  0/178 (3 held), 163    23/356, 339    181/356, 369
ff 25 C 100 fF   0/356, 1160  0/178, 517  0/178, 643             192/356, 1716  0/356, 1283
ff 125 C 1 fF    0/356, 437   0/178, 170  0/178 (3 held), 703    45/356, 355    150/356, 316
ff 125 C 2 fF    0/356, 420   0/178, 168  0/178 (3 held), 588    44/356, 323    150/356, 312
ff 125 C 3 fF    0/356, 411   0/178, 167  0/178 (3 held), 507    42/356, 363    159/356, 322
ff 125 C 5 fF    0/356, 402   0/178, 168  0/178 (3 held), 406    33/356, 346    159/356, 311
ff 125 C 100 fF  0/356, 1258  0/178, 556  0/178, 674             264/356, 1990  0/356, 1485
ss -40 C 1 fF    0/356, 219   0/178, 121  48/178 (41 held), 94   179/356, 139   0/356, 230
ss -40 C 5 fF    0/356, 250   0/178, 136  94/178 (55 held), 102  181/356, 228   0/356, 262
ss -40 C 100 fF  0/356, 1355  0/178, 737  94/178 (55 held), 701  202/356, 1267  0/356, 1536
===============  ===========  ==========  =====================  =============  ============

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

Widths are in um. A point passes when its chain has no wrong rail and no lost standby window in any of the 13 cases, the 12 of the cases table at 5 fF and 0.1 pF and ff 125 C at 1 fF. Errors count both. Energy is per cycle in fJ at tt, 25 C.

PAL chain

=========  ====  ====  ======  =====  ======  ========  ======
discharge  pair  pass  errors  5 fF   0.1 pF  drawable
=========  ====  ====  ======  =====  ======  ========  ======
0.3        0.3   0.3   184     263.7  1491.9  yes
0.5        0.3   0.3   181     276.9  1519.5  yes
0.3        0.5   0.3   0       236.0  1283.2  yes
0.5        0.5   0.3   181     248.7  1306.6  yes
0.3        0.8   0.3   0       218.3  1135.3  yes
0.5        0.8   0.3   0       231.0  1155.6  yes
0.3        0.3   0.5   181     264.8  1453.9  yes
0.5        0.3   0.5   181     278.4  1481.0  yes
0.3        0.5   0.5   16      237.6  1251.2  yes
0.5        0.5   0.5   181     250.5  1274.1  yes
0.3        0.8   0.5   0       220.2  1108.5  yes
0.5        0.8   0.5   105     233.0  1128.4  yes
0.3        0.3   0.8   184     270.7  1434.6  yes
0.5        0.3   0.8   181     284.8  1461.6  yes
0.3        0.5   0.8   0       243.5  1235.5  yes
0.5        0.5   0.8   181     256.8  1258.1  yes
0.3        0.8   0.8   0       226.1  1096.2  yes       chosen
0.5        0.8   0.8   161     239.1  1115.7  yes
=========  ====  ====  ======  =====  ======  ========  ======

LPAL chain

=========  ====  ====  ====  ======  =====  ======  ========  ======
discharge  head  pair  pass  errors  5 fF   0.1 pF  drawable
=========  ====  ====  ====  ======  =====  ======  ========  ======
0.3        0.5   0.3   0.3   0       137.4  803.7   yes
0.3        1.0   0.3   0.3   0       129.2  745.8   yes
0.5        0.5   0.3   0.3   118     143.4  819.4   yes
0.5        1.0   0.3   0.3   118     135.0  760.3   yes
0.3        0.5   0.5   0.3   0       126.4  720.3   yes
0.3        1.0   0.5   0.3   0       116.6  651.8   yes
0.5        0.5   0.5   0.3   0       132.1  734.7   yes
0.5        1.0   0.5   0.3   0       122.0  664.6   yes
0.3        0.5   0.8   0.3   0       120.0  662.3   yes
0.3        1.0   0.8   0.3   0       108.8  585.4   yes
0.5        0.5   0.8   0.3   0       125.5  675.6   yes
0.5        1.0   0.8   0.3   0       114.1  596.9   yes
0.3        0.5   0.3   0.5   0       136.2  780.2   yes
0.3        1.0   0.3   0.5   0       127.7  721.1   yes
0.5        0.5   0.3   0.5   118     142.3  795.6   yes
0.5        1.0   0.3   0.5   118     133.6  735.2   yes
0.3        0.5   0.5   0.5   0       125.3  699.3   yes
0.3        1.0   0.5   0.5   0       115.4  630.1   yes
0.5        0.5   0.5   0.5   87      131.1  713.3   yes
0.5        1.0   0.5   0.5   60      120.8  642.5   yes
0.3        0.5   0.8   0.5   0       119.0  643.0   yes
0.3        1.0   0.8   0.5   0       107.7  565.8   yes
0.5        0.5   0.8   0.5   0       124.6  656.0   yes
0.5        1.0   0.8   0.5   0       113.0  576.9   yes
0.3        0.5   0.3   0.8   0       137.4  767.3   yes
0.3        1.0   0.3   0.8   0       128.5  706.3   yes
0.5        0.5   0.3   0.8   118     143.7  782.5   yes
0.5        1.0   0.3   0.8   119     134.5  720.2   yes
0.3        0.5   0.5   0.8   0       126.5  688.2   yes
0.3        1.0   0.5   0.8   0       116.2  617.5   yes
0.5        0.5   0.5   0.8   118     132.4  701.9   yes
0.5        1.0   0.5   0.8   118     121.7  629.6   yes
0.3        0.5   0.8   0.8   0       120.1  633.3   yes
0.3        1.0   0.8   0.8   0       108.5  554.8   yes       chosen
0.5        0.5   0.8   0.8   0       125.8  646.0   yes
0.5        1.0   0.8   0.8   0       113.9  565.7   yes
=========  ====  ====  ====  ======  =====  ======  ========  ======

