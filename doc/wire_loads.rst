Margins with doubled wire loads
===============================

No analog block of kunqgen is drawn on ASAP7, so wire loads are estimated in the schematics. Every inner net of
every block carries 0.15 fF times the corner parameter ``wire`` (a few heavily loaded nets twice or four times
that), and the testbenches load the nets they drive in the same way. ``wire`` is 1 in every corner of the limits
file. This page gives every row of the configuration with ``wire`` = 2 beside its sign-off figure at ``wire`` = 1,
at tt, slow and fast, with the distance to its limit in each case. Every figure is from the schematic (transistors,
pre-layout), with the sources that the Results section of the kunqgen overview names for each bench. The settling
runs of the loop and step benches use the ring fit made in the same run, and the model bench's rows come from the
real-number model on parameters measured in the same run.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - wire
     - Commit
     - Command
   * - 1
     - 36e4d23
     - the clean-clone run of ``.ci/run`` (``make check``, 8 cores), as given in the Results section of the
       kunqgen overview
   * - 2
     - 9bd6fe0 (circuits, benches and measurements as in 36e4d23)
     - ``make wire-loads WIRE_BENCHES="loop step ring buffers divider pump model"``, which runs
       ``signoff sim signoff/kunqgen.toml BENCH --corner CORNER --at wire=2 --out build/wire_loads/BENCH/CORNER``
       for every bench with corners, three at a time pinned to three cores, and collects their rows and printed
       figures into ``build/wire_loads/table.md``
   * - 2
     - 4895d96 (adds the jitter estimate to the model bench and the spur's lock runs to the pump bench)
     - ``make wire-loads WIRE_BENCHES="model pump"``, the model and pump benches again at every corner
   * - 1
     - 308a472
     - the clean-clone run of ``.ci/run`` of this version, for the jitter, reference spur and flow rows
   * - 1
     - 9bd6fe0
     - ``signoff sim signoff/kunqgen.toml BENCH --corner CORNER`` for the buffers and pump benches, for the
       supporting figures that the overview does not give. Their rows agree with the overview's (spacing_trimmed
       at slow 2.523 ps, duty 47.48 to 50.48 %, spur at slow and fast -83.1 and -71.5 dBc).

That ``--at wire=2`` reaches the netlists was checked on the pump bench at tt before the whole run. The deck that
signoff wrote holds ``.param wire=2.0`` in its header, the command benches' ``header.spice`` holds the same line,
no bench or block sets ``wire`` again, and the detector's reset pulse moved from 50.0 to 50.5 ps at ``wire`` = 1 to
61.1 to 61.6 ps at ``wire`` = 2, with the detector's power from 4.34 to 5.00 µW.

The 21 runs at ``wire`` = 2 took 6,897 CPU-seconds (1.92 CPU-hours), of which the loop bench took 2,175 and the
model bench 1,229, and the wire = 1 runs of the buffers and pump benches about 860 more. ``signoff sim`` judges
every row at each corner asked for, so lock_typical and power were judged at slow and fast as well. The limits hold
them at tt alone, and their slow and fast figures are given with the supporting figures.

Rows
----

Margins are in the row's unit (points for a percentage), with the share of the limit in parentheses where that
reads better. The prescaler is tested up to a ceiling of 7, 10 and 13 GHz at slow, tt and fast, so its margin is a
lower bound.

.. csv-table::
   :header: "Row", "Limit", "Corner", "wire = 1", "Margin", "wire = 2", "Margin"
   :widths: 24 10 8 9 17 9 17

   "band_low (GHz)", "at most 3", "tt", "1.63", "1.37 (46 %)", "1.53", "1.47 (49 %)"
   "", "", "slow", "1.18", "1.82 (61 %)", "1.12", "1.88 (63 %)"
   "", "", "fast", "2.28", "0.72 (24 %)", "2.13", "0.87 (29 %)"
   "band_high (GHz)", "at least 4.5", "tt", "8.27", "3.77 (84 %)", "8.17", "3.67 (82 %)"
   "", "", "slow", "5.46", "0.96 (21 %)", "5.40", "0.90 (20 %)"
   "", "", "fast", "12.18", "7.68 (171 %)", "12.05", "7.55 (168 %)"
   "band_overlap (%)", "at least 20", "tt", "81.7", "61.7 points", "79.9", "59.9 points"
   "", "", "slow", "73.0", "53.0 points", "70.6", "50.6 points"
   "", "", "fast", "86.2", "66.2 points", "84.6", "64.6 points"
   "ring_start (ns)", "at most 2", "tt", "0.018", "1.98 (99 %)", "0.020", "1.98 (99 %)"
   "", "", "slow", "0.066", "1.93 (97 %)", "0.070", "1.93 (96 %)"
   "", "", "fast", "0.219", "1.78 (89 %)", "0.236", "1.76 (88 %)"
   "ring_divider (errors)", "at most 0", "all three", "0", "no error", "0", "no error"
   "drift_reserve (%, own)", "at least 0", "tt", "13.6", "13.6 points", "13.7", "13.7 points"
   "", "", "slow", "12.3", "12.3 points", "9.8", "9.8 points"
   "", "", "fast", "12.9", "12.9 points", "13.5", "13.5 points"
   "kvco_ratio (own)", "at most 2", "tt", "1.43", "0.57 (29 %)", "1.43", "0.57 (28 %)"
   "", "", "slow", "1.35", "0.65 (32 %)", "1.35", "0.65 (33 %)"
   "", "", "fast", "1.63", "0.37 (19 %)", "1.62", "0.38 (19 %)"
   "prescaler_div4, prescaler_div5 (GHz)", "at least 5.6", "tt", "10", "at least 4.4 (79 %)", "10", "at least 4.4 (79 %)"
   "", "", "slow", "7", "at least 1.4 (25 %)", "7", "at least 1.4 (25 %)"
   "", "", "fast", "13", "at least 7.4 (132 %)", "13", "at least 7.4 (132 %)"
   "divider_miscounts (own)", "at most 0", "all three", "0", "no error", "0", "no error"
   "lockwin_early_late (own)", "at most 0", "all three", "0", "no error", "0", "no error"
   "reference_spur (dBc, stretch)", "at most -35", "tt", "-89.2", "54.2 dB", "-83.5", "48.5 dB"
   "", "", "slow", "-90.6", "55.6 dB", "-85.1", "50.1 dB"
   "", "", "fast", "-83.3", "48.3 dB", "-82.7", "47.7 dB"
   "lock_typical (tt), lock", "at least 1", "all three", "1", "locked", "1", "locked"
   "static_phase_error (ps)", "at most 50", "tt", "3.42", "46.58 (93 %)", "5.96", "44.04 (88 %)"
   "", "", "slow", "2.36", "47.64 (95 %)", "4.18", "45.82 (92 %)"
   "", "", "fast", "2.66", "47.34 (95 %)", "5.45", "44.55 (89 %)"
   "power (mW)", "at most 12", "tt", "1.194", "10.81 (90 %)", "1.228", "10.77 (90 %)"
   "power_stretch (mW)", "at most 9", "tt", "1.194", "7.81 (87 %)", "1.228", "7.77 (86 %)"
   "spacing_trimmed (ps)", "at most 2", "tt", "1.80", "0.20 (10 %)", "1.57", "0.43 (21 %)"
   "", "", "slow", "2.52", "missed by 0.52 (26 %)", "3.14", "missed by 1.14 (57 %)"
   "", "", "fast", "1.07", "0.93 (46 %)", "0.93", "1.07 (54 %)"
   "spacing_untrimmed (ps, reported)", "none", "tt", "2.38", "", "2.53", ""
   "", "", "slow", "3.52", "", "4.06", ""
   "", "", "fast", "1.92", "", "1.84", ""
   "duty_low (%)", "at least 47", "tt", "48.74", "1.74 points", "48.67", "1.67 points"
   "", "", "slow", "47.48", "0.48 points", "47.25", "0.25 points"
   "", "", "fast", "49.13", "2.13 points", "49.15", "2.15 points"
   "duty_high (%)", "at most 53", "tt", "50.65", "2.35 points", "50.68", "2.32 points"
   "", "", "slow", "50.48", "2.52 points", "50.75", "2.25 points"
   "", "", "fast", "50.79", "2.21 points", "50.80", "2.20 points"
   "lock_time (µs)", "at most 5", "tt", "2.904", "2.10 (42 %)", "2.904", "2.10 (42 %)"
   "", "", "slow", "3.204", "1.80 (36 %)", "3.224", "1.78 (36 %)"
   "", "", "fast", "3.220", "1.78 (36 %)", "3.224", "1.78 (36 %)"
   "model_settles (own)", "at most 0", "all three", "0", "no error", "0", "no error"
   "model_phase_step (%)", "at most 20", "tt", "9.44", "10.56 points", "7.38", "12.62 points"
   "", "", "slow", "8.90", "11.10 points", "9.15", "10.85 points"
   "", "", "fast", "11.93", "8.07 points", "6.85", "13.15 points"
   "model_frequency_step (%)", "at most 20", "tt", "4.18", "15.82 points", "4.12", "15.88 points"
   "", "", "slow", "7.96", "12.04 points", "7.46", "12.54 points"
   "", "", "fast", "4.14", "15.86 points", "2.69", "17.31 points"
   "jitter (ps, estimate)", "at most 5", "tt", "3.62", "1.38 (28 %)", "3.52", "1.48 (30 %)"
   "", "", "slow", "4.51", "0.49 (10 %)", "4.63", "0.37 (7 %)"
   "", "", "fast", "3.09", "1.91 (38 %)", "2.95", "2.05 (41 %)"
   "logic_bench, logic_reset (failures, unknown outputs)", "at most 0", "tt", "0, 0", "no error", "not run", ""
   "flow_route (violations)", "at most 0", "tt", "0", "no violation", "not run", ""
   "flow_slack_slow, flow_slack_fast (ps)", "at least 0", "tt", "54.3, 19.7", "54.3, 19.7 ps", "not run", ""

Every row that is met at ``wire`` = 1 is met at ``wire`` = 2. The margins that shrink most are the drift reserve at
slow (12.3 to 9.8 points), the trimmed spacing at slow (from 0.52 to 1.14 ps over its limit), the reference spur
(5.7 and 5.5 dB at tt and slow, 0.6 dB at fast), the static phase error (1.8 to 2.8 ps at each corner), the jitter
at slow (4.51 to 4.63 ps, 0.37 ps from its limit) and the low duty at slow (0.48 to 0.25 points). The jitter at tt
and fast falls slightly with the heavier loads. Band 15 at slow still reaches 5.40 GHz, 0.90 GHz above 4.5 GHz.

The static phase error and the spur follow the detector's reset pulse, which the doubled loads lengthen by a fifth
to a quarter (table below). The pump's mismatch acts for the length of that pulse, so the pump bench's null offset
grows from 6.4 to 8.8 ps at tt, and the loop settles further from zero by about as much.

Supporting figures
------------------

.. csv-table::
   :header: "Figure", "Run", "tt, wire = 1", "tt, wire = 2", "slow, wire = 1", "slow, wire = 2", "fast, wire = 1", "fast, wire = 2"
   :widths: 28 12 10 10 10 10 10 10

   "band kept for 4.5 GHz", "loop", "11", "11", "15", "15", "5", "6"
   "fitted lock voltage (V)", "loop", "0.289", "0.275", "0.256", "0.251", "0.299", "0.300"
   "Kvco at the lock voltage (GHz/V)", "loop", "-13.4", "-12.6", "-10.1", "-9.9", "-13.9", "-14.0"
   "pump gain from charge against phase error (µA)", "loop", "23.2", "23.4", "25.0", "25.2", "23.7", "23.9"
   "power over the four transistor cycles (mW)", "loop", "1.194", "1.228", "", "1.048", "", "1.509"
   "reset pulse (ps), window 40 to 80", "pump", "50.0 to 50.5", "61.1 to 61.6", "60.6 to 61.1", "75.8 to 76.3", "42.1 to 42.6", "50.1 to 50.6"
   "pump current, up and down (µA)", "pump", "22.6 to 23.4", "22.6 to 23.4", "23.9 to 24.8", "23.9 to 24.8", "23.0 to 24.1", "22.9 to 24.1"
   "null offset (ps)", "pump", "6.39", "8.82", "8.27", "10.70", "4.58", "6.85"
   "spacing over all four intervals after trim (ps)", "buffers", "2.45", "3.19", "4.33", "4.68", "2.49", "2.30"
   "trim step (ps)", "buffers", "0.57", "0.55", "0.74", "0.69", "0.32", "0.32"

The loop lines at ``wire`` = 1 are the overview's, from the clean-clone run of 36e4d23. The pump and buffers lines
at ``wire`` = 1 are from the runs on 9bd6fe0 named above. The four-interval spacing is the figure that the buffers
bench prints beside spacing_trimmed (``spacing_all_pairs_ps``). It is above 2 ps at every corner with either load,
because the Q-to-Ib and Qb-to-I intervals also carry the part of the two pairs' own skews that is common to both,
which cancels in the I-to-Q and Ib-to-Qb intervals.

Trimmed spacing at slow
-----------------------

spacing_trimmed at slow is 3.14 ps at ``wire`` = 2, against 2.52 ps at ``wire`` = 1, and is the only row of the
report that is missed. The worst case is seed 67 at N = 18, where after trim the I-to-Q interval is 1.89 ps short
of a quarter period and the Ib-to-Qb interval 3.14 ps long (at ``wire`` = 1 the same seed gives 2.00 ps short and
2.52 ps long at N = 12). The two intervals differ by 5.03 ps, against 4.53 ps at ``wire`` = 1, because the skew
inside the I pair differs from that inside the Q pair, and the common Q and Qb trim moves only their mean. The
design review (item L7) traces that skew to threshold mismatch in the crossing stages and the ring's inverters. The
doubled loads slow the edges at slow, which turns the same offsets into more delay, but this run did not separate
the stages' shares. The cause lies in the sizing of the quadrature path, which holds this row open at ``wire`` = 1
as well. It was not mended here, and the case stands in ``signoff/pending``.

Not run
-------

The logic and flow benches have no corners. The logic bench runs the control logic with the models on the
committed parameter files, and the flow bench the logic's standard cells through their own extraction, which no
wire load of the analog schematics reaches, so neither was run at ``wire`` = 2. The crossings of the specification's ranges
(ss at -40 °C, ff at 0.665 V and 125 °C) and the settled whole-deck run were not run at ``wire`` = 2.
