Design failures
===============

Each entry is a failure met while building the first closed loop, with its cause and the fix taken. Figures name
the deck that showed them.

Oscillator and buffers
----------------------

No operating point with the bank or buffers attached
   A ring held by ``en`` with its bank or quadbuf gave NaN, and gmin and source stepping both failed. The cause
   was not isolated. Every transient that contains the ring now starts with ``uic``, so that no operating point
   is needed. The latched case of the ring bench sets its taps with ``.ic``.

Bank too wide
   The inverters alone reach about 14 GHz in band 15 at tt, so the first bank spanned 7:1. A fixed 1.2 fF on every
   tap brought it to about 3.9:1 (1.88 to 7.37 GHz in the ring bench at tt).

Bank capacitors in reverse order
   The largest capacitor sat on the decoded line of band 15, so steps grew from 4 % to 14 % and overlap fell to
   19 % at tt. The lines were reordered and resized from the measured frequency against bank capacitance. Steps
   still run from 5.4 % to 10.8 %, which leaves the overlap at slow open (see below).

Overlap at slow and Kvco ratio at fast (open)
   At slow the window is only 0.165 V wide and the spans are 10 % to 13 %, so adjacent bands miss by 1.5 % of a
   span (ring bench at slow). At fast, Kvco over the window of one band varies 2.4 times (limit 2). The rvt header
   that gave a flatter gain in core-only runs was dropped while the operating-point failure was blamed on it, and
   can be put back now that every deck uses ``uic``. Both rows stand in ``signoff/pending``.

Drift reserve (open)
   With band 8 held at 0.273 V at tt, the frequency fell 8.7 % for vdd 0.665 V and 10.3 % for 125 °C (scratch runs
   at tt). Half a step plus one count plus that drift needs about 17 % of reach each side of the hold voltage,
   against 10 % to 11 % available, and widening the spans that far would push Kvco past 2 times.

Bench lost its figures after reset
   A measured vector did not survive ``reset`` in the ring bench's control loop, which voided every figure. It is
   kept in a string variable.

Frequency settles slowly after power-up
   The loop bench's first ring fit ran 4.5 ns from ``uic`` and read 4.50 GHz where the whole deck ran at 4.44 GHz
   (tt, band 11, vctrl 0.297 V). The ring's frequency falls with a time constant of about 1.2 ns after power-up,
   so the fit's edges were too early. The fit now runs 8 ns and measures after 6 ns, which agrees with the whole
   deck within 0.03 %.

Divider
-------

No operating point at fast
   The TSPC held nodes leave the DC problem singular, so every point read no edges at fast. Every divider run
   starts with ``uic`` and skips its first cycles.

Leakage at slow
   With lvt devices the held nodes drooped to about 0.3 V at 1 GHz and 125 °C, and every period was wrong. All
   three divider blocks use rvt devices, and slow still divides at 14 GHz (scratch sweep).

Charge sharing in the merged stage of DFF2
   The pull-up's inner node shared charge onto a2 when qb2 fell during clk high, lifting it to 0.16 V. The clock
   PMOS was placed next to a2.

Charge sharing in the TSPC output stages
   A held-high qb fell to 0.47 V at precharge, at the NAND's threshold, through the low inner node of the two
   stacked NMOS. The clock NMOS was placed next to qb in every output stage.

Supply node named vdd in the bench
   The bench's supply node hid the ``vdd`` parameter inside ``.control``, so power came out as a waveform and all
   figures were held back. The supply nodes were renamed.

First period after reset missing
   At tt the first div edge after release came at 3.76 ns, so one period fell outside the check window at N = 18.
   The window is now (3N + 20) input periods.

Detector, pump and bias
-----------------------

Beta multiplier ignored its resistor
   The drain of the 8x device was left open. It was connected to pbias.

Up and down currents mismatched at the window's low end
   Plain mirrors mismatched by about 8 % at vctrl = 0.15 V, where the NMOS sink has only 0.12 V across it. A
   one-fifth replica held at vctrl and an amplifier that trims half of the sink now match them within 1.6 % over
   the window at every corner (pump bench).

Balancing amplifier out of headroom
   The first balancing amplifier left a 22 to 39 mV offset, 5 % mismatch at slow, because its input pair drove a
   gate near 0.34 V. It now trims a 10-fin slvt half of the sink, whose gate sits near 0.2 V.

Pump switch dropped 0.23 V
   The PMOS switch had too little gate drive at vctrl = 0.15 V. It is a 5-fin slvt device, matched in the replica.

No operating point with ff models at -40 °C
   A plain inverter's DC sweep returned its input once the output fell. The pump bench sets
   ``.options rshunt=1e9``. The ss crossing at -40 °C still has no operating point at vctrl = 0.15 V, so the pump
   bench fails there (open).

lockwin flagged zero error at fast
   The sample delay was only 50 ps with 1 fF loads. The delay stages now carry 3.5 fF.

Reset pulse too long at slow (open)
   The reset pulse was 100 ps at slow. Smaller delay capacitors brought it to 87.6 ps, still above the 80 ps
   aimed at, because the delay capacitors scale with cscale.

Failed level printed zeros
   A failed operating point at one vctrl level let the pump bench print zeros. The summary now needs all three
   levels, and the bench exits 1 otherwise.

Quadrature detector and comparator
----------------------------------

Comparator output on a source node
   The comparator's output nodes shared their names with phase sources in the detector bench, so the output
   inverter fought an ideal source. The sources were renamed.

Edge pair caught the wrong edge
   A fixed delay for both trigger and target caught a Qb edge before its Ib edge. The target is now timed from the
   trigger's own edge.

Closed loop
-----------

Operating point lost with a tight tolerance
   The settling run's operating point failed with ``reltol=1e-4``, and the phase integrator of the fitted
   oscillator had no DC path. The loop decks use the default tolerance, a 1 Tohm leak on the integrator, and
   ``uic``.

Time step lost at fast in the settling run
   With trap steps of up to 5 ps, the settling run at fast (ff models, -40 °C) stopped with "timestep too small"
   at the reference input at a different time in every variant tried (larger source resistance and capacitance,
   a PULSE source, ``rshunt``, gear). A 2 ps limit runs to the end, so the settling run takes 2 ps at fast and
   5 ps elsewhere, where 10 ps had failed at tt as well.

Filter charge read as a constant
   The first transistor cycles read the filter capacitors' currents through ``@c...[i]``, which ngspice kept at
   one value for the whole transient, so the charge against phase error had no slope. The charge is now taken
   from the filter's node voltages and the capacitances that the deck echoes.

First whole-deck cycles drifted 55 ps a cycle
   With the 4.5 ns ring fit (see above), the whole deck started 1.4 % slow and the feedback clock drifted 55 ps
   a reference cycle at tt. The longer fit removed it (div period 4.0009 ns at tt in the alignment run).
