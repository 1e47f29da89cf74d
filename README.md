# kunqgen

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
                  │   │                                   quadbuf (trim[5:0], qen) ─ ck_i, ck_q, ck_ib, ck_qb
                  │   └── div ─ counters (p4, s[1:0]) ─ prescaler 4/5 ─ ck_div
                  └── comparator clock                qdet ─ vp/vn ─ comparator (chop) ─ qerr
```

## Results

Every figure below is from the schematic (transistors, pre-layout) and comes from `make check` (`signoff run
signoff/kunqgen.toml`) on a clean clone of this version. The specification's limits are in
`signoff/kunqgen.limits.toml`.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| band_low (GHz) | at most 3.0 | 1.88 | 1.25 | 2.79 | ring |
| band_high (GHz) | at least 4.5 | 7.37 | 4.71 | 11.25 | ring |
| band_overlap (%) | at least 20 | 35.7 | **-1.5 (unmet)** | 49.3 | ring |
| ring_start (ns) | at most 2 | 0.029 | 0.46 | 0.094 | ring |
| ring_divider (errors) | 0 | not built | not built | not built | ring |
| prescaler_div4 (GHz) | at least 5.6 | 10 (highest point tested) | 10 | 10 | divider |
| prescaler_div5 (GHz) | at least 5.6 | 10 (highest point tested) | 10 | 10 | divider |
| lock_typical, lock | 1 | 1 | 1 | 1 | loop: settling run and ten transistor cycles |
| static_phase_error (ps) | at most 50 | 2.1 | 1.3 | 2.0 | loop: ten transistor cycles |
| power (mW) | at most 12 at tt (9 stretch) | 0.64 | | | loop: ten transistor cycles, analog blocks only |
| lockwin_early_late (own row) | 0 | 0 | 0 | 0 | pump |

Supporting figures from the same runs:

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| preset band for 4.5 GHz | 11 | 15 | 5 | loop |
| lock voltage (V) | 0.287 | 0.240 | 0.294 | loop: ring fit |
| Kvco at the lock voltage (GHz/V) | -6.0 | -3.0 | -6.8 | loop: ring fit |
| settling run: final phase error at the detector (ps) | -2.06 | -1.21 | -1.50 | loop: settling run |
| settling run: largest departure from its mean over the last 200 ns (ps) | 0.07 | 0.42 | 0.00 | loop: settling run |
| pump gain from charge against phase error (µA) | 23.3 | 24.9 | 24.5 | loop: ten transistor cycles |
| miscounted div periods (of 10) | 0 | 0 | 0 | loop: ten transistor cycles |
| Kvco range over the window, all bands (GHz/V) | 2.1 to 8.0 | 1.1 to 3.8 | 3.2 to 13.5 | ring |
| band frequency centre as a share of vdd | 0.396 | 0.367 | 0.414 | ring |
| loop bench CPU (s) | 1,695 | 1,682 | 2,229 | loop |

The power figure is the mean supply current of the whole transistor deck over the ten cycles at N = 18,
including the four 20 fF clock loads and the quadrature detector and comparator running. The control logic is
not built yet, so its share (0.5 mW in the plan's budget) is not in it. Rows that are not built (the buffers,
model, step, logic and flow rows) stand in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | runs the closed loop at the typical corner (`signoff sim signoff/kunqgen.toml loop --corner tt`) and prints its table |
| `make check` | what CI runs: the Python tests, then `signoff run signoff/kunqgen.toml`, whole |
| `make settled` | the whole transistor deck from a 250 ps phase error until it has settled, at tt, on one thread |
| `make plots` | redraws `doc/plots/lock_tt.png` from the settled run, or else from the loop bench's settling run at tt |

The project needs ngspice 45 with the OSDI BSIM-CMG model, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with
numpy, matplotlib and pytest, and `signoff`, the sign-off command installed on this machine. `signoff run` ends
with one verdict, and only SIGNOFF PASS is signed off. While any item stands in `signoff/pending` it ends
SIGNOFF OPEN at best.

## Blocks

Each block is one subcircuit in `spice/`, named as its file, with the reason for every device's size beside it.
Every transistor has L = 20 nm, the kit's only gate length, and every inner net carries 0.15 fF × `wire`.
Resistors and capacitors are ideal and scale with the corner's `rscale` and `cscale`.

| block | transistors | first-cut design |
|---|---|---|
| refbuf | 4 | two inverters, a 30 ps edge into the detector and the comparator's clock |
| pfd | 82 | tri-state detector of two resettable flip-flops, reset pulse 60 ps at tt; `en` low holds both in reset; `lockwin` is up sampled about 250 ps after ref OR dn sampled about 250 ps after div |
| pump | 28 | current steering, 23 µA each way at tt; a one-fifth replica and an amplifier match up and down within 1.6 % over the window; the off branch is dumped on a node held near vctrl by a follower |
| bias | 18 | beta multiplier with start-up for the pump; hold divider at 0.39 vdd switched onto vctrl by `vhold_en` |
| filter | 0 | R = 6.1 kΩ in series with C1 = 17.5 pF, and C2 = 1.17 pF, for 6 MHz at the measured gain |
| ring | 137 + 120 bandcap | four pseudo-differential stages with latches at 1.5:1, a PMOS header from vctrl, and 15 decoded capacitor lines; `en` low holds p0 low and p4 high |
| bandcap | 1 | one capacitor behind its switch, so that an off line loads the tap with the switch alone |
| quadbuf | 104 | a crossing stage for each complementary pair, dummies on the odd taps, 8-fin chains, a binary switched-capacitor trim on Q and Qb, and `ck_div` through an isolating buffer with dummies on the other phases |
| tspc_dff | 11 | the TSPC flip-flop shared by the divider |
| prescaler | 32 + 1 tspc_dff | the TSPC 4/5 of the reference design: NAND gates in the 2/3 core, the second NAND merged into DFF2's first stage and gated off by MC1, then the NOR and a TSPC divide-by-2 |
| counters | 56 + 2 tspc_dff | a TSPC program count (P = 3 + p4) whose state also decodes the swallow count (MC low while the count is below S), which is exact because S never exceeds P |
| qdet | 66 | four edge-set latches over the rising edges of all four phases, each phase on two equal inputs, then two RC poles (about 4.5 ns and 1.2 ns at tt) on each side |
| comparator | 41 | StrongARM latch with PMOS inputs and an SR latch, clocked by ref; `chop` swaps the inputs and the set and reset lines |
| kunqgen | | the top level, which connects the blocks; it is included by the loop decks and is not a cell |

## Benches

| bench | kind | what it runs |
|---|---|---|
| ring | deck `benches/ring.sp` | start from `en` with no initial condition and from a latched common mode; every band at the window's two ends and its middle, loaded by quadbuf |
| divider | deck `benches/divider.sp` | prescaler loaded by its counters in each mode from 2 to 10 GHz, and the chain at N = 12, 15, 16 and 18 |
| pump | deck `benches/pump.sp` | detector, pump and bias with vctrl held at the window's ends and middle: up and down currents, mismatch, reset width, the null offset and lockwin with div early, late and on time |
| loop | command `benches/loop.py` | the ring fit, the settling run and ten transistor cycles (below) |

The loop bench first measures the preset band of the ring and its buffers at three control voltages and fits a
quadratic to them. The settling run puts the transistor reference buffer, detector, pump, bias and filter around
an oscillator and divider that follow that fit, starts 250 ps from lock, and runs 0.8 µs. It counts as locked when
the phase error at the detector stays within ±2 ps of its mean over the last 200 ns. The whole transistor deck
(`spice/kunqgen.sp`) is then started with the ring released by `en`, vctrl preset to the fitted lock voltage, and
the reference aligned to the settled phase. Over ten reference cycles it must count N ring cycles in every div
period, and the charge that the pump puts on the filter in each cycle must fall as the feedback clock falls
later. The reference is stepped 30 ps early after five cycles so that the cycles span two phase errors. The line
through charge against phase error gives the pump's gain, and its zero gives the static phase error. Power is the
mean supply current over the ten cycles.

`benches/qdet.sp` is a design deck for the quadrature detector and comparator (gain, ripple, decisions in both
chop states). It is not part of the signoff configuration yet.

## Notes

### Loop design

The filter was designed from the ring's measured gain. The ring bench gives 3.7 to 6.8 GHz/V over the window for
band 11, which holds 4.5 GHz at tt, and the loop bench's fit gives 6.0 GHz/V at the lock point (0.287 V). With the
pump bench's 23.3 µA, R = 2π·N·fc/(Icp·Kvco) = 6.1 kΩ for fc = 6 MHz at 4.8 GHz/V, C1 = 4/(R·ωc) = 17.5 pF and
C2 = C1/15. At the fitted 6.0 GHz/V the crossover sits near 7.5 MHz, which is still 33 times below the reference.
The loop bench's measured pump gain (the slope of charge against phase error over the ten transistor cycles)
agrees with the pump bench's current within 1 % at tt.

The preset band for N = 18 is the one whose frequency centre is nearest 4.5 GHz in the ring bench at each corner:
band 11 at tt, 15 at slow and 5 at fast.

### Band range and the crossings

The band range was set from the ring's shortest deck (bands 0 and 15 at the window's two ends) at the three
corners and at the two crossings, before the bank was fixed. Figures are in GHz, from scratch decks with less
bench wire load than the ring bench, so they read up to 6 % high.

| case | band 0 at 0.15 V | band 0 at window top | band 15 at 0.15 V | band 15 at window top |
|---|---|---|---|---|
| tt | 2.48 | 1.92 | 7.85 | 6.66 |
| slow | 1.48 | 1.26 | 5.00 | 4.49 |
| fast | 3.95 | 2.85 | 12.0 | 9.78 |
| ss, 0.665 V, -40 °C, cscale 1.2 | 1.98 | 1.48 | 5.89 | 4.86 |
| ff, 0.665 V, 125 °C, cscale 0.8 | 2.77 | 2.39 | 9.07 | 8.18 |

The three corners bound the range, not the crossings. The divider divided correctly up to 14 GHz at slow and at
ss, 0.665 V, -40 °C in scratch sweeps, and the pump bench held its figures at ff, 0.665 V, 125 °C. At ss,
0.665 V, -40 °C the pump bench finds no operating point with vctrl at 0.15 V, which stays open. The detector,
comparator and the loop were not run at the crossings.

### Settled whole transistor deck

`make settled` runs the whole transistor deck (about 840 devices) for 0.5 µs from a 250 ps phase error at tt, on
one thread, after the same ring fit and alignment as the loop bench. Its run of this version of the design
locked:

| figure | value |
|---|---|
| phase error at the detector, mean over the last 100 ns | 1.88 ps |
| largest departure from that mean over the last 100 ns | 0.31 ps |
| time after which the error stays within 2 ps of its final mean | 320 ns |
| div periods counted, and miscounted | 125, 0 |
| power over the run | 0.644 mW |
| CPU time, whole deck alone | 9,585 s (2.7 hours) |
| CPU time, with ring fit and alignment | 10,012 s |

The whole deck settles to +1.9 ps where the settling run on the fitted oscillator settles to -2.1 ps, and the
transistor cycles of the loop bench put the static phase error at 2.1 ps in magnitude. The cost is about 0.022
CPU-seconds per device-nanosecond. `doc/plots/lock_tt.png` shows this run (vctrl and the phase error at the
detector). It is drawn by `scripts/plot_lock.py` (`make plots`, which falls back to the settling run where
`build/settled` holds no finished run).

### Known gaps

The rows and parts that are not met or not built stand in `signoff/pending`, each with its reason, and `make
check` prints them. The design review of the plan and its status are in `doc/design_review.rst`, the failures
met while building in `doc/failures.rst`, and the rules for the control logic, which is not built yet, in
`doc/logic.rst`. The swallow count is decoded from the program counter's state rather than held in a counter of
its own, which gives the same division because S never exceeds P.
