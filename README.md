# Sakvel

Sakvel is a Q-enhanced LC band-pass preselector for the receive path of a duty-cycled
5 to 6 GHz radio. It sits between the LNA and the mixer, tunes 5.4 to 6.4 GHz in two
switched bands, reaches a loaded Q of 25 to 40 after trim without oscillating, and
wakes from power-down in well under 60 ns. It is built in IHP SG13G2 with sg13_lv MOS
devices only, for 1.08 to 1.32 V and -40 to 85 C, as hand-written ngspice netlists.

```
             vdd ──┬──────────── ctap
                   │     ┌── tankind: 1 nH, Q 10, off the core ──┐  drawn rails, 0.23 ohm per side
 inp ─┤├─┬─ gm ────┼─────┤ tankp                           tankn ├──── follower ── outp ──┐
 inn ─┤├─┘ pair ───┼─────┤  varactor (vtune)   bank (band)       ├──── follower ── outn ──┤ mixer
                   │     │  xcp pair + 5-bit tail dac (q[4:0])    │                        │ (stub in
                   │     └──────────────── core (drawn) ──────────┘                        │  benches)
 iref ── bias: mirrors, filtered gate lines, power-down, fast-settle one-shot ── en
 band, q[4:0], en ── drive: code gating, band select
```

The core (cross-coupled pair, tail DAC, varactors and band bank) is drawn by
`layout/core.py` from the kit's PCells and takes 104.6 by 78.4 um (8191.5 um2). It is
clean in the kit's DRC, matches its schematic in LVS, and every whole-circuit bench
simulates its extracted netlist.

![Drawn core](doc/core_layout.png)

## Results

The figures below come from `signoff run signoff/sakvel.toml` and
`signoff run signoff/core.toml` on this commit. Whole-circuit figures are on the
extracted core (capacitance only, with the rails' resistance from the drawing) with the
other blocks as schematics. Q is after trim at each corner's chosen code; every other
figure is untrimmed at the Q-of-10 code (code 2, chosen at tt). The benches' 100 ohm
source holds the input pins at 0 V DC. The model rows compare the real-number model,
built from block benches, with the whole circuit, and the logic rows come from the
Icarus testbench and the stock flow. Limits are the specification's.

| Row | Limit | Worst | At | Range over corners |
|---|---|---|---|---|
| Lowest center (either band) | at most 5.4 GHz | 5.246 GHz | ff_cold | 5.207 to 5.246 GHz |
| Highest center (either band) | at least 6.4 GHz | 6.551 GHz | ss_cold | 6.551 to 6.584 GHz |
| Band overlap | at least 0 MHz | 259 MHz | ss_hot | 259 to 504 MHz |
| Low band tuning range | at least 10 % | 12.4 % | ss_hot | 12.4 to 14.6 % |
| High band tuning range | at least 10 % | 14.8 % | ss_hot | 14.8 to 16.7 % |
| Loaded Q at 6 GHz after trim | 25 to 40 | 28.6 | ff_cold | 28.6 to 33.4 |
| Kick envelope ratio, trim code and next | at most 0.9 | 6.1e-5 | ss_hot | 2.4e-5 to 6.1e-5 |
| Loaded Q after trim, 10 mismatch samples | 25 to 40 | 29.8 | tt sample 2 | 29.8 to 33.1 |
| Kick ratio, 10 mismatch samples | at most 0.9 | 9.6e-5 | tt sample 9 | 2.0e-5 to 9.6e-5 |
| Noise figure at 6 GHz, Q-of-10 code | at most 15 dB | 10.5 dB | ss_hot | 6.2 to 10.5 dB |
| Wake-up to 1 dB and 1 % of center | at most 60 ns | 21.6 ns | ss_cold | 17.5 to 21.6 ns |
| Power-down supply current at 85 C, worst pin state | at most 5 uA | 4.22 uA | ff_cold | 0.13 to 4.22 uA |
| Power at tt, Q-of-10 code | at most 12 mW | 9.35 mW | tt | |
| Whole-circuit gain at tt | at least 0 dB | 3.29 dB | tt | |
| Whole-circuit selectivity | at least 10 dB | 18.4 dB | ss_hot | 18.4 to 19.4 dB |
| Core alone, loaded Q after trim | 25 to 40 | 29.2 | tt | 29.2 to 34.4 |
| Model center against transistors (model against extracted core) | at most 2 % | 0.085 % | ss_hot | 0.049 to 0.085 % |
| Input 1 dB compression on the model (stretch) | at least -20 dBm | -18.97 dBm | ff_cold | -18.97 to -11.50 dBm |
| Logic testbench failures, with the model | 0 | 0 | | |
| Unknown outputs after reset | 0 | 0 | | |
| Setup slack of the routed logic, slow and fast, 5 % derate | at least 0 ns | 0.410 ns | slow | |
| Hold slack of the routed logic, slow and fast, 5 % derate | at least 0 ns | 0.082 ns | fast | |
| Routing and rule violations of the routed logic | 0 | 0 | | |

Both configurations end in `SIGNOFF PASS`. `signoff/pending`, which CI prints, holds
nothing of the specification. The whole circuit's gain falls to 0.59 dB at ss_hot, which
the specification does not judge (it quotes gain at tt). The kit's density rules, which a
40 um logic block cannot meet before chip fill, are printed by the `flow` bench and not
counted as violations.

## Getting started

The machine needs ngspice 45, KLayout 0.30, the IHP SG13G2 0.3.0 kit under `$PDK_ROOT`,
Icarus Verilog 13, Yosys with `read_slang`, OpenROAD and the stock OpenROAD flow under
`$FLOW_HOME` (platform ihp-sg13g2), Python 3 with NumPy, pytest and matplotlib, and the
`signoff` command (which runs Magic and Netgen for extraction and LVS). `signoff` is the
project's sign-off tool: it runs the benches at every corner and holds each figure to
the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failure is on the pending list.

```
make demo    # the response at tt: center and Q in both bands, gain at three tones, build/demo/response.png
make test    # unit tests, then the drawn core, the flow and signoff run on every configuration
```

Both build the drawn core first. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the core into `build/layout/core.gds` and writes the rails' resistance |
| `make extract` | extracts the core with Magic and merges its parallel fingers for simulation |
| `make flow` | the stock flow on `rtl/drive.sv`, timing at slow and fast, and `build/flow/drive.sp` |
| `make logic` | the self-checking Icarus testbench of `drive` and the real-number model |
| `make sim BENCH=qtrim CORNER=ss_hot` | one bench at one corner, while designing |
| `make qsweep` | Q against code on the model at the four corners, into `doc/qsweep.rst` |
| `make compression` | output against input level on the model at 6 GHz, into `doc/compression.rst` |
| `make law` | fits the model's compression law to the whole circuit at tt (`model/compression.law`) |
| `make margin` | the trim scan with the varactor in the kit's RF mode at ss_hot and ff_cold |
| `make crossings` | the shortest benches at the corner crossings, table in `build/crossings` |
| `make picture` | the picture of the drawn core in `doc/` |
| `make plots RUN=build/signoff/sakvel` | the datasheet's plots from a sign-off run folder |

The results of `make margin` and `make crossings` on this commit are recorded in
`doc/design_notes.rst`, and those of `make qsweep` and `make compression` in `doc/`.

## Blocks

| Block | File | Job |
|---|---|---|
| gm | `spice/gm.sp` | MIM-coupled, rsil-degenerated NMOS pair with a mirrored tail, gate bias with a fast-settle bypass |
| core | `spice/core.sp`, `layout/core.py` | drawn; holds `xcp` (cross-coupled pair), `dac` (5-bit binary tail), `varactor` (inversion-mode NMOS), `bank` (switched MIM) |
| drive | `rtl/drive.sv`, `spice/drive.sp` | gates the Q code with enable and drives the band switch; SystemVerilog through the stock flow, and its SPICE written from the flow's netlist of kit cells by `flow/spice.py` |
| follower | `spice/follower.sp` | NMOS source followers with mirrored sinks |
| bias | `spice/bias.sp` | reference mirror, filtered gate lines, power-down switches, RC one-shot for fast settling |
| tankind | `spice/tankind.sp` | lumped 1 nH differential inductor, Q 10 at 6 GHz (the kit has no inductor model) |
| core_rails | `spice/core_rails.sp` | series resistance of the drawn rails, written by `layout/core.py` |
| sakvel | `spice/sakvel.sp` | top level |
| sakvel_model | `model/sakvel_model.sv` | real-number model of the whole block, with `drive`'s RTL inside |

## Tank loss budget

The loaded Q is set by how much of the tank's loss the cross-coupled pair cancels, so
the loss per side at 6 GHz is budgeted as below. Q = 1 / (G x 2 pi f x 0.5 nH), so
Q 10, 25 and 40 need a net conductance of 5.3, 2.1 and 1.3 mS per side.

| Loss per side at 6 GHz | Budget |
|---|---|
| Inductor (Q 10) | 5.3 mS |
| Rails, vias and straps (0.23 ohm in series, from the drawing) | 0.6 mS |
| Varactor | 0.9 mS or less |
| Bank with its switch | 0.3 mS or less |
| Pair, gm drains, followers | 0.5 mS or less |

At code 0 (pair off) the `qtrim` scan at tt reads 6.4 mS per side for the whole tank on
the extracted core. The bank alone is 0.36 mS at ss_hot in a block run, over its share,
which the DAC's spare gm covers. The varactor's loss in the kit's RF mode (up to 1.3 mS
at ss_hot) is in no signed-off run, because a drawn varactor extracts into the
quasi-static model; `make margin` shows the trim window with it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | RF input from a 100 ohm differential source (AC-coupled) |
| outp, outn | output | buffered tank voltage into the mixer's input pair, DC-coupled (the mixer brings its own coupling capacitors); DC level 0.52 V at tt, 0.37 V (ss_cold), 0.40 V (ss_hot), 0.64 V (ff_cold) |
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
| powerdown | transient with enable low at 85 C, band 0 and 1, code 0 and 31, vtune 0 and VDD, worst state | idd_ua |
| power | transient after an enable edge, reference included | power_mw |
| function | enable edge, tones at f0, f0/1.5 and 1.5 f0 | gain_db, selectivity_db |
| coretrim | in `signoff/core.toml`: the trim scan and kick of the core alone with the inductor model and the rails, low band | q_loaded, kick_ratio, trim_code, step_ms, codes_in_window |

The center frequency is the peak of the gain from the source to the outputs in `tuning`,
`noise`, `wake` and `function`, and the peak of the tank impedance in `qtrim` and
`coretrim`. Gain is from the input pins to the output pins, which drive the stub's
coupling capacitors. The stub has its own reference and gate bias, as a mixer's input
pair would.

## Documents

- `doc/datasheet.rst`: the datasheet, with the tuning curves, Q against code, noise,
  wake-up, power, the model's agreement, the control logic and the core's layout.
- `doc/qsweep.rst` and `doc/compression.rst`: Q against code and compression on the
  model, written by `make qsweep` and `make compression`.
- `doc/design_review.rst`: the review table with the test or run that covers each case.
- `doc/design_notes.rst`: design failures met, with cause and fix, the trim, RF-margin
  and crossing runs, and the CPU time of each bench.

The nearest published design is a varactor-tuned, Q-enhanced LC band-pass filter
(M. Zargarzadeh, "Filter Design for Interference Cancellation for Wide and Narrow Band
RF Systems", M.S. thesis, Virginia Tech, 2016, section 3.3.1).
