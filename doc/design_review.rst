Design review
=============

The plan was reviewed before design work by reading and arithmetic, then once more by a read that ran rough
scratch circuits of its own on the kit's models. A second review of the plan added cases S1 to S5, found by
reading alone. Each row gives the failing case, its severity, the fix taken (or the reason for none), and the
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
     - Buffers bench, not built yet.
   * - R5
     - At N = 12 the detector ripple, sampled at a fixed phase in lock, leaves up to 0.9 ps of offset.
     - blocks rows
     - A second pole of about 1.5 ns on each side of the detector.
     - Buffers bench (comparator clock stepped over one ring period), not built yet.
   * - R6
     - A six-bit trim search in transient costs 52 to 200 CPU-minutes a corner.
     - blocks CI
     - The null is found from two trim codes with the detector preset, then confirmed by decisions.
     - Buffers bench, not built yet.
   * - R7
     - The settled whole transistor deck takes close to two hours a corner.
     - blocks CI
     - CI runs the settling run on a fitted oscillator and ten transistor cycles at every corner. The settled
       whole deck is a make target (``make settled``), run at tt.
     - Loop bench at every corner; the settled run's figures in the README.
   * - R8
     - A live pump during band search pushed up to 40 µA into the hold divider, and the hold voltage sat off
       the window's centre.
     - loses lock
     - The detector is held in reset by ``en`` through bias and band search; the hold voltage sits at the
       frequency centre of a band.
     - The loop decks hold the detector in reset with ``en`` until the loop closes. The logic's band-search
       sweep is not built yet.
   * - R9
     - Sixteen-cycle windows cannot see an error below 6.25 %, and windows on div edges miscount.
     - blocks rows
     - Windows on ref's falling edge, the lockwin phase check, loss on a 256-cycle window, a 2 µs time-out.
     - Logic bench, not built yet.
   * - R10
     - fail_band from the search's count alone is raised for targets that band 0 or 15 can still reach.
     - false flag
     - fail_band only after a failed re-search that ended at band 0 or 15.
     - Logic bench, not built yet.
   * - R11
     - A low-power request during calibration leaves an unfinished code, and calibration with ``qen`` low sets
       fail_trim.
     - false flag
     - Low-power mode is acted on only in tracking; decisions are ignored while ``qen`` is low.
     - Logic bench, not built yet.
   * - R12
     - Near vdd - 0.2 V the header's gate drive falls below threshold and Kvco rises tenfold.
     - blocks rows
     - Control window of about 0.15 V to vdd - 0.35 V, where Kvco stays within 2 times of its design value.
     - Ring bench prints the Kvco range over the window; the loop bench fails where the lock voltage leaves it.
   * - R13
     - Chopped decisions disagree when the signal is below the comparator's offset, which stalls the search.
     - blocks rows
     - One search in each chop state, and the code is their mean.
     - Buffers bench and logic bench, not built yet.
   * - R14
     - The hold voltage came on only at band search, so the first count saw vctrl low.
     - margin
     - The hold voltage is on from the bias phase.
     - Logic bench, not built yet.
   * - R15
     - An inverted MC divides by 5P - S, which equals 4P + S only at N = 18.
     - blocks rows
     - Divider bench at N = 12, 15, 16 and 18, input up to 10 GHz.
     - Divider bench; its fault (an inverted MC) is not built yet.
   * - R16
     - The nearer of the last two bands, read literally, is not always the nearest band.
     - margin
     - The last kept and the last rejected trial are compared; band 0 or 15 is counted once more.
     - Logic bench, not built yet.
   * - R17
     - The ring swings only to its header's output, so a threshold slicer gave duties of 39 to 47 %.
     - blocks rows
     - The first buffer stage is driven by each complementary pair.
     - Buffers bench duty rows, not built yet.
   * - R18
     - The prescaler's load on p0 alone moved I to Q by 0.7 ps.
     - margin
     - Identical first stages on all taps; the prescaler is clocked from ``ck_div``.
     - Buffers bench with the divider running, not built yet.
   * - R19
     - Decisions taken at once after a trim change follow the previous code.
     - margin
     - Six reference cycles after each trim change.
     - Logic bench, not built yet.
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
     - Ring bench (band order); the comparator's sign from the buffers bench, not built yet.
   * - S1
     - With div leading ref by 1.5 ns, dn rises with div and both are reset shortly after ref, so a lockwin
       sampled only after ref never sees an early div, and lock can be declared with a large error.
     - loses lock
     - The detector samples up about 250 ps after ref and dn about 250 ps after div, and lockwin is the OR of the
       two. The logic captures it on ref's falling edge.
     - Own row lockwin_early_late (pump bench): lockwin with div 1 ns early, 1 ns late and on time, at three
       vctrl levels, at every corner. Lock and loss of lock with both signs in the logic bench, not built yet.
   * - S2
     - A hold divider at vdd/2 sits at the top of the control window, so a band chosen at the hold voltage can
       need vctrl above the window, where Kvco rises steeply.
     - blocks rows
     - The hold tap sits at 0.39 vdd, the mean of the bands' frequency centres measured by the ring bench
       (0.396 at tt, 0.367 at slow, 0.414 at fast).
     - Ring bench prints the centre of every band. The check that every N from 12 to 18 settles inside the window
       after a real band search needs the model and logic, not built yet.
   * - S3
     - The band is held in tracking, so supply sag and heating after lock must be taken up by vctrl alone. At tt
       a held band moved 8.7 % for vdd 0.665 V and 10.3 % for 125 °C, against a reach of 10 % to 11 %.
     - loses lock
     - Not fixed yet. Wider spans would push Kvco past 2 times, so the fix needs a flatter header or a re-search
       rule.
     - Still open; listed in ``signoff/pending`` until a ring row measures the drift at a held code.
   * - S4
     - Nothing defined what follows a loss of lock or an accepted ndiv change in tracking, so the clock could stay
       at the wrong frequency.
     - loses lock
     - The logic's rule: on loss of lock or an accepted ndiv change, raise qen, hold the detector in reset, turn
       the hold voltage on and restart from band search, from low-power mode too.
     - Logic bench, not built yet.
   * - S5
     - The prescaler loaded only the I phase, so its clock load, which changes with MC1, skewed I against Q in a
       way that the trim cannot remove.
     - margin
     - ``ck_div`` is taken through a small isolating buffer after the I stage, and identical dummy buffers sit
       at the same point of the Q, Ib and Qb chains.
     - Buffers bench with the prescaler switching, not built yet.
