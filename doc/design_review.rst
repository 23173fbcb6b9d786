Design review
=============

The plan was read against the specification and the locked limits before any circuit
existed, and each fault below was shown with a concrete failing case. A second set of
cases was worked through by reading the plan after the first review. The first circuit
was then rerun with decks written apart from the project's benches (C1 to C4), and the
plan for the drawn core was read again (R7 to R11). C5 was found later, by a one-off
6 us run of the whole circuit while the model's supply bench was built. C6 came from a
rerun of the landed tree with the inductor's metal coefficient, and K1 to K5 from a
reading of the plan for the start-up calibration. D1, D3, D5 and K8 came from a reading
of the plan for the whole IP drawn and from decks written apart from the project's
benches, and C8 from a sign-off run with a larger gmin-stepping factor. S5 to S7 came
from a rerun of the landed tree on two cores, and C9 from a corner crossing that had not
been run at 85 C. K9 came from one-off runs of the calibration's decision and detector
decks with the reference current or the mismatch seed moved. Every case keeps the test or the run that covers it in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - The 3 dB bandwidth depends only on the magnitude of the net conductance. At
       ss_hot a code past oscillation (G = -1.75 mS) reads Q 30.3 and is nearer 31.6
       than the stable codes on either side (Q 27.2 and 33.2), so a nearest-Q choice
       picks an oscillating code.
     - The trim reads the sign of the tank's real impedance at the center with a small
       differential test current, finds the first negative code and chooses only among
       the stable codes below it. The first negative code is found by bisection between
       code 0 and full scale, and every code below it is read down to the first under
       Q 25. If the codes read do not fall in net conductance from code to code, the
       scan reads every code upward from 0 instead.
     - ``tests/test_tank.py``: a parallel RLC simulated with G = +1.68 mS and
       G = -1.68 mS reads the same Q and opposite verdicts, and the choice skips an
       oscillating code with a better Q. ``tests/test_qtrim.py``: the scan deck on a
       tank whose conductance falls with the code finds the known threshold, and one
       whose conductance rises at the major carry falls back to the upward scan. The
       ``qtrim`` bench prints Q, Re(Z) and the verdict for every code it reads, at
       every corner.
   * - R2
     - high
     - With a full scale far past oscillation, one DAC step at ff_cold moved the net
       conductance by 0.45 to 1.1 mS against a Q window 0.79 mS wide, so no code fell
       in Q 25 to 40.
     - Full scale is sized for Q 40 at ss_hot with 20 % gm to spare, the pair runs in
       moderate inversion, and the step near the window is held to 0.4 mS or less.
     - ``qtrim`` prints ``step_ms`` and ``codes_in_window`` at every corner and mismatch
       sample.
   * - R3
     - medium
     - With no fixed kick size or window, a kick leaving 0.3 V on a tank with a weak
       saturating negative conductance settles onto its 0.23 V limit cycle and reads a
       ratio of 0.77, which passes.
     - The kick is 7 fC differential (about 10 mV on the tank), the ratio is the
       envelope 25 ns after the kick over the envelope at 5 ns, a run whose 5 ns
       envelope exceeds 20 mV is void, and the transient is trapezoidal with a 10 ps
       maximum step, checked against 2 ps and 8 ps at tt and ff_cold (design notes,
       section "Simulation cost on two cores", step of the kick transients).
     - ``tests/test_kick.py``: the saturating tank simulated with the 7 fC kick reads
       above 1, and the large kick is void. ``qtrim`` kicks the chosen code and the
       next one up.
   * - R4
     - high
     - The wake budget credited 25 ns of fast settling, but the one-shot can be as
       short as 12 ns. A line that needs 25 ns is still 11 to 28 % off when the pulse
       ends, and the rest decays with the filter's hundreds of ns.
     - Every gate line and the input bias settle to 3 % within the shortest pulse
       (time constant of 3 ns or less on the fast path).
     - ``wake`` prints ``pulse_ns`` beside ``wake_ns`` at every corner. The planted fault
       ``tests/faults/short_oneshot.patch`` cuts the pulse to about 2 ns, and
       ``wake_up`` then fails at every corner (the response is still 20 to 22 dB low
       71 ns after the edge, where the bench ends such a run).
       ``make crossings`` runs ``wake`` at the slow process with fast passives.
   * - R5
     - medium
     - A wake measurement that takes its final value from the end of its own run
       misses a slow tail. A 2 dB error at 14 ns decaying with 300 ns reads 0.32 dB at
       60 ns against a 120 ns end, while the true error is 1.72 dB.
     - The final gain and phase come from a second run that starts enabled and
       settled, through the same demodulator.
     - ``tests/test_demod.py``: a tone with that slow tail settles past 60 ns when
       judged against the settled final value.
   * - R6
     - medium
     - A varactor swing of 0.46 pF per side puts the bottom of the low band at
       5.41 GHz at the fast process and 1.08 V.
     - The varactor swings at least 0.48 pF per side at the fast process and 1.08 V,
       and the band table was corrected.
     - ``tuning`` at ff_cold, and ``make crossings`` at the fast process, 85 C and
       1.08 V.
   * - S1
     - high
     - The one-shot is an RC delay with nothing to reset it quickly. After a 10 ns
       power-down the mirror gates are discharged but the RC node has not crossed its
       threshold, so no fast pulse follows and the lines recharge through their
       filters in hundreds of ns.
     - The one-shot capacitor is discharged by a MOS switch while enable is low, faster
       than the gate lines fall.
     - ``wake`` repeats the wake-up after 10 ns and 50 ns of power-down from the
       settled enabled state, prints the pulse after each, and reports the worst
       ``wake_ns``. The two short power-downs are left out only when the wake from
       power-down already reads longer than their 70 ns runs can, so the worst is the
       same. ``tests/test_wake.py`` covers both cases.
   * - S2
     - high
     - Rails, vias and finger wiring of about 0.75 ohm per side add 2.1 mS of tank loss
       at 6 GHz, which is in neither the loss budget nor a capacitance-only
       extraction. At ss_hot no code would then reach Q 25.
     - The loss budget carries a wiring line, the top level places 0.75 ohm per side
       between the inductor and the core as a wire-load estimate, and the DAC is sized
       with it.
     - The series resistors now come from the drawn rails (R10 below).
   * - C1
     - high
     - The signed-off runs had no varactor loss. The quasi-static model reads varactor Q
       of 160 to 500 at 6 GHz, while the kit's RF model finger by finger reads Q near 15
       at tt, about 1.9 mS per side more, and moved the trim window at ss_hot from codes
       19 to 22 up to 24 to 26 with no code left oscillating.
     - The varactor went from l=0.25u to l=0.18u with 208 fingers of 2 um, for the same
       swing with about a third less RF-mode loss. The pair and the DAC were kept.
     - ``make margin`` runs the trim scan on the extracted core with the varactor in the
       kit's RF mode at ss_hot and ff_cold and prints the codes in the window, the first
       oscillating code and the spare gm at full scale (results in the design notes).
       ``tests/test_qtrim.py`` covers the rewrite of the netlist.
   * - C2
     - medium
     - Power-down current depends on the pin states and the bench held one. At ff,
       1.32 V and 85 C, band 0 with vtune 0 read 4.02 uA against 3.29 uA in the bench's
       state.
     - ``powerdown`` runs band 0 and 1, code 0 and 31 and vtune 0 and VDD, and reports
       the worst. The leakage paths are named in the design notes.
     - ``powerdown`` at every corner, 85 C. ``tests/test_bench_post.py`` holds the pick
       of the worst state.
   * - C3
     - medium
     - The mixer stub was biased by the follower's output (0.37 V at ss_cold, 0.64 V at
       ff_cold), so its pair drew 0.7 uA at one corner and 576 uA at the other.
     - The stub's gates are coupled through kit MIM capacitors and biased from its own
       reference branch through rhigh resistors. The follower's output common mode per
       corner is in the README's pin table.
     - ``function``, ``noise`` and ``wake`` at every corner with the new stub.
   * - C4
     - medium
     - cover_high had the thinnest margin of any row (6.51 GHz at ss_cold). The first
       drawn core, with the fixed MIM cut to 7.2 um for a 40 fF budget, read 6.09 GHz
       at ss_cold, because the drawn core adds about 0.14 pF across the rails at the top
       of the high band.
     - The fixed MIM was removed from ``bank``. The drawn core's own wiring and device
       capacitance now take its place.
     - ``tuning`` on the extracted core at every corner, and at the crossings.
   * - C5
     - high
     - The benches' source floated. A source that holds the input pins' DC, as an LNA
       behind a grounded center tap does, needs about 3 pC into the coupling capacitors
       within the fast-settle pulse, and the 100 uA vbias replica left the gain stage's
       gates at 0.31 V when the pulse ended at tt. With the floating source the gates
       sagged over microseconds instead, and ``power`` read 8.43 mW inside that sag
       against 9.35 mW settled.
     - The frame's source has its midpoint grounded, and a 16-times copy of the vbias
       replica runs during the pulse only, with matched switches so that the line settles
       to the same voltage. ``wake`` judges 200 ns after the edge, and ``power`` prints
       only a settled figure. A run whose output is still more than 2 dB off the settled
       reference 71 ns after the edge ends there, since its wake-up already reads past
       the 60 ns limit, and the measurement refuses such a run if it reads settled.
     - ``wake``, ``power``, ``noise`` and ``function`` at every corner with the held
       source. ``tests/test_wake.py``: a 2 dB sag starting at 80 ns fails the wake
       measurement, a 0.5 dB one passes, a 70 ns run is refused, and a run ended at
       71 ns reads as a lower bound only while it is unsettled.
   * - R7
     - high
     - The loss budget added up to 9.1 mS per side, but the gm targets were worked from
       7.0 mS, so a DAC built to them would end at Q 24.1.
     - Full scale is held to at least 1.2 times the gm needed for Q 40 at ss_hot in the
       signed-off runs, and at least two codes stay in the window with a stable code
       above them with the RF-mode varactor.
     - ``qtrim`` prints a ``margin:`` line (codes in the window, first oscillating code,
       spare gm at full scale) at every corner and sample, and ``make margin`` does the
       same with the RF-mode varactor.
   * - R9
     - high
     - The drawn core's locked limits held a row but no corners.
     - The four corners, with their passives, are locked with the core's row.
     - ``signoff run signoff/core.toml`` at four corners (``coretrim``).
   * - R8
     - high
     - C(vtune) from the core alone leaves out about 120 fF per side from gm and the
       follower, so the model reads f0 3.6 to 5.2 % high. Fitting the fixed capacitance
       to the whole-circuit points instead would absorb any circuit fault.
     - The ``model`` bench takes every parameter from block benches: the core alone with
       the inductor and rails for C(vtune) and G(code), and the tank-port admittance of
       ``gm`` (fed by ``bias``) and of ``follower`` with the mixer stub. The whole circuit
       is simulated only at the compared points, which lie between the table's nodes in
       both bands, plus one at the model's own trim code. The ports read 127 to 133 fF
       for gm and 46 to 48 fF for the follower per side, about 6.4 % of f0.
     - ``model`` at every corner (``model_f0``). The planted fault
       ``tests/faults/band_polarity.patch`` feeds the core's bank switch with ``band``
       instead of ``bandsel`` in ``sakvel``, which no block bench sees, and fails
       ``model_f0`` (9.7 % at tt on a patched copy).
   * - R10
     - medium
     - Rail resistance typed in by hand reaches no check: a rail thinned by 0.5 ohm per
       side (about 1.4 mS, five or six codes) would pass every row.
     - ``layout/core.py`` writes the rails' series resistance from the drawn rails and
       vias into the build, and ``spice/core_rails.sp`` is held to it by ``[[rebuilt]]``
       in both configurations. ``flow/spice.py`` writes ``drive``'s SPICE from the stock
       flow's netlist of placed kit cells, with each cell's pin order read from the kit,
       and ``spice/drive.sp`` is held to it by ``[[rebuilt]]``.
     - The layout fault ``tests/faults/dropped_rail_via.patch`` (the via array between
       each varactor plate and its rail cut to one via) fails ``rebuilt``. ``make flow``
       runs in CI ahead of sign-off, so an RTL change that is not carried into
       ``spice/drive.sp`` fails ``rebuilt``. The logic fault
       ``tests/faults/ungated_code.patch`` fails ``logic_bench``. ``tests/test_drive_netlist.py``
       checks the writer on a small netlist and fails it on an unknown cell or open port.
   * - R11
     - medium
     - The bench CPU table added up to 107 CPU-minutes before the drawn core, the model
       and the flow, close to the 120-minute limit on a 2-core machine.
     - The trim search starts from the previous code's vtune, ``wake`` and ``function``
       run at 8 ps and 4 ps with shorter runs, and the extracted core's parallel fingers
       are merged, because Magic's one device per finger made the transients about
       twenty times slower. The budget was later cut to 100 CPU-minutes (D3).
     - The CPU table in the design notes.
   * - C6
     - high
     - The inductor's series resistance was fixed over temperature. With a metal
       coefficient (1.23 times at 85 C) and the kit's RF-mode varactor together, the trim
       scan at ss_hot found code 31 still stable at Q 385, so a calibration that looks for
       the oscillation threshold could not run there.
     - The signed-off inductor stays the specification's. The DAC has a base current of
       twelve LSBs, on only in the calibrated mode, so the bare tank oscillates at full
       scale in that case, while the lowest threshold (ff_cold with the cold inductor)
       stays above code 0.
     - ``make margin`` runs both margin cases at ss_hot and ff_cold and, in the metal
       case, the calibrated-mode scan with the threshold code, the step there and the gm
       at full scale against the bare loss. Results in the design notes, under "Varactor
       loss in the kit's RF mode". ``calq`` at every corner.
   * - C8
     - medium
     - The detector's latch is a loop of two inverters while clk is low, and nothing set
       it while the detector was off. Its balanced DC solution (hold and holdb at about
       0.69 V, both inverters conducting) was found by a clean-clone run with a gmin
       stepping factor of 30 in four power-down states at ff_cold and 85 C, which read
       73.7 uA where ngspice's default stepping had found a settled state and 4.02 uA.
     - An NMOS pulls hold to vss while the detector is disabled, so the power-down state
       has one DC solution.
     - ``powerdown`` at every corner, 85 C, with the factor of 30: 4.60 uA at ff_cold.
       ``make detector`` for the detector's own figures (design notes, section
       "Detector latch in power-down").
   * - K1
     - high
     - An rppd across the tank passes its DC, so an NMOS switch beside it sits at the
       supply and never turns on, and a PMOS switch leaves enough capacitance behind the
       resistor to load the tank by 0.49 mS when off.
     - MIM DC blocks put the NMOS switch at vss, as in the bank. The switch is 6 um with
       0.3 um weak pull devices, so each switch node stays under 10 fF with its wiring.
       G_q is counted as the switched increment.
     - ``calq`` prints the switched increment on the whole circuit (``gq_ms``) and G_on
       and G_off of the schematic resistor alone (``g_on_ms``, ``g_off_ms``) at every
       corner. The switch node's capacitance from the extracted core is in the design
       notes.
   * - K2
     - high
     - At a fixed code the bare tank drifts by about 7 uS/K, so one calibration does not
       hold the window over the whole temperature range.
     - The span that one calibration holds is measured and stated.
     - ``calq`` reruns the AC Q at the kept code at the corner's temperature minus and
       plus 25 K (``q_minus25``, ``q_plus25``). The model's temperature sweep is not built
       yet and is on the pending list.
   * - K3
     - high
     - Each code step kicked dbias, which recovered through 400 kohm with about 440 ns,
       so a trial 300 ns after a step saw the tail current off by a fifth of an LSB.
     - The dbias filter is about 5 kohm and the sbias filter about 20 kohm, so the tail is
       within 0.3 % within about 50 ns of any step. Each trial waits 50 ns with the
       resistor in before the kick and samples 150 ns after the step.
     - The ``codestep`` bench at every corner (16 to 15, 15 to 16 and 31 to 0, against runs
       that start settled). ``calq`` enters each decision from the previous search code.
   * - K4
     - medium
     - Near the threshold the pair's gain follows the tail current closely, so a slow
       dbias after enable would leave the calibrated mode more than 1 dB off for
       hundreds of ns.
     - With the 5 kohm filter dbias settles to 0.3 % within about 37 ns of the enable
       edge.
     - ``make calwake`` runs ``calq`` with its wake-up at qmode = 1 and the kept code at
       ss_cold and ss_hot (``wake_cal_ns``, no row), and the result is recorded in the
       design notes.
   * - K5
     - medium
     - An open-ended walk with an inverted detector would simulate every code above the
       threshold at every corner, and swapping the detector's differential inputs does
       not change an envelope.
     - Two decisions a corner, no walk: the first disagreement ends the bench with no
       code kept, and the Q is given as 0 so that the row fails. The decision transients
       run at a 10 ps step, checked against 2 ps and 8 ps. The planted fault swaps the
       comparator's inputs instead.
     - ``tests/faults/det_swapped_inputs.patch`` fails ``q_calibrated`` at its first
       decision. The step check and the CPU table are in the design notes.
   * - K8
     - high
     - The detector's dead zone at ss_hot is wider than 0.02 mS: with the bench
       reference current moved, a bare conductance of -0.032 mS at code 11 grew the
       envelope 2.15 times over the window and read decaying. After the rails'
       inductance and the new bank and varactor split, ``calq``'s own c* at ss_hot sat at
       -0.025 mS, read decaying, and ``q_calibrated`` read 0 there.
     - So far only the comparator's threshold: its integrating-node device is 6 % wider
       than the memory's instead of 8 %, which reads that decision as growing and keeps
       the no-tone case decaying at ten mismatch samples. The decisions at the hardest
       points (c* at -0.02 mS, c* - 1 at +0.01 mS) and a detector that holds them at
       every corner are not built yet.
     - ``calq`` at every corner (its decisions at the nominal points); ``make detector``
       at the four corners and ten mismatch samples. The attempts are in the design
       notes, section "Start-up calibration", under "Detector threshold after the tank
       change".
   * - K9
     - medium
     - At ss_hot, reference 1 % low, a c* just past the threshold reads decaying and is
       kept; three of twenty further tt draws read no tone as growing.
     - None; the datasheet states both.
     - One-off runs, datasheet calibration section.
   * - D1
     - high
     - Nothing simulated the rails' inductance. cover_high was 6.432 GHz at ss_cold,
       0.5 % above the limit, and a rail pair inside the core of some pH per side in
       series with each half of the inductor lowers every center. The review's deck with
       9 pH added per side read 6.381 GHz there, which fails the row.
     - ``layout/core.py`` writes each rail's inductance beside its resistance into
       ``spice/core_rails.sp`` (partial inductance of the rail less its coupling to the
       other rail, weighted by the loads along it), so every bench has it. It came to
       15.1 pH per side on the old drawing and cover_high fell to 6.340 GHz. The bank
       switch went from 120 to 64 fingers, the bank MIM from 17.5 to 16.5 um and the
       varactor from 208 to 192 fingers, which gave 14.7 pH per side and cover_high
       6.674 GHz at ss_cold (the 3 % target is 6.59 GHz). C9 changed the bank again.
     - ``tuning`` at every corner on the extracted core with the rails' inductance;
       ``[[rebuilt]]`` on ``spice/core_rails.sp``; ``tests/test_rails.py`` for the
       inductance. The split and its runs are in the design notes, section "Rails'
       inductance and the top of the high band".
   * - D3
     - high
     - Every whole-circuit bench simulates every block in transistors, and a transient
       of the whole circuit costs about 0.6 to 1 CPU-second per simulated ns at the 8 ps
       step that the tank needs. After the calibration's analog half a clean-clone CI
       run took 259 CPU-minutes, against the 240 that a 2-core machine has in CI's 120
       minutes, and a state machine synthesised into ``drive`` would add about 1,600 MOS
       to every bench.
     - CI is held to 100 CPU-minutes for the whole run (S6), with each bench's and
       fault's share in the design notes as the plan for the blocks to come. The trim scan reads
       few codes (threshold by bisection, vtune by secant steps from one sweep a
       probe), the deck benches center by secant steps on three points, ``function``
       runs at 8 ps, the kicks, ``wake`` and the calibration's decisions at 10 ps, each
       checked against the finer step, gmin stepping takes a factor of 30, the model
       bench starts its operating points warm, ``wake`` leaves out the short power-downs
       only when they cannot change its figure and ends a run that is still 2 dB off
       71 ns after the edge, and the calibrated wake-up is a make target. The state
       machine is to be its own flow block, simulated in transistors where it acts or
       leaks.
     - The CPU table of clean-clone runs of ``.ci/run`` on two cores in the design
       notes, section "Bench run times": 76.0 CPU-minutes and 43 minutes of wall time
       (commit dcb7daa), and 96.7 and 89.6 CPU-minutes in 56 and 51 minutes (two runs of
       commit 2033e08) on a day when the machine ran unchanged benches 1.3 to 1.6 times
       slower, and 43.9 CPU-minutes in 25 minutes (commit 6b74052), both configurations
       SIGNOFF PASS in each.
   * - D5
     - medium
     - The rails' resistance was fixed over temperature at its 27 C value. At 85 C the
       metal is about 1.2 times that, and the review estimated that the calibrated-mode
       reach at ss_hot in the margin case would fall from 1.21 to about 1.19 times,
       against 1.2.
     - The rails' resistor is the kit's parasitic wire resistor, with the kit's metal
       temperature coefficient (TC1 0.00353 /K), in every run. With the new bank and
       varactor split the reach at ss_hot with the hot rails is 1.24 times, so the DAC
       is unchanged, and the step at the lowest threshold (ff_cold) is 0.328 mS.
     - ``make margin`` with the hot rails, recorded in the design notes, section "Varactor
       loss in the kit's RF mode"; every row at ss_hot has the rails' coefficient.
   * - S5
     - medium
     - The stretch row on the model's input compression misses at ff_cold (-20.21 dBm
       against at least -20 dBm) and stood on no list that CI prints.
     - It stands in ``signoff/pending`` under a key with no colon, with its best figure.
       No design attempt has been made for it yet.
     - ``model`` at every corner; the pending list that ``make test`` prints.
   * - S6
     - medium
     - The per-bench CPU ceilings were drawn 10 to 15 % over one run, and benches whose
       code did not change crossed them on a day when the machine ran slower.
     - The gate is the whole run's total, 100 CPU-minutes on a clean two-core clone. The
       table of shares per bench is the plan that a new block fits into.
     - The CPU table of the latest clean two-core run, in the design notes, section
       "Bench run times".
   * - S7
     - medium
     - ``powerdown`` started every pin state from a DC operating point, where a balanced
       latch (C8) or a failed operating point turned into a transient one could stand in
       for the state.
     - Each state starts enabled and settled, and enable falls with a real edge. The
       current is read over the last 0.5 us of 3 us, and a run that was not enabled
       before its edge, or whose current still rises, gives no figure.
     - ``powerdown`` at every corner, 85 C; ``tests/test_bench_post.py``.
   * - C9
     - low
     - At the slow process with fast passives, 1.08 V and 85 C, the lowest center read
       5.419 GHz.
     - The bank MIM is 17 um and its switch 60 fingers, which gives 5.383 GHz there.
     - ``make crossings`` at that crossing.
