# Sakvel

Sakvel is a Q-enhanced LC band-pass preselector for the receive path of a duty-cycled
5 to 6 GHz radio. It sits between the LNA and the mixer, tunes 5.4 to 6.4 GHz in two
switched bands, reaches a loaded Q of 25 to 40 after trim without oscillating, and
wakes from power-down in well under 60 ns. It is built in IHP SG13G2 with sg13_lv MOS
devices only, for 1.08 to 1.32 V and -40 to 85 C, as hand-written ngspice netlists.

```
             vdd ──┬──────────── ctap
                   │     ┌── tankind: 1 nH, Q 10, off the core ──┐  0.75 ohm wiring per side
 inp ─┤├─┬─ gm ────┼─────┤ tankp                           tankn ├──── follower ── outp ──┐
 inn ─┤├─┘ pair ───┼─────┤  varactor (vtune)   bank (band)       ├──── follower ── outn ──┤ mixer
                   │     │  xcp pair + 5-bit tail dac (q[4:0])    │                        │ (stub in
                   │     └────────────────── core ────────────────┘                        │  benches)
 iref ── bias: mirrors, filtered gate lines, power-down, fast-settle one-shot ── en
 band, q[4:0], en ── drive: code gating, band select
```

## Results

Every figure below is from the schematic (no block is drawn yet), from
`signoff run signoff/sakvel.toml` on this commit. Q is after trim at each corner's
chosen code; every other figure is untrimmed at the Q-of-10 code (code 5, chosen at tt).
Limits are the specification's.

| Row | Limit | Worst | At | Range over corners |
|---|---|---|---|---|
| Lowest center (either band) | at most 5.4 GHz | 5.064 GHz | ff_cold | 4.960 to 5.064 GHz |
| Highest center (either band) | at least 6.4 GHz | 6.510 GHz | ss_cold | 6.510 to 6.704 GHz |
| Band overlap | at least 0 MHz | 283 MHz | ss_hot | 283 to 571 MHz |
| Low band tuning range | at least 10 % | 14.3 % | ss_hot | 14.3 to 17.3 % |
| High band tuning range | at least 10 % | 17.7 % | ss_hot | 17.7 to 20.6 % |
| Loaded Q at 6 GHz after trim | 25 to 40 | 30.6 | ss_cold | 30.6 to 34.1 |
| Kick envelope ratio, trim code and next | at most 0.9 | 1.5e-4 | ff_cold | 2.4e-5 to 1.5e-4 |
| Loaded Q after trim, 10 mismatch samples | 25 to 40 | 29.3 | tt sample 5 | 29.3 to 33.5 |
| Kick ratio, 10 mismatch samples | at most 0.9 | 8.0e-5 | tt sample 10 | 1.9e-5 to 8.0e-5 |
| Noise figure at 6 GHz, Q-of-10 code | at most 15 dB | 11.0 dB | ss_hot | 6.7 to 11.0 dB |
| Wake-up to 1 dB and 1 % of center | at most 60 ns | 21.3 ns | ss_cold | 17.4 to 21.3 ns |
| Power-down supply current at 85 C | at most 5 uA | 3.29 uA | ff_cold | 0.11 to 3.29 uA |
| Power at tt, Q-of-10 code | at most 12 mW | 8.64 mW | tt | |
| Whole-circuit gain at tt | at least 0 dB | 3.39 dB | tt | |
| Whole-circuit selectivity | at least 10 dB | 18.0 dB | ss_hot | 18.0 to 19.6 dB |
| Model center against transistors | at most 2 % | not built | | |
| Input 1 dB compression on the model (stretch) | at least -20 dBm | not built | | |

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## Getting started

The machine needs ngspice 45, the IHP SG13G2 0.3.0 kit under `$PDK_ROOT`, Python 3
with NumPy and pytest, and the `signoff` command. `signoff` is the project's sign-off
tool: it runs the benches at every corner and holds each figure to the locked limits.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means every failure is on the pending list.

```
make demo    # the whole circuit at tt: enable edge, three tones, gain and selectivity
make test    # unit tests of the measurements, then signoff run on every configuration
```

`make sim BENCH=qtrim CORNER=ss_hot` runs one bench at one corner while designing.

## Blocks

| Block | File | Job |
|---|---|---|
| gm | `spice/gm.sp` | MIM-coupled, rsil-degenerated NMOS pair with a mirrored tail, gate bias with a fast-settle bypass |
| core | `spice/core.sp` | holds `xcp` (cross-coupled pair), `dac` (5-bit binary tail), `varactor` (inversion-mode NMOS), `bank` (switched MIM) |
| drive | `spice/drive.sp` | gates the Q code with enable and drives the band switch, from kit standard cells |
| follower | `spice/follower.sp` | NMOS source followers with mirrored sinks |
| bias | `spice/bias.sp` | reference mirror, filtered gate lines, power-down switches, RC one-shot for fast settling |
| tankind | `spice/tankind.sp` | lumped 1 nH differential inductor, Q 10 at 6 GHz (the kit has no inductor model) |
| sakvel | `spice/sakvel.sp` | top level with the wiring estimate between inductor and core |

## Tank loss budget

The loaded Q is set by how much of the tank's loss the cross-coupled pair cancels, so
the loss per side at 6 GHz is budgeted as below. Q = 1 / (G x 2 pi f x 0.5 nH), so
Q 10, 25 and 40 need a net conductance of 5.3, 2.1 and 1.3 mS per side.

| Loss per side at 6 GHz | Budget |
|---|---|
| Inductor (Q 10) | 5.3 mS |
| Rails, vias and finger wiring (0.75 ohm in series) | 2.1 mS |
| Varactor | 0.9 mS or less |
| Bank with its switch | 0.3 mS or less |
| Pair, gm drains, followers | 0.5 mS or less |

At code 0 (pair off) the `qtrim` scan at tt reads 7.8 mS per side for the whole tank.
The bank alone is 0.36 mS at ss_hot in a block run, over its share, which the DAC's
spare gm covers.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | RF input from a 100 ohm differential source (AC-coupled) |
| outp, outn | output | buffered tank voltage into the mixer's input pair |
| vtune | input | tuning voltage, 0 V (lowest frequency) to VDD |
| band | input | 0 selects the low band (bank on), 1 the high band |
| q0 to q4 | input | Q code of the tail DAC, q0 is the LSB |
| en | input | 1 = on; 0 = power-down |
| iref | input | 50 uA bench reference current into the pin |

## Measurements

The benches are ngspice decks in `benches/` around a common frame (`benches/lib/frame.inc`).
Their post-processing and the trim search are in `meas/`, with tests in `tests/`.

| Bench | What it runs | Figures |
|---|---|---|
| tuning | AC, both bands, vtune in 13 steps | cover_low_ghz, cover_high_ghz, overlap_mhz, low_tuning_pct, high_tuning_pct |
| qtrim | codes 0 up, vtune for 6 GHz, Q and sign of Re(Z) of the tank; 7 fC kick at the chosen code and the next | q_loaded, kick_ratio, trim_code, step_ms, codes_in_window |
| noise | `.noise` at 6 GHz, referred to 290 K | nf_db |
| wake | enable edge, 6 GHz tone, sliding quadrature demodulation against a settled run; also after 10 ns and 50 ns off | wake_ns, pulse_ns |
| powerdown | transient with enable low at 85 C | idd_ua |
| power | transient after an enable edge, reference included | power_mw |
| function | enable edge, tones at f0, f0/1.5 and 1.5 f0 | gain_db, selectivity_db |

The center frequency is the peak of the gain from the source to the stub in `tuning`,
`noise`, `wake` and `function`, and the peak of the tank impedance in `qtrim`. Gain is
from the input pins to the stub's gates.

## Documents

- `doc/design_review.rst`: the review table with the test or run that covers each case.
- `doc/design_notes.rst`: design failures met, with cause and fix, and bench run times.

The nearest published design is a varactor-tuned, Q-enhanced LC band-pass filter
(M. Zargarzadeh, "Filter Design for Interference Cancellation for Wide and Narrow Band
RF Systems", M.S. thesis, Virginia Tech, 2016, section 3.3.1).
