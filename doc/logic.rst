Control logic
=============

The control logic is not built yet. This page holds the rules that it must follow, so that the logic, its
Verilator bench and the real-number models are written against them.

Sequencer
---------

All registers are clocked by ref (250 MHz) except the band-search counter, which counts div in its own domain
between two synchronised gate edges. Count windows open and close on ref's falling edge.

.. list-table::
   :header-rows: 1

   * - State
     - Ring ``en``
     - Detector ``en``
     - ``vhold_en``
     - ``qen``
     - Leaves when
   * - reset
     - low
     - low
     - high
     - high
     - reset is released
   * - bias
     - low
     - low
     - high
     - high
     - 64 reference cycles have passed
   * - band search
     - high
     - low
     - high
     - high
     - the binary search over band[3:0] has ended
   * - lock
     - high
     - high
     - low
     - high
     - lock is declared, or 2 µs pass (search once more, then fail_lock)
   * - calibration
     - high
     - high
     - low
     - high
     - the trim search has run in both chop states
   * - tracking
     - high
     - high
     - low
     - high, low in low-power mode
     - lock is lost or an ndiv write is accepted

Lock detection
--------------

``lockwin`` from the detector is the OR of up sampled about 250 ps after ref and dn sampled about 250 ps after
div, so that a feedback clock that is early is flagged as well as one that is late. The logic captures it on ref's
falling edge. Lock is declared after four successive 16-cycle windows with the expected count and no captured flag
in the last 16 cycles. Lock is lost when a 256-cycle window is off by one count or more, or when the flag is
captured in four successive cycles. The bench must show lock and loss of lock with the feedback clock both early
and late.

Relock
------

On a loss of lock in tracking, or an accepted ndiv write, the logic raises ``qen``, holds the detector in reset,
turns ``vhold_en`` on and restarts from band search. This applies in low-power mode too, so that calibration never
runs with ``qen`` low. The bench must cover both causes, from normal and from low-power tracking.
