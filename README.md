# kunqgen

From a fresh clone, with the tools listed under [Commands](#commands) on PATH and nothing in HOME:

```
make          # builds build/venv if it is missing, then the main job: the model's lock and the closed loop at tt
make check    # builds build/venv if it is missing, then the tests and the whole sign-off, as CI runs it
```

kunqgen is a quadrature clock PLL for the PHY of a wide stacked-memory interface. From a 250 MHz reference it
gives four phases (I, Q, Ib and Qb) from 3.0 to 4.5 GHz in 250 MHz steps, with N = 4P + S from 12 to 18. It is
an integer-N charge-pump loop on the ASAP7 predictive models at 0.7 V ±5 % from -40 to 125 °C, with every analog
block drawn as transistors in hand-written SPICE. Its feedback divider is a true-single-phase-clock 4/5 prescaler
with TSPC program and swallow counts.

```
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
```

## Results

The figures below are from one clean-clone run of `.ci/run` on b1c0242, with an empty HOME, a copy of the shared
folder beside the clone, and the whole run pinned to two cores (`taskset -c 0,1`). It ended SIGNOFF OPEN with exit
0: 27 of 28 spec items passed, and the one that failed, spacing_trimmed at fast (2.111 ps against 2), is listed in
`signoff/pending`; all four faults were caught. It took 106.7 minutes and 3.41 CPU-hours (12,282 s of user
and system time), against the 100 minutes and 3 CPU-hours aimed at, so it missed both (ci-cpu in `signoff/pending`). For its first 14 minutes the loop bench at fast and
the step bench at tt ran beside it on other cores, which shared the machine's memory with the ring, divider and
loop benches of the run. `make mismatch` on 3449d0c (64 seeds, the same circuits) reads spacing_trimmed 1.235,
1.871 and 2.111 ps and duty 48.95 % to 52.21 %, 46.80 % to 52.01 % and 48.98 % to 52.01 % at tt, slow and fast
(`doc/mismatch.rst`), so over 64 dies duty_low is missed at slow as well as spacing_trimmed at fast; both stand in
`signoff/pending`.

Three changes since b1c0242 move figures that the tables below still give from its run (each in
`doc/failures.rst`). The pump deck's lock runs settle three reference cycles in place of five, and single runs of
the pump deck read the spur -89.154, -90.619 and -83.238 dBc at tt, slow and fast. The divider sweep takes 25 steps a
cycle at its ceiling, with every point as before. The ring characterisation's windows are read 650 ps after each
control step, and the model bench runs of a221d18 read jitter 3.615, 4.511 and 3.058 ps with lock_time unchanged;
`model/params/` comes from those runs, and the logic bench passes on them. A clean-clone run of a878424 pinned to
two cores, on a machine about a quarter slower, is recorded under ci-cpu in `signoff/pending`.

The source of each figure is the schematic (transistors, pre-layout), except the settling run of the loop bench,
whose detector, pump, bias and filter are transistors around an oscillator and divider that follow the ring fit
made in the same run (the step bench's too), and the model bench's and the logic bench's rows, whose source is the
real-number model with the logic, on parameters measured from the schematic in the same bench run (model) or in the
model bench runs of a221d18 whose files are committed in `model/params/` (logic), and the flow bench's, whose
source is the routed logic. The specification's limits are in `signoff/kunqgen.limits.toml`, and the rows marked
*own* are the project's.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| band_low (GHz) | at most 3.0 | 1.63 | 1.18 | 2.28 | ring |
| band_high (GHz) | at least 4.5 | 8.27 | 5.46 | 12.18 | ring |
| band_overlap (%) | at least 20 | 81.7 | 73.0 | 86.2 | ring |
| ring_start (ns) | at most 2 | 0.018 | 0.066 | 0.219 | ring |
| ring_divider (errors) | 0 | 0 | 0 | 0 | ring |
| drift_reserve (%, own) | at least 0 | 13.6 | 12.3 | 12.9 | ring |
| kvco_ratio (own) | at most 2 | 1.43 | 1.35 | 1.63 | ring |
| prescaler_div4, prescaler_div5 (GHz) | at least 5.6 | 10, 10 (ceiling tested) | 7, 7 (ceiling tested) | 13, 13 (ceiling tested) | divider |
| divider_miscounts (own) | 0 | 0 | 0 | 0 | count |
| lockwin_early_late (own) | 0 | 0 | 0 | 0 | pump |
| reference_spur (dBc, stretch) | at most -35 | -89.2 | -90.6 | -83.2 | pump: tone at the reference of the vctrl ripple in a lock run at each level, with band 15's largest Kvco over the window measured in the same deck |
| lock_typical, lock | 1 | 1 | 1 | 1 | loop: settling run and ten transistor cycles |
| static_phase_error (ps) | at most 50 | 3.39 | 2.54 | 3.13 | loop: ten transistor cycles |
| power (mW) | at most 12 at tt (9 stretch) | 1.179 |  |  | loop: ten transistor cycles, analog blocks only |
| spacing_trimmed (ps) | at most 2 | 1.006 | 1.871 | **2.111 (unmet)** | buffers: 16 seeds, N = 12 and 18, worst of the four intervals at the kept codes |
| spacing_untrimmed (ps, reported) |  | 3.480 | 5.012 | 3.456 | buffers, at code 0 |
| duty_low, duty_high (%) | 47 to 53 | 49.23 to 51.79 | 47.13 to 51.52 | 49.18 to 51.67 | buffers, at code 0 |
| lock_time (µs) | at most 5 | 4.004 | 4.304 | 4.320 | model: logic and models from reset, worst of N = 12 to 18 |
| model_settles (own) | 0 | 0 | 0 | 0 | model |
| model_phase_step (%) | at most 20 | 9.90 | 9.75 | 12.01 | loop: settling run against the model |
| model_frequency_step (%) | at most 20 | 4.21 | 7.91 | 4.23 | step: settling run started 1 % fast against the model |
| jitter (ps rms, 10 kHz to 100 MHz) | at most 5 | 3.63 | 4.51 | 3.07 | model: estimate from .noise and ISF sensitivities with BSIM-CMG's default flicker, worse of N = 12 and 18 |
| logic_bench (failed checks) | 0 | 0 (38 cases at the parameters of every corner) |  |  | logic |
| logic_reset (unknown outputs) | 0 | 0 (reset in all 7 states) |  |  | logic |
| flow_route (violations) | 0 | 0 |  |  | flow: stock OpenROAD flow, detailed router |
| flow_slack_slow (ps) | at least 0 | 55.2 (hold; setup 203.8) |  |  | flow: OpenSTA on the routed netlist and parasitics, SS Liberty alone, 5 % derate |
| flow_slack_fast (ps) | at least 0 | 19.7 (hold; setup 585.9) |  |  | flow: FF Liberty alone, 5 % derate |

The supporting figures below are from the same run.

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| band kept for 4.5 GHz (search at the hold voltage) | 11 | 15 | 5 | loop |
| fitted lock voltage (V) | 0.289 | 0.256 | 0.299 | loop: ring fit |
| Kvco at the lock voltage (GHz/V) | -13.4 | -10.1 | -13.9 | loop: ring fit |
| settling run: final phase error (ps) | -2.08 | -2.73 | 0.79 | loop: settling run |
| settling run: largest departure over the last 200 ns (ps) | 0.66 | 1.12 | 0.30 | loop: settling run |
| start of the ten cycles off lock (ps) | 12.0 | 11.8 | 12.2 | loop: ten transistor cycles |
| mean div period error of the ten cycles (%) | -0.0289 | -0.0334 | -0.0214 | loop: ten transistor cycles |
| pump gain from charge against phase error (µA) | 23.5 | 25.1 | 24.0 | loop: ten transistor cycles |
| static phase error, signed (ps) | +3.39 | +2.54 | +3.13 | loop: ten transistor cycles |
| power at the corner (mW) | 1.179 | 1.016 | 1.460 | loop: ten transistor cycles |
| phase step, transistors: overshoot (ps), settling to 10 ps (ns) | 35.7, 237.5 | 27.5, 259.0 | 54.5, 221.7 | loop: settling run |
| phase step, model: overshoot (ps), settling to 10 ps (ns) | 32.1, 230.7 | 24.8, 252.8 | 47.9, 212.5 | loop: model run `model_phase_step` |
| frequency step, transistors: peak (ps), settling to 10 ps (ns) | 221.3, 312.7 | 240.4, 433.1 | 230.0, 221.1 | step: settling run |
| frequency step, model: peak (ps), settling to 10 ps (ns) | 212.0, 300.2 | 221.3, 415.9 | 222.3, 211.7 | step: model run `model_freq_step` |
| band kept by the logic at N = 12 and N = 18 | 5, 10 | 10, 15 | 0, 5 | model |
| jitter at N = 18 and N = 12 (ps rms, estimate) | 3.54, 3.63 | 4.47, 4.51 | 2.92, 3.07 | model |
| each trim's reach over 64 steps, trim_iq, trim_i, trim_q (ps) | 5.91, 2.35, 2.28 | 7.69, 4.09, 4.02 | 3.30, 1.40, 1.37 | buffers |
| worst untrimmed I/Q, I-pair and Q-pair skew (ps) | 1.94, 3.46, 2.14 | 2.84, 5.00, 3.20 | 1.66, 3.74, 1.97 | buffers |
| samples ending a code at its range (fail_trim), of 32 | 9 | 6 | 20 | buffers |
| nominal duty (%) | 49.59 to 50.58 | 48.83 to 49.60 | 50.06 to 50.73 | buffers, nominal cells |
| logic area (µm²), cells | 384.2, 3,170 |  |  | flow, routed logic |
| logic power at 250 MHz (mW) | 0.344 |  |  | flow: power report on the routed netlist and parasitics, TT Liberty at 0.70 V and 25 °C, ref and div at 250 MHz, OpenSTA's default activity |

Each bench's CPU-seconds in the same run, as the bench printed them (`scripts/run_cpu.py` lists them from a run
folder), and each fault's, which reruns its row's bench in a patched copy:

| bench | tt | slow | fast | total | planned a corner |
|---|---|---|---|---|---|
| ring | 331 | 412 | 313 | 1,056 | 300 |
| divider | 59 | 20 | 122 | 201 | 180 |
| count | 128 | 122 | 160 | 410 | 120 |
| pump | 119 | 99 | 126 | 344 | 90 |
| buffers | 743 | 884 | 860 | 2,487 | 650 |
| model | 596 | 625 | 630 | 1,851 | 400 |
| loop | 557 | 533 | 735 | 1,825 | 950 with the step bench |
| step | 188 | 193 | 188 | 569 | (in the loop's) |
| logic | 30 |  |  | 30 | 60 |
| flow | 558 |  |  | 558 | 500 |
| spec check | | | | 9,331 | |
| fault band_search_sign (logic) | 25 |  |  | 25 | |
| fault flow_period_ns (flow) | 688 |  |  | 688 | |
| fault prescaler_mc_inverted (count) | 121 | 118 | 135 | 374 | |
| fault pump_bias_starved (model) | 443 | 610 | 586 | 1,639 | |
| faults | | | | 2,726 | |
| benches and faults | | | | 12,057 | |

The rest of the run's CPU went to the Python tests, the Verilator builds and the logic's synthesis check before
`signoff run`, and to signoff itself. Each fault was caught: an inverted MC by divider_miscounts at every corner,
the band search stepping with the wrong sign by logic_bench, a starved bias by lock_time at every corner, and the
reference period written in ns in the flow's constraints by flow_slack_slow. A clean-clone run of 22e2cce on
8 cores, with up to nine other simulations beside it, ended the same way in 48.3 minutes, so the 30 minutes aimed
at on 8 cores has not been measured on a quiet machine. `make` on a fresh clone of daecc80 with an empty HOME (on
six cores; its loop bench differs from b1c0242's only in the settling run's solver) built its environment and
ended with exit 0 in 9.3 minutes, the loop bench at tt taking 516 CPU-seconds. The model's phase and frequency
steps are judged over the transistor run's span. After 1 µs the model alone settles 15.6 ps off zero at slow
(clean-clone run of 308a472), where the transistors settle 2.7 ps off, which stands in `signoff/pending` as
model-static-error.

Power is the mean supply current of the whole transistor deck over the ten cycles at N = 18, including the four
20 fF clock loads, the three trims' banks and the quadrature detector and comparator running. The control logic is
not in the transistor deck. The flow's power report gives it 0.344 mW at 250 MHz (TT Liberty at 0.70 V and 25 °C,
OpenSTA's default activity), which brings the IP to about 1.52 mW at tt. The rows still missed stand in
`signoff/pending`, and `make check` prints them.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: the model's lock from reset at tt (`build/model/model_tb` with `model/params/tt.txt`, well under a second), then the closed loop at tt (`signoff sim signoff/kunqgen.toml loop --corner tt`), printing a line as each starts and ends with its CPU time, then the loop's table |
| `make check` | what CI runs (`.ci/run` calls it in a virtual environment under build/): the Python tests, `make rtl`, the pending list, then `signoff run signoff/kunqgen.toml`, whole |
| `make model`, `make logic` | Verilator builds of the model harness (`build/model/model_tb`) and the logic testbench (`build/logic/logic_tb`) |
| `make rtl` | the logic's lint (Verilator `-Wall`), synthesis check (yosys with `read_slang`, no latch) and the Icarus reset test |
| `make loop` | the closed loop at tt alone, with its table |
| `make settled` | the whole transistor deck from a 250 ps phase error until it has settled, at tt, on one thread |
| `make plots` | redraws `doc/plots/lock_tt.png` from the settled run, or else from the loop bench's settling run at tt, `doc/plots/tuning_tt.png` from the ring bench at tt and `doc/plots/phase_noise_tt.png` from the model bench at tt, making the runs that are missing |
| `make flow` | the logic through the stock OpenROAD flow for asap7 into build/flow, then OpenSTA at the slow and fast corners alone, printing the flow bench's figures |
| `make wire-loads` | every bench with corners at tt, slow and fast with wire = 2 (`signoff sim ... --at wire=2`), three runs at a time, each in build/wire_loads/BENCH/CORNER, and one table of their rows and figures in build/wire_loads/table.md (about 2 CPU-hours) |
| `make mismatch` | the buffers bench with 64 seeds at tt, slow and fast (`MISMATCH_CORNERS` picks some), its figures in build/mismatch/ and their table in `doc/mismatch.rst` (about four times the row's CPU a corner) |
| `make crossings` | the ring, divider, pump, buffers and model benches at the two crossings of the specification's ranges, two at a time, every figure in build/crossings/ (about 60 CPU-minutes) |

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`, Python 3 with numpy,
scipy, matplotlib and pytest (`.ci/run` installs them into `build/venv`), the OpenROAD flow scripts under
`$FLOW_HOME` with `openroad`, `sta` and `klayout` on PATH, and `signoff`, the sign-off command installed
on this machine. `signoff run` ends with one verdict, and only SIGNOFF PASS is signed off. While any item stands
in `signoff/pending` it ends SIGNOFF OPEN at best.

## Blocks

Each block is one subcircuit in `spice/`, named as its file, with the reason for every device's size beside it.
Every transistor has L = 20 nm, the kit's only gate length, and every inner net carries 0.15 fF × `wire`.
Resistors and capacitors are ideal and scale with the corner's `rscale` and `cscale`.

| block | transistors | design |
|---|---|---|
| refbuf | 4 | two inverters, a 30 ps edge into the detector and the comparator's clock |
| pfd | 79 | tri-state detector of two resettable flip-flops; the reset delay is 22 kΩ into an 8-fin gate, for a pulse of 42 to 61 ps over the corners; `en` low holds both in reset; `lockwin` is up sampled after ref OR dn sampled after div, with a sample delay that follows the corner, 131 ps at fast to 385 ps at slow (model bench runs of a221d18) |
| pump | 28 | current steering, 23 µA each way at tt; a one-fifth replica and an amplifier match up and down within 1.8 % over the window; the off branch is dumped on a node held near vctrl by a follower |
| bias | 17 | beta multiplier with start-up for the pump; hold divider at 0.40 vdd (1.6 kΩ), drawing current only while `vhold_en` is high, passed onto vctrl by an nmos |
| filter | 0 | R = 2.2 kΩ in series with C1 = 54 pF, and C2 = 1.8 pF, for about 6 MHz at the measured Kvco of 13 GHz/V |
| ring | 137 + 120 bandcap | four pseudo-differential stages of 24-fin slvt inverters with 16-fin latches (1.5:1), a strongly starved 32 + 32-fin slvt header from vctrl with a 2-fin floor device, a 4.8 fF fixed load on every tap and 15 decoded capacitor lines of 2.19 down to 0.81 fF; `en` low holds p0 low and p4 high |
| bandcap | 1 | one capacitor behind its slvt switch, so that an off line loads the tap with the switch alone |
| quadbuf | 94 + 8 trimbank | 8 + 24-fin crossing stages for each complementary pair with dummies on the odd taps; four chains of two trim banks each, trim_i's on the Ib chain, trim_q's on the Qb chain and trim_iq's on both Q chains, with the other four banks tied to code 0 so that code 0 loads every chain alike; 6-fin cross-coupled inverters between ck_i and ck_ib and between ck_q and ck_qb, weak enough that a pair trim moves its own chain's edges with one sign at every corner; `ck_div` through an isolating buffer with dummies loaded like the prescaler's clock on the other phases; 49 ports |
| trimbank | 11 | one trim bank on a chain node: seven thermometer units of 16 steps (u1 to u7) and four binary capacitors of 1, 2, 4 and 8 steps (b0 to b3), a step being 0.0725 fF, each behind an nmos switch to ground sized with its capacitor, so that every element has one time constant; a high line connects its capacitor |
| tspc_dff | 11 | the TSPC flip-flop shared by the divider |
| prescaler | 32 + 1 tspc_dff | the TSPC 4/5 of the reference design: NAND gates in the 2/3 core, the second NAND merged into DFF2's first stage and gated off by MC1, then the NOR and a TSPC divide-by-2 |
| counters | 56 + 2 tspc_dff | a TSPC program count (P = 3 + p4) whose state also decodes the swallow count (MC low while the count is below S), which is exact because S never exceeds P |
| qdet | 118 | four edge-set latches, one for each interval (I to Q, Q to Ib, Ib to Qb, Qb to I), each phase on two equal inputs, 8-fin drivers; transmission gates steered by qsel0 and qsel1 put two latches on each side's pair of 40 kΩ set resistors (a + c against b + d at qsel 0, a + b against c + d at 1, b + c against d + a at 2, a + c on both sides at 3), then two RC poles on each side of about 4 and 3.2 ns |
| comparator | 51 | StrongARM latch with 24-fin PMOS inputs and an SR latch, clocked by ref; `chop` swaps the inputs through 8-fin nmos switches and the outputs after the latch; an offset trim of nmos capacitors of 1 to 64 fins from each input drain to an active-low line, os_pb0 to os_pb6 on the right drain for a positive code and os_nb0 to os_nb6 on the left for a negative one |
| kunqgen | | the top level, which connects the blocks; it is included by the loop decks and is not a cell |

## Logic and model

The control logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `kunqgen_logic` at the top.
Every register is clocked by ref, except the band-search counter, which counts div in its own domain and is read
after it has stopped. `doc/logic.rst` is its reference manual. After reset it biases the loop for 192 reference
cycles with the hold voltage on, searches the bands and closes the loop. It then cancels the comparator's offset
at qsel 3, calibrates trim_i, trim_q and trim_iq at their own pairings in both chop states, and tracks, with the
offset searched again between tracking rounds. Calibration takes 358 reference cycles (1.43 µs) without end
decisions and times out after 640. `make rtl` checks it with Verilator's lint and yosys (no latch), and its Icarus
reset test asserts reset in all seven states and finds no output unknown after any of them.

| register | address | fields |
|---|---|---|
| ctrl | 0 | start (bit 0, reset 1), lp_req (1), band_override (2), trim_override (3) |
| ndiv | 1 | n[4:0], reset 18, and n_err in bit 7 (read only); a write outside 12 to 18 (19 included) is rejected, keeps the old value and sets n_err |
| band | 2 | band[3:0], written when overridden, else read back |
| trim_iq | 3 | bits 6:0, two's complement (-64 to 63, offset binary u = code + 64 at the lines), written when trim_override is set, else the code in use read back sign-extended |
| status | 4 | locked (0), fail_band (1), fail_lock (2), fail_trim (3), state[2:0] (6:4), qvalid (7), read only |
| trim_i | 5 | as trim_iq |
| trim_q | 6 | as trim_iq |
| offset | 7 | the comparator's offset code in use, two's complement (-127 to 127), read only |

qvalid is high in tracking only, once calibration has ended and while the chip is not in low-power mode. With
trim_override set the three clock codes follow registers 3, 5 and 6 in every state, and the offset search still
runs.

The real-number models are in `model/`, one block a file, with `kunqgen_model` connecting them as
`spice/kunqgen.sp` does and `kunqgen_top` adding the logic. They read their parameters from a plain file at time
zero and assert on inputs they cannot handle (an unknown band, trim lines unknown or not a thermometer code, an
interval more than a quarter period off, both signs of the offset code at once, chop changing while the
comparator's clock is high, an illegal N, vctrl off the rails, a clock above the divider's limit). The model bench
writes that file at each corner from its own block runs: the bias block's hold voltage and source resistance, the
pump's up and down currents at eight vctrl points, the filter, the reference buffer's delay, the detector's delay,
reset pulse and lockwin threshold, the divider's latency and speed limit, the quadrature buffers' three skews at
code 0 and each trim's step, the quadrature detector's gain, offset and two poles, the comparator's offset and
offset step, and every band of the ring as a quadratic in vctrl with its start delay. `model/params/` holds copies
of the three files for the logic bench and `make`, generated by `scripts/model_params.py` from a model bench run,
whose commit and folder each file names. The copies committed now are from the model bench runs of a221d18 at
the three corners (`signoff sim signoff/kunqgen.toml model --corner CORNER`), whose circuits are those of this
commit; the ring's characterisation windows, read 650 ps after each control step, were checked against windows
of six periods by `scripts/ring_settle.py`, every fitted period within 0.1 % (0.016, 0.088 and 0.054 % at tt,
slow and fast).

To integrate the model, instantiate `kunqgen_top` (or `kunqgen_model` without the logic), compile with
`--timescale 1ps/1fs`, and pass `+params=model/params/<corner>.txt`. `tb/model_tb.sv` is the harness the benches use:
`+mode=reset +n=N` runs from reset to tracking and prints the lock time, `+mode=phase_step` and `+mode=freq_step`
close the loop alone from a preset vctrl with the first feedback edge at `+phase_ps`, and `+edges=` and `+trace=`
write the edges at the detector and one trace line a reference cycle.

## Benches

| bench | kind | what it runs |
|---|---|---|
| ring | deck `benches/ring.sp` | starts from `en` with no initial condition and from a latched common mode (start_ns is the worse); every band from `en` at five vctrl levels over the window, loaded by quadbuf; the bands kept for 3.0 and 4.5 GHz at vdd ±5 % and at -40 and 125 °C (drift reserve); band 15 at 0.15 V through ck_div into the prescaler and counters at N = 18 |
| divider | command `benches/divider.py` | the prescaler in each mode clocked through quadbuf from eight tap sources, 20 input periods a point from 5.6 GHz up by steps of 1.2 to a ceiling of 7, 10 and 13 GHz at ss, tt and ff |
| count | command `benches/count.py` | prescaler and counters at every N from 12 to 18, at least 20 div periods each at a 10 GHz input; a bench of its own, so that the fault in the modulus control reruns the count and not the sweep |
| pump | deck `benches/pump.sp`, post `benches/spur.py` | detector, pump and bias with vctrl held at 0.15 V, the middle and vdd - 0.35 V: up and down currents, mismatch, reset width, the null offset, the gain at 20 ps, lockwin with div early, late and on time, and the hold source, each the worst over the three levels; then at each level a lock run with vctrl on the filter and div at the offset that nulls a cycle's charge, whose ripple over four reference periods the post script `benches/spur.py` turns into the reference spur (`measure/spur.py`) with the ring bench's largest Kvco at the corner as a stated figure |
| buffers | command `benches/buffers.py` | ring, quadbuf with its eight trim banks, qdet and comparator with the prescaler and counters switching, at the band and lock voltage found in the run for 3.0 GHz (N = 12) and 4.5 GHz (N = 18), over 16 fixed seeds of threshold mismatch on every transistor, each drawn from the seed and the device's instance path; one transient a sample, started from `en` at (trim_iq, trim_i, trim_q) = (+63, -64, -64), then windows at (0, 0, 0), (0, +63, +63) and (-64, +63, +63), whose edges after the ring's tap p0 and latch levels give every interval and detector level linear in each code; the offset code by successive approximation at qsel 3, then trim_i, trim_q and trim_iq in both chop states as the logic runs them, each decision a comparator behind a copy of the detector's filter preset to its level, then decisions at each kept code and one step either side; all four intervals judged at the kept codes |
| loop | command `benches/loop.py` | the band search, the ring fit, the settling run, the model's response to the same phase step, the alignment run and the transistor cycles (below) |
| model | command `benches/model.py` | every block measured in its cell (bias and filter at operating points, the pump as DC sweeps of vctrl, reference buffer and detector over 23 reference cycles and a refinement, divider latency and speed, quadrature buffers at code 0 and with each trim switched from -64 to +63 alone, the detector's set levels at qsel 0 and 1 over 10 cycles and its settling over 64, the comparator by bisection at offset codes 0 and 32 in both chop states, every band at four vctrl levels and a start run), the parameter file, then the logic with the models from reset at every N from 12 to 18; the jitter estimate (below) |
| flow | command `benches/flow.py`, no corners | the logic through the stock OpenROAD flow for asap7 (`flow/run.sh`, `flow/config.mk`, `flow/constraint.sdc`), then the router's violations and OpenSTA on the routed netlist and its parasitics with each corner's Liberty loaded alone and a 5 % derate; area, cells and the flow's power report |
| step | command `benches/step.py` | the band search and ring fit, the settling run started 1 % fast at zero phase error until its error has spanned less than 10 ps for 110 ns, and the model from the same start |
| logic | command `benches/logic.py`, no corners | the Icarus reset test, then the Verilator testbench `tb/logic_tb.sv` around the models with each corner's file in `model/params/` |

The loop bench first searches the bands at the bias block's own hold voltage by the logic's rule (a binary search
that keeps the nearer of the two bracketing bands), then measures that band at three control voltages and fits a
quadratic. The settling run puts the transistor reference buffer, detector, pump, bias and filter around an
oscillator and divider that follow that fit, starts about 235 ps from lock, and runs 0.55 µs (0.65 µs at slow).
It counts as settled when the mean phase error over the last 200 ns is within 50 ps and below a fifth of the
start, and no cycle departs from it by more than 2 ps. An alignment run of the whole transistor deck
(`spice/kunqgen.sp`) with the detector off then measures the deck's own div period after the ring has settled,
and the same ngspice session pauses there, kicks vctrl to the deck's own lock voltage (the period error over
Kvco), and runs ten reference cycles with the detector on, the reference 12 ps off the settled phase (a start
outside 10 to 20 ps fails the bench), so that the ring's start is simulated once. The cycles must count N ring
cycles in every div period, show a mean div period within 0.05 % of 4 ns, and show a charge on the filter that
falls as the feedback clock falls later, with a slope of at least half the pump's design current. The line through
charge against phase error gives the pump's gain, and its zero the static phase error, printed signed beside its
magnitude. Power is the mean supply current over the ten cycles.
These decisions are in `measure/lock.py`, with tests in `tests/`.

The lock time is taken from the release of reset to the end of quadrature calibration, through the bias phase,
a real band search (the ring model's bands as measured) and lock, and the model bench counts as unsettled every N
that does not get there inside the control window with no fail flag in 20 µs. The phase and frequency steps are
compared on the peak error and the settling time to within 10 ps of the final value, the model against the
transistor run, over the transistor run's span (`measure/step.py`, `spicerun/compare.py`). The model runs the loop
alone around a ring band with the transistor run's fitted quadratic and a divider with no latency, as the
settling run has, and the loop blocks measured in the same bench run.

The logic testbench runs 38 cases at each corner: lock from reset at every N, an ndiv write of 19 and of 11
rejected, a low-power request during calibration that waits for tracking, a skew of the Q pair against the I pair
past trim_iq's reach each way (fail_trim), loss of lock with div 10 % early and late from tracking and from
low-power mode, relock after an ndiv write from tracking and from low-power mode, a target that no band reaches
(fail_band and fail_lock), a comparator offset of +8 and -6 mV, a skew of each pair that only its own trim removes,
each code's null one step inside and four steps beyond each end, a drift in tracking smaller than the comparator's
offset, the offset moving after calibration, qvalid through low-power mode, and the calibration time-out. Each case
checks the sequencer's enables against the state table on every cycle and the band kept against the nearest band at
the search's vctrl. A case that fails stays in and is printed as a miss.

## Notes

`doc/datasheet.rst` is the datasheet for integrating the IP. It gives the analog area as an estimate from the
netlists' fins and capacitors (`scripts/area_estimate.py`, 0.038 mm², 98 % of it the filter's capacitors at an
assumed 2 fF/µm², from the script run on the netlists of the three trims) and the logic's from the routed design of
the three trims (379.8 µm²).

### Loop design

The filter was designed from the ring's measured gain. The loop bench's fit gives about -13 GHz/V at the lock
point of band 11 at tt. With the pump's 23.3 µA, R = 2π·N·fc/(Icp·Kvco) = 2.2 kΩ for fc = 5.9 MHz at 13.15 GHz/V,
the zero sits at fc/4.5 (C1 = 54 pF) and C2 = C1/30. By arithmetic over N = 12 to 18 and the fitted Kvco range of
each corner (about 8 to 15 GHz/V), with a sampled loop of half a reference period's delay, the phase margin is
55.6° to 66.2° (worst at fast with the lowest Kvco), and fref/fc is 27 to 64.

### Jitter

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in
transient. The model bench measures the ring's impulse sensitivity with 20 charge kicks of 0.25 fC into one tap,
three periods apart in one transient, at the band and lock voltage that the logic keeps for N = 18 and for N = 12,
and checks at N = 18 that half the charge gives half the shift. The device noise of the ring's stage comes from
.noise at the node voltages of the kicks' phases, and the header, pump, bias, filter resistor, reference buffer and
divider from .noise (or 4kTR) at their lock bias. `measure/noise_budget.py` shapes each source with the loop's
transfer functions, built from the pump current, filter and Kvco measured in the same run, and `measure/jitter.py`
integrates the result from 10 kHz to 100 MHz. The kit's model cards carry no noise parameters, so every flicker
term is BSIM-CMG's default. The quadrature buffers, the phase detector, the divider's TSPC stages and the band
switches are not in the estimate (`signoff/pending`, jitter-sources).

Each source's share at the worse N, from the model bench of the clean-clone run of b1c0242 named under Results
(ps rms, estimate):

| source | tt (N = 12) | slow (N = 12) | fast (N = 12) |
|---|---|---|---|
| ring inverters | 3.10 | 4.05 | 2.48 |
| filter resistor | 1.43 | 1.45 | 1.38 |
| header | 1.17 | 1.30 | 1.10 |
| pump | 0.42 | 0.44 | 0.41 |
| divider | 0.06 | 0.10 | 0.04 |
| reference buffer | 0.02 | 0.03 | 0.02 |
| bias | 0.01 | 0.01 | 0.00 |
| total (jitter row) | 3.63 | 4.51 | 3.07 |
| total at N = 18 | 3.54 | 4.47 | 2.92 |

The ring's own inverters dominate at every corner, followed by the filter resistor and the header.
`doc/plots/phase_noise_tt.png` shows each source at N = 18 at tt. With the same run's power row (1.179 mW) and
jitter row at tt (3.63 ps), the figure of merit 10·log10(σ²·P/1 mW) is -228.1 dB.

### Logic flow

`flow/run.sh` takes the logic through the kit's stock OpenROAD flow for asap7 (synthesis at the slow corner,
repair at both, `HOLD_SLACK_MARGIN` 20 ps), with ref at 4,000 ps, the band-search div clock at 950 ps (band_high/12
at fast is about 1 GHz), the two clocks asynchronous, and the register port and analog controls constrained as
`doc/logic.rst` gives. The flow bench then counts the router's violations and times the routed netlist with its
parasitics in OpenSTA, each corner's Liberty loaded alone, with a 5 % derate. The kit's Liberty corners are
SS at 0.63 V and 100 °C and FF at 0.77 V and 0 °C, not the specification's supply and temperature range.

The flow pads every cell in placement (two sites either side in global placement, one in detailed
placement), so the router's pin access costs about 12 CPU-seconds in place of 50. The repairs stop at 5 % of the
failing endpoints and skip the last-gasp pass, which changes nothing on this block because it closes with slack to
spare, and bounds the work when timing fails. The flow's per-stage metric reports are not written, because the
bench times the routed netlist itself.

| figure | padded placement (d72772b) | logic of the three trims, before padding | single-trim logic |
|---|---|---|---|
| router violations | 0 | 0 | 0 |
| slack at SS, 5 % derate (ps) | hold 55.2, setup 203.8 | hold 62.6, setup 206.7 | setup 217.7, hold 54.3 |
| slack at FF, 5 % derate (ps) | hold 19.7, setup 585.9 | hold 23.8, setup 585.1 | setup 589.9, hold 19.7 |
| area (µm²), standard cells | 384.2, 3,170 | 383.0, 3,159 | 226.8, 1,821 |
| power at 250 MHz (mW, flow's power report, TT) | 0.344 | 0.339 | 0.209 |
| CPU (s) | 573 on 2 cores | 702 on 2 cores | 395 (388 s wall on 8 cores) |

The first two columns are from flow bench runs on two cores outside a clean-clone run, of d72772b and of the
commit before it, and the third from the flow bench of the clean-clone run of 308a472. About three quarters of
the 573 CPU-seconds go to the detailed router's first two passes, each of which reroutes every net; with every
density, utilisation and layer range tried they cost 150 to 170 CPU-seconds each, so the bench stays over the 480
planned, which stands in `signoff/pending` (flow-cpu). The fault for the flow writes the reference period in ns
(4.0) in constraints whose unit is ps. The faulted flow of d72772b ends with -2,718.4 ps of slack at SS and is
caught by flow_slack_slow.

### Wire loads

`doc/wire_loads.rst` gives every row with its figure and margin at wire = 1 and wire = 2 side by side at every
corner (`make wire-loads`). It was made before the three trims and has not been run again with them. Every row
met at wire = 1 was still met at wire = 2. spacing_trimmed at slow, with the single trim, went from 2.52 to
3.14 ps, and the margins that shrink most are the drift reserve at slow (12.3 to 9.8 %), the reference
spur (by up to 5.7 dB), the static phase error (up by 1.8 to 2.8 ps) and the jitter at slow (4.51 to 4.63 ps).

### Crossings

The shortest bench of each block (ring, divider, pump, buffers and model) was run once, outside CI, at ss
0.665 V -40 °C with passives -20 % and at ff 0.665 V 125 °C with passives +20 % (`make crossings`), before the
three trims, and has not been run again with them. `doc/crossings.rst` gives every figure with its commit. Every
row held at ff. At ss, spacing_trimmed read 2.435 ps with the single trim. The pump bench found no DC operating point at its middle vctrl level there until the deck started
the filter's integral node at the level, and then held its rows (spur -77.2 dBc). The jitter estimate is 3.51 ps at ss and 4.03 ps at ff, and lock_time
2.912 and 2.920 µs. The loop and step benches were not run at the crossings. These gaps stand in
`signoff/pending`.

### Settled whole transistor deck

`make settled` runs the whole transistor deck for 0.5 µs from a 250 ps phase error at tt, on one thread, after
the same search, fit and alignment as the loop bench. It was last run on 08e47c5, whose circuits are those before the
three trims, and took 3,000 CPU-seconds. Every one of its 125 div periods counted 18 ring cycles, the mean div period
was 0.049 % short over the whole run (the settling included), and the whole deck drew 1.195 mW. It settled to
+2.30 ps with no cycle more than 0.57 ps from that over the last 200 ns. `scripts/compare_settled.py` measures
its lock transient beside the loop bench's settling run and the model's phase step from the same bench run at tt
(each over the settled run's span, overshoot past its own final value and settling to within 10 ps of it):

| run | start (ps) | overshoot (ps) | settling to 10 ps (ns) | final (ps) |
|---|---|---|---|---|
| whole transistor deck (`make settled`) | 249.6 | 37.1 | 228 | +2.30 |
| settling run, fitted oscillator and divider (loop bench) | 234.8 | 37.4 | 240 | -2.02 |
| model (loop bench's `model_phase_step`) | 234.8 | 33.7 | 232 | +2.70 |

The three agree within 10 % on overshoot and 5 % on settling. The final values differ by up to 4.7 ps, all well
inside the static phase error's 50 ps; why the whole deck and the settling run settle on opposite sides of zero
was not traced. `doc/plots/lock_tt.png` shows
the settled run, and `doc/plots/tuning_tt.png` the ring bench at tt, each plot naming its run.

### Known gaps

The rows and parts that are not met or not built stand in `signoff/pending`, each with its reason, and `make
check` prints them. The design review of the plan and of the first closed loop, with its status, is in
`doc/design_review.rst`, the failures met while building in `doc/failures.rst`, the rules for the control
logic and its timing constraints in `doc/logic.rst`, the margins with doubled wire loads in `doc/wire_loads.rst`,
and the crossings run in `doc/crossings.rst`. The swallow count is decoded from the program counter's state
rather than held in a counter of its own, which gives the same division because S never exceeds P.
