Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix taken. Figures name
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

Overlap at slow, Kvco ratio at fast and drift reserve
   At slow the window was only 0.165 V wide and the spans 10 % to 13 %, so adjacent bands missed by 1.5 % of a
   span, and at fast Kvco over one band's window varied 2.4 times. With band 8 held at 0.273 V at tt, the
   frequency fell 8.7 % for vdd 0.665 V and 10.3 % for 125 °C, against a reach of 10 % to 11 %. The always-on
   3-fin header device kept every band close to its top, so the spans were narrow. The header is now a strongly
   starved 32 + 32-fin stack with a 2-fin floor device, and the bank's steps are about 7.4 % at slow. Overlap is
   73 % or more, Kvco varies at most 1.63 times over a window, and the drift reserve is 12.3 % or more (ring
   bench, three corners).

Header near threshold at the window's top
   Dropping the floor device with an lvt header gave a Kvco ratio of 3.8 to 4.7 over the window, because the
   header sits near its threshold at vdd - 0.35 V. The header and ring are slvt, and a 2-fin floor device keeps
   the top of the window above threshold.

Ring sized for matching lost the time step
   A ring of 192-fin main inverters, sized to bring its own pair skew below 0.6 ps at 4 sigma, stopped its
   transients at steps above about 5 ps. The 24-fin ring (eight times the first cut) was kept. Its own pair skew
   is about 1.3 ps at 4.5 GHz at 4 sigma in scratch seeds at tt, which stays listed.

Ring bench measured before the ring had settled
   The first ring bench measured 0.8 ns after a code change and 0.5 ns after each vctrl step, while the ring takes
   about 6 ns to settle within 0.1 %. Each band now starts from ``en``. A run at tt with twice the settling times
   moved every one of its 80 sweep points by at most 0.047 %.

Vectors lost with their plot
   ngspice vectors made in a transient plot vanish with that plot, and a vector named like a node (``scale``) was
   shadowed by it. Results are kept in the const plot and handed on as strings.

Stiff control nodes stopped the ring bench
   A 100 Ω source into a few femtofarads on vctrl and the band bits stopped runs with "timestep too small" at
   steps of 5 ps or more. Those nodes are driven directly, and the band, drift and start runs are capped at 3 ps.
   The divider run takes 25 steps a ring cycle up to 5 ps, which it finished at every corner (4.8 ps at tt).

Equal crossing stages gave a short duty
   Equal 16 + 16-fin crossing stages gave duties of 45 % to 48 % at tt, because the ring's taps swing only to the
   header's output (about 0.36 V at tt) and the pmos never turns off. The stages are 8 + 24 fins.

Duty and spacing at slow
   Duty fell to 46.7 % at slow, N = 18, because the output pmos is weak at slow. Cross-coupled inverters on the
   inner nodes fixed the duty but raised the slow spacing from 2.54 ps to 3.44 ps, because those nodes have slow
   edges. With a 14 + 11-fin output stage and the coupling at the outputs, duty is met and the spacing after trim
   is 2.54 ps at slow, still above 2 ps. The three sizings (2.54, 3.44 and 2.54 ps at slow, buffers bench) are
   the recorded attempts on that row, which stays listed.

Spacing at slow with doubled wire loads
   With wire = 2 the trimmed spacing at slow is 3.14 ps (buffers bench, seed 67 at N = 18), against 2.52 ps with
   wire = 1. The Ib-to-Qb interval is 3.14 ps long and the I-to-Q interval 1.89 ps short, because the skew inside
   the I pair differs from that inside the Q pair and the common trim moves only their mean. The doubled loads slow
   the edges at slow, so the same threshold offsets give more delay. No fix is taken. The row is open with wire = 1
   as well (see above), and a resized quadrature path must be checked with wire = 2 too.

Binary trim not linear
   Each trim element's wire and switch capacitance made the low bits weak (0.29 against 0.52 ps a step) and the
   top bit short, and a run that turned bits off left floating plates. The upper two bits are decoded into three
   thermometer units, the low capacitors were enlarged and their switches sized in proportion, and the bench only
   ever adds units during a run.

Output keepers fought the pair trims
   With the trim banks on the Ib and Qb chains alone and 16-fin keepers between each pair's outputs, a bank at
   +63 moved I by +8.6 ps and Ib by +4.5 ps at tt, so the I-to-Ib interval fell where it was meant to rise. Driving
   the I chain's bank with the complement code gave +6.8 ps at tt but -9.2 ps at slow, a sign that the logic
   cannot follow. Without keepers every bank moved its own chain alone (+10.0 ps at tt, +4.9 ps at fast), but the
   nominal duty was 51.7 %, 47.6 % and 53.3 % at tt, slow and fast. With 6-fin keepers the sign is the same at
   every corner (+4.0 ps at tt, +2.2 ps at fast, about +9.6 ps at slow) and the nominal duty is 50.7 %, 48.3 % and
   51.6 %. Scratch decks of the ring at band 4 and 12 with quadbuf and the detector, one window a code.

   Three more arrangements were tried in the same decks and none is kept. A P-heavy output stage (24 + 6 fins)
   with 16-fin keepers gave one sign at every corner but a nominal duty of 54 % to 55.7 %. N-heavy keepers with
   it (16 + 32 fins) turned the sign at tt and fast again. Keepers moved ahead of a final buffer centred the duty
   within 49.25 % to 49.59 % at the three corners, but the sign turned between tt and slow once more. A switch
   between the node and its capacitor, as in the band bank, in place of one from the capacitor to ground, lost
   edges at slow in the buffers bench and cut trim_i's step at tt to -0.02 ps.

Trims on all four intervals at slow
   The buffers bench (16 seeds, N = 12 and 18) meets spacing_trimmed at fast with the 6-fin keepers, met it at tt
   in one version of the bench, and misses it at slow. These runs at all three corners are the recorded attempts on the row with three trims:
   6-fin keepers with the banks on Ib and Qb, first with the ring started 0.45 ns ahead of the windows at every
   corner (2.11, 3.74 and 0.83 ps at tt, slow and fast), then with 1.0 ns at slow and 0.6 ns at tt (1.49, 5.43
   and 0.97 ps); and 16-fin keepers with the banks on I and Q (2.64, 16.7 and 1.75 ps, the pair trims running
   the wrong way at slow). With the codes only rising through the run, 6-fin keepers read 2.33, 9.54 and 0.98 ps
   (clean-clone run of 574687b), and 16-fin keepers 18.2 ps at slow. At slow, with either keeper, the untrimmed pair skews reach 12 to 13 ps, the
   duty's σ over seeds is 2.2 % to 2.4 % (0.6 % to 0.9 % at tt and fast), and the edges of one window miss the
   fit through all three windows by 6.7 to 17 ps, where tt and fast miss by 1 to 3 ps. So duty_low reads
   41.0 % at slow. The cause was not found in these attempts. The single-trim design with 16-fin keepers kept
   duty_low at 47.48 % at slow, so the banks' elements that are off, whose plates float, were suspected. The
   cause was found later and is in the next two notes.

Chains slew-limited at slow by the trim banks
   At code 0 every chain carried eight 2.95 fF units, so at slow and 4.5 GHz its first node swung only 0.08 to
   0.52 V of 0.665 V. At that slope a threshold offset in the ring, the crossing stages or the chain's stages
   moved the duty by about 0.45 % a ps, and the steady duty over 16 seeds read 43.3 % at worst with a σ of 2.5 %.
   The node also kept its last few edges, so the chains took three periods to recover from a code step. Self-heating
   is off in the model cards (``shmod = 0``), and the off elements' plates drifted by about 8 mV/ns without moving
   the duty by more than 0.03 % over 12 ns, so neither was the cause. The banks now step by 0.0725 fF, half the
   earlier step. With that, the buffers bench of cb14c03 (windows 0.5 ns after a step at slow) at slow read duty 47.13 % to 51.52 % and spacing_trimmed 1.871 ps,
   and at tt 1.242 ps, but each trim's reach fell by about 40 % at slow and tt and by about half at fast, where
   spacing_trimmed read 2.065 ps with trim_i ending at its range on 20 of 32 samples.

Buffers bench windows read before the edges settled
   The bench's windows started 0.12 ns after each code step, but the edges settle over about three periods. At
   slow, N = 18, a window read the duty up to 3.4 % below the steady value and edges up to 17 ps off the fit
   through the three windows, which the previous note's figures at slow contain. At tt, with the wider banks, qb's
   edge was 2.2 ps from its settled place 0.14 ns after a step and 0.36 ps at 0.36 ns. The windows now start
   0.5 ns after a step at slow and 0.35 ns at tt and fast.

Buffers bench windows not shortened
   scripts/buffers_settle.py held every window 0.9 ns after its step and read the edges' delays after the ring's
   tap at starts from 0.15 to 0.9 ns, against the reading at 0.7 ns (all 32 samples a corner, the cells and lock
   points of the clean-clone run of b1c0242, script run on f8acf8e). The largest move of a delay over every
   sample, window and phase was:

   ======  ======  ======  ======  ======  ======  ======  ======  ======
   corner  0.15    0.25    0.35    0.45    0.50    0.60    0.80    0.90
   ======  ======  ======  ======  ======  ======  ======  ======  ======
   tt      0.073   0.073   0.069   0.069   0.069   0.059   0.065   0.065
   slow    1.754   0.387   0.315   0.055   0.055   0.035   0.036   0.036
   fast    0.114   0.114   0.114   0.104   0.104   0.104   0.106   0.106
   ======  ======  ======  ======  ======  ======  ======  ======  ======

   Figures are in ps. At tt and fast the readings after 0.7 ns differ from it as much as the early ones, so a
   window's placement alone moves a delay by 0.065 ps (tt) and 0.106 ps (fast), and no start is within 0.05 ps.
   At slow the edges settle by about 0.45 ns, and the 0.5 ns in use reads 0.055 ps from the 0.7 ns reading. The
   windows were therefore left as they were.

Buffers bench decisions on earlier, KLU decks
   scripts/buffers_decisions.py took every comparator decision of the same runs again with the clock edge, stop
   and read 40 ps earlier and on KLU. Of 2,218, 2,218 and 2,196 decisions at tt, slow and fast, 29, 78 and 17
   turned (script run on f8acf8e). On KLU alone, with the bench's timing, none turned at any corner, but the
   decks at tt took 182.0 CPU-s on KLU (beside the test suite on the same cores) against 178.2 on the default
   solver, so no saving was shown. The decision decks keep their timing and the default solver.

Edge reference at a clock's edge
   With the smaller banks, a clock's rising edge fell within 1 ps of ph0's rising edge at tt (N = 12) and at slow
   (N = 18), so a reference period held no edge or two of that clock, and the bench stopped. The bench now takes
   ph0 or ph1 as the reference, whichever lies further from every clock's rising edges.

Port list of 100 nodes
   quadbuf with a bank on every chain driven by a code and its complement had 106 ports, and kunqgen 131. ngspice
   reads the 100th and later nodes of an instance line as parameters and wrapped the supply in braces, so every
   stage of quadbuf ran from a node called ``{vdd}`` and the clocks sat at 0.09 V. A bare test subcircuit showed
   the limit at 100 nodes. The banks use 7 thermometer units and 4 binary bits (11 lines a code), and the
   complement lines were dropped with the keepers' change above, so quadbuf has 49 ports and kunqgen 74.

Input-swap switches left an offset
   The comparator's chop switches at its inputs left up to 5.5 mV that chopping does not cancel. nmos-only 8-fin
   input switches and 4-fin output-swap switches leave 1 mV or less.

Comparators disagreed through a shared clock driver
   The buffers bench's confirmation disagreed 14 times at fast because all comparators shared one clock driver,
   so the edge changed with the number of cases. Each comparator has its own driver.

Bench lost its figures after reset
   A measured vector did not survive ``reset`` in the ring bench's control loop, which voided every figure. It is
   kept in a string variable.

Frequency settles slowly after power-up
   The loop bench's first ring fit ran 4.5 ns from ``uic`` and read 4.50 GHz where the whole deck ran at 4.44 GHz
   (tt, band 11, vctrl 0.297 V). The ring's frequency falls with a time constant of about 1.2 ns after power-up,
   so the fit's edges were too early. The fit now runs 8 ns and measures after 6 ns, which agrees with the whole
   deck within 0.03 %.

Divider run of the ring deck stopped at 5 ps
   With quadbuf's trim banks in place, the ring deck's divider run (band 15 at the window's low end through
   ck_div, prescaler and counters) stopped on 'timestep too small' at the ring's supply node at 29 ns at tt,
   where its step was capped at 5 ps. It is capped at 3 ps, as the band runs, and the deck passed at tt
   (333 CPU-seconds).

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

TSPC decks stopped on long steps
   With steps over about 4 to 5 ps, ngspice stopped the divider decks at random points with "timestep too
   small", as Newton's iteration diverged past a fast internal edge. Gear, xmu, rshunt, itl4 and looser
   tolerances did not help. The step is capped at 5 ps (4 ps at ff), and a run that stops is repeated at 0.95,
   0.9, 0.8 and so on of the step.

Net names clashed in the sweep deck
   The tap net p4 clashed with the counters' program bit p4, and ngspice reported that the device already
   existed. The program nets are named program, swallow0 and swallow1.

Divider bench over its CPU aim
   The count at every N from 12 to 18 needs about 2,100 input periods at 20 steps each, and the step can't exceed
   5 ps. Three tries (a 5 ps step with halving, a 4 ps step at ff, fewer sweep points) brought the bench to 279,
   239 and 485 CPU-seconds at tt, slow and fast, against 240 aimed at. The count runs at a 10 GHz input for that
   reason.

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
   ``.options rshunt=1e9``.

No operating point at the ss crossing
   At ss, 0.665 V, -40 °C with the passives at -20 %, the pump bench's held run at the middle vctrl level finds no
   operating point: gmin and source stepping end with NaN at every node. The deck before the lock runs passed the
   same point, and taking out its one unused source alone (the stated Kvco) made it fail, so the convergence
   there is marginal and hangs on the matrix order. ``itl1``, ``gmin``, ``gminsteps`` and ``srcsteps``,
   ``noopiter``, KLU and ``pivrel`` did not help, and a ``.nodeset`` of the detector's reset state moved the
   failure to the low level. A transient power-up from zero at that point and four others around it settles to
   one state, and an operating point started from that state converges at once to it, so only the solver was
   at fault. The deck now sets a ``.nodeset`` of the filter's integral node to the level, where C1 holds it at DC,
   and the bench runs whole at the crossing with its figures at tt unchanged.

Spur tone below the tolerance
   The lock run's tone at the reference is a residue below a microvolt of pulses near 100 µV on vctrl. At the
   default ``reltol`` the low level at tt read 0.23 µV, at 1e-4 0.35 µV and at 2e-5 0.38 µV, the same with a
   2 ps step, while the worst level stayed at 0.94 µV. At 2e-5 the operating point was lost at the ss crossing,
   so the lock run takes 1e-4.

Spur read from a div narrower than ref
   A lock run that kept the held run's div pulse, which falls 0.5 ns before ref, read -87.9 dBc at tt against
   -89.2 dBc with div as wide as ref, and -90.6 against -97.8 dBc at the low level, because the two falling edges
   reach vctrl at different times. In the lock run div now has ref's width, so the figure holds the detector and pump
   with edges that meet, and a divider whose output falls away from ref's falling edge adds to it.

lockwin flagged zero error at fast
   The sample delay was only 50 ps with 1 fF loads. The delay stages now carry 3.5 fF.

Reset pulse too long at slow
   The reset pulse was 100 ps at slow, then 87.6 ps with smaller delay capacitors, because gate delays and the
   cscale capacitors spread 2.07:1 from fast to slow against a 2:1 window. A first resistor of 20 kΩ into a bare
   gate gave only about 5 ps of RC. The delay is now 22 kΩ into an 8-fin gate capacitor with two stages removed
   and the reset loop at 2 to 4 fins, which gives 50, 61 and 42 ps at tt, slow and fast (76 ps at slow with
   wire = 2 in the pump bench).

Hold divider switches
   Switching both legs of the hold divider dropped 64 and 72 mV across the switches at slow, put the tap at
   0.418 vdd and let it float to 0.65 V at 125 °C with both off. An nmos switch sits in the bottom leg alone, an
   always-on pmos matched in the leg ratio sits in the top leg, and an nmos alone passes the tap.

Pump bench step and accuracy
   A 5 ps step with the default charge tolerance moved the mismatch from 0.78 % to 0.99 % at tt, and trap with a
   tight tolerance aborted at fast. The bench uses gear with a 10 ps step, which agrees with a 1 ps run within
   0.01 points and 0.1 ps.

Failed level printed zeros
   A failed operating point at one vctrl level let the pump bench print zeros. The summary now needs all three
   levels, and the bench exits 1 otherwise.

Quadrature detector and comparator
----------------------------------

Switched capacitors too small for the offset trim
   A capacitor on one input drain of the StrongARM moves its threshold by about 110 mV/fF, so a 1 mV step needs
   9 aF. Behind a switch the plate's own 0.15 fF of wire keeps most of such a capacitor when the switch is off,
   which left an effective step of a few aF. The trim is an nmos capacitor from each drain to its active-low
   control line. With 6 fF fixed on each drain one fin moved the threshold by 0.5 mV in a deck with a single
   trim device a side, but the 127 fins a side that are off at code 0 load the drains as well, and the buffers
   bench read 0.08 to 0.16 mV a step, so offsets ran to the end of the code. Without the fixed capacitors a step
   is about 0.5 mV near code 0 and code 127 reaches 37 to 43 mV at the three corners (scratch deck of the
   nominal comparator, thresholds to 2 mV).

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

Detector lost the time step in loop runs
   The settling run and the whole deck lost the time step now and then at 4 to 10 ps steps (reported at
   ``ref_in`` or ``band0``). Runs without the detector finish, and other source impedances, KLU, vntol, rshunt and
   gear did not help. The cause is not found. Each corner has a list of steps, and a run that stops is repeated
   at the next smaller one, which costs CPU when it happens.

Supply step at start
   A supply step with ``uic`` failed at 15 ps. The supply ramps over 100 ps.

Alignment and cycles at different steps
   An alignment at 4 ps followed by cycles at 2 ps read a div period 0.11 % short, because the ring's period moves
   by 0.2 % to 0.3 % with the step. Both runs now retry together at one step.

Slow settling tail
   The filter's zero at a fifth of the crossover gives a tail of about 130 ns, and in 0.5 µs the spread at slow
   was 4.5 ps. The settling runs are 0.55 µs at tt and fast and 0.65 µs at slow.

Div period off by 0.066 % at tt
   With the new lock test, the ten cycles at tt read a mean div period 0.066 % short of 4 ns, so the loop did not
   count as locked. The alignment run had taken the deck's period from its second div period, while the ring and
   vctrl were still settling from the start. It now takes the third div period, and the cycles start there.

Keywords as names in the models
   ``ref``, ``table``, ``cross``, ``inside`` and ``before`` were used as names in the first models and testbench,
   and SystemVerilog reserves them. They were renamed (the model's reference clock is ``ref_clk``). Verilator
   5.046 also has no ``$abs``, so the models use their own ``magnitude()``.

Verilator stopped on a call in an intra-assignment delay
   A function call inside the delay of a nonblocking assignment in the quadbuf model stopped Verilator with an
   internal error ("Unexpected Call"). The delay is computed into a variable first.

Tracking never seen by the harness
   A variable declared with an initialiser inside an ``always`` block is set once at time zero, so the harness's
   record of the state never changed and the lock from reset never ended. The variable is now assigned in the
   block.

Ring bench cheaper by longer steps
   To bring the ring bench below 500 CPU-seconds a corner (it measured 613 at tt on an idle machine: 272 in the
   50 ns divider run, 243 in the band sweep), the step cap was raised. At 6 ps everywhere the band sweep lost the
   time step at band 2 at tt. With 3 ps kept in the sweep and drift runs and the divider run at 25 steps a ring
   period, tt cost 594 CPU-seconds, but the divider run read the ring 0.59 % slower and counted one period less,
   so the change was not kept. The deck is unchanged.

Version checks in .ci/run
   ``iverilog -V | head -1`` under ``pipefail`` failed when ``head`` closed the pipe, so the check reported an old
   Icarus on a machine with version 13. The versions are now read into a variable first.

Loop and step figures moved from cc272a0's
   With the same circuits, the loop and step rows of the clean-clone run of b1c0242 differ from cc272a0's in two
   ways. The ten transistor cycles start 12 ps off lock and are judged on one line through ten charges, where
   four cycles started alternately 15 ps early and late: static_phase_error reads 3.39, 2.54 and 3.13 ps at tt,
   slow and fast against 3.42, 2.35 and 2.64, and the mean div period error, now signed, reads about -0.03 %,
   which is the loop taking up the 12 ps start over the ten 4 ns cycles (12 ps in 40 ns), against below 0.01 %
   for the dithered start. The ring fit now comes from band-search runs of 3.5 ns with the period read from
   1.5 ns, and the blocks from a three-cycle detector run: at fast the fitted Kvco moved from -13.909 to
   -13.916 GHz/V and the settling run's start from 236.87 to 236.63 ps (cc272a0's loop bench at fast run again
   here), and its final error from +0.789 to +0.788 ps. The comparisons take settling to within 10 ps of the
   final value, so model_phase_step reads 9.90, 9.75 and 12.01 % against 9.47, 8.80 and 12.13, and
   model_frequency_step 4.21, 7.91 and 4.23 % against 4.28, 7.71 and 4.16; every one stays under its 20 %.

KLU lost the settling runs' time step
   On KLU the settling run lost its time step at the first step limit in the loop bench at fast (3 ps) and the
   step bench at tt (4 ps), and both were run again at 2 ps (clean-clone run of 22e2cce). At fast the final error
   then read -0.62 ps and model_phase_step 7.43 %, and the two reruns cost more CPU than KLU saved elsewhere. The
   settling runs are back on the default solver, which holds the first step limit at every corner as in
   cc272a0. KLU was not the cause of the figure itself: the same 2 ps deck at fast reads the same final error
   to the femtosecond on either solver.

Model bench
-----------

Equality in the ring characterisation's control section
   The deck that sweeps every band in one run sized each band's windows with ``(j == 0)`` and ``if b == 15``,
   which ngspice's control language does not parse, so every window after the first was measured with the
   previous value. The comparisons are written with ``eq``, and any ``error:`` in the log fails the run.

Start run too short at slow
   The ring's start delay needs twelve periods after enable, and band 8 at 0.39 vdd runs at 2.5 GHz at slow, so a
   5 ns start run held eleven. The start run is 8 ns.

First window of band 15 still settling
   Band 15 is sized from the start run and its first window held nine edges whose periods spread by 1.26 % as the
   ring settled. The frequency is taken from the last three periods of each window.

Detector common mode read past the run's end
   The deck's stop time was written with seven digits, a few femtoseconds before the stop that the measurement
   computed, so the last period lay outside the waveform. The common mode is taken over the period that ends at
   the waveform's last point.

Model edges on whole picoseconds
   Verilator 5.046 turned ``$realtime * 1e-12`` into an integer expression, so every model read the time floored
   to whole picoseconds and the phase step settled tens of picoseconds off. The models read the time through a
   real variable (``now_s()``), and their edge files now hold femtosecond times.

Pump points lost at the ss crossing
   The loop blocks' static deck, which the model, loop and step benches share, set each pump point as an
   operating point of its own. At ss, 0.665 V, -40 °C with the passives at -20 %, seven of the sixteen points
   found no solution (trouble at ``xpump.sink_mid``), and ``rshunt`` and ``itl1`` did not help, so the model
   bench stopped there. Each side is now a DC sweep from the top of the grid down, every point starting from the
   one before (a sweep upward failed at its first point). The sweeps gave the same currents as the separate
   points within 0.004 % at the ff crossing and within 0.003 % of the committed tt parameters, the model bench
   at tt gave the same lock_time (2.904 µs), and the model bench at the ss crossing runs.

Pump model stopped at its grid
   In the unreachable-band case the loop drives vctrl toward ground, past the pump bench's lowest point
   (0.05 V), and the pump model stopped on its grid assertion. Past the grid the sinking side now falls linearly
   to zero at ground and the sourcing side to zero at vdd, as the transistors do, and only a vctrl outside the
   rails stops the model.

Frequency step judged over different spans
   At slow the step bench read 23.45 % (model settling 527 ns against 427 ns). The transistor run stops once its
   error has spanned less than 10 ps for 110 ns (at 570 ns), and the model ran to 1.5 µs, where its final value is
   16.8 ps against 4.4 ps at 570 ns, so the two settling times were measured to different final values. The model
   is now judged over the transistor run's span. Over the same span the model settles in 414 ns. The model's own
   static phase error at slow (16.7 ps after 1 µs, against -2.3 ps in the 0.65 µs settling run) stays listed.

Loop bench over its CPU share
   The whole-deck part of the loop bench cost 563 CPU-seconds at tt, with the alignment run losing the time step
   at 4 ps and rerunning at 2 ps. The steps are now tried per corner (3 then 2 ps at tt and slow, 2 then 1 ps at
   fast, where 3 and 2.5 ps lost the time step), the alignment run takes the deck's period from the ring's edges
   after the third div edge and ends 2 ns sooner, and the transistor cycles are four, not ten: the first four of
   ten at tt gave the static phase error within 0.04 ps and the pump gain within 0.07 µA of all ten. The bench
   cost 623, 695 and 871 CPU-seconds at tt, slow and fast in runs beside other work. Six cycles cost 903 at fast.

CI over its 30 minutes
   The clean-clone run took 35.5 minutes: 21 for the spec check, bound by the total CPU time over eight cores, and
   14 for the faults, which run one after another, each as long as its slowest corner (the model bench about
   9 minutes under the starved bias, the divider bench 4). The model bench now measures its three groups of
   blocks and builds its harness side by side, each in a folder of its own, and the divider bench runs its
   count and sweep runs four at a time the same way. At tt the model bench took 179 s in place of about 500, and
   the divider bench 47 s in place of about 140, with the same figures. Verilator builds at -O1. The next
   clean-clone run took 22.8 minutes and 2.33 CPU-hours (spec check 922 s, faults 432 s).

Ring windows read before the period settled at slow
   To save CPU the ring characterisation's windows were cut from four periods (of which the last three were read)
   to one and a half periods over all four outputs' rising and falling edges, read 150 ps after each level step.
   At tt every period was within 0.053 % of a run with windows of six periods read 400 ps after each step, but at
   slow 28 of 64 read more than 0.1 % long, up to 0.34 % at the top of the control window (band 5 at 0.315 V),
   where the first period after a step ran 0.2 to 0.5 % long and the second within 0.01 % (scripts/ring_settle.py
   on model bench runs of 5402a56). Read one period after the 150 ps as well, the fast bands at slow still ran up
   to 0.107 % long, where only about 0.4 ns had passed since the step (runs of b1aa7fa). Each window is now read
   400 ps and one period after its step, and the convergence run's long windows 400 ps and two periods after
   theirs: every period is within 0.020, 0.082 and 0.050 % of the long run at tt, slow and fast (runs of
   c13ed96).

Ring windows' extra period
   The ring characterisation's windows waited one period on top of their 400 ps after each level step, which
   costs most at the slow bands. Read 400 ps after each step and 450 ps after ``en`` with no extra period (the
   first window read 250 ps after ``en`` had run 0.12 % long at slow in windows taken from the long runs), the
   periods were within 0.016 and 0.054 % of the long runs at tt and fast, but at slow the upper levels of bands 9
   to 15 ran up to 0.116 % long (band 14 at 0.315 V, runs of 76acd6f). A step's slow tail carries into the next
   level once the windows are short, which the long runs' own waveforms, where each level is held for eight
   periods, do not show. At slow, waits of 550 ps, 650 ps and 400 ps with half a period gave 0.099, 0.088 and
   0.096 %. The windows are now read 650 ps after each step with no extra period, and every period is within
   0.016, 0.088 and 0.054 % at tt, slow and fast (model bench runs of a221d18 against the long runs of
   scripts/ring_settle.py at 76acd6f, whose deck is the same). The bands' frequencies moved by at most 0.030,
   0.013 and 0.069 % from b1c0242's, and the jitter figure by -0.51, -0.06 and -0.43 % (3.615, 4.511 and
   3.058 ps); lock_time (4.004, 4.304 and 4.320 µs) and model_settles are unchanged. The ring deck's time points
   fell by 4.9 % at tt and 12.7 % at slow, and rose by 4.4 % at fast, where 650 ps is longer than 400 ps and
   a period for every band.

Kicks two periods apart in the impulse runs
   With the impulse runs' kicks two periods apart instead of three, the runs are 28 % shorter, but at tt the ISF
   rms at N = 12 read 1.9 % higher and the jitter at N = 12 2.9 % lower (scripts/isf_settle.py on the model
   bench run of b1c0242 at tt). The kicks stay three periods apart.

Comparator decisions with no operating point at fast
   With the detector gain deck on KLU and its two qsel 1 cases left out, the common level that presets the
   comparator's decision decks moved, and at fast one decision deck found no operating point at its first time
   point ('timestep too small', model bench at fast). The gain deck and the decision decks keep cc272a0's cases and
   the default solver; KLU stays on the buffer and pole decks only.

Quadrature logic
----------------

Offset search in tracking ran with chop high
   Tracking toggles ``chop`` every cycle and the first version entered the offset search between rounds with
   whatever chop state it had. With chop high the comparator's offset changes sign, so the search ran to -127 for
   a positive offset and the offset-drift case of the logic testbench failed at every corner (stand-in quadrature
   models, before the model bench had measured the new parameters). The loop now sets ``chop`` low on entering the
   offset search.

Detector model read its parameters in loop-only runs
   The loop bench's model step comparisons run the loop alone, whose parameter file holds no quadrature
   figures, and the detector model read them as soon as its enable was high, so the run stopped on a missing
   qdet_gain_v_per_s (loop bench at tt). The model now reads its parameters at its first whole set of
   intervals, which a run with no quadrature clocks never reaches.

Testbench cases written against stand-in parameters
   With the parameters measured by the model bench, four cases failed at tt and fast. The cases for a null one
   step inside the low end found codes 2 to 4 steps up, and the one four steps beyond it set no fail_trim,
   because the detector latches' own offset (-0.36 mV at tt) moves the nulls of qsel 1 and 2 by up to four pair
   steps, and the offset search at qsel 3 cannot see it. The cases now allow for that shift, and the case
   beyond the end moves its null out by as many steps. The drift case waited 750 cycles for up to 32 steps of
   trim_i, which tracking serves a third of the time, so it now waits 64 cycles a step more. At fast it still
   stops three steps short, where tracking's dead zone is wider than a step; that case stays a listed miss.

Trim end cases sized on stale steps
   The cases with a null beyond a trim's end placed it four steps plus the detector's offset beyond the end. With
   the parameter files regenerated from the model bench (the pair steps at fast 0.022 ps, from 0.040 ps in the
   stale files), trim_i_low_beyond and trim_q_low_beyond set no fail_trim at fast: half a comparator offset step
   (0.21 mV) is about three pair steps there, and one chop state adds it to the detector's offset, so the null was
   not beyond the end in both. The cases now place the null beyond both offsets; every case passes at all three
   corners' parameters. With the stale detector offset (-0.51 mV) beside the new steps, the cases one step inside
   the high end raise fail_trim, because their null is not moved in by the detector's offset; that mix of files
   is not a corner's, and the cases stay as they are.

Logic flow
----------

Slack read in seconds
   The flow bench's first OpenSTA script took the worst slack from ``sta::worst_slack_cmd``, which returns
   seconds, so both corners printed 0.0 ps. The script now reads ``worst_slack``, which returns the units set by
   ``set_cmd_units`` (ps), and a slack beyond 10⁶ ps stops the bench as a design with no timed path.

Flow over its CPU share
   The flow bench cost 440 to 622 CPU-seconds on 4 cores, depending on the other work on the machine (535 through
   ``make flow``), against the 480 planned. The detailed router takes 270 to 310 of them. It starts from about 320
   violations at the cells' pins on M2 and M3 (end-of-line keep-out and spacing) and needs four iterations to clear
   them. Global routing with its pin access takes about 50, and each of the other steps 4 to 15, most of it reading
   both corners' Liberty. A core utilisation of 30 % and a placement density of 0.45 in place of 40 % and 0.60
   still started the router at 347 violations and cost 448 CPU-seconds on 2 cores, and ABC's area script gave 1583
   cells in place of 1581, so neither was kept. The figures are recorded and the flow is unchanged.

Period fault over its CPU share
   With the reference period written in ns, the flow repairs setup against a 4 ps clock after the clock tree
   and after global routing, and the faulted bench cost 591 to 833 CPU-seconds on 4 cores, against the 480
   planned. It still ends, with both slack rows failing, so it was kept.

Jitter estimate
---------------

Jitter moved with the ring's new windows
   The jitter row reads 3.63, 4.51 and 3.07 ps at tt, slow and fast against cc272a0's 3.60, 4.52 and 3.07
   (model bench runs of c13ed96 and cc272a0 at tt here). At tt only the ring's share moved, from 3.061 to
   3.098 ps, every other source within 0.01 %, the lock points and the fitted Kvco within 0.02 %. The lock
   voltage from the fit of the shorter windows moved by 21 µV, which moves the node voltages at which the ring
   stage's .noise is sampled at each kick phase (p2 from 0.3362 to 0.3367 V, where the edges are steep). The
   impulse-sensitivity decks' solver is not the cause: with the default solver the row reads 3.63364 ps
   against 3.63365 with KLU (model bench at tt on c13ed96).

Impulse kicks during the ring's start
   The first impulse runs kicked the ring from 0.8 ns. At N = 12 (3.0 GHz) that left fewer than two periods
   after the start, and the edge fit missed by 45 fs rms against kick shifts of about 340 fs rms. The kicks now
   begin eight periods after enable, and the fit leaves 3.8 fs rms at N = 12 and 2.4 fs at N = 18 (model
   bench at tt).

Halved kicks at another phase
   The halved kicks first ran in the same transient as the full ones, timed to the same phase of the period that
   the band's quadratic gives. That period was 0.4 % off the ring's own, so each pair met the ring up to 0.25
   cycle apart after all the full kicks, and 0.01 cycle apart when each followed its full kick three periods
   later, which still matters where the sensitivity changes fast. Halving read 0.19 and then 0.90 of the full
   shift. The halved kicks now run in a short transient of their own, at exactly the times of the first four
   full kicks.

Halved kicks read 0.54 of the full ones
   vring still settles after the start, so the ring's period drifts by about 0.003 % over the impulse run, and
   the fit, which held the period constant, put that drift into the kicks' steps. One kick followed by 25 clean
   periods showed the same drift at 0.25 and 0.5 fC. A drift in the square and cube of time brought halving to
   0.51 of the full shift at tt, but the first run at slow (band 15) still read 0.45 and stopped the bench.
   The drift now runs to the fifth power of time, and halving reads 0.51 at tt and 0.49 at slow on the same
   runs.

Pump noise above 10 MHz
   The pump's current noise at a held vctrl rises above about 20 MHz, to ten times its white amplitude at 1 GHz, so
   a white plus 1/f fit over 1 kHz to 1 GHz missed by 99 %. The cause was not looked into. Every source is fitted
   from 1 kHz to 10 MHz, where the spectra are white plus 1/f within 5 %, and the pump's density above 10 MHz is
   taken from that fit.

Edges miscounted at fast, N = 12
   Band 0 at fast ran 0.95 % slower than its quadratic promised at the lock voltage (336.5 ps against 333.3 ps),
   and the impulse fit counted edges in the asked period, so after some sixty periods an edge took its
   neighbour's number and the fit missed by 12 ps. Edges are now counted in the ring's own period from the
   edges before the first kick, and the ring may run up to 2 % off the carrier.

Trim searches side by side
   The three trims' searches first ran side by side, one deck a bit, with the other two trims at code 0. The
   decisions at the kept codes then disagreed with the searches in 10 of 36 cases on one die at tt, because
   trim_q moves Q and Qb by different amounts (the output keepers share its move), so its code shifts the I/Q
   pairing that trim_iq is searched on. The searches now run in the logic's order (trim_i, trim_q, trim_iq),
   each with the codes already kept, at the same count of decisions.

Spacing read from one period
   The windows of the buffers bench hold one whole period of each phase. Spacings taken straight from each
   pair's own period differ from those taken from one set of edges after the ring's tap p0 by up to 1.2 ps
   at tt, and their four intervals do not add up to a period, so the edges are not the same from one period
   to the next within a window. The cause was not looked into. Every interval is taken from the edges after
   p0, where the four add up to the period, and the largest difference is printed as model_fit_ps.

Ring start window too short with the trimmed buffers
   With three trim banks on every chain pair loading the taps, band 13 at tt had not settled in the first
   control level's window of the ring characterisation: its three periods read 137.9, 140.0 and 140.4 ps, 1.12 %
   apart, against the 1 % that the window allows (model bench at tt). At slow, bands 0 to 2 then stopped on
   'timestep too small' within a few picoseconds of their end with a first window of 250 or 300 ps, and at fast
   the start run stopped the same way at 1.97 ns, all at steps of 4 ps. The first window now starts 250 ps after
   enable, every window 100 ps after its level step (60 ps left a slow band's periods 1.23 % apart), and the steps
   are at most 3 ps.

Tracking's dead band at fast
   Tracking stepped a code for eight agreeing decisions with chop alternating, so the comparator's residual offset
   after its search (up to one offset step, 0.43 mV at fast) left a dead band as wide as that residual. At fast one
   offset step is worth 3.3 steps of trim_i at N = 12, and the logic bench's drift case stopped 3 steps short of
   its null (0.272 ps against 0.217 ps). The offset code now alternates every second cycle between the search's
   result and one above it, and a code steps when the decisions up less those down reach eight, which leaves at
   most half an offset step; fail_trim needs eight decisions in a row beyond an end, so the inside-the-end cases
   raise no flag. With no wider dead band a code whose null lies between two codes moves between them, and the
   pair-skew case, which compared trim_iq's codes read once in two runs, read a move of -3 against an expected
   -1.35 at tt; it now compares trim_iq's mean over ten reads a hundred cycles apart in each run, against the
   same tolerance of one step. Every case of the logic bench then passes at all three corners' parameters.

Noise decks refused for a folder's name
   The check that keeps KLU out of the .noise decks looked for the letters anywhere in the deck, so a model bench
   run whose output folder was named with them stopped every noise deck at its include line and left the jitter
   row unmeasured. The check now reads only options lines, with a test on an include path that holds the letters.

Alignment CPU printed negative
   The loop bench took the cycles' CPU as the difference of ngspice's analysis times at the pause and at the end,
   which count elapsed time, so on a loaded machine the cycles outran the session's own CPU and the alignment
   printed -134 CPU-s (clean-clone run of 22e2cce). The session's CPU is now split in the ratio of those two times.

Sign-off cost
-------------

Sign-off past two hours on two cores
   A clean-clone run of cc272a0 pinned to two cores took 120.9 minutes and 3.89 CPU-hours, past a 2-core CI's
   120. The harness built once before ``signoff run``, the lazy lockwin, the three-cycle detector run, the
   shorter band-search runs, each band of the buffers bench run once for both N, and KLU in the transient decks
   whose figures it leaves unchanged brought the clean-clone run of b1c0242 to 106.7 minutes and 3.41 CPU-hours
   on two cores, with ten transistor cycles in place of four, still past the 100 minutes and 3 CPU-hours aimed
   at. The model bench (596 to 630 CPU-s a corner, run six times with the starved-bias fault), the buffers bench
   (743 to 884) and the loop bench (533 to 735) take most of it; the ring characterisation's longer windows,
   which its convergence at slow asked for, added about 70 CPU-s a model bench run. A bench's CPU varies by up
   to a fifth between two-core runs of the same code, where several benches and their workers share the two
   cores: the model bench at tt took 508 CPU-s in a two-core run of daecc80 that was stopped after 56 minutes,
   and 596 in the run of b1c0242.

Third two-core run on a slower machine
   The pump deck and divider sweep cuts, the ring characterisation's windows and the jitter skip without a lock
   save a few hundred CPU-s, where the buffers windows and decisions, the ring deck's divider
   run and the count bench's steps gave no cut that kept their figures. A clean-clone run of a878424 pinned to
   two cores, started at 14:20 UTC, ran on a machine about a quarter slower than the one of b1c0242's run. The
   benches whose code is unchanged since b1c0242 took 439 / 551 / 432 CPU-s (ring), 685 / 706 / 1,004 (loop)
   and 991 / 1,135 / 1,122 (buffers) at tt / slow / fast, against 331 / 412 / 313, 557 / 533 / 735 and
   743 / 884 / 860 in b1c0242's run. The pump deck at tt, run alone on an otherwise idle core during the same
   run, took 112 CPU-s, where the same code had taken 86 two hours earlier. The model bench took 767 / 764 / 810,
   and the spec check (27 of 28 items passed, spacing_trimmed at fast as before) 11,843 CPU-s. The run ended
   SIGNOFF OPEN with exit 0 and all four faults caught, in 134.0 minutes and 4.31 CPU-hours (faults 3,385 CPU-s). CPU-seconds read on this machine move with its load by a quarter or more, so a bench's cut
   is judged on its own time points or on runs made side by side, never on two runs hours apart.

Buffers bench past its time-out on a slower machine
   A clean-clone run of fbeda88 on 8 cores ran on a machine about 1.9 times slower a core than the one of
   b1c0242's run: the ring deck at tt, run alone there, took 636 CPU-s against 331. The buffers bench took
   1,338 CPU-s and 17 minutes of wall time at tt, and signoff stopped it at slow and fast at the bench's
   20-minute time-out, in the per-seed trim searches after the edge runs, so duty_low, duty_high and
   spacing_trimmed had no value there and the run ended SIGNOFF FAIL in 69.5 minutes and 6.0 CPU-hours (faults 4
   of 4 caught). The time-out guards against a hung run and judges no figure; it is now 40 minutes. A clean-clone
   run of e4e753c on the same machine read every buffers row, the bench taking 1,293 / 1,424 / 1,317 CPU-s at
   tt / slow / fast, and ended SIGNOFF OPEN with exit 0 in 66.0 minutes and 5.72 CPU-hours.

Flow's period fault past its time-out
   Signoff runs each bench on one core, so the flow routes on one thread. In the clean-clone run of b3b39a1 on
   8 cores the flow bench took 1,037 s of wall time and 1,050 CPU-s, and the same bench under the period fault
   (the reference period written in ns) 1,461 s and 1,486 CPU-s, of which the detailed route took 18 minutes:
   the repairs against a 4 ps clock leave more cells to route. That was 39 s inside the 25-minute time-out of
   benches/flow.py, and the CI run of the same commit stopped the fault's flow at it, so the fault was not
   caught and the run ended SIGNOFF FAIL after 5,017 s. The time-out guards against a hung flow and judges no
   figure; it is now 50 minutes, and the bench's own in signoff/kunqgen.toml 55. In the same clean-clone run the
   loop bench at fast took 37 minutes of wall time (1,623 CPU-s) against its 45, so its time-out is now 60.
   A clean-clone run of b0142e4 on the same machine caught all four faults, the flow under the period fault
   taking 1,143 s of wall time and the loop bench 35 / 25 / 24 minutes at fast / slow / tt, and ended SIGNOFF
   OPEN with exit 0 in 69.5 minutes and 6.41 CPU-hours.

Pump deck over its CPU budget
   The pump deck took 119 / 99 / 126 CPU-s at tt / slow / fast in the two-core run of b1c0242, against 90. With a
   CPU mark after each analysis at tt, the three lock runs took 94 of its 149 CPU-s, the three level runs 36 and
   the ring run 18. Each lock run simulated five reference cycles before the four it writes. The lock runs were
   written from 0.05 ns in place of 20.05 ns (the pump deck of b1c0242, unchanged at f8acf8e), and
   scripts/lock_warmup.py read each level's spur over the four periods ending at each period boundary. Against
   the window ending at 36.05 ns, the window ending at 28.05 ns moved the spur by at most 0.019 dB at tt, 0.020 dB
   at slow and 0.004 dB at fast, and the one ending at 24.05 ns by up to 0.053 dB at tt. The tolerance is 0.05 dB,
   half the 0.1 dB to which the row is reported and 0.1 % of its 48 dB margin, so the lock runs now end at
   28.05 ns after three cycles. The lock drift and lock level figures describe the held level over the written
   window and feed no row. With the window 8 ns earlier the drift is larger because C1 is still settling (tt,
   high level: -0.45 uV over the last four periods of the long run, -0.58 uV over the four ending at 28.05 ns).
   Runs of the change pinned to one core: spur -89.154 / -90.619 / -83.238 dBc against -89.163 / -90.632 /
   -83.238, lockwin_errors 0, every level figure unchanged, lock drift moved by up to 0.4 uV and lock level by
   up to 0.6 uV (slow, low level), and 86 / 75 / 92 CPU-s.

Divider sweep repeated at ff and tt
   The divider bench's sweep took 20 steps a cycle at the ceiling. At ff both moduli stopped on 'timestep too
   small' at 3.85, 3.65 and 3.46 ps and passed at 3.08 ps, and at tt both stopped at 5 ps and passed at 4.75 ps,
   so the bench took 122 CPU-s at fast and 59 at tt in the two-core run of b1c0242. The sweep now takes 25 steps a
   cycle at the ceiling. At ff that is the step that passed (3.08 ps), at tt it is 4 ps, and ss keeps 5 ps.
   Runs pinned to one core read every point as before (fmax 13 GHz at fast and 10 GHz at tt for both moduli)
   with no repeat, in 55 CPU-s at fast and 33 at tt.

Jitter estimated where the model never locked
   In the starved-bias fault's model bench runs of b1c0242 the model did not settle at N = 18 at fast, and the
   noise part still ran for 130 CPU-s at the band and voltage where the logic stopped, before its fit failed.
   The bench now gives no jitter estimate at an N where the model did not settle, because there is no lock to
   estimate it at, so the jitter row fails there as it did, without the noise runs.
