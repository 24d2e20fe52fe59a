.. Written by bench/gates_table.py from make check on 2026-12-24 with the bench of commit 2fd2870 and the cells drawn by the drape of commit d1cbb08; do not edit.

.. list-table:: Gate bench on the extracted AND2 (make check on 2026-12-24 with the bench of commit 2fd2870 and the cells drawn by the drape of commit d1cbb08), wrong rails out of those judged with the gate on VPC then VPCB, worst levels in V over both, and energy per cycle in fJ, VPC then VPCB
   :header-rows: 1
   :widths: 24 22 12 12 20

   * - case
     - wrong
     - highest low
     - lowest high
     - energy
   * - tt 25 °C, 1 fF
     - 0 of 103, 0 of 102
     - 0.206
     - 1.198
     - 183.8, 183.8
   * - tt 25 °C, 5 fF
     - 0 of 103, 0 of 102
     - 0.160
     - 1.198
     - 196.8, 196.7
   * - tt 25 °C, 0.1 pF
     - 0 of 103, 0 of 102
     - 0.028
     - 1.196
     - 792.8, 792.6
   * - ss -40 °C, 1 fF
     - 0 of 103, 0 of 102
     - 0.261
     - 1.077
     - 235.8, 235.7
   * - ss -40 °C, 5 fF
     - 0 of 103, 0 of 102
     - 0.193
     - 1.077
     - 255.8, 255.6
   * - ss -40 °C, 0.1 pF
     - 0 of 103, 0 of 102
     - 0.030
     - 1.072
     - 1035.2, 1034.9
   * - ss 125 °C, 1 fF
     - 0 of 103, 0 of 102
     - 0.215
     - 1.076
     - 186.5, 186.4
   * - ss 125 °C, 5 fF
     - 0 of 103, 0 of 102
     - 0.165
     - 1.076
     - 199.5, 199.4
   * - ss 125 °C, 0.1 pF
     - 0 of 103, 0 of 102
     - 0.028
     - 1.070
     - 833.0, 832.8
   * - ff 125 °C, 1 fF
     - 0 of 103, 0 of 102
     - 0.358
     - 1.318
     - 214.7, 214.7
   * - ff 125 °C, 5 fF
     - 0 of 103, 0 of 102
     - 0.279
     - 1.318
     - 222.6, 222.7
   * - ff 125 °C, 0.1 pF
     - 0 of 103, 0 of 102
     - 0.079
     - 1.317
     - 708.7, 708.5

.. list-table:: Gate bench on the extracted XOR2 (make check on 2026-12-24 with the bench of commit 2fd2870 and the cells drawn by the drape of commit d1cbb08), wrong rails out of those judged with the gate on VPC then VPCB, worst levels in V over both, and energy per cycle in fJ, VPC then VPCB
   :header-rows: 1
   :widths: 24 22 12 12 20

   * - case
     - wrong
     - highest low
     - lowest high
     - energy
   * - tt 25 °C, 1 fF
     - 0 of 103, 0 of 102
     - 0.207
     - 1.198
     - 205.3, 204.1
   * - tt 25 °C, 5 fF
     - 0 of 103, 0 of 102
     - 0.159
     - 1.198
     - 219.2, 217.9
   * - tt 25 °C, 0.1 pF
     - 0 of 103, 0 of 102
     - 0.026
     - 1.196
     - 837.6, 835.0
   * - ss -40 °C, 1 fF
     - 0 of 103, 0 of 102
     - 0.252
     - 1.077
     - 250.4, 248.8
   * - ss -40 °C, 5 fF
     - 0 of 103, 0 of 102
     - 0.181
     - 1.077
     - 271.4, 269.8
   * - ss -40 °C, 0.1 pF
     - 0 of 103, 0 of 102
     - 0.026
     - 1.070
     - 1066.5, 1064.2
   * - ss 125 °C, 1 fF
     - 0 of 103, 0 of 102
     - 0.214
     - 1.076
     - 202.6, 201.2
   * - ss 125 °C, 5 fF
     - 0 of 103, 0 of 102
     - 0.159
     - 1.076
     - 216.5, 215.0
   * - ss 125 °C, 0.1 pF
     - 0 of 103, 0 of 102
     - 0.026
     - 1.069
     - 869.4, 866.9
   * - ff 125 °C, 1 fF
     - 0 of 103, 0 of 102
     - 0.325
     - 1.318
     - 254.4, 254.4
   * - ff 125 °C, 5 fF
     - 0 of 103, 0 of 102
     - 0.254
     - 1.318
     - 265.3, 264.7
   * - ff 125 °C, 0.1 pF
     - 0 of 103, 0 of 102
     - 0.077
     - 1.317
     - 787.9, 784.2
