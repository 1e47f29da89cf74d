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
     - 1.235
     - 1.871
     - 2.111
   * - worst spacing error at code 0 (ps)
     - 
     - 4.338
     - 5.908
     - 4.222
   * - σ of I to Q after trim (ps)
     - 
     - 0.371
     - 0.482
     - 0.472
   * - σ of Q to Ib after trim (ps)
     - 
     - 0.395
     - 0.549
     - 0.527
   * - σ of Ib to Qb after trim (ps)
     - 
     - 0.379
     - 0.518
     - 0.459
   * - σ of Qb to I after trim (ps)
     - 
     - 0.449
     - 0.636
     - 0.594
   * - σ of I to Q at code 0 (ps)
     - 
     - 1.151
     - 1.690
     - 1.103
   * - σ of Q to Ib at code 0 (ps)
     - 
     - 1.336
     - 1.989
     - 1.276
   * - σ of Ib to Qb at code 0 (ps)
     - 
     - 1.400
     - 2.008
     - 1.334
   * - σ of Qb to I at code 0 (ps)
     - 
     - 1.403
     - 2.057
     - 1.375
   * - worst I/Q skew at code 0 (ps)
     - 
     - -2.851
     - -3.668
     - -2.607
   * - worst I-pair skew at code 0 (ps)
     - 
     - -4.447
     - -6.180
     - -4.412
   * - worst Q-pair skew at code 0 (ps)
     - 
     - 3.784
     - 4.783
     - -4.039
   * - trim_iq reach, 64 steps (ps)
     - 
     - 5.90
     - 7.69
     - 3.30
   * - trim_i reach, 64 steps (ps)
     - 
     - 2.32
     - 4.02
     - 1.39
   * - trim_q reach, 64 steps (ps)
     - 
     - 2.30
     - 4.06
     - 1.39
   * - lowest duty at code 0 (%)
     - at least 47
     - 48.95
     - 46.80
     - 48.98
   * - highest duty at code 0 (%)
     - at most 53
     - 52.21
     - 52.01
     - 52.01
   * - largest σ of a duty (%)
     - 
     - 0.616
     - 1.100
     - 0.569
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
     - 90
     - 70
     - 204
   * - dies with fail_trim
     - none
     - 41
     - 33
     - 94
   * - confirmation decisions that disagree
     - 
     - 165
     - 179
     - 123
   * - bench CPU (s)
     - 
     - 2851
     - 3052
     - 2764

Failures
--------

* slow: exit 1
* fast: exit 1
* slow: duty_min_pct 46.80 is under 47
* fast: spacing_trimmed_ps 2.111 is over 2
