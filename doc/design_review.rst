Design review
=============

The plan was reviewed before design work by reading and arithmetic, then once more by a read that ran rough
scratch circuits of its own on the kit's models. A second review of the plan added cases S1 to S5, found by
reading alone. The first closed loop was then reviewed by reading, a clean-clone run and scratch decks, which
gave items L1 to L15 in the second table. Each row gives the failing case, its severity, the fix taken (or the reason for none), and the
test or run that covers it. Where that test is not built yet, the row says so and the item stands in
``signoff/pending``.

Severity: *blocks rows* means that a locked row could not be met, *blocks CI* that CI could not finish in time,
*loses lock* and *false flag* what the user would see, *margin* a loss of margin short of a failure.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Four pseudo-differential stages crossed once form an eight-inverter common-mode loop that latches when
       the main inverters overpower the latches; a symmetric run with no mismatch never leaves that state.
     - blocks rows
     - Ring port ``en`` holds p0 low and p4 high while low. Latches no stronger than 1.5:1.
     - Ring bench: start from ``en`` with no initial condition, and from a latched state set by ``.ic``
       (row ring_start). Every deck starts the ring from ``en``.
   * - R2
     - A 2.4 to 6.0 GHz bank met 3.0 and 4.5 GHz with no margin once the bank's capacitors move with cscale.
     - blocks rows
     - Bands set from the worst of the three corners and the two crossings.
     - Ring bench rows band_low and band_high at every corner; the crossings run is recorded in the README.
   * - R3
     - A binary-weighted bank gives steps from 4 % to 10 %, so the top bands barely overlap.
     - blocks rows
     - The bank is decoded into steps of nearly equal frequency ratio; each span is at least step/0.7.
     - Ring bench row band_overlap at every corner.
   * - R4
     - An XOR detector of I against Q and Qb never sees Ib and loads the phases unequally.
     - blocks rows
     - Edge-set detector over all four rising edges, every phase driving two equal inputs.
     - Buffers bench spacing rows.
   * - R5
     - At N = 12 the detector ripple, sampled at a fixed phase in lock, leaves up to 0.9 ps of offset.
     - blocks rows
     - A second pole of about 1.5 ns on each side of the detector.
     - Buffers bench prints the detector's ripple (at most 0.40 mV p-p) in place of stepping the comparator
       clock over one ring period, which stands in ``signoff/pending`` as buffers-ripple-step.
   * - R6
     - A six-bit trim search in transient costs 52 to 200 CPU-minutes a corner.
     - blocks CI
     - The null is found from two trim codes with the detector preset, then confirmed by decisions.
     - Buffers bench.
   * - R7
     - The settled whole transistor deck takes close to two hours a corner.
     - blocks CI
     - CI runs the settling run on a fitted oscillator and four transistor cycles at every corner. The settled
       whole deck is a make target (``make settled``), run at tt.
     - Loop bench at every corner; the settled run's figures in the README.
   * - R8
     - A live pump during band search pushed up to 40 µA into the hold divider, and the hold voltage sat off
       the window's centre.
     - loses lock
     - The detector is held in reset by ``en`` through bias and band search; the hold voltage sits at the
       frequency centre of a band.
     - The loop decks hold the detector in reset with ``en`` until the loop closes. The logic bench checks the
       enables of every state against the sequencer's table on every cycle, at every corner's parameters.
   * - R9
     - Sixteen-cycle windows cannot see an error below 6.25 %, and windows on div edges miscount.
     - blocks rows
     - Windows on ref's falling edge, the lockwin phase check, loss on a 256-cycle window, a 2 µs time-out.
     - Logic bench: lock at every N, and loss of lock with div early and late from tracking and low-power mode.
   * - R10
     - fail_band from the search's count alone is raised for targets that band 0 or 15 can still reach.
     - false flag
     - fail_band only after a failed re-search that ended at band 0 or 15.
     - Logic bench: a target that no band reaches raises fail_band and fail_lock after two searches, and no
       other case raises it.
   * - R11
     - A low-power request during calibration leaves an unfinished code, and calibration with ``qen`` low sets
       fail_trim.
     - false flag
     - Low-power mode is acted on only in tracking; decisions are ignored while ``qen`` is low.
     - Logic bench: a low-power request during calibration waits for tracking, with fail_trim low.
   * - R12
     - Near vdd - 0.2 V the header's gate drive falls below threshold and Kvco rises tenfold.
     - blocks rows
     - Control window of about 0.15 V to vdd - 0.35 V, where Kvco stays within 2 times of its design value.
     - Ring bench prints the Kvco range over the window; the loop bench fails where the lock voltage leaves it.
   * - R13
     - Chopped decisions disagree when the signal is below the comparator's offset, which stalls the search.
     - blocks rows
     - One search in each chop state, and the code is their mean.
     - Buffers bench (decisions in both chop states on transistors) and logic bench (trim that saturates either
       way raises fail_trim).
   * - R14
     - The hold voltage came on only at band search, so the first count saw vctrl low.
     - margin
     - The hold voltage is on from the bias phase.
     - Logic bench (enables against the state table); the model bench reads vctrl 1.3 mV below the hold
       voltage after band search at N = 18, tt.
   * - R15
     - An inverted MC divides by 5P - S, which equals 4P + S only at N = 18.
     - blocks rows
     - Divider bench at N = 12, 15, 16 and 18, input up to 10 GHz.
     - Own row divider_miscounts; its fault (an inverted MC) is caught at every corner.
   * - R16
     - The nearer of the last two bands, read literally, is not always the nearest band.
     - margin
     - The last kept and the last rejected trial are compared; band 0 or 15 is counted once more.
     - Logic bench: the band kept is checked against the nearest band at the search's vctrl in every search;
       the band-search fault (trial bit with the wrong sign) is caught.
   * - R17
     - The ring swings only to its header's output, so a threshold slicer gave duties of 39 to 47 %.
     - blocks rows
     - The first buffer stage is driven by each complementary pair.
     - Buffers bench duty rows.
   * - R18
     - The prescaler's load on p0 alone moved I to Q by 0.7 ps.
     - margin
     - Identical first stages on all taps; the prescaler is clocked from ``ck_div``.
     - Buffers bench with the divider running.
   * - R19
     - Decisions taken at once after a trim change follow the previous code.
     - margin
     - Six reference cycles after each trim change.
     - The quadrature loop waits six reference cycles after each trim change. No case of the logic bench checks
       the wait on its own.
   * - R20
     - L = 40 nm is not a device of this kit.
     - blocks rows
     - Every transistor has L = 20 nm; devices are stacked where a longer channel is wanted.
     - ``tests/test_netlists.py``.
   * - R21
     - Signs and codes were not pinned.
     - margin
     - The trim moves Q and Qb together, as offset binary; a set band bit removes capacitance; chop changes
       only in the comparator's reset.
     - Ring bench (band order); the comparator's sign from the buffers bench.
   * - S1
     - With div leading ref by 1.5 ns, dn rises with div and both are reset shortly after ref, so a lockwin
       sampled only after ref never sees an early div, and lock can be declared with a large error.
     - loses lock
     - The detector samples up about 250 ps after ref and dn about 250 ps after div, and lockwin is the OR of the
       two. The logic captures it on ref's falling edge.
     - Own row lockwin_early_late (pump bench): lockwin with div 1 ns early, 1 ns late and on time, at three
       vctrl levels, at every corner. Lock and loss of lock with div early and late in the logic bench.
   * - S2
     - A hold divider at vdd/2 sits at the top of the control window, so a band chosen at the hold voltage can
       need vctrl above the window, where Kvco rises steeply.
     - blocks rows
     - The hold tap sits at 0.40 vdd, just above the bands' frequency centres measured by the ring bench (0.370 at
       tt, 0.360 at slow, 0.383 at fast), which leaves more reach for supply sag and heat.
     - Ring bench prints the centre of every band. Own row model_settles (model bench): every N from 12 to 18
       reaches tracking inside the control window after a real band search, at every corner.
   * - S3
     - The band is held in tracking, so supply sag and heating after lock must be taken up by vctrl alone. At tt
       a held band moved 8.7 % for vdd 0.665 V and 10.3 % for 125 °C, against a reach of 10 % to 11 %.
     - loses lock
     - Fixed by a strongly starved header with wide spans (see L4).
     - Own row drift_reserve (ring bench).
   * - S4
     - Nothing defined what follows a loss of lock or an accepted ndiv change in tracking, so the clock could stay
       at the wrong frequency.
     - loses lock
     - The logic's rule: on loss of lock or an accepted ndiv change, raise qen, hold the detector in reset, turn
       the hold voltage on and restart from band search, from low-power mode too.
     - Logic bench: relock after loss of lock and after an ndiv write, from tracking and from low-power mode.
   * - S5
     - The prescaler loaded only the I phase, so its clock load, which changes with MC1, skewed I against Q in a
       way that the trim cannot remove.
     - margin
     - ``ck_div`` is taken through a small isolating buffer after the I stage, and identical dummy buffers sit
       at the same point of the Q, Ib and Qb chains.
     - Buffers bench with the prescaler switching.

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The settling run's lock test bounded only the spread of the phase error over its last 200 ns. A pump that
       never acts keeps its 250 ps start with no spread and passed as locked.
     - blocks rows
     - ``measure/lock.py`` decides lock. The settled mean must lie within 50 ps and below a fifth of the measured
       start error, with the spread within ±2 ps.
     - ``tests/test_lock.py`` (a constant error that never falls is not lock); loop bench row lock at every corner.
   * - L2
     - Ten transistor cycles that count N ring cycles per div period pass at any ring frequency. A deck 1.4 % slow
       passed, and the alignment run at fast read a div period of 4.0106 ns that nothing judged.
     - blocks rows
     - The mean div period of the transistor cycles must lie within 0.05 % of 4 ns. An alignment run of the whole deck
       with the detector off measures its own period after the ring has settled (N ring periods after the third div edge) and moves vctrl
       by the period error over Kvco, and the cycles start there.
     - ``tests/test_lock.py`` (a ring 1.4 % slow is not lock); loop bench prints div_period_error_pct at every
       corner.
   * - L3
     - No row read the divider bench's miscounts, and the loop runs only N = 18, so an inverted MC (5P - S, right
       only at N = 18) passed sign-off.
     - blocks rows
     - Own row divider_miscounts: the summed miscounts over every N from 12 to 18, at least 20 div periods each, at
       every corner.
     - Divider bench; the fault ``tests/faults/prescaler_mc_inverted.patch`` gives 128 miscounts at each corner.
   * - L4
     - A held band could not follow supply sag and heating. At tt band 11 gave 4.42 GHz at vctrl 0.05 V with 0.665
       V and 125 °C, below 4.5 GHz, so vctrl ran to ground and the loop slipped.
     - loses lock
     - The header is strongly starved (32 + 32-fin slvt stack with a 2-fin floor device), so that every band spans
       far more while Kvco stays within 1.63 times over the window. The hold tap moved to 0.40 vdd, just above the
       band centres, to leave more reach towards the fast end.
     - Own row drift_reserve (ring bench): reach left at 3.0 and 4.5 GHz in the band kept at the corner, with vdd 5
       % either way at -40 and 125 °C (13.6, 12.3 and 12.9 % at tt, slow and fast).
   * - L5
     - band_high at slow was 4.71 GHz at wire = 1 and 4.46 GHz at wire = 2, so doubled wire loads left N = 18 with
       no band at slow.
     - blocks rows
     - The bank was re-ranged: band_high at slow is 5.46 GHz in the ring bench.
     - Ring bench row band_high. With wire = 2 the ring bench gives 5.40 GHz at slow (Margins with doubled wire
       loads, Rows).
   * - L6
     - Overlap at slow failed because the steps grew from 5.6 % to 11.5 % while the spans fell from 17 % to 11 %.
     - blocks rows
     - Capacitor lines of 2.19 down to 0.81 fF give steps of about 7.4 % at slow, and the wider spans give overlaps
       of 81.7, 73.0 and 86.2 % at tt, slow and fast.
     - Ring bench row band_overlap; own row kvco_ratio (1.43, 1.35 and 1.63).
   * - L7
     - The common Q and Qb trim cannot remove skew inside the I pair or the Q pair. One 4-sigma device in a 2-fin
       crossing stage left 2.5 to 3.4 ps after trim at slow, and over 16 seeds the worst residual was 2.4 to 3.9
       ps, 1.8 ps of it from the ring's 3-fin inverters.
     - blocks rows
     - The ring's main inverters are 24 fins (eight times the area) with 16-fin latches, quadbuf's crossing stages
       8 + 24 fins, its chains larger, and the comparator's input pair 24 fins.
     - Buffers bench over 8 seeds at N = 12 and 18: 1.81 ps at tt and 1.02 ps at fast, met; 2.54 ps at slow, unmet
       after three recorded attempts and listed in ``signoff/pending``.
   * - L8
     - ck_i's duty was 50.6 to 51.1 % at slow with no mismatch and up to 53.9 % with one 4-sigma device.
     - blocks rows
     - Crossing stages at 8 + 24 fins for the ring's low swing, a 14 + 11-fin output stage, and cross-coupled
       inverters between ck_i and ck_ib, and between ck_q and ck_qb.
     - Buffers bench rows duty_low and duty_high: 47.5 to 50.8 % over seeds at the three corners.
   * - L9
     - The trim reached -15.4 / +8.8 ps from code 32 at 4.5 GHz at slow, with a step of 2.6 LSB at code 31 to 32.
     - margin
     - trim[5:4] is decoded into three thermometer units, the low bits are binary with switches in proportion, and
       the I pair carries the same elements fixed at code 32.
     - Buffers bench: the codes of both chop states over seeds lie between 24 and 40, none at an end. The mid-code
       step (0.18 ps against a 0.5 ps step) comes from a scratch deck at tt only.
   * - L10
     - The divider bench checked 2 and 3 periods a point, stopped at 10 GHz, and clocked the prescaler from an
       ideal pulse through a 4-fin inverter.
     - margin
     - At least 20 input periods a point, a sweep up to 7, 10 and 13 GHz at slow, tt and fast, clocked through
       quadbuf itself from eight tap sources with a real impedance and edge.
     - Divider bench rows prescaler_div4 and prescaler_div5; no tested point failed, so the figures are the
       ceilings tested.
   * - L11
     - The code that decided locked, static phase error and power had no tests, read_wrdata took nan, inf and a
       repeated column, and the package loop/ clashed with benches/loop.py.
     - margin
     - The decisions are in ``measure/lock.py``. read_wrdata rejects non-finite values and repeated names. The
       ngspice runner is the package ``spicerun``.
     - ``tests/test_lock.py``, ``tests/test_loop_bench.py`` and ``tests/test_edges.py``.
   * - L12
     - Every figure was labelled schematic, the preset band was a constant of the bench, the crossings came from
       decks outside the project, and ``make crossings`` did nothing.
     - margin
     - The loop bench finds the band by the logic's search rule at the hold voltage. The README names the source
       and run of every figure. ``make crossings`` is removed, and the crossings stand in ``signoff/pending`` as
       far as they are not run.
     - README; loop bench prints band and vhold_v.
   * - L13
     - .ci/run installed with pip into whichever python3 came first and checked no tool.
     - margin
     - A virtual environment under build/ is used for everything, and a missing PDK_ROOT, kit, OSDI model, ngspice,
       signoff or python3 stops the run with a message.
     - ``.ci/run`` on a clean clone.
   * - L14
     - The loop bench used 2,229 CPU-seconds at fast and make check took about 45 minutes on 8 cores.
     - blocks CI
     - Settling runs of 0.55 to 0.65 µs in place of 0.8 µs. The larger ring and the new benches cost more than was
       saved.
     - CPU of every bench in the README; listed in ``signoff/pending`` as ci-time while over the budget.
   * - L15
     - ``make`` stopped with Error 1 before it printed its table.
     - margin
     - ``make`` prints the table in every case and then returns the status of ``signoff sim``.
     - Makefile.

Review of the calibrated loop
-----------------------------

The calibrated loop was reviewed by reading, a clean-clone run, sixteen seeds that the buffers bench did not
use, altered copies of the logic and scratch decks. The items of the quadrature path are below. Items C6 to C20
concern the loop's lock detection, controls, benches and budget, and are entered with their repairs, which are
not built yet; ``signoff/pending`` lists them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - spacing_trimmed was judged on I to Q and Ib to Qb only. Over all four intervals the worst after trim was
       2.45, 4.33 and 2.49 ps at tt, slow and fast, where the row read 1.80, 2.52 and 1.07 ps.
     - blocks rows
     - Both spacing rows take the worst of the four intervals. The figure's test is turned round.
     - ``tests/test_quadrature.py`` (a die with I to Q right and Q to Ib off fails); buffers bench rows
       spacing_trimmed and spacing_untrimmed at every corner.
   * - C2
     - The detector nulled a + c against b + d and was blind to each pair's own skew (σ 1.46 and 1.93 ps at slow
       for the I and Q pairs).
     - blocks rows
     - Three trims (trim_i on the Ib chain, trim_q on the Qb chain, trim_iq on both Q chains) and pairing
       switches in qdet (qsel 0 to 3). The output keepers were cut to 6 fins so that a pair trim moves its own
       chain with one sign at every corner (failure note *Output keepers fought the pair trims*).
     - Buffers bench: the three codes found by the comparator's decisions at every corner, each interval's σ
       printed beside the worst.
   * - C3
     - Each chop state's search ends on the floor of its null and the mean rounded half up, so the kept code sat
       about half a step low. The step was 0.89 ps at N = 12 at slow.
     - margin
     - Banks of 7 units of 16 steps and 4 binary bits. The kept code is (c0 + c1 + 1)/2 with ties going down and
       up in turn.
     - Buffers bench (clean-clone run of fb19351, banks at half the first step): trim_iq 0.120 ps a step at slow, the pair trims 0.064 and 0.063 ps. A logic bench case with
       the null half a step above a code is not built and stands in ``signoff/pending`` (rounding-case).
   * - C4
     - With chop alternating in tracking, an error smaller than the comparator's offset was never corrected (up
       to 3.1 ps at slow).
     - loses calibration
     - The offset is cancelled by its own trim at qsel 3 before the clock searches and again between tracking
       rounds.
     - Logic bench cases with a drift inside the old offset and with the offset moving 3 mV after calibration.
   * - C5
     - Eight seeds at two N are eight dies, and offsets drawn in netlist order redrew every later device when one
       was resized.
     - blocks rows
     - Sixteen seeds, each offset drawn from the seed and the device's instance path, σ printed beside the worst;
       ``make mismatch`` runs 64 seeds at the three corners.
     - Buffers bench; ``make mismatch`` (recorded in the README).
   * - C21
     - duty_low reached 47.06 % at slow on sixteen other seeds.
     - margin
     - The trim banks loaded each chain's first node so that it swung only 0.08 to 0.52 V at slow and 4.5 GHz,
       where threshold offsets moved the duty by about 0.45 % a ps, and the bench's windows read before the
       edges settled after a code step. The banks step by half the earlier step, and the windows start 0.5 ns
       after a step at slow and 0.35 ns at tt and fast (failure notes *Chains slew-limited at slow by the trim
       banks* and *Buffers bench windows read before the edges settled*).
     - Buffers bench rows duty_low and duty_high at every corner, with the nominal duty and its σ printed.

Review of the changed plan
--------------------------

The changed plan was read once more by a reader who saw only the specification, the plan and the earlier
reviews. Items P3 to P5 are entered with their repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - 1 ps of pair skew is 2 mV at the detector at N = 12 at slow, so a comparator offset of 7.5 mV σ is worth
       3.75 ps to the pair trims, and one chop state of a die can clip while the other does not.
     - blocks rows
     - The comparator's offset is cancelled in its own units (qsel 3, both sides from one node) before any clock
       trim is searched. Each trim's reach is judged at the corner of its smallest step.
     - Buffers bench: offset code and step, each trim's reach against the untrimmed worst of its kind at every
       corner.
   * - P2
     - An offset trim loaded from the chopped clock codes converts through a gain that moves 2 to 3 times over
       corners and drifts with temperature.
     - loses calibration
     - The offset is searched directly at qsel 3, and again between tracking rounds, over 127 steps either way.
       The step is about 0.5 mV near code 0 and 0.28 to 0.35 mV on average to code 127.
     - Logic bench case with the offset drifting 3 mV after calibration; buffers bench offset codes.

Review of the quadrature design
-------------------------------

The design of the three trims, the pairing switches and the offset trim was reviewed before it was built by a
reader who saw only the specification, the plan and the design, by arithmetic and two scratch decks. Its items
continue the P series.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P6
     - Sixteen seeds at two N in 7 CPU-minutes leave about 13 CPU-seconds a sample, against a longer transient
       and some twenty decision decks.
     - blocks CI
     - One transient per sample with short windows, the three clock searches side by side in one deck per bit.
     - Buffers bench prints its CPU-seconds; README.
   * - P7
     - Windows at codes 0 and 127 only would never simulate mid-code, and the judgement at the kept codes is an
       interpolation.
     - blocks rows
     - A window at code 0 (mid-range) of all three trims gives the untrimmed figures. The kept codes are judged by
       interpolation between measured windows; a second transient at the kept codes is not run.
     - Buffers bench. The interpolation stands in ``signoff/pending`` (buffers-replica-filter).
   * - P8
     - Each clock trim raises its own side, so q = 1 lowers the code, while the offset search raises it on
       q = 1; one routine for both would drive every code to an end.
     - blocks rows
     - The sense of each search is stated in ``doc/logic.rst``.
     - Logic bench cases of known sign for each code.
   * - P9
     - Floor searches with ties rounded one way leave half a step of bias, 0.3 ps on Qb to I at slow.
     - margin
     - (c0 + c1 + 1)/2 with ties alternating.
     - Not built: a logic bench case with the null half a step above a code (``signoff/pending``,
       rounding-case).
   * - P10
     - A floor search of the offset leaves up to one step, which at fast, N = 12, is three clock steps of dead
       zone in tracking with a 0.8 mV step.
     - loses calibration
     - The offset step is about 0.5 mV near code 0 (7 bits a side). The residual is still up to one step, about
       0.23 ps at fast, N = 12, which is several clock steps of the pair trims there.
     - Buffers bench offset step; the residual stands in ``signoff/pending`` (offset-residual).
   * - P11
     - The offset step set on the nominal latch can shrink over temperature and supply, and sign-magnitude lines
       cannot make code -128.
     - loses calibration
     - The step is measured at every corner (0.28 to 0.35 mV on average, 36 to 44 mV of reach in the buffers
       bench) and the code is limited to ±127.
     - Model bench and buffers bench print the offset step at every corner.
   * - P12
     - The reach at fast is smaller than the first trim's, and the untrimmed figures at fast were guessed.
     - margin
     - The untrimmed mean and worst of each kind and each trim's reach are printed at every corner.
     - Buffers bench and ``make mismatch``.
   * - P13
     - At qsel 1 and 2 the ripple is a bias of up to 0.24 ps at fast, N = 12, and the bench's preset filters never
       see it.
     - margin
     - The detector's second pole moved from 1.6 to 3.2 ns (80 fF), which halves the ripple.
     - Buffers bench prints the ripple; the bench's preset filters stand in ``signoff/pending``
       (buffers-ripple-step).
   * - P14
     - A binary carry passes through intermediate codes, up to 8 steps on one edge with three binary bits.
     - margin
     - Not fixed. The thermometer units change one element at a time, but a carry inside the four binary bits
       can move one edge by up to 16 steps for the flip-flops' skew.
     - Stands in ``signoff/pending`` (trim-carry).
   * - P15
     - The status register was full, and the override and fail_trim in tracking were not stated.
     - blocks rows
     - status holds qvalid, and n_err is read back in bit 7 of ndiv. Registers 3, 5 and 6 hold the three codes
       and 7 the offset code. Both behaviours are stated in ``doc/logic.rst``.
     - Logic bench register cases.
   * - P16
     - A successive approximation never tries code 0 and always reads 127 as asking for more, and one chop state
       that clips shifts the mean with no flag.
     - false flag
     - One decision at the end code in each chop state; fail_trim only when both ask beyond the same end, and
       the end code is kept when one clips.
     - Logic bench cases one step inside and beyond each end.
   * - P17
     - Calibration adds about 1.6 µs, which leaves lock_time 0.1 µs under its aim.
     - margin
     - The offset search takes two cycles a bit. Calibration takes about 1.43 µs.
     - Logic bench prints lock_time at every N and corner: 3.87 to 4.29 µs from start to qvalid.
   * - P18
     - One percent of duty margin needs a σ of 0.6 % or less, and the extra node capacitance slows the slope.
     - margin
     - Nominal duty and its σ are printed at every corner.
     - Buffers bench.

Review of the trimmed path: budget and set-up
---------------------------------------------

The trimmed quadrature path and its plan were reviewed by reading, a clean-clone run of cc272a0 on 8 cores and one
pinned to two cores, altered copies of the logic and scratch decks. Items T6 to T11, U3 and U6 concern the sign-off's
cost, the model's parameters and the documents, and are entered here with their repairs, together with C9 from the
review of the calibrated loop, which sets the loop bench's cost. Items T1 to T5, T12 to T15, U1, U2, U4 and U5
concern the quadrature path's design and stand with its repairs, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T6
     - The buffers bench appended each device's ``delvtrand`` after the line's ``$`` comment, so the draws
       counted only because signoff strips comments from the cells; on the raw cells seeds 1 to 3 read nominal.
     - blocks rows
     - The draw goes in ahead of the comment.
     - ``tests/test_buffers_bench.py``: a line with a comment gets its draw ahead of it, comments change no
       draw, and the project's cells draw the same with and without their comments.
   * - T7
     - Clean-clone runs took 3.62 (dd390c5), 3.78 (cc272a0) and 4.14 (fb19351) CPU-hours; pinned to two cores
       cc272a0 took 120.9 minutes, past a 2-core CI's 120. The ring and pump decks printed no CPU and the faults'
       CPU was recorded as wall time only.
     - blocks CI
     - The savings of T8; every bench prints its CPU-seconds, the ring and pump decks from their own /proc stat
       line (``spicerun/deck_cpu.py``); the README gives each bench's and each fault's CPU and the two-core run.
     - The clean-clone runs of b1c0242 (README: 106.7 minutes and 3.41 CPU-hours) and a878424 (on a slower
       machine, 134.0 minutes and 4.31 CPU-hours) pinned to two cores missed the 100 minutes and 3 CPU-hours
       aimed at, so T7 stays open as ci-cpu in ``signoff/pending``.
   * - T8
     - The loop blocks were characterised three times a corner, the band search and ring fit twice, the
       Verilator harness built twelve times, and the loop and step benches ran 43 detector cycles of which 41
       only placed ``pfd_lockwin_s``.
     - blocks CI
     - ``model/pfd.sv`` reads lockwin lazily and the step modes leave it out, so the loop benches' blocks come
       from a three-cycle detector run; the harness and the logic testbench are built once by ``make check``
       before ``signoff run``, with a stamp of the tool, flags and sources that every bench checks (a missing
       or stale build fails the bench), and the band-search fault remakes both in its copy (``build`` key);
       band-search runs of 3.5 ns with the period read from 1.5 ns; the buffers bench runs each band once for
       both N; the ring characterisation reads shorter windows over all four outputs, whose convergence run
       is below; ``.options klu`` in the transient decks whose figures it leaves unchanged, never in a .noise
       deck, the comparator decision decks, the detector gain deck that presets them, or the settling runs,
       where it lost the time step at the first step limit (loop bench at fast, step bench at tt) and the
       reruns at 2 ps cost more than it saved. The frequency
       step stays a bench of its own: the locked row model_frequency_step reads the figure
       ``step.frequency_step_error_pct``, which only a bench named step can give, and benches share no
       results. The buffers bench's windows are not shortened: the settling study (``scripts/buffers_settle.py``)
       was built but not run to a record.
     - Tests of the stamps (``tests/test_harness.py``), of the step modes without ``pfd_lockwin_s`` and the reset mode that still needs it (``tests/test_compare.py``)
       and of the ring windows (``tests/test_characterise.py``); the ring windows' convergence run (``scripts/ring_settle.py`` on the model bench runs of c13ed96: every fitted period within 0.020, 0.082 and 0.050 % of windows of six periods read 400 ps and two periods after each step, at tt, slow and fast, against the 0.1 % asked); each
       bench's CPU in the two-core run (README).
   * - T9
     - ``model/params/*.txt`` predated the halved trim banks (tt: quadbuf_step_iq_s 0.162 ps against the
       bench's 0.092 ps), so the logic bench ran on parameters of other circuits.
     - margin
     - ``scripts/model_params.py`` copies each corner's file from a named model bench run, with the commit and
       run folder in its header. The regenerated fast file (pair steps of 0.022 ps) showed the logic bench's
       beyond-the-end cases placing their null inside the comparator's residual offset (failure note *Trim
       end cases sized on stale steps*).
     - ``model/params/*.txt`` (model bench runs of c13ed96); the logic bench on them in the two-core run.
   * - T10
     - ``make test`` and ``make check`` stopped with "No module named pytest" outside ``.ci/run``'s
       environment.
     - blocks CI
     - ``make``, ``make check`` and every recipe build ``build/venv`` when it is missing and run in it, with
       the tools' caches under ``build/``; ``.ci/run`` calls ``make check``. The two set-up commands head the
       README.
     - ``make`` and ``make check`` from a fresh clone with an empty HOME (README).
   * - T11
     - The README's results named dd390c5 and its table fb19351, the jitter totals no run, the figure of merit
       used 1.194 mW and 3.23 ps against the rows' 1.179 mW and 3.54 ps, and ``benches/spur.py`` typed in Kvco
       figures from an old ring run.
     - margin
     - One run named for each README table, the figure of merit from that run's rows, and the pump deck
       measures band 15's Kvco over the control window in its own run for the spur.
     - README; ``tests/test_spur.py`` (the gain read from the deck's log, once, as a positive number).
   * - U3
     - The budget's first per-bench figures were not honest: ten transistor cycles cost about 40 ns at 5.9 CPU-s
       a nanosecond, not 100 CPU-s a corner, and comparator decisions on a detector left to settle would cost
       about 1,900 CPU-s a sample.
     - blocks CI
     - Each bench prints its CPU-seconds and its parts' (blocks, quadrature, ring, reset and noise in the model
       bench; search, fit, settling, comparison, alignment and cycles in the loop bench), so that the budget is
       checked against measured figures. The decision decks of the coarse and fine searches belong to the
       quadrature path's repairs and are not built.
     - Each bench's CPU-seconds in the two-core run (README).
   * - U6
     - A later reading: the documents gave tt's lockwin sample delay for every corner, and as the flag's
       threshold, and a scratch deck's 0.5 mV offset step.
     - margin
     - Each corner's figures.
     - Model bench runs of a221d18; ``make mismatch`` on 3449d0c.
   * - C9
     - The loop bench ran four reference cycles of the whole transistor deck, where the specification asks for
       ten, and started each from the ring's own start.
     - blocks rows
     - Ten reference cycles in one ngspice session with the alignment run: the session pauses at the aligned
       state, kicks vctrl to the deck's own lock voltage and starts the cycles 12 ps off lock (the bench fails
       a start outside 10 to 20 ps), so the ring's start is simulated once. The static phase error is printed
       signed beside its magnitude.
     - Loop bench rows lock, static_phase_error and power at every corner in the two-core run (README).
