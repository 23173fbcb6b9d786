# Sakvel

Sakvel is a Q-enhanced LC band-pass preselector for the receive path of a duty-cycled
5 to 6 GHz radio. It sits between the LNA and the mixer, tunes 5.4 to 6.4 GHz in two
switched bands, reaches a loaded Q of 25 to 40 after trim without oscillating, and
wakes from power-down in well under 60 ns. It is built in IHP SG13G2 with sg13_lv MOS
devices only, for 1.08 to 1.32 V and -40 to 85 C, as hand-written ngspice netlists.

In the calibrated mode (qmode high) the block finds its own Q code at start-up. It looks
for the code at which the bare tank starts to oscillate, with its own kick and detector,
and keeps the code below it with a switched Q-setting resistor in, so the loaded Q is set
by a resistor and one DAC step rather than by the pair's spread over corners. The
calibration's analog half is built and judged on transistors. Its state machine is not
built yet, so for now the search is played by the `calq` bench through pins of the block.

```
             vdd ──┬──────────── ctap
                   │     ┌── tankind: 1 nH, Q 10, off the core ──┐  drawn rails, 0.24 ohm and 14.7 pH per side
 inp ─┤├─┬─ gm ────┼─────┤ tankp                           tankn ├──── follower ── outp ──┬── det ── osc
 inn ─┤├─┘ pair ───┼─────┤  varactor (vtune)   bank (band)       ├──── follower ── outn ──┤ mixer
                   │     │  xcp pair + tail dac (q[4:0], base)   │                        │ (stub in
                   │     │  qset (Q-setting resistor), kick caps ├── kickdrive ── drive   │  benches)
                   │     └──────────────── core (drawn) ──────────┘                        │
 iref ── bias: mirrors, filtered gate lines, power-down, fast-settle one-shot ── en
 band, q[4:0], en, qmode, search, kick, deten ── drive: code gating, band select, calibration controls
```

The core (cross-coupled pair, tail DAC with its base current, varactors, band bank,
Q-setting resistor and kick capacitors) is drawn by `layout/core.py` from the kit's
PCells and takes 140.3 by 108.0 um (15150 um2). It is clean in the kit's DRC, matches its
schematic in LVS, and every whole-circuit bench simulates its extracted netlist.

![Drawn core](doc/core_layout.png)

## Results

The figures below come from `signoff run signoff/sakvel.toml` and
`signoff run signoff/core.toml` in a clean-clone run of `.ci/run` on this design.
Whole-circuit figures are on the extracted core (capacitance only, with the rails'
resistance and inductance from the drawing) with the other blocks as schematics. Q is after trim at each corner's chosen code, or at
the code that the calibration keeps; every other figure is untrimmed at the Q-of-10 code
(code 2, chosen at tt) in the manual mode. The benches' 100 ohm source holds the input pins
at 0 V DC. The model rows compare the real-number model, built from block benches, with
the whole circuit, and the logic rows come from the Icarus testbench and the stock flow.
Limits are the specification's.

| Row | Limit | Worst | At | Range over corners |
|---|---|---|---|---|
| Lowest center (either band) | at most 5.4 GHz | 5.257 GHz | ff_cold | 5.211 to 5.257 GHz |
| Highest center (either band) | at least 6.4 GHz | 6.683 GHz | ss_cold | 6.683 to 6.706 GHz |
| Band overlap | at least 0 MHz | 100 MHz | ss_hot | 100 to 362 MHz |
| Low band tuning range | at least 10 % | 11.7 % | ss_hot | 11.7 to 13.8 % |
| High band tuning range | at least 10 % | 14.7 % | ss_hot | 14.7 to 16.5 % |
| Loaded Q at 6 GHz after trim | 25 to 40 | 30.1 | ss_cold | 30.1 to 33.4 |
| Kick envelope ratio, trim code and next | at most 0.9 | 2.2e-4 | ff_cold | 4.6e-5 to 2.2e-4 |
| Loaded Q after trim, 10 mismatch samples | 25 to 40 | 30.1 | tt sample 3 | 30.1 to 33.5 |
| Kick ratio, 10 mismatch samples | at most 0.9 | 1.6e-4 | tt sample 4 | 4.6e-5 to 1.6e-4 |
| Loaded Q at the calibrated code, found with the block's own kick and detector | 25 to 40 | 26.6 | ff_cold | 26.6 to 34.3 |
| Kick envelope ratio at the calibrated code and next, Q-setting resistor in | at most 0.9 | 1.5e-4 | ss_cold | 2.1e-5 to 1.5e-4 |
| Noise figure at 6 GHz, Q-of-10 code | at most 15 dB | 10.5 dB | ss_hot | 6.1 to 10.5 dB |
| Wake-up to 1 dB and 1 % of center | at most 60 ns | 21.6 ns | ss_cold | 17.5 to 21.6 ns |
| Power-down supply current at 85 C after an enable edge, worst pin state | at most 5 uA | 4.47 uA | ff_cold | 0.13 to 4.47 uA |
| Power at tt, Q-of-10 code | at most 12 mW | 9.35 mW | tt | |
| Whole-circuit gain at tt | at least 0 dB | 3.45 dB | tt | |
| Whole-circuit selectivity | at least 10 dB | 17.9 dB | ss_hot | 17.9 to 19.8 dB |
| Core alone, loaded Q after trim | 25 to 40 | 29.3 | tt | 29.3 to 33.3 |
| Model center against transistors (model against extracted core) | at most 2 % | 0.088 % | ss_hot | 0.036 to 0.088 % |
| Input 1 dB compression on the model (stretch, missed) | at least -20 dBm | -20.23 dBm | ff_cold | -20.23 to -12.28 dBm |
| Logic testbench failures, with the model | 0 | 0 | | |
| Unknown outputs after reset | 0 | 0 | | |
| Setup slack of the routed logic, slow and fast, 5 % derate | at least 0 ns | 0.252 ns | slow | |
| Hold slack of the routed logic, slow and fast, 5 % derate | at least 0 ns | 0.046 ns | fast | |
| Routing and rule violations of the routed logic | 0 | 0 | | |

The calibration's own figures, from the same run's `calq` bench on transistors (the wake-up at
qmode = 1 from `make calwake` on this design):

| Corner | c* | Kept code | Switched increment (mS) | Step at c* - 1 (mS) | Q | Q at -25 K / +25 K | Wake-up at qmode = 1 (ns) |
|---|---|---|---|---|---|---|---|
| tt | 6 | 5 | 1.56 | 0.26 | 31.7 | 36.4 / 28.0 | |
| ss_cold | 5 | 4 | 1.42 | 0.25 | 34.3 | 38.5 / 30.4 | 18.7 |
| ss_hot | 10 | 9 | 1.38 | 0.21 | 33.0 | 40.4 / 28.0 | 25.0 |
| ff_cold | 2 | 1 | 1.75 | 0.32 | 26.6 | 29.1 / 24.2 | |

Where c* reads growing, as at these four corners, one calibration holds the window for
25 K either way at tt and ss_cold, but not 25 K colder at ss_hot (Q 40.4) or 25 K warmer
at ff_cold (Q 24.2). The detector has a dead zone, so a c* only just past the threshold
can read decaying: at ss_hot with the reference current 1 % low the block then keeps c*,
one DAC step more Q (37.2 against 32.5 at c* - 1), and the window holds only about 8 K
colder (one-off runs). The datasheet gives the span and these runs.

Both configurations end in `SIGNOFF PASS`. `signoff/pending`, which CI prints, holds no
binding row of the specification. It lists the calibration's state machine and the
model's calibration, which are not built yet, and the stretch row on the model's input
compression, which is missed at ff_cold (-20.23 against at least -20 dBm). Stretch rows
gate nothing, and the design notes give the cause (section "Rails' inductance and the top
of the high band"). A clean-clone run of `.ci/run` on two cores (commit fda830f) took
47.1 CPU-minutes (27 minutes of wall time), under the project's budget of 100 for the
whole run. The same
benches have run up to 2.5 times slower on other days, which would put this design near
100; the design notes give the time of each bench. The whole circuit's gain
falls to 0.38 dB at ss_hot, which the specification does not judge (it quotes gain at
tt). The kit's density rules, which a 40 um logic block cannot meet before chip fill, are
printed by the `flow` bench and not counted as violations.

## Getting started

The machine needs ngspice 45, KLayout 0.30, the IHP SG13G2 0.3.0 kit under `$PDK_ROOT`,
Icarus Verilog 13, Yosys with `read_slang`, OpenROAD and the stock OpenROAD flow under
`$FLOW_HOME` (platform ihp-sg13g2), Python 3 with NumPy, pytest and matplotlib, and the
`signoff` command (which runs Magic and Netgen for extraction and LVS). `signoff` is the
project's sign-off tool: it runs the benches at every corner and holds each figure to
the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failure is on the pending list.

```
make demo    # installs the Python packages if missing, then the response at tt: center and Q in both bands, gain at three tones, build/demo/response.png
make test    # unit tests, then the drawn core, the flow and signoff run on every configuration
```

Both build the drawn core first. Other targets:

| Target | What it does |
|---|---|
| `make setup` | installs NumPy, pytest and matplotlib with pip where an import fails |
| `make layout` | draws the core into `build/layout/core.gds` and writes the rails' resistance and inductance |
| `make extract` | extracts the core with Magic and merges its parallel fingers for simulation |
| `make flow` | the stock flow on `rtl/drive.sv`, timing at slow and fast, and `build/flow/drive.sp` |
| `make logic` | the self-checking Icarus testbench of `drive` and the real-number model |
| `make sim BENCH=qtrim CORNER=ss_hot` | one bench at one corner, while designing |
| `make codestep` | the DAC's settling after a code step at ss_hot and ff_cold |
| `make calwake` | `calq` at ss_cold and ss_hot with the wake-up into the kept code at qmode = 1 (`wake_cal_ns`, no row) |
| `make detector` | the calibration detector alone at the four corners and at ten mismatch samples |
| `make qsweep` | Q against code on the model at the four corners, into `doc/qsweep.rst` |
| `make compression` | output against input level on the model at 6 GHz, into `doc/compression.rst` |
| `make law` | fits the model's compression law to the whole circuit at tt (`model/compression.law`) |
| `make margin` | the trim scan at ss_hot and ff_cold with the varactor in the kit's RF mode, then also with a metal coefficient on the inductor's resistance, with the calibrated-mode threshold (the rails carry their own coefficient in every run) |
| `make crossings` | the shortest benches at the corner crossings, table in `build/crossings` |
| `make picture` | the picture of the drawn core in `doc/` |
| `make plots RUN=build/signoff/sakvel` | the datasheet's plots from a sign-off run folder |

The results of `make margin` and `make crossings` on this design are recorded in
`doc/design_notes.rst`. Those of `make qsweep` and `make compression` in `doc/` come from
the design before the calibration parts were added, and these two targets were not rerun
on this design.

## Blocks

| Block | File | Job |
|---|---|---|
| gm | `spice/gm.sp` | MIM-coupled, rsil-degenerated NMOS pair with a mirrored tail, gate bias with a fast-settle bypass |
| core | `spice/core.sp`, `layout/core.py` | drawn; holds `xcp` (cross-coupled pair), `dac` (5-bit binary tail and a twelve-LSB base current), `varactor` (inversion-mode NMOS), `bank` (switched MIM), `qset` (switched rppd Q-setting resistor behind MIM DC blocks), `kick` (two kick capacitors) |
| drive | `rtl/drive.sv`, `spice/drive.sp` | gates the Q code with enable, drives the band switch, and switches the base current, the Q-setting resistor, the kick edges and the detector's enable; SystemVerilog through the stock flow, and its SPICE written from the flow's netlist of kit cells by `flow/spice.py` |
| kickdrive | `spice/kickdrive.sp` | two-stage inverters that drive the kick capacitors with sharp, complementary edges |
| det | `spice/det.sp` | calibration detector: a rectifier with a current memory and a continuous comparator, held by a latch on the clock's falling edge |
| follower | `spice/follower.sp` | NMOS source followers with mirrored sinks |
| bias | `spice/bias.sp` | reference mirror, filtered gate lines, power-down switches, RC one-shot for fast settling |
| tankind | `spice/tankind.sp` | lumped 1 nH differential inductor, Q 10 at 6 GHz (the kit has no inductor model) |
| core_rails | `spice/core_rails.sp` | series resistance (the kit's parasitic wire resistor, with its temperature coefficient) and inductance of the drawn rails, written by `layout/core.py` |
| sakvel | `spice/sakvel.sp` | top level |
| sakvel_model | `model/sakvel_model.sv` | real-number model of the whole block, with `drive`'s RTL inside |

## Tank loss budget

The loaded Q is set by how much of the tank's loss the cross-coupled pair cancels, so
the loss per side at 6 GHz is budgeted as below. Q = 1 / (G x 2 pi f x 0.5 nH), so
Q 10, 25 and 40 need a net conductance of 5.3, 2.1 and 1.3 mS per side.

| Loss per side at 6 GHz | Budget |
|---|---|
| Inductor (Q 10) | 5.3 mS |
| Rails, vias and straps (0.24 ohm in series at 27 C, 1.20 times at 85 C, from the drawing) | 0.7 mS (0.85 mS at 85 C) |
| Varactor | 0.9 mS or less |
| Bank with its switch | 0.3 mS or less |
| Pair, gm drains, followers | 0.5 mS or less |

At code 0 (pair off) the `qtrim` scan at tt reads 6.3 mS per side for the whole tank on
the extracted core. The bank with its 60-finger switch comes to about 0.4 mS per side in the
low band at 5.4 GHz (a bank Q of 37 from the switch's 3.7 ohm at ss_hot, an estimate, not a
simulated figure), over its share. The benches at 6 GHz run in the high band, where the bank is off. The varactor's loss in the kit's RF mode (up to 1.3 mS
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
| qmode | input | 1 = calibrated mode (base current on, Q-setting resistor in unless searching); 0 = manual mode |
| search | input | 1 holds the Q-setting resistor out while the search runs |
| kick | input | a rising edge kicks the tank differentially through the kick capacitors |
| deten | input | 1 enables the detector (only while en is high) |
| clk | input | detector clock: tracks while low, compares while high, holds its decision from the falling edge |
| osc | output | detector decision: 1 for a growing tank, 0 for a decaying one, 0 while the detector is off |

The calibration pins (qmode, search, kick, deten, clk, osc) stand in for the state
machine that is not built yet. qmode stays a pin when the state machine lands.

## Start-up Q calibration

In the search mode (qmode and search high) the DAC's base current is on and the
Q-setting resistor is out. A successive approximation over the five code bits finds c*,
the first code at which the bare tank oscillates, and the block then keeps c* - 1 with
the resistor switched in (search low). The net conductance is then the resistor's
switched increment (1.38 to 1.75 mS per side over the corners) plus the bare tank's
conductance at c* - 1, which lies between 0 and one DAC step.

Each trial runs from the code step:

| Time after the code step | Event |
|---|---|
| 0 ns | code set, search low (resistor in, which quenches the previous trial's ringing), kick low |
| 50 ns | search high (resistor out) |
| 52 ns | kick rises: about 20 mV across the tank at tt, 12 to 14 mV at the slow corners |
| 62 ns | clk rises: the detector stops tracking and compares |
| 152 ns | clk falls: osc holds 1 for a growing tank |

The detector needs about 1 us after deten rises before its first decision, and the base
current settles within the same time. The tail current is within 0.3 % of its settled
value within about 50 ns of any code step (`codestep` bench).

## Measurements

The benches are ngspice decks in `benches/` around a common frame (`benches/lib/frame.inc`).
Their post-processing and the trim search are in `meas/`, with tests in `tests/`.

| Bench | What it runs | Figures |
|---|---|---|
| tuning | AC, both bands, vtune in 13 steps | cover_low_ghz, cover_high_ghz, overlap_mhz, low_tuning_pct, high_tuning_pct |
| qtrim | the first oscillating code by bisection and every code below it down to the first under Q 25, each at the vtune that puts the tank's peak at 6 GHz; Q and sign of Re(Z) of the tank; 7 fC kick at the chosen code and the next | q_loaded, kick_ratio, trim_code, step_ms, codes_in_window |
| noise | `.noise` at 6 GHz, referred to 290 K | nf_db |
| wake | enable edge, 6 GHz tone, sliding quadrature demodulation against a settled run, read to 200 ns after the edge unless the output is still more than 2 dB off 71 ns after it; also after 10 ns and 50 ns off, unless the wake from power-down already reads longer than those runs can | wake_ns, pulse_ns |
| powerdown | at 85 C, each state entered from the enabled operating point by an enable edge and read over the last 0.5 us of 3 us (an upper bound where the current still falls); band 0 and 1, code 0 and 31, vtune 0 and VDD, calibration pins all low and all high, worst state | idd_ua |
| power | transient after an enable edge, reference included | power_mw |
| function | enable edge, tones at f0, f0/1.5 and 1.5 f0 | gain_db, selectivity_db |
| calq | the AC scan of the search mode for c*, then the block's own kick and detector at c* and c* - 1, each entered from the previous search code; at c* - 1 with the resistor in, the AC Q and a 7 fC kick at that code and the next; AC Q with the temperature moved 25 K either way | q_loaded, kick_ratio, threshold_code, kept_code, gq_ms, g_on_ms, g_off_ms, step_ms, q_minus25, q_plus25 (and wake_cal_ns under `make calwake`) |
| det | the detector alone on the follower and stub, with a 6 GHz tone whose envelope decays or grows, and with none | decide_none, decide_decay, decide_grow, idd_on_ua, idd_off_na, load_ff, kickback_mv |
| codestep | code steps 16 to 15, 15 to 16 and 31 to 0 in the calibrated mode, supply current against runs that start settled | err_pct_75ns, err_pct_150ns, err_pct_300ns, settle_ns |
| coretrim | in `signoff/core.toml`: the trim scan and kick of the core alone with the inductor model and the rails, low band | q_loaded, kick_ratio, trim_code, step_ms, codes_in_window |

The center frequency is the peak of the gain from the source to the outputs in `tuning`,
`noise`, `wake` and `function`, and the peak of the tank impedance in `qtrim` and
`coretrim`. `noise`, `wake` and `function` bring the gain's peak to within 1 MHz of 6 GHz
with vtune (`benches/lib/center6g.inc`, written by `python3 -m meas.center`). Gain is from the input pins to the output pins, which drive the stub's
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
