Quadrature spacing over mismatch
================================

The buffers bench was run with 64 seeds of threshold mismatch at N = 12 and N = 18 on each die, by ``make mismatch`` (scripts/mismatch.py, which writes this page). The row's own run uses the first 16 of these seeds. Every figure is from that run of the transistor-level bench at the corner named; a corner that was not run, or whose run failed, says so.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - worst spacing error after trim (ps)
     - at most 2
     - 2.327
     - 9.544
     - 1.381
   * - worst spacing error at code 0 (ps)
     - 
     - 4.706
     - 12.986
     - 4.443
   * - σ of I to Q after trim (ps)
     - 
     - 0.357
     - 1.185
     - 0.326
   * - σ of Q to Ib after trim (ps)
     - 
     - 0.442
     - 1.889
     - 0.328
   * - σ of Ib to Qb after trim (ps)
     - 
     - 0.598
     - 0.976
     - 0.338
   * - σ of Qb to I after trim (ps)
     - 
     - 0.660
     - 3.138
     - 0.373
   * - σ of I to Q at code 0 (ps)
     - 
     - 1.289
     - 2.473
     - 1.139
   * - σ of Q to Ib at code 0 (ps)
     - 
     - 1.503
     - 3.682
     - 1.329
   * - σ of Ib to Qb at code 0 (ps)
     - 
     - 1.574
     - 2.559
     - 1.370
   * - σ of Qb to I at code 0 (ps)
     - 
     - 1.627
     - 4.423
     - 1.413
   * - worst I/Q skew at code 0 (ps)
     - 
     - -2.734
     - 3.880
     - -2.654
   * - worst I-pair skew at code 0 (ps)
     - 
     - -4.981
     - 13.362
     - -4.668
   * - worst Q-pair skew at code 0 (ps)
     - 
     - 4.514
     - 12.232
     - -4.055
   * - trim_iq reach, 64 steps (ps)
     - 
     - 8.00
     - 8.56
     - 5.84
   * - trim_i reach, 64 steps (ps)
     - 
     - 3.54
     - 7.01
     - 2.57
   * - trim_q reach, 64 steps (ps)
     - 
     - 3.05
     - 6.84
     - 2.70
   * - lowest duty at code 0 (%)
     - at least 47
     - 49.34
     - 41.00
     - 49.30
   * - highest duty at code 0 (%)
     - at most 53
     - 53.38
     - 52.23
     - 52.78
   * - largest σ of a duty (%)
     - 
     - 0.805
     - 1.935
     - 0.589
   * - lowest offset code
     - 
     - -46
     - -53
     - -37
   * - highest offset code
     - 
     - 26
     - 31
     - 20
   * - offset step (mV)
     - 
     - 0.2992
     - 0.2835
     - 0.3465
   * - searches ended at 0 or 127
     - 
     - 64
     - 39
     - 60
   * - dies with fail_trim
     - none
     - 29
     - 18
     - 25
   * - confirmation decisions that disagree
     - 
     - 207
     - 235
     - 162
   * - bench CPU (s)
     - 
     - 2550
     - 2728
     - 3048

Failures
--------

* tt: exit 1
* slow: exit 1
* tt: spacing_trimmed_ps 2.327 is over 2
* tt: duty_max_pct 53.38 is over 53
* slow: spacing_trimmed_ps 9.544 is over 2
* slow: duty_min_pct 41.00 is under 47
