Control logic
=============

The control logic brings the PLL up from reset, chooses the oscillator band, declares and watches lock, and trims
the quadrature spacing. It is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``kunqgen_logic``
as its top. The sequencer (``kunqgen_sequencer``) steps through the states below and drives the analog enables.
The band search (``kunqgen_bandsearch``), the lock detector (``kunqgen_lockdetect``) and the quadrature loop
(``kunqgen_quadloop``) are started by it. Both the band search and the lock detector own a ``kunqgen_counter``,
which counts ``div`` in its own clock domain. ``kunqgen_regs`` holds the registers.

All registers are clocked by ref (250 MHz) except the band-search and lock counters, which count ``div`` in its
own domain between two synchronised gate edges. ``rst_n`` is asserted asynchronously and released through two
flip-flops on ref. ``make -C rtl check`` runs Verilator lint and a Yosys synthesis that must show no latch, and
``make -C rtl reset`` runs the reset testbench in Icarus.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - ref, 250 MHz
   * - ``rst_n``
     - in
     - asynchronous assert, release synchronised to ``clk``
   * - ``reg_write``, ``reg_addr[2:0]``, ``reg_wdata[7:0]``
     - in
     - one-cycle write strobe, address and data
   * - ``reg_rdata[7:0]``
     - out
     - combinational read of ``reg_addr``
   * - ``div``
     - in
     - divided clock from the counters
   * - ``lockwin``
     - in
     - phase flag from the PFD
   * - ``qerr``
     - in
     - comparator decision, valid on the falling edge of ``clk``
   * - ``bias_en``, ``ring_en``, ``pfd_en``, ``vhold_en``, ``qen``
     - out
     - analog enables, per state as below
   * - ``div_rst``
     - out
     - high holds the divider counters in reset
   * - ``chop``
     - out
     - comparator chop state, changes on the falling edge of ``clk`` only
   * - ``os_pb[6:0]``, ``os_nb[6:0]``
     - out
     - comparator offset trim, sign-magnitude and active low, change on the falling edge of ``clk`` only
   * - ``qsel[1:0]``
     - out
     - detector pairing
   * - ``band[3:0]``
     - out
     - oscillator band, 15 is the fastest
   * - ``p4``, ``s[1:0]``
     - out
     - N = 4(3 + ``p4``) + ``s``
   * - ``trim_iq_u[7:1]``, ``trim_iq_b[3:0]``
     - out
     - trim_iq as thermometer units and binary lines, a higher code delays Q and Qb
   * - ``trim_i_u[7:1]``, ``trim_i_b[3:0]``
     - out
     - trim_i, a higher code delays Ib
   * - ``trim_q_u[7:1]``, ``trim_q_b[3:0]``
     - out
     - trim_q, a higher code delays Qb
   * - ``locked``
     - out
     - lock declared and not lost

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
     - Reset
   * - 0
     - ctrl
     - bit 0 start, bit 1 lp_req, bit 2 band_override, bit 3 trim_override
     - 0x01
   * - 1
     - ndiv
     - n[4:0], bit 7 n_err (read only)
     - 18
   * - 2
     - band
     - band[3:0], used while band_override is set, reads the band in use
     - 0
   * - 3
     - trim_iq
     - bits 6:0 two's complement (-64 to 63), used while trim_override is set, reads the code in use sign-extended
       to eight bits
     - 0
   * - 4
     - status (read only)
     - bit 0 locked, 1 fail_band, 2 fail_lock, 3 fail_trim, bits 6:4 state, 7 qvalid
     - 0
   * - 5
     - trim_i
     - as trim_iq
     - 0
   * - 6
     - trim_q
     - as trim_iq
     - 0
   * - 7
     - offset (read only)
     - comparator offset code, two's complement (-127 to 127)
     - 0

Start resets to 1, so the PLL calibrates itself from reset. Start low holds the
sequencer in reset and a rising start restarts it. An ndiv write outside 12 to 18 (19 included) is rejected,
keeps the old value and sets n_err. A write of a legal value clears n_err and is accepted, which restarts the loop
(see Relock). ``p4`` is high for N = 16 to 18 (P = 4) and low for N = 12 to 15 (P = 3), and ``s`` = N - 4P.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - ``bias_en``
     - ``ring_en``
     - ``pfd_en``
     - ``vhold_en``
     - ``qen``
     - ``div_rst``
     - Leaves when
   * - 0
     - reset
     - low
     - low
     - low
     - high
     - high
     - high
     - reset is released with start high
   * - 1
     - bias
     - high
     - low
     - low
     - high
     - high
     - high
     - 192 reference cycles have passed
   * - 2
     - band search
     - high
     - high
     - low
     - high
     - high
     - low
     - the binary search over band[3:0] has ended
   * - 3
     - lock
     - high
     - high
     - high
     - low
     - high
     - low
     - lock is declared, or 2 µs pass (search once more, then fail_lock)
   * - 4
     - calibration
     - high
     - high
     - high
     - low
     - high
     - low
     - the three codes are calibrated, or the time-out has passed
   * - 5
     - tracking
     - high
     - high
     - high
     - low
     - high
     - low
     - lock is lost, an ndiv write is accepted or low power is requested
   * - 6
     - low power
     - high
     - high
     - high
     - low
     - low while asleep
     - low
     - 16 cycles after lp_req falls, or on a relock

The hold voltage is on from the bias phase through band search, so that vctrl has reached it before the first
count. vctrl is pulled to vhold through the filter's zero resistor with a time constant near 140 ns at tt and
200 ns at slow, so the bias phase lasts 192 reference cycles (768 ns). The detector is held in reset through bias
and band search. ``div_rst`` is also high for four cycles after every accepted ndiv write, so that the counters
start clean at the new ratio.

Band search
-----------

The search is a binary search over band[3:0], most significant bit first. Each trial sets its bit, waits 8
reference cycles for the ring and vctrl to settle, then counts ``div`` rising edges over 64 reference cycles. A
count of 64 is on target. A count above 64 means that the ring is too fast, so the trial bit is cleared.
Otherwise it is kept.

The search ends with two bracketing bands, the last kept and the last rejected trial, whose counts it already
holds, and it keeps the one whose count is nearer 64 (the kept band on a tie). Where the search ends at band 0 or
15, that band is counted once more, so that both counts are known. A search takes about 450 reference cycles.

Lock detection
--------------

``lockwin`` from the detector is the OR of up sampled after ref and dn sampled after div, so that a feedback
clock that is early is flagged as well as one that is late. The sample delay follows the corner, 131 ps at fast
to 385 ps at slow (model bench runs of a221d18, ``model/params/``). The logic captures it on ref's
falling edge. The lock counter runs windows of 16 reference cycles until lock, then of 256 cycles, counted the
same way as in the band search.

Lock is declared after four successive 16-cycle windows with a count of exactly 16 and no captured flag in the
last 16 cycles. Lock is lost when a 256-cycle window is off by one count or more, or when the flag is captured in
four successive cycles. The bench must show lock and loss of lock with the feedback clock both early and late.

Lock must come within 2 µs (500 reference cycles) of closing the loop, or the band search runs once more. A
second miss sets fail_lock, and fail_band as well only when that second search ended at band 0 or 15. The
sequencer then stays in the lock state and goes on when lock comes. Both flags clear on a relock or a restart.

Quadrature loop
---------------

The loop sets three clock codes and the comparator's offset code. The clock codes are seven-bit two's complement
numbers from -64 to 63, held at the switches as offset binary u = code + 64. The upper three bits of u drive seven
thermometer units of 16 steps (line ``uk`` is on when k is at most u[6:4]) and the lower four bits drive the binary
lines b0 to b3 directly, so code 0 turns on units u1 to u4. A higher code always delays the trimmed edges.

.. list-table::
   :header-rows: 1

   * - Code
     - Delays
     - Pairing (``qsel``)
     - Detector compares
   * - trim_i
     - Ib
     - 1
     - a + b against c + d
   * - trim_q
     - Qb
     - 2
     - b + c against d + a
   * - trim_iq
     - Q and Qb together
     - 0
     - a + c against b + d
   * - offset
     - the comparator's threshold
     - 3
     - a + c on both sides

Here a, b, c and d are the intervals I to Q, Q to Ib, Ib to Qb and Qb to I between rising edges. A code that
moves up raises vp - vn at its own pairing, so ``qerr`` high asks for a lower clock code. At pairing 3 the detector
gives no signal and ``qerr`` high means that the offset code is too low. The offset code is eight-bit two's
complement limited to -127 to 127. It reaches the comparator in sign-magnitude on active-low lines: ``os_pb`` carries
the magnitude of a positive code and ``os_nb`` that of a negative one, and code 0 leaves all fourteen lines high.

Every analog control of the loop comes from its own flip-flop. The trim lines and ``qsel`` change on the rising
edge of ``clk`` from the code in use, one cycle after the loop's own register. ``chop`` and the offset lines change
on the falling edge, while the comparator is in reset.

Calibration runs in this order:

#. The offset search, at pairing 3 with ``chop`` low. It is an eight-bit successive approximation from code 0 in
   which each trial is decided on the comparator cycle that follows it, so a bit takes two reference cycles. Its
   result is the floor of the comparator's null, and -128 is taken as -127.
#. trim_i at pairing 1, then trim_q at pairing 2, then trim_iq at pairing 0. trim_iq comes last because its pairing
   also sees the Ib and Qb edges. Each code is searched twice, with ``chop`` low and then high, by a seven-bit
   successive approximation from u = 64. Each search ends on the floor of its null, c0 and c1, and the code kept
   is (c0 + c1 + 1) / 2. When c0 + c1 + 1 is odd, the half is rounded down and up in turn, so that the rounding
   has no bias.

Every trial of a clock code waits six reference cycles after its lines have moved, so a bit takes eight cycles.
The same wait follows every change of ``qsel``. A successive approximation never tries code 0 and always reads 127
as asking for more, so a search that ends at u = 0 or 127 takes one more decision at that end. fail_trim is set
only when both chop states ask beyond the same end. When only one of them does, that end code is kept.

Without end decisions the calibration takes 22 cycles for the offset and 112 for each clock code, 358 reference
cycles (1.43 µs) in all, and each end decision adds eight. A time-out of 640 cycles (2.56 µs) ends the calibration
with fail_trim set and the codes as they stand.

Tracking serves trim_i, trim_q and trim_iq in turn at their pairings, each for 64 decisions, and then runs the
offset search again, so a round lasts about 240 reference cycles, a little more when codes step. The loop takes one
decision each cycle with ``chop`` alternating every cycle and the offset code alternating every second cycle
between the search's result t and t + 1, and moves the code one step when the decisions up less those down reach
eight. After a step or a change of ``qsel`` the loop waits six cycles. The search leaves a residual offset r
between 0 and one offset step s (about 0.35 to 0.43 mV); the four states of chop and offset code put the
comparator's thresholds at -r, r, s - r and r - s, so the net count moves whenever the signal lies outside
plus or minus min(r, s - r), at most half an offset step. With no wider dead band the loop is bang-bang: a code
whose null lies between two codes moves between them. A code that sits at an end while eight decisions in a
row ask beyond it (every chop and offset state) sets fail_trim, so a null within the comparator's resolution of
an end raises no flag.

While ``qen`` is low the detector's decisions are ignored and fail_trim is frozen. fail_trim clears at the start of
each calibration. qvalid in the status register is high only in tracking, that is once calibration has ended and
while the chip is not in low-power mode. It falls on every relock.

The loop changes a code by one step at a time, but a step that carries into the next thermometer unit or between
binary lines switches several flip-flops on one edge. Their clock-to-output skew makes the bank pass briefly through
intermediate codes, at most 16 steps away and for a fraction of a reference cycle, and it is not synchronised to
the ring. The logic therefore does not guarantee that a code changes only where no edge of the trimmed node can
move. One clock edge can be displaced by up to 16 steps when a carry coincides with it.

Low power
---------

Low-power mode is acted on only in tracking, so a request in any other state waits until tracking. Entering, the
quadrature loop holds its codes for one cycle, then ``qen`` falls. Leaving, ``qen`` rises, 16 cycles pass, then
tracking resumes from the held codes. The loop and the lock detector keep running in low-power mode.

Relock
------

On a loss of lock in calibration, tracking or low power, or an accepted ndiv write in band search or any later
state, the logic raises ``qen``, holds the detector in reset, turns ``vhold_en`` on and restarts from band search.
This applies in low-power mode too, so that calibration never runs with ``qen`` low. An ndiv write during bias
leaves the bias phase running, since band search follows it anyway. The bench must cover both causes, from normal
and from low-power tracking.

Overrides
---------

With band_override set, ``band`` follows the band register and the search is skipped, so bias and every relock go
straight to the lock state from the overridden band. A lock miss then restarts the 2 µs wait once before
fail_lock is set, and fail_band is never set. With trim_override set, the three clock codes follow registers 3, 5 and 6 in
every state. Calibration runs the offset search only, and tracking repeats the offset search without serving the
clock codes. The loop's codes follow the registers meanwhile, so tracking resumes from them when the override is
cleared.

Timing exceptions
-----------------

.. list-table::
   :header-rows: 1

   * - Path
     - Treatment
   * - count gate (``kunqgen_counter``)
     - Opened and closed on ref's falling edge, half a cycle from the div edges of a locked loop, and passed into
       the div domain through two flip-flops on ``div``.
   * - div-domain count to ref
     - Multi-bit, read in the ref domain only after the gate, returned through two flip-flops on ref, has
       fallen, so the count is static when read. No false path is needed for the handshake bits, but the count
       bus is a false path. A ``div`` that never answers reads as zero.
   * - ``lockwin``
     - Captured on ref's falling edge.
   * - ``qerr``
     - Captured on the falling edge of ``clk``, while the comparator's decision of that cycle is valid. A decision
       at a rising edge uses the comparator cycle that began one edge earlier.
   * - ``chop``, ``os_pb``, ``os_nb``
     - Change on the falling edge of ``clk`` only, while the comparator is in reset.
   * - ``rst_n``
     - Asynchronous assert, release through two flip-flops on ``clk``.

Constraints
-----------

The OpenROAD flow (``flow/``) reads the constraints in ps and fF, the units of the ASAP7 Liberty. ref is a 4000 ps
clock on ``clk``. ``div`` is a 950 ps clock, a round figure below the fastest divided clock that the band search
counts, which is band_high / 12 at fast (12.18 GHz in the ring bench of the clean-clone run, so about 985 ps). The
two clocks are asynchronous and no path between them is timed, because the count is read only after its gate has
closed, as in the table above. The register port is driven and sampled on ref's rising edge. Its inputs arrive 1200
ps after the edge and ``reg_rdata`` must be valid 1200 ps before the next one, which leaves 1600 ps for the
combinational read from ``reg_addr``. ``qerr`` arrives 1000 ps after the rising edge and is captured 1000 ps later
on the falling edge. The analog controls, including ``chop`` and the offset lines launched on the
falling edge, must be settled 1000 ps before the next rising edge. ``rst_n`` and
``lockwin`` are asynchronous inputs and are not timed. Inputs change no sooner than 200 ps after the edge and are
driven by a BUFx2 cell, outputs carry 4 fF, and the clock uncertainty is 20 ps for setup and 10 ps for hold. Every
delay is derated by 5 % (late 1.05, early 0.95).

The flow maps at the kit's slow Liberty corner and repairs at slow and fast, with 20 ps of margin on hold. The flow
bench loads each corner's Liberty alone with the routed netlist and its extracted parasitics. The kit's corners are
SS at 0.63 V and 100 °C and FF at 0.77 V and 0 °C, which do not coincide with the specification's supply and
temperature range.

Reset testbench
---------------

``tb/reset_tb.sv`` drives the logic with a behavioural stand-in for the analog side (a ring 4 % per band divided
by N, phase-locked to ref while ``pfd_en`` is high, ``lockwin`` low and ``qerr`` from a set trim_i null, or from a set offset null at pairing 3). It walks the
sequencer into each of the seven states, asserts ``rst_n`` there, and after each release counts every output bit
(``reg_rdata`` at all eight addresses) that is X or Z. It prints ``unknown_outputs`` and ``states_reset``, names
any state not reached, and exits non-zero unless both figures are 0 and 7.
