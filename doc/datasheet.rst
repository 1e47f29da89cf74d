kunqgen quadrature clock PLL
============================

kunqgen is an integer-N charge-pump PLL that gives four quadrature clocks (I, Q, Ib and Qb) from 3.0 to 4.5 GHz
in 250 MHz steps, for the PHY of a wide stacked-memory interface. The reference is 250 MHz and the feedback
divider is a true-single-phase-clock 4/5 prescaler with program and swallow counts, for N = 4P + S from 12 to 18.
The oscillator is a four-stage pseudo-differential inverter ring with sixteen switched-capacitor bands, and the
quadrature spacing is calibrated and tracked through three switched-capacitor trims, an edge-set detector with
four pairings and a chopped comparator with an offset trim of its own. The IP is pre-layout on the ASAP7
predictive models at 0.7 V ±5 % from -40 to 125 °C. Every analog block is hand-written SPICE, the control logic is
synthesisable SystemVerilog, and real-number SystemVerilog models of every block are delivered for integration.

Block diagram
-------------

::

    ref_in ─ refbuf ─┬─ pfd (en) ─ up/dn ─ pump ─ vctrl ─┬─ filter (R, C1, C2)
                     │   ▲ lockwin                       ├─ bias: beta multiplier, hold divider (vhold_en)
                     │   │                               └─ ring (en, band[3:0]): 4 pseudo-differential stages
                     │   │                                      │ p0 ... p7
                     │   │                                   quadbuf (trim_iq, trim_i, trim_q, qen)
                     │   │                                      │ ck_i, ck_q, ck_ib, ck_qb
                     │   └── div ─ counters (p4, s[1:0]) ─ prescaler 4/5 ─ ck_div
                     ├── comparator clock   qdet (qsel) ─ vp/vn ─ comparator (chop, os_pb, os_nb) ─ qerr
                     └── logic (ref domain): registers, sequencer, band search, lock detection,
                         quadrature loop, low-power mode; in: div, lockwin, qerr; out: every en, band, p4, s,
                         trim_iq, trim_i, trim_q, qsel, chop, os_pb, os_nb

The analog top level is the subcircuit ``kunqgen`` in ``spice/kunqgen.sp``, and the control logic's top is
``kunqgen_logic`` in ``rtl/kunqgen_logic.sv``. The chip connects the two as ``model/kunqgen_top.sv`` does, with
the logic's ``div_rst`` on the analog ``rst`` and each control bus bit on its analog port. The logic is clocked
by the 250 MHz reference. The transistor top level keeps the buffered reference inside, while the model brings
it out as ``ref_clk`` for the logic's clock.

Phase pk of the ring lies at k × 45°, so I, Q, Ib and Qb follow p0, p2, p4 and p6. The ring's gain is negative
(a higher vctrl starves the header), and band 15 is the fastest band. The swallow count is decoded from the
program counter's state (MC low while the count is below S) rather than held in a counter of its own. This
divides exactly as a separate S counter would, because S never exceeds P.

Each of the four chains in quadbuf carries two trim banks (trimbank, seven thermometer units of 16 steps and four
binary elements of 1, 2, 4 and 8 steps, a step being 0.0725 fF). trim_i drives the bank on the Ib chain, trim_q the bank on the Qb chain
and trim_iq one bank on each Q chain. The banks without a code of their own are tied to code 0, so that code 0
loads all four chains alike. The cross-coupled inverters between the outputs of each pair are 6 fins, weak
enough that a pair trim moves its own chain's edges with one sign at every corner. The quadrature detector holds
one edge-set latch for each interval between rising edges, and ``qsel`` switches two latches onto each side of
its filter. The comparator is a chopped StrongARM latch whose threshold is trimmed by nmos capacitors on its input
drains.

Loop design
-----------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Source
   * - Pump current, each way
     - 23 µA at tt
     - schematic, pump bench
   * - Filter
     - R = 2.2 kΩ in series with C1 = 54 pF, and C2 = 1.8 pF across
     - netlist, ±20 % with the corner
   * - Oscillator gain at the lock voltage
     - -13.4, -10.1 and -13.9 GHz/V at tt, slow and fast
     - ring fit in the loop bench, 308a472
   * - Crossover at N = 18
     - about 5.9 MHz at tt
     - arithmetic from the above
   * - Phase margin over N = 12 to 18
     - 55.6° to 66.2° (worst at fast with the lowest Kvco)
     - arithmetic, sampled loop with half a reference period's delay
   * - Hold voltage
     - 0.40 vdd, 0.280 V with a source resistance of 623 Ω at tt
     - schematic, model bench of f0c44a8

The filter was designed from the ring's measured gain with R = 2π·N·fc/(Icp·Kvco), the zero at fc/4.5 and
C2 = C1/30. The phase margin is computed, not simulated.

Ports
-----

Analog top level
~~~~~~~~~~~~~~~~

Every control input is driven by the logic from the reference domain. The testbenches drive them through 1 kΩ
with 30 ps edges and drive ``ref_in`` through 100 Ω with 30 ps edges. Each clock output was characterised into
20 fF.

.. list-table::
   :header-rows: 1
   :widths: 18 10 20 52

   * - Port
     - Direction
     - Domain
     - Function
   * - ``ref_in``
     - in
     - reference, 250 MHz
     - Reference clock. Two inverters (refbuf) give a 30 ps edge to the detector and the comparator's clock.
   * - ``bias_en``
     - in
     - ref
     - Enables the beta multiplier and the pump bias.
   * - ``ring_en``
     - in
     - ref
     - Low holds p0 low and p4 high, so that the ring can only start in its differential mode.
   * - ``pfd_en``
     - in
     - ref
     - Low holds both detector flip-flops in reset, so the pump is quiet.
   * - ``vhold_en``
     - in
     - ref
     - High connects the hold divider (0.40 vdd) to vctrl. It draws current only while high.
   * - ``rst``
     - in
     - ref
     - High holds the program and swallow counts in reset (the logic's ``div_rst``).
   * - ``band0`` to ``band3``
     - in
     - ref, static in lock
     - Oscillator band. A set bit removes capacitance, and band 15 is the fastest.
   * - ``p4``, ``s0``, ``s1``
     - in
     - ref, static in lock
     - Division ratio N = 4(3 + ``p4``) + ``s``.
   * - ``trim_iq_u1`` to ``trim_iq_u7``, ``trim_iq_b0`` to ``trim_iq_b3``
     - in
     - ref
     - trim_iq as thermometer units and binary lines (see Trim codes). A higher code delays Q and Qb together.
   * - ``trim_i_u1`` to ``trim_i_u7``, ``trim_i_b0`` to ``trim_i_b3``
     - in
     - ref
     - trim_i, coded as trim_iq. A higher code delays Ib.
   * - ``trim_q_u1`` to ``trim_q_u7``, ``trim_q_b0`` to ``trim_q_b3``
     - in
     - ref
     - trim_q, coded as trim_iq. A higher code delays Qb.
   * - ``qen``
     - in
     - ref
     - Low stops ``ck_q`` and ``ck_qb`` and turns the quadrature detector off.
   * - ``qsel0``, ``qsel1``
     - in
     - ref
     - Quadrature detector pairing (see Quadrature calibration and tracking).
   * - ``chop``
     - in
     - ref, falling edge
     - Comparator chop state. It may change only while ref is low, when the comparator is in reset.
   * - ``os_pb0`` to ``os_pb6``, ``os_nb0`` to ``os_nb6``
     - in
     - ref, falling edge
     - Comparator offset code in sign-magnitude, active low (see Trim codes). They may change only while ref is
       low.
   * - ``ck_i``, ``ck_q``, ``ck_ib``, ``ck_qb``
     - out
     - output clock, 3.0 to 4.5 GHz
     - Quadrature clocks at 0°, 90°, 180° and 270°.
   * - ``div``
     - out
     - div, 250 MHz in lock
     - Feedback clock, counted by the logic.
   * - ``lockwin``
     - out
     - ref, falling edge
     - Phase flag, the OR of up sampled after ref and dn sampled after div. The sample delay follows the
       corner, 131 ps at fast to 385 ps at slow (model bench runs of a221d18, ``model/params/``).
   * - ``qerr``
     - out
     - ref, falling edge
     - Comparator decision, high when vp exceeds vn by more than the comparator's offset less its trim. At pairings
       0 to 2 high asks for a lower clock code, and at pairing 3 for a higher offset code.
   * - ``vctrl``
     - inout
     - analog
     - Loop filter node, brought out for observation. Any load adds to C2 and any leakage to the static phase
       error.
   * - ``vdd``, ``vss``
     - supply
     -
     - 0.7 V ±5 %. See Supply.

The subcircuit has 74 ports. ngspice reads the 100th and later nodes of an instance line as parameters, so a
wrapper that adds ports must stay below 100.

Trim codes
~~~~~~~~~~

The three clock codes are seven-bit two's complement numbers c from -64 to 63, applied at the lines as offset
binary u = c + 64 = 16·U + L. Line ``uk`` of a code is high when k is at most U, and ``b0`` to ``b3`` carry L with
weights of 1, 2, 4 and 8 steps. A high line connects its capacitor, so a higher code always delays the trimmed
edges. Code 0 sets ``u1`` to ``u4`` high and ``b0`` to ``b3`` low.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 14 14 28

   * - Code
     - u
     - ``u7`` to ``u1``
     - ``b3`` to ``b0``
     - Register read
     - Effect
   * - -64
     - 0
     - 0000000
     - 0000
     - 0xC0
     - least delay
   * - 0
     - 64
     - 0001111
     - 0000
     - 0x00
     - centre
   * - 1
     - 65
     - 0001111
     - 0001
     - 0x01
     - one step more delay
   * - 63
     - 127
     - 1111111
     - 1111
     - 0x3F
     - most delay

The comparator's offset code is eight-bit two's complement limited to -127 to 127. It reaches the comparator in
sign-magnitude on active-low lines: ``os_pb0`` to ``os_pb6`` carry the magnitude of a positive code and ``os_nb0``
to ``os_nb6`` that of a negative one, with weights of 1 to 64 fins. A line at 0 V turns its element on, and code 0
leaves all fourteen lines high, so -128 is never produced. A positive code loads the right input drain and acts
as if vn were raised, so ``qerr`` high becomes less likely. A step is about 0.35 to 0.43 mV near code 0 (model
bench runs of a221d18, codes 0 to 32), and the upper lines carry less than their binary weight. With the lines
tied to the rails, code 127 moves the threshold by 36 to 44 mV (buffers bench, ``make mismatch`` on 3449d0c,
*Quadrature spacing over mismatch*). Each element charges through its line during a decision, so a line driven
through a resistance moves the threshold less.

Control logic
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 28 10 16 46

   * - Port
     - Direction
     - Domain
     - Function
   * - ``clk``
     - in
     - ref
     - 250 MHz reference.
   * - ``rst_n``
     - in
     - asynchronous
     - Reset, asserted asynchronously and released through two flip-flops on ``clk``.
   * - ``reg_write``, ``reg_addr[2:0]``, ``reg_wdata[7:0]``
     - in
     - ref
     - One-cycle write strobe, address and data.
   * - ``reg_rdata[7:0]``
     - out
     - ref
     - Combinational read of ``reg_addr``.
   * - ``div``
     - in
     - div
     - Feedback clock. It is counted in its own domain between synchronised gate edges.
   * - ``lockwin``
     - in
     - ref
     - Captured on the falling edge of ``clk``.
   * - ``qerr``
     - in
     - ref
     - Captured on the falling edge of ``clk``.
   * - ``bias_en``, ``ring_en``, ``pfd_en``, ``vhold_en``, ``qen``
     - out
     - ref
     - Analog enables, set by the sequencer's state (see Operation).
   * - ``div_rst``
     - out
     - ref
     - High holds the divider counts in reset.
   * - ``chop``
     - out
     - ref, falling edge
     - Comparator chop state.
   * - ``os_pb[6:0]``, ``os_nb[6:0]``
     - out
     - ref, falling edge
     - Comparator offset code, sign-magnitude and active low, as at the analog ports.
   * - ``band[3:0]``, ``p4``, ``s[1:0]``
     - out
     - ref
     - Band and division ratio, as at the analog ports.
   * - ``trim_iq_u[7:1]``, ``trim_iq_b[3:0]``
     - out
     - ref
     - trim_iq as thermometer units and binary lines, as at the analog ports.
   * - ``trim_i_u[7:1]``, ``trim_i_b[3:0]``
     - out
     - ref
     - trim_i, as trim_iq.
   * - ``trim_q_u[7:1]``, ``trim_q_b[3:0]``
     - out
     - ref
     - trim_q, as trim_iq.
   * - ``qsel[1:0]``
     - out
     - ref
     - Detector pairing.
   * - ``locked``
     - out
     - ref
     - Lock declared and not lost.

Every analog control of the quadrature loop comes from a flip-flop of its own. The trim lines and ``qsel`` change
on the rising edge of ``clk``, and ``chop`` and the offset lines on the falling edge, while the comparator is in
reset. The timing exceptions of the logic (the count gate and the div-domain count bus, and the falling-edge
captures and launches) are given in the control logic's reference manual (*Control logic*, section Timing exceptions).

Registers
---------

Registers are written through the one-cycle strobe and read combinationally. All eight addresses are used.

.. list-table::
   :header-rows: 1
   :widths: 10 12 62 16

   * - Address
     - Register
     - Fields
     - Reset
   * - 0
     - ctrl
     - start (bit 0), lp_req (1), band_override (2), trim_override (3)
     - 0x01
   * - 1
     - ndiv
     - n[4:0], n_err (bit 7, read only). A write outside 12 to 18 (19 included) is rejected, keeps the old value
       and sets n_err. A legal write clears n_err and restarts the loop.
     - 18
   * - 2
     - band
     - band[3:0]. Used while band_override is set, otherwise reads the band in use.
     - 0
   * - 3
     - trim_iq
     - Bits 6:0, two's complement (-64 to 63). Used while trim_override is set, otherwise reads the code in use,
       sign-extended to eight bits.
     - 0
   * - 4
     - status (read only)
     - locked (bit 0), fail_band (1), fail_lock (2), fail_trim (3), state[2:0] (6:4), qvalid (7)
     - 0
   * - 5
     - trim_i
     - As trim_iq.
     - 0
   * - 6
     - trim_q
     - As trim_iq.
     - 0
   * - 7
     - offset (read only)
     - Comparator offset code in use, two's complement (-127 to 127).
     - 0

Start resets to 1, so the PLL calibrates itself after reset. Start low holds the sequencer in reset, and a rising
start restarts it. The state codes are 0 reset, 1 bias, 2 band search, 3 lock, 4 calibration, 5 tracking and
6 low power. With trim_override set, the three clock codes follow registers 3, 5 and 6 in every state, while the
offset search still runs. qvalid is high only in tracking, that is once calibration has ended and while the chip
is not in low-power mode, and it falls on every relock.

Operation
---------

The sequencer drives the analog enables in each state as follows.

.. list-table::
   :header-rows: 1

   * - State
     - ``bias_en``
     - ``ring_en``
     - ``pfd_en``
     - ``vhold_en``
     - ``qen``
     - ``div_rst``
   * - reset
     - low
     - low
     - low
     - high
     - high
     - high
   * - bias
     - high
     - low
     - low
     - high
     - high
     - high
   * - band search
     - high
     - high
     - low
     - high
     - high
     - low
   * - lock, calibration, tracking
     - high
     - high
     - high
     - low
     - high
     - low
   * - low power
     - high
     - high
     - high
     - low
     - low while asleep
     - low

Power-up and bias
~~~~~~~~~~~~~~~~~

``rst_n`` must be asserted while the supply comes up. After its release, with start high, the sequencer enters
the bias state for 192 reference cycles (768 ns). The beta multiplier starts, the ring and the detector are held
off and the divider is held in reset. The hold divider pulls vctrl to 0.40 vdd through the filter's zero resistor,
with a time constant near 140 ns at tt and 200 ns at slow, so that C1 is charged before the first count. The
model bench reads vctrl 1.3 mV below the hold voltage after band search at N = 18 and tt. The same settling has
not been run on transistors.

Band search
~~~~~~~~~~~

The ring is enabled at the hold voltage and the band is found by a binary search over band[3:0], most
significant bit first. Each trial waits 8 reference cycles, then counts ``div`` over 64 reference cycles, where
64 is on target (a resolution of 1.6 %). A count above 64 clears the trial bit. The search ends with the last
kept and the last rejected band and keeps the one whose count is nearer 64 (the kept band on a tie). Where it
ends at band 0 or 15, that band is counted once more. A search takes about 450 reference cycles.

At N = 18 the search at the hold voltage keeps band 11 at tt, 15 at slow and 5 at fast (loop bench, 308a472).
With the logic and models from reset, the bands kept at N = 12 and 18 are 5 and 11 at tt, 10 and 15 at slow,
and 0 and 5 at fast (model bench, 308a472).

Lock
~~~~

The hold divider is switched off and the detector is enabled, which closes the loop. Lock is declared after
four successive windows of 16 reference cycles, each with a count of exactly 16, and no ``lockwin`` flag captured
in the last 16 cycles. Once locked, the counter runs windows of 256 cycles. Lock is lost when a 256-cycle window
is off by one count or more, or when ``lockwin`` is captured in four successive cycles. A frequency disturbance
that holds the phase error past the flag's threshold (about 75, 160 and 300 ps of phase error at fast, tt and
slow, from the model bench's parameters of a221d18) for four cycles is therefore taken as a loss of lock.

Lock must come within 2 µs (500 reference cycles) of closing the loop, or the band search runs once more. A
second miss sets fail_lock, and also fail_band where that search ended at band 0 or 15. The sequencer then stays
in the lock state and goes on when lock comes. Both flags clear on a relock or a restart.

Quadrature calibration and tracking
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The intervals a, b, c and d run from I to Q, Q to Ib, Ib to Qb and Qb to I between rising edges, and their sum is
the period T. The quadrature detector forms two sums of intervals, P on the vp side and N on the vn side, chosen
by ``qsel``, and gives vp - vn = vdd·(P - N)/(2T) after its two poles of about 4 ns and 3.2 ns. Each code has its
own pairing.

.. list-table::
   :header-rows: 1
   :widths: 14 22 10 27 27

   * - Code
     - Delays
     - ``qsel``
     - vp side (P)
     - vn side (N)
   * - trim_i
     - Ib
     - 1
     - a + b
     - c + d
   * - trim_q
     - Qb
     - 2
     - b + c
     - d + a
   * - trim_iq
     - Q and Qb together
     - 0
     - a + c
     - b + d
   * - offset
     - the comparator's threshold
     - 3
     - a + c
     - a + c

A clock code that moves up raises vp - vn at its own pairing, so ``qerr`` high asks for a lower clock code. At
pairing 3 both sides carry the same signal, and ``qerr`` high means that the offset code is too low.

Calibration runs in this order:

#. The offset search, at pairing 3 with ``chop`` low. It is an eight-bit successive approximation from code 0
   that takes two reference cycles a bit, and it ends on the floor of the comparator's null.
#. trim_i at pairing 1, then trim_q at pairing 2, then trim_iq at pairing 0, which comes last because its
   pairing also sees the Ib and Qb edges. Each code is searched by a seven-bit successive approximation from
   code 0, once with ``chop`` low and once with ``chop`` high. Each search ends on the floor of its null, c0 and
   c1, and the code kept is (c0 + c1 + 1)/2. When c0 + c1 + 1 is odd, the half is rounded down and up in turn,
   so that the rounding has no bias.

Every trial of a clock code and every change of ``qsel`` is followed by six reference cycles for the detector to
settle, so a bit takes eight cycles. A search that ends at u = 0 or 127 takes one more decision at that end.
fail_trim is set only when both chop states ask beyond the same end, and when only one of them does, the end code
is kept. Without end decisions calibration takes 358 reference cycles (1.43 µs), and each end decision adds
eight. A time-out of 640 cycles (2.56 µs) ends calibration with fail_trim set and the codes as they stand.

Tracking serves trim_i, trim_q and trim_iq in turn at their pairings, for 64 decisions each, and then runs the
offset search again, so a round lasts about 240 reference cycles. It takes one decision each cycle with
``chop`` alternating every cycle and the offset code alternating every second cycle between the search's result
and one code above it, and it moves the code by one step when the decisions up less those down reach eight.
After a step or a change of ``qsel`` the loop waits six cycles. Over four cycles the comparator's residual offset,
up to one offset step after the search, cancels to at most half an offset step, so tracking has no dead band
wider than that; it is a bang-bang loop, so a code whose null lies between two codes moves between them. A code
that sits at an end while eight decisions in a row ask beyond it sets fail_trim, which clears at the start of
each calibration.

A step that carries into the next thermometer unit or between binary lines switches several flip-flops on one
edge. Their skew can pass the bank through intermediate codes, up to 16 steps away, for a fraction of a
reference cycle, and the change is not timed to the ring, so one clock edge can be displaced by up to 16 steps
when a carry coincides with it. This stands in ``signoff/pending`` (trim-carry).

The lock_time row (Sign-off and results) runs the logic with the models from reset to the end of the three
trims' calibration, and reads 4.004 to 4.320 µs over every N and corner against the limit of 5 µs.

Low-power mode
~~~~~~~~~~~~~~

Setting lp_req takes effect only in tracking, and a request made in any other state waits until tracking. On
entry the quadrature loop holds its codes for one cycle, then ``qen`` falls, which stops ``ck_q`` and ``ck_qb``
and turns the detector off. Decisions are ignored and fail_trim is frozen while ``qen`` is low. I, Ib, the loop
and the lock detector keep running. When lp_req falls, ``qen`` rises, 16 cycles pass and tracking resumes from
the held codes.

Relock
~~~~~~

A loss of lock in calibration, tracking or low power, or an accepted ndiv write in band search or any later
state, raises ``qen``, holds the detector in reset, turns the hold voltage on and restarts from band search.
``div_rst`` is high for four cycles after every accepted ndiv write, so that the counts start clean at the new
ratio. An ndiv write during bias leaves the bias phase running. With band_override set, the search is skipped
and the loop relocks from the overridden band.

Sign-off and results
--------------------

``signoff`` is the project's sign-off command. ``signoff run signoff/kunqgen.toml`` runs every bench at the
three corners and ends with one verdict. Only SIGNOFF PASS is signed off, and while any item stands in
``signoff/pending`` the run ends SIGNOFF OPEN at best. The version described here is not signed off.

The corners are tt (tt models, 0.7 V, 25 °C), slow (ss, 0.665 V, 125 °C, passives +20 %) and fast (ff, 0.735 V,
-40 °C, passives -20 %). The source of each figure is one of the following.

* Schematic. Transistors before layout, every inner net loaded with 0.15 fF × ``wire`` (``wire`` = 1) and ideal
  resistors and capacitors spread with the corner.
* Settling run. The schematic reference buffer, detector, pump, bias and filter around a behavioural oscillator
  and divider that follow the ring fit made in the same run.
* Model. The real-number models with the logic, on parameters measured from the schematic in the same bench run
  (model bench) or in the model bench run of f0c44a8 whose files are committed (logic bench).
* Logic RTL. The control logic alone in Icarus.
* Routed logic. The control logic after the stock OpenROAD flow.

Rows marked *own* are the project's, and the others are the specification's. A dash marks a corner at which the
row is not judged.

The figures in this table are from the clean-clone run of ``.ci/run`` (``make check``) on fb19351, with the three
trims at half the earlier step.

.. list-table::
   :header-rows: 1
   :widths: 17 12 9 9 9 18 26

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Run
   * - band_low (GHz)
     - at most 3.0
     - 1.63
     - 1.18
     - 2.28
     - schematic
     - ring bench
   * - band_high (GHz)
     - at least 4.5
     - 8.27
     - 5.46
     - 12.18
     - schematic
     - ring bench
   * - band_overlap (%)
     - at least 20
     - 81.7
     - 73.0
     - 86.2
     - schematic
     - ring bench
   * - ring_start (ns)
     - at most 2
     - 0.018
     - 0.066
     - 0.219
     - schematic
     - ring bench
   * - ring_divider (errors)
     - 0
     - 0
     - 0
     - 0
     - schematic
     - ring bench, band 15 into the divider at N = 18
   * - drift_reserve (%, own)
     - at least 0
     - 13.6
     - 12.3
     - 12.9
     - schematic
     - ring bench
   * - kvco_ratio (own)
     - at most 2
     - 1.43
     - 1.35
     - 1.63
     - schematic
     - ring bench
   * - prescaler_div4 (GHz)
     - at least 5.6
     - 10
     - 7
     - 13
     - schematic
     - divider bench, the ceiling of the sweep with no point failed
   * - prescaler_div5 (GHz)
     - at least 5.6
     - 10
     - 7
     - 13
     - schematic
     - divider bench, as prescaler_div4
   * - divider_miscounts (own)
     - 0
     - 0
     - 0
     - 0
     - schematic
     - count bench, N = 12 to 18
   * - lockwin_early_late (own)
     - 0
     - 0
     - 0
     - 0
     - schematic
     - pump bench
   * - reference_spur (dBc, stretch)
     - at most -35
     - -89.2
     - -90.6
     - -83.2
     - schematic
     - pump bench, tone of the vctrl ripple in a lock run at each level, with the ring bench's largest Kvco
   * - lock_typical
     - 1
     - 1
     - \-
     - \-
     - settling run and schematic
     - loop bench, settling run and four transistor cycles
   * - lock
     - 1
     - 1
     - 1
     - 1
     - settling run and schematic
     - loop bench, settling run and four transistor cycles
   * - static_phase_error (ps)
     - at most 50
     - 3.42
     - 2.35
     - 2.64
     - schematic
     - loop bench, four transistor cycles
   * - power (mW)
     - at most 12
     - 1.179
     - \-
     - \-
     - schematic
     - loop bench, four transistor cycles, analog blocks only
   * - power_stretch (mW, stretch)
     - at most 9
     - 1.179
     - \-
     - \-
     - schematic
     - as power
   * - model_phase_step (%)
     - at most 20
     - 9.47
     - 8.80
     - 12.13
     - settling run against model
     - loop bench
   * - model_frequency_step (%)
     - at most 20
     - 4.28
     - 7.71
     - 4.16
     - settling run against model
     - step bench, started 1 % fast
   * - spacing_trimmed (ps)
     - at most 2
     - 1.006
     - 1.871
     - **2.111 (not met)**
     - schematic
     - buffers bench of the clean-clone run of fb19351, 16 seeds, N = 12 and 18, worst of the four intervals at
       the kept codes
   * - spacing_untrimmed (ps, reported)
     -
     - 3.480
     - 5.012
     - 3.456
     - schematic
     - as spacing_trimmed, at code 0
   * - duty_low (%)
     - at least 47
     - 49.23
     - 47.13
     - 49.18
     - schematic
     - as spacing_trimmed, at code 0
   * - duty_high (%)
     - at most 53
     - 51.79
     - 51.52
     - 51.67
     - schematic
     - as spacing_trimmed, at code 0
   * - jitter (ps rms)
     - at most 5
     - 3.60
     - 4.52
     - 3.07
     - model (estimate)
     - model bench, .noise and impulse sensitivities, the worse of N = 12 and 18 (N = 12 at every corner)
   * - lock_time (µs)
     - at most 5
     - 4.004
     - 4.304
     - 4.320
     - model
     - model bench, worst of N = 12 to 18
   * - model_settles (own)
     - 0
     - 0
     - 0
     - 0
     - model
     - model bench
   * - logic_bench (failed checks)
     - 0
     - 0
     - \-
     - \-
     - model
     - logic bench, 38 cases with the parameter files of every corner
   * - logic_reset (unknown outputs)
     - 0
     - 0
     - \-
     - \-
     - logic RTL
     - logic bench, Icarus reset test in all 7 states
   * - flow_route (violations)
     - 0
     - 0
     - \-
     - \-
     - routed logic
     - flow bench, stock OpenROAD flow for asap7
   * - flow_slack_slow (ps)
     - at least 0
     - 55.2
     - \-
     - \-
     - routed logic
     - flow bench, SS Liberty alone with a 5 % derate (hold; setup 203.8)
   * - flow_slack_fast (ps)
     - at least 0
     - 19.7
     - \-
     - \-
     - routed logic
     - flow bench, FF Liberty alone with a 5 % derate (hold; setup 585.9)

The jitter row is an estimate from .noise and impulse-sensitivity runs, because ngspice has no periodic noise
analysis and its devices are silent in transient. The kit's model cards carry no noise parameters, so the
device noise is BSIM-CMG's default flicker. The ring's inverters dominate at every corner (4.04 of 4.51 ps at
slow), followed by the filter resistor (about 1.4 ps) and the header (1.1 to 1.3 ps). The quadrature buffers, the
phase detector, the divider's TSPC stages and the band switches are not in the estimate. With 3.54 ps at N = 18 and
the power row's 1.179 mW, the figure of merit 10·log10(σ²·P/1 mW) is -228.3 dB at tt. The flow rows stand at one
corner because the flow times its slow and fast corners itself in one run.

The flow rows above are of the present logic, 384.2 µm² in 3,170 cells with 0.344 mW at 250 MHz in the flow's
power report. The flow bench took 574 CPU-seconds in that run, against the 480 planned, which stands in
``signoff/pending`` (flow-cpu).

Open rows
~~~~~~~~~

These rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 16 26 58

   * - Row
     - Figure
     - Reason
   * - spacing_trimmed
     - 1.006, 1.871 and 2.111 ps at tt, slow and fast (buffers bench, 16 seeds, clean-clone run of fb19351)
     - Met at tt and slow and missed at fast, where trim_i reaches 1.40 ps over 64 steps against an untrimmed
       I-pair skew of 3.74 ps, so 20 of 32 samples end a code at its range. The banks were halved so that each
       chain's first node swings fully at slow, which cost each trim's reach (*Design failures*, section
       Oscillator and buffers, Chains slew-limited at slow by the trim banks).

duty_low and duty_high are met at every corner, 47.13 % to 51.79 % over the buffers bench's 16 seeds, but duty_low
keeps only 0.13 % of margin at slow, and the nominal duty is 49.59 % to 50.58 % at tt, 48.83 % to 49.60 % at slow
and 50.06 % to 50.73 % at fast. Both stand in ``signoff/pending`` as the duty's centring (duty-centring). In the
same run 9, 6 and 20 of 32 samples at tt, slow and fast end with fail_trim, because a pair trim's reach (1.37 to
4.09 ps) is short of the worst untrimmed pair skew (3.46 to 5.00 ps), which stands in ``signoff/pending`` as
pair-trim-reach. The 64-seed record of ``make mismatch`` on 3449d0c (*Quadrature spacing over mismatch*), whose
circuits are those of the run above, reads spacing_trimmed 1.235, 1.871 and 2.111 ps and duty_low 48.95, 46.80 and
48.98 % at tt, slow and fast, so over 64 dies duty_low is missed at slow by 0.2 %.

The other items in ``signoff/pending`` are not rows. Among those that bear on integration, the crossings and the
wire-load report predate the three trims, the loop and step benches have not been run at the crossings (see
Crossings), the bias phase's settling has been checked in the model alone, the offset search leaves up to one
offset step of residual, a carry in a trim code can displace one edge by up to 16 steps, the buffers bench takes
its decisions on copies of the detector's filter preset to its levels rather than on the running detector, the
jitter estimate leaves out the quadrature buffers, the phase detector, the divider's TSPC stages and the band
switches, and the model's static phase error differs from the transistors' (see Real-number model).

Operating point
~~~~~~~~~~~~~~~

At N = 18 (4.5 GHz), from the loop and step benches of the clean-clone run of 42dd7b3, before the three trims:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow
     - fast
   * - Band kept (search at the hold voltage)
     - 11
     - 15
     - 5
   * - Lock voltage from the ring fit (V)
     - 0.289
     - 0.256
     - 0.299
   * - Pump gain from charge against phase error (µA)
     - 23.2
     - 25.0
     - 23.7
   * - Phase step, transistors: overshoot (ps), settling to 10 ps (ns)
     - 37.5, 240.9
     - 28.7, 263.6
     - 59.2, 222.0
   * - Frequency step of 1 %, transistors: peak (ps), settling to 10 ps (ns)
     - 223.6, 316.9
     - 242.4, 427.0
     - 228.6, 220.8

The phase-step figures come from the settling run and the frequency-step figures from the step bench's settling
run, both with the fitted oscillator.

Supply
------

The ring runs from vdd through its header, and its frequency follows the supply strongly, so the IP must be
given a quiet supply. The supply pushing at a fixed vctrl is large, about 16 GHz/V from a scratch deck on the
schematic at band 11, vctrl 0.15 V and -40 °C. The ring bench does not yet measure it, and the bench figure has
not been made. At that pushing, 1 mV on vdd moves the ring by about 16 MHz, and the loop removes such a
disturbance only below its crossover of about 6 MHz.

Supply drift is covered by the drift reserve. The band kept at each corner still reaches 3.0 and 4.5 GHz with
vdd 5 % either way at -40 and 125 °C, with 12.3 % or more of reach left (row drift_reserve).

Power
-----

The analog blocks draw 1.194 mW at tt in lock at N = 18 (schematic, loop bench of the clean-clone run of
42dd7b3, the mean supply current of the whole transistor deck over its four transistor cycles, on the netlists of
36e4d23). This includes the four 20 fF clock loads and the quadrature detector and comparator running, but
predates the three trims, so the added banks, pairing switches and offset elements are not in it. The control
logic is not in the transistor deck. Its share at 250 MHz is 0.320 mW from the flow's power report on the routed
logic of the three trims (TT Liberty at 0.70 V and 25 °C, ref and div at 250 MHz, OpenSTA's default switching
activity, the flow bench run named under Sign-off and results), which brings the IP to about 1.51 mW against the
limit of 12 mW. The logic's figure is the flow's report, not a simulation of the logic's activity.

No split by block has been measured. The architecture plan's budget (*kunqgen architecture*, section Budgets) is
given below for orientation and is the plan's, not a measurement.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Block
     - Plan's budget (mW)
     - Measured (mW)
   * - ring and band bank
     - 1.5
     - not measured
   * - quadrature buffers into 4 × 20 fF
     - 1.5
     - not measured
   * - prescaler and counters
     - 0.6
     - not measured
   * - detector, pump and bias
     - 0.2
     - not measured
   * - quadrature detector and comparator
     - 0.2
     - not measured
   * - analog blocks together
     - 4.0
     - 1.194
   * - control logic
     - 0.5
     - 0.320 (flow's power report)

Area
----

The analog area is an estimate from the netlists, made by ``scripts/area_estimate.py``. No layout has been drawn.
The estimate counts the fins of every transistor through the subcircuit hierarchy of ``spice/kunqgen.sp`` and
every drawn capacitor, at the nominal corner. The figures below are from the script run on the netlists of
ea9b27e, which carry the three trims.

* Each fin is given one gate pitch (54 nm, GATE.S.1) by one fin pitch (27 nm, FIN.S.1), from the GATE and FIN
  design rules of the ASAP7 design rule manual. The fins are assumed to cover 25 % of the transistors' area, the
  rest going to diffusion breaks, contacts, dummies and guard rings. On the same count the kit's 7.5-track cells
  INVx1 and INVx4 give 20 % and 40 %.
* The kit has no capacitor device. A MOM stack in the lower metals at 2 fF/µm² is assumed, filling 75 % of its
  area after wiring.
* Wire loads (86 fF in all) are not drawn capacitors and are left out. The resistors (286 kΩ in all, 240 kΩ of
  it in the quadrature detector) are left out because the kit has no resistor device.

.. list-table::
   :header-rows: 1
   :widths: 28 16 14 20 22

   * - Block
     - Transistors
     - Fins
     - Capacitance (pF)
     - Area (µm²)
   * - refbuf
     - 4
     - 16
     - 0
     - 0.1
   * - pfd
     - 79
     - 138
     - 0.021
     - 14.8
   * - pump
     - 28
     - 110
     - 0.250
     - 167.3
   * - bias
     - 17
     - 390
     - 0
     - 2.3
   * - filter
     - 0
     - 0
     - 55.800
     - 37,200.0
   * - ring (with its band bank)
     - 257
     - 1,198
     - 0.206
     - 144.1
   * - quadbuf (with its eight trim banks)
     - 182
     - 1,893
     - 0.168
     - 123.1
   * - prescaler
     - 43
     - 99
     - 0
     - 0.6
   * - counters
     - 78
     - 146
     - 0
     - 0.9
   * - qdet
     - 118
     - 1,280
     - 0.480
     - 327.5
   * - comparator
     - 51
     - 472
     - 0
     - 2.8
   * - analog total
     - 857
     - 5,742
     - 56.925
     - 37,983 (0.038 mm²)
   * - control logic (routed)
     -
     -
     -
     - 379.8 (3,095 cells)

The filter's C1 and C2 take 98 % of the analog area, and the transistors 33.5 µm². With a MIM-like density of
10 fF/µm² (``--density 10``) the analog total falls to 7,623 µm². The logic's area is the standard-cell area of
the routed logic of the three trims from the flow bench run named under Sign-off and results, and is not an
estimate.

Wire loads
----------

The schematic carries 0.15 fF × ``wire`` on every inner net, and the corners use ``wire`` = 1. The wire-load
report (*Margins with doubled wire loads*) runs every bench that has corners at tt, slow and fast with ``wire`` = 2
and tabulates each row beside its figure at ``wire`` = 1. Every row met at ``wire`` = 1 is still met at
``wire`` = 2. The report was made before the three trims and has not been run again with them. In it the least
margin is duty_low at slow (47.25 % against 47 %), and the jitter estimate at slow comes to 4.63 ps against 5 ps.
The doubled loads lengthen the detector's reset pulse by a fifth to a quarter (76 ps at slow), which raises the
static phase error by 1.8 to 2.8 ps and the reference spur by up to 5.7 dB. spacing_trimmed at slow, with the
single trim, went from 2.52 to 3.14 ps. The logic and flow rows have no wire load of the analog schematics and
were not run.

Crossings
---------

The specification's ranges allow crossings beyond the three corners. The crossings record (*Crossings*) runs the
shortest bench of each block once, outside CI, at ss with 0.665 V, -40 °C and passives -20 %, and at ff with
0.665 V, 125 °C and passives +20 %. Every figure is on the schematic, except lock_time and jitter, which come from
the model bench. The crossings were run before the three trims and have not been run again with them, so the
spacing and duty figures below are of the single trim.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - ss, 0.665 V, -40 °C
     - ff, 0.665 V, 125 °C
   * - band_low, band_high (GHz)
     - at most 3.0, at least 4.5
     - 1.43, 7.46
     - 1.84, 7.95
   * - band_overlap (%)
     - at least 20
     - 83.3
     - 74.1
   * - drift_reserve (%)
     - at least 0
     - 11.3
     - 10.0
   * - prescaler, divides by 4 and 5 up to (GHz, ceiling tested)
     - at least 5.6
     - 7
     - 13
   * - divider_miscounts
     - 0
     - 0
     - 0
   * - reference_spur (dBc)
     - at most -35
     - -77.2
     - -84.9
   * - spacing_trimmed (ps)
     - at most 2
     - **2.44**
     - 1.77
   * - duty (%)
     - 47 to 53
     - 48.60 to 51.04
     - 48.81 to 50.66
   * - lock_time (µs)
     - at most 5
     - 2.912
     - 2.920
   * - jitter (ps rms, estimate)
     - at most 5
     - 3.51
     - 4.03

The pump gives 26.7 to 27.3 µA at the cold slow crossing and 22.3 to 23.0 µA at the hot fast one, with no wrong
lockwin decision at either. With the single trim, spacing_trimmed missed at the cold slow crossing as at the slow
corner. The loop and step benches have not been run at the crossings.

Plots
-----

.. figure:: plots/tuning_tt.png

   The sixteen bands over the control window at tt (schematic, ring bench at tt run with dc87651, whose
   netlists are those of 36e4d23).

.. figure:: plots/lock_tt.png

   vctrl and the phase error at the detector as the whole transistor deck settles from a 250 ps phase error at
   tt (schematic, ``make settled`` on 08e47c5, whose netlists are those of 36e4d23). It settled to +2.30 ps, with
   an overshoot of 37.1 ps and 228 ns to settle within 10 ps, against 37.4 ps and 240 ns in the loop bench's
   settling run and 33.7 ps and 232 ns in the model.

.. figure:: plots/lock_from_reset.png

   Lock from reset at N = 18 and tt, through bias, band search, lock and calibration (model with the logic,
   model bench of f0c44a8, on the netlists of 36e4d23). It shows the single trim's calibration, before the three
   trims.

.. figure:: plots/phase_noise_tt.png

   Phase noise by source at N = 18 and tt, estimated from the model bench's .noise and impulse-sensitivity runs
   with BSIM-CMG's default flicker (model, model bench of the clean-clone run of 308a472).

Real-number model
-----------------

The real-number models are in ``model/``, one block a file. ``kunqgen_model`` connects them as
``spice/kunqgen.sp`` does, and ``kunqgen_top`` adds the logic. They read their parameters from a plain file at
time zero, and they stop with ``$fatal`` on inputs they cannot handle: an unknown band, trim lines that are
unknown or not a thermometer code, an interval more than a quarter period off, both signs of the offset code at
once, ``chop`` changing while the comparator's clock is high, an illegal N, vctrl off the rails, or a clock above
the divider's limit. These assertions have no test of their own.

To integrate the model, instantiate ``kunqgen_top`` (or ``kunqgen_model`` without the logic), compile with
``--timescale 1ps/1fs`` and pass ``+params=model/params/<corner>.txt``. ``kunqgen_model`` also has the real input
``drift``, which scales the held band's frequency and must be tied to 1.0 outside a testbench, and the output
``ref_clk``, which clocks the logic. A testbench may add skews and an offset through the real variables
``extra_iq_skew_s``, ``extra_i_pair_skew_s`` and ``extra_q_pair_skew_s`` of the quadbuf model and
``extra_offset_v`` of the comparator model (for example ``dut.analog.xcomparator.extra_offset_v``), which are 0
by default. The parameter files in ``model/params/`` were written by ``scripts/model_params.py`` from the model
bench run of f0c44a8, whose netlists are those of 36e4d23, and each file names its run. They predate the three
trims and hold the single trim's parameters (``quadbuf_spacing_s``, ``quadbuf_pair_skew_s`` and
``quadbuf_step_s``), but not the six quadbuf parameters of the three trims or ``comparator_step_v``, which the
present models read. They must be written again from a model bench run before the models can be used with them.

The model bench writes the parameter file at each corner from its own block runs: the bias block's hold voltage
and source resistance, the pump's up and down currents at eight vctrl points, the filter, the reference buffer's
delay, the detector's delay, reset pulse and lockwin threshold, the divider's latency and speed limit, the
quadrature buffers' three skews at code 0 and each trim's step, the quadrature detector's gain, offset and two
poles, the comparator's offset and offset step, and every band of the ring as a quadratic in vctrl with its
start delay.

``tb/model_tb.sv`` is the harness that the benches use. ``+mode=reset +n=N`` runs from reset to tracking and
prints the lock time. ``+mode=phase_step`` and ``+mode=freq_step`` close the loop alone from a preset vctrl with
the first feedback edge at ``+phase_ps``. ``+edges=`` and ``+trace=`` write the edges at the detector and one trace
line a reference cycle.

The model agrees with the transistors within 8.79 to 11.94 % on a phase step and 4.14 to 7.85 % on a 1 %
frequency step (rows model_phase_step and model_frequency_step). It is judged over the transistor run's span.
In the clean-clone run of f0c44a8, after 1 µs the model's loop alone settled 15.6 ps off zero at slow and 3.0 ps
at tt and at fast, where the loop bench's settling runs ended at -2.3 ps at slow, -1.9 ps at tt and 0.7 ps at
fast. The cause has not been found, so a static phase error read from the model must not be taken for the
transistors'.
