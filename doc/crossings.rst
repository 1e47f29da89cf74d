Crossings
=========

The three corners of the limits file pair the slow process with low supply, heat and high passives, and the
fast process with high supply, cold and low passives. The crossings pair them the other way, inside the
specification's ranges (0.7 V ±5 %, -40 to 125 °C, passives ±20 %). Before the corners count as closed, the
shortest bench of each block is run once at two crossings, outside CI.

======== =========== ======= ======== ========= ================
Crossing Made from   Process vdd (V)  temp (°C) rscale, cscale
======== =========== ======= ======== ========= ================
ss_cold  slow corner ss      0.665    -40       0.8 (-20 %)
ff_hot   fast corner ff      0.665    125       1.2 (+20 %)
======== =========== ======= ======== ========= ================

The loop and step benches were not run at the crossings.

Running
-------

``make crossings`` runs ``scripts/crossings.py``, which runs the ring, divider, pump, buffers and model benches
at both crossings, two benches at a time, each with ``-j 1`` and an output folder of its own
(``build/crossings/CROSSING/BENCH``, with signoff's printed output in ``build/crossings/CROSSING/BENCH.log``).
It then collects every figure that the runs printed into ``build/crossings/figures.md`` and ``figures.csv``,
the rows with their limits into ``rows.md``, and the runs with their CPU time into ``runs.md``.
``CROSSING_BENCHES`` picks some benches, and an entry ``BENCH:CROSSING`` one run. The script returns non-zero
when a run fails or a row that is not a stretch row is missed or has no figure.

The command benches take the crossing from a corner with ``--at``, for example::

   signoff sim signoff/kunqgen.toml divider -j 1 --out build/crossings/ss_cold/divider --corner slow \
       --at temp=-40 --at rscale=0.8 --at cscale=0.8
   signoff sim signoff/kunqgen.toml divider -j 1 --out build/crossings/ff_hot/divider --corner fast \
       --at vdd=0.665 --at temp=125 --at rscale=1.2 --at cscale=1.2

``signoff sim`` refuses ``--at rscale`` and ``--at cscale`` for the ring and pump decks ("the deck of bench
ring never uses {cscale}"), because it looks for the parameter in the deck's own text, and these decks leave
their passives to the cells that they include. Those two decks run the crossings as corners of their own, from
``build/crossings/crossings.toml``, which the script writes from the limits file's corners and which includes
``signoff/kunqgen.toml``::

   signoff sim build/crossings/crossings.toml ring -j 1 --out build/crossings/ss_cold/ring --corner ss_cold

The command benches start ngspice processes of their own (the divider bench four, the buffers bench two, the
model bench one for each group of blocks), so on a shared machine the target is run under a two-core affinity
(for example ``taskset -c 6,7 make crossings``). The pump runs were made so, and the rerun of the model bench
was moved to those two cores while it ran. The first runs were not held, and the divider and model benches
then used more than one core each at times.

The runs below were made on the branch that added the target. The ring, divider and buffers benches and the
model bench at ff_hot ran at commit 3c57b97, the model bench at ss_cold after the mend below at 1a5351b, and the
pump bench at 5c9e57a. None of the benches' files changed between those commits, except the model bench's
static deck (the mend) and the pump deck.

===================== ========= ====== =================================================================
Run                   Crossing  CPU s  Outcome
===================== ========= ====== =================================================================
ring                  ss_cold   362    every row held
ring                  ff_hot    326    every row held
divider               ss_cold   164    every row held
divider               ff_hot    205    every row held
pump                  ss_cold   75     failed: no operating point at the middle vctrl level
pump                  ff_hot    92     every row held
buffers               ss_cold   254    spacing_trimmed missed (2.435 ps)
buffers               ff_hot    294    every row held
model, first run      ss_cold   391    failed: pump points of the static deck found no solution
model, after the mend ss_cold   398    lock_time and model_settles held, no jitter figure
model                 ff_hot    482    lock_time and model_settles held, no jitter figure
model, with jitter    ss_cold   465    lock_time, model_settles and jitter held
model, with jitter    ff_hot    442    lock_time, model_settles and jitter held
pump, with nodeset    ss_cold   94     every row held
pump, with nodeset    ff_hot    80     every row held
===================== ========= ====== =================================================================

The model bench was run once more at both crossings at commit 4895d96, after the jitter estimate was added
(``CROSSING_BENCHES=model make crossings``), and its lock_time and model_settles figures were the same as in
the earlier runs. The pump bench was run once more at both crossings (``CROSSING_BENCHES=pump make
crossings``) after the mend of its operating point below, on the commit that added it.

The recorded runs took 3,043 CPU-seconds. Earlier pump runs at the crossings (454 CPU-seconds, with an earlier
form of the lock run, with the same deck, and with a trial ``.nodeset``) are left out of the tables.

Results
-------

Every figure of the ring, divider, pump and buffers benches comes from the schematic (transistors,
pre-layout). lock_time and model_settles come from the real-number model with the logic, on parameters
measured from the schematic in the same model bench run. The tt, slow and fast figures are those of the
clean-clone run in the Results section of the README, except the reference spur, which is now measured from a
lock run (see below) and whose corner figures come from a run of the pump bench at this version
(``signoff sim signoff/kunqgen.toml pump --corner tt,slow,fast`` with the deck of commit 5c9e57a).

=============================== ============ ============ ============ ============ =============== =============
Row (unit)                      Limit        tt           slow         fast         ss_cold         ff_hot
=============================== ============ ============ ============ ============ =============== =============
band_low (GHz)                  at most 3.0  1.63         1.18         2.28         1.43            1.84
band_high (GHz)                 at least 4.5 8.27         5.46         12.18        7.46            7.95
band_overlap (%)                at least 20  81.7         73.0         86.2         83.3            74.1
ring_start (ns)                 at most 2    0.018        0.066        0.219        0.022           0.022
ring_divider (errors)           0            0            0            0            0               0
drift_reserve (%)               at least 0   13.6         12.3         12.9         11.3            10.0
kvco_ratio                      at most 2    1.43         1.35         1.63         1.28            1.39
prescaler_div4, _div5 (GHz)     at least 5.6 10           7            13           7               13
divider_miscounts               0            0            0            0            0               0
lockwin_early_late              0            0            0            0            0               0
reference_spur (dBc, stretch)   at most -35  -89.2        -90.6        -83.3        -77.2           -84.9
spacing_trimmed (ps)            at most 2    1.80         **2.52**     1.07         **2.44**        1.77
spacing_untrimmed (ps)          reported     2.38         3.52         1.92         3.11            2.29
duty_low, duty_high (%)         47 to 53     48.74, 50.65 47.48, 50.48 49.13, 50.79 48.60, 51.04    48.81, 50.66
lock_time (µs)                  at most 5    2.904        3.204        3.220        2.912           2.920
model_settles                   0            0            0            0            0               0
jitter (ps)                     at most 5    3.62         4.51         3.09         3.51            4.03
=============================== ============ ============ ============ ============ =============== =============

The jitter figures are estimates from .noise and impulse-sensitivity runs in the model bench, with
BSIM-CMG's default flicker because the kit's model cards carry no noise parameters, each the worse of N = 12
and N = 18. Those at the three corners come from model bench runs of the branch that added the estimate, with the
same files as 4895d96. At ss_cold N = 18 is the worse (3.51 ps against 3.10 ps at N = 12), and at ff_hot N = 12
(4.03 ps against 3.88 ps).

The prescaler figures are the highest point tested (7, 10 and 13 GHz by process), so each is a floor. Figures
in bold miss their row. The README's clean-clone run gave the reference spur as -79.6, -83.1 and -71.5 dBc at
tt, slow and fast, from an estimate that added the mismatch charge of a reset pulse and a cycle's leakage as
one pulse a cycle, without the offset that nulls them in lock.

Supporting figures from the same runs:

============================================= ============================ ==================== ==========
Figure                                        ss_cold                      ff_hot               Bench
============================================= ============================ ==================== ==========
largest Kvco over the window (GHz/V)          20.8                         15.5                 ring
pump current, up and down (µA)                26.7 to 27.3                 22.3 to 23.0         pump
pump mismatch (%)                             0.55 to 1.24                 0.15 to 0.56         pump
null offset (ps)                              7.7 to 8.1                   4.0 to 5.6           pump
reset pulse (ps)                              50.1 to 50.5                 54.9 to 55.3         pump
wrong lockwin decisions                       0                            0                    pump
leakage (nA)                                  -0.90 to -1.89               0.46 to -1.89        pump
spur, worst level (dBc)                       -77.2 (mid)                  -84.9                pump
band kept at N = 12 and N = 18                7, 13                        5, 10                model
band kept at N = 12 and N = 18                6, 11                        4, 9                 buffers
============================================= ============================ ==================== ==========

The pump figures are from the runs with the mended operating point. The
post script takes the largest stated Kvco (28.4 GHz/V, fast corner) at any point that is not one of the three
corners, which is above the ring's own largest Kvco at both crossings.

The pump current spreads less across these two crossings than across the earlier pair (14.9 µA at ss, -40 °C
and passives +20 %, 37.8 µA at ff, 125 °C and passives -20 %), because the beta multiplier's current follows
T/R and these crossings pair cold with low resistance and heat with high resistance.

Failures at the crossings
-------------------------

Pump bench at ss_cold (mended)
   The held run at the middle vctrl level (0.2325 V) found no operating point: gmin and source stepping ended
   with NaN at every node. The circuit is not at fault. Powered up from zero in a transient at that point and
   at four others around it, the held configuration settles to one state (bias unit 5.48 µA with the start-up
   device off, pump switches 27.4 to 27.6 µA, the follower on vctrl), and a DC operating point started from that
   state converges at once to the same state. The deck now starts the filter's integral node at the level
   (``.nodeset``), where C1 holds it at DC anyway, and the bench runs whole there. At tt its figures were the same
   as before within the solver's tolerance (spur -89.19 against -89.19 dBc).

Model bench at ss_cold
   The static deck of the loop blocks found no operating point for seven of its sixteen pump points. Each side
   is now a DC sweep from the top of the grid down, which the model, loop and step benches share, and the rerun
   holds lock_time (2.912 µs) and model_settles.

spacing_trimmed at ss_cold
   The trimmed spacing is 2.435 ps against 2 ps, as at the slow corner (2.52 ps), where it already stands open:
   the I pair against the Q pair skews by more than the common trim can remove.

The open items stand in ``signoff/pending``, and the failures met with their causes in the design failures.
