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

Every figure below is from the schematic (transistors, pre-layout) unless it says otherwise, and names the run
that made it. The specification's limits are in `signoff/kunqgen.limits.toml`.

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make` | runs the closed loop at the typical corner (`signoff sim signoff/kunqgen.toml loop --corner tt`) and prints its table |
| `make check` | what CI runs: the Python tests, then `signoff run signoff/kunqgen.toml`, whole |
| `make settled` | the whole transistor deck from a 250 ps phase error until it has settled, at tt, on one thread |
| `make plots` | redraws `doc/plots/lock_tt.png` from the loop bench's run at tt |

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

`benches/pump.sp` and `benches/qdet.sp` are design decks for the detector, pump and bias, and for the quadrature
detector and comparator. They are not part of the signoff configuration yet.

## Notes

NOTES
