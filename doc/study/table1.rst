.. Written by sizing/table1.py on 2026-12-25 from the extracted cells of commit 403f56c,
   40 mismatch samples at each corner; run make study to renew it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Scheme
     - Corner
     - Area overhead
     - Least WL boost, 4 sigma (mV)
     - Read current, 4 sigma (nA)
     - Static power, mean (pW)
     - Cells per bitline
     - Read SNM, 4 sigma (mV)
     - Hold SNM, 4 sigma (mV)
   * - bitcell_minl
     - none
     - tt
     - 0.0%
     - 98
     - 42.1
     - 944
     - 1.73e+03
     - 80
     - 79
   * - bitcell_minl
     - none
     - ss
     - 0.0%
     - 158
     - 0.424
     - 0.0574
     - 5.26e+04
     - 126
     - 120
   * - bitcell_minl
     - none
     - ff
     - 0.0%
     - 19
     - 533
     - 2.02e+05
     - 84.3
     - 44
     - 44
   * - bitcell
     - uniform
     - tt
     - 8.1%
     - 47
     - 122
     - 125
     - 9.57e+03
     - 117
     - 121
   * - bitcell
     - uniform
     - ss
     - 8.1%
     - 63
     - 5.24
     - 0.00535
     - 5.91e+05
     - 108
     - 172
   * - bitcell
     - uniform
     - ff
     - 8.1%
     - -3
     - 847
     - 7.01e+04
     - 252
     - 75
     - 78
   * - bitcell_ratio
     - cell-ratio
     - tt
     - 0.2%
     - 59
     - 48
     - 1.01e+03
     - 4.7e+03
     - 70
     - 68
   * - bitcell_ratio
     - cell-ratio
     - ss
     - 0.2%
     - 87
     - 0.593
     - 0.0669
     - 1.01e+05
     - 113
     - 106
   * - bitcell_ratio
     - cell-ratio
     - ff
     - 0.2%
     - -3
     - 503
     - 2.05e+05
     - 189
     - 42
     - 41
