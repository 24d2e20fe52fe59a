.. Written by bench/sizing_table.py from `make sizing`; do not edit.

Cases
-----

Each entry gives wrong rails out of the evaluations judged, then the energy per cycle in fJ from VPC, VPCB and VDD.

===============  ===========  ==========  ==============  =============  ============
case             pal          lpal        lpal_pmos_head  pal_paper      pal_landed
===============  ===========  ==========  ==============  =============  ============
tt 25 C 5 fF     0/356, 223   0/178, 103  0/178, 113      194/356, 231   0/356, 236
tt 25 C 100 fF   0/356, 1092  0/178, 546  0/178, 659      204/356, 1911  0/356, 1242
ss 125 C 5 fF    0/356, 205   0/178, 103  0/178, 108      176/356, 223   0/356, 221
ss 125 C 100 fF  0/356, 1070  0/178, 574  0/178, 640      192/356, 1478  0/356, 1253
ff -40 C 5 fF    0/356, 263   0/178, 108  0/178, 151      188/356, 270   0/356, 401
ff -40 C 100 fF  0/356, 1140  0/178, 515  0/178, 651      212/356, 1954  0/356, 1250
ff 25 C 5 fF     0/356, 306   0/178, 137  0/178, 171      23/356, 339    181/356, 369
ff 25 C 100 fF   0/356, 1161  0/178, 509  0/178, 642      192/356, 1716  0/356, 1283
ff 125 C 5 fF    0/356, 477   0/178, 622  0/178, 504      33/356, 346    159/356, 311
ff 125 C 100 fF  0/356, 1271  0/178, 548  0/178, 676      264/356, 1990  0/356, 1485
ss -40 C 5 fF    0/356, 248   0/178, 131  94/178, 101     181/356, 228   0/356, 262
ss -40 C 100 fF  0/356, 1352  0/178, 729  94/178, 698     202/356, 1267  0/356, 1536
===============  ===========  ==========  ==============  =============  ============

Cores tried
-----------

The PAL chain with each core of ``bench/cores/explored.spice``, entries as above.

=========================  =============  ============  ===============  ============
core                       ff 125 C 5 fF  tt 25 C 5 fF  ss -40 C 100 fF  ff 25 C 5 fF
=========================  =============  ============  ===============  ============
conditional discharge      9/356, 401     180/356, 165  178/356, 1151    22/356, 287
cross coupled discharge    22/356, 1123   180/356, 213  179/356, 1932    22/356, 892
clock reset                0/356, 949     0/356, 457    112/356, 2515    0/356, 676
clock reset cross coupled  0/356, 1893    0/356, 433    0/356, 2345      0/356, 1045
conditional long l060      181/356, 542   0/356, 295    0/356, 1561      195/356, 602
conditional long l100      0/356, 719     0/356, 292    0/356, 1568      0/356, 547
stacked discharge 2        181/356, 374   0/356, 228    0/356, 1531      0/356, 400
stacked discharge 3        0/356, 487     0/356, 228    0/356, 1533      0/356, 317
=========================  =============  ============  ===============  ============

Sweep
-----

Widths are in um. A point passes when its chain has no wrong rail in any of the 12 cases. Energy is per cycle in fJ at tt, 25 C.

PAL chain

=========  ====  ====  ===========  =====  ======  ========  ======
discharge  pair  pass  wrong rails  5 fF   0.1 pF  drawable
=========  ====  ====  ===========  =====  ======  ========  ======
0.15       0.3   0.3   0            253.6  1471.2  no
0.3        0.3   0.3   0            260.5  1485.9  yes
0.15       0.5   0.3   0            227.2  1266.4  no
0.3        0.5   0.3   0            233.5  1278.6  yes
0.15       0.3   0.5   195          253.9  1433.1  no
0.3        0.3   0.5   0            261.2  1447.7  yes
0.15       0.5   0.5   0            228.0  1234.2  no
0.3        0.5   0.5   0            234.6  1246.3  yes
0.3        0.8   0.5   0            217.9  1104.6  yes
0.3        0.5   0.8   0            240.0  1230.2  yes
0.3        0.8   0.8   0            223.2  1091.8  yes       chosen
=========  ====  ====  ===========  =====  ======  ========  ======

LPAL chain

=========  ====  ====  ====  ===========  =====  ======  ========  ======
discharge  head  pair  pass  wrong rails  5 fF   0.1 pF  drawable
=========  ====  ====  ====  ===========  =====  ======  ========  ======
0.15       0.5   0.3   0.3   72           128.1  782.2   no
0.15       1.0   0.3   0.3   4            120.2  726.0   no
0.3        0.5   0.3   0.3   0            131.2  790.6   yes
0.3        1.0   0.3   0.3   0            123.2  733.6   yes
0.15       0.5   0.5   0.3   0            117.6  701.4   no
0.15       1.0   0.5   0.3   0            108.2  635.0   no
0.3        0.5   0.5   0.3   0            120.4  708.9   yes
0.3        1.0   0.5   0.3   0            110.8  641.6   yes
0.15       0.5   0.3   0.5   95           126.7  759.2   no
0.15       1.0   0.3   0.5   94           118.6  701.8   no
0.3        0.5   0.3   0.5   0            129.9  767.4   yes
0.3        1.0   0.3   0.5   0            121.7  709.2   yes
0.15       0.5   0.5   0.5   0            116.4  680.6   no
0.15       1.0   0.5   0.5   0            106.8  613.5   no
0.3        0.5   0.5   0.5   0            119.3  688.0   yes
0.3        1.0   0.5   0.5   0            109.6  619.9   yes
0.3        1.0   0.8   0.5   0            101.9  556.9   yes
0.3        1.0   0.5   0.8   0            110.4  607.4   yes
0.3        1.0   0.8   0.8   0            102.7  545.9   yes       chosen
=========  ====  ====  ====  ===========  =====  ======  ========  ======

