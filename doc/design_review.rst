Design review
=============

The plan was read against the specification and the locked limits before any circuit
existed, and each fault below was shown with a concrete failing case. A second set of
cases was worked through by reading the plan after the first review. Every case keeps
the test or the run that covers it in this repository.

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
     - The trim scans codes upward from 0, reads the sign of the tank's real impedance
       at the center with a small differential test current, stops at the first
       negative one and chooses only among the stable codes below it.
     - ``tests/test_tank.py``: a parallel RLC simulated with G = +1.68 mS and
       G = -1.68 mS reads the same Q and opposite verdicts, and the choice skips an
       oscillating code with a better Q. The ``qtrim`` bench prints Q, Re(Z) and the
       verdict for every code it scans, at every corner.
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
       envelope exceeds 20 mV is void, and the transient is trapezoidal with a 2 ps
       maximum step.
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
       ``wake_up`` then fails (at tt the response has not settled 85 ns after the edge).
       The crossing run at the slow process with fast passives is listed as open in
       ``signoff/pending``.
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
     - ``tuning`` at ff_cold. The crossing run at the fast process, 85 C and 1.08 V is
       listed as open in ``signoff/pending``.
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
       ``wake_ns``.
   * - S2
     - high
     - Rails, vias and finger wiring of about 0.75 ohm per side add 2.1 mS of tank loss
       at 6 GHz, which is in neither the loss budget nor a capacitance-only
       extraction. At ss_hot no code would then reach Q 25.
     - The loss budget carries a wiring line, the top level places 0.75 ohm per side
       between the inductor and the core as a wire-load estimate, and the DAC is sized
       with it.
     - Every bench of the whole circuit includes the estimate (``spice/sakvel.sp``).
       For the drawn core the series resistors will come from the drawn rails; that
       item is open with the layout in ``signoff/pending``.
