Design notes
============

Failures met while building the design, each with its cause and fix. Figures are from
runs of ``signoff sim`` on the schematic or on the extracted core, or from plain ngspice
runs of one block, as stated. The first-cut notes come first, then those of the drawn
core.

Tank test current had the wrong sign
------------------------------------

The first ``qtrim`` run at tt reported code 0 as oscillating with Re(Z) = -255 ohm.
The test current source was connected from tankp to tankn, so it pulled current out
of tankp and the measured voltage was -Z. The source now pushes current into tankp.
The RLC case in ``tests/test_tank.py`` drives its node the same way.

Trim scan log split by solver notes
-----------------------------------

The first whole sign-off run lost ``qtrim`` at ss_cold, ff_cold and one mismatch
sample at tt: the line ``vtune code 27: 0.579`` came back as
``vtune code 27: 0.579Note: Starting dynamic gmin stepping``, because ngspice writes its
notes to stderr and both streams went to one file. ``meas/qtrim.py`` now keeps stderr in
a file of its own (still searched for errors) and accepts only a plain number after the
code, so a split line fails the run instead of being misread.
``tests/test_qtrim.py`` holds that case.

Gain-stage tail left saturation at the slow corners
---------------------------------------------------

With the pair's gate bias at the planned 0.75 V, a block run of ``gm`` put the tail at
0.14 V (ss_cold) and 0.17 V (ss_hot) against a saturation voltage of 0.15 to 0.19 V.
The replica stack in ``bias`` must cover the rsil drop (about 50 mV) as well as the
tail's headroom. It now gives 0.82 V at tt and 0.75 to 0.87 V over the corners, and the
integrated operating point has the tail at 0.20 V (ss_cold) to 0.27 V (ss_hot).

Mirror units carry less than their replica
------------------------------------------

The gate lines are trimmed so that a unit with 0.3 V on its drain carries 25 uA at tt.
The gm tail sits at about 0.24 V and its units carry about 23.5 uA, so 120 units gave
2.85 mA. The tail has 128 units (3.07 mA at tt) and each follower sink 72 units
(2.06 mA at tt), read from the integrated operating point.

High band short of capacitance range
------------------------------------

The varactor and the switched MIM alone left the high band's lowest capacitance per
side about 0.6 pF short of the plan's figure. In the first cut a fixed MIM across the
rails in ``bank`` supplied it. The drawn core's own capacitance has since taken its
place (see the high band after extraction, below).

Magnitude of a differential node in a measure
---------------------------------------------

``meas ac ... max_at vm(outp,outn)`` fails in ngspice 45, and so does ``meas tran ... max
v(outp,outn)``. A measure of a differential node takes a vector formed with ``let`` first,
as the wake bench's early stop does.

Demodulator amplitude error from coarse samples
-----------------------------------------------

A tone sampled every 5 ps (33 points per cycle at 6 GHz) read 0.3 % low after linear
resampling, which moved a 1 dB settling time by 8 ns in the slow-tail test. The wake
bench takes its final values from the settled run through the same demodulator and
time step, so the error cancels. Its transients ran at an 8 ps step, where at tt and
ss_cold wake_ns moved by less than 0.01 ns against 4 ps runs, and now run at 10 ps
(section "Simulation cost on two cores"). The trapezoidal rule shifts the tank center by
about 0.8 % at 8 ps and 1.2 % at 10 ps, the same in the settled reference. The tone then
sits off the simulated center, which makes the phase at the Q-of-10 code about 2 % (8 ps)
or 6 % (10 ps) less sensitive to a shift of the center than on it.

Varactor loss in the kit's RF mode
----------------------------------

The default MOS model is quasi-static, and a plain drawn varactor extracts into it, so no
signed-off run sees the varactor's channel resistance. In the kit's RF mode, finger by
finger, the first-cut varactor (l=0.25u, 128 fingers of 2 um) lost 1.93 mS per side at
its 6 GHz bias at ss_hot, which moved the trim window up by about five codes. At
l=0.18u with 208 fingers of 2 um the swing is the same (501 fF per side at ss_hot) and
the peak loss falls to 1.31 mS. Both figures come from a one-off ngspice deck of the
varactor alone at the kit's corner libraries, which is not kept. The shorter channel was
taken before any change to the DAC. It was needed because cutting the fixed MIM had moved
the 6 GHz point nearer threshold, into the varactor's loss peak: with the old varactor
and a 9.8 um MIM, the RF-mode spare at ss_hot fell to 1.05 times.

``make margin`` runs the trim scan on the extracted core with every varactor finger in
RF mode, then again with the inductor's series resistance given a metal coefficient of
0.0039 /K from 27 C (1.23 times at 85 C, 0.74 times at -40 C). In that second case it also
scans the calibrated mode with the Q-setting resistor out, for the bare threshold that
the calibration finds, the step there, and the pair's gm at full scale (base current and
code 31) against the bare loss of the manual mode's code 0. The rails' resistance carries
its own metal coefficient in every run (section "Rails' inductance and the top of the high
band"), so these cases have the hot rails at ss_hot. The result on this design (``make
margin`` on commit e760c20):

.. list-table::
   :header-rows: 1

   * - Case
     - Codes with Q 25 to 40
     - First oscillating code
     - gm at full scale against gm for Q 40
   * - ss_hot, RF-mode varactor
     - 16 to 18 (Q 27.0, 30.4, 34.7)
     - 26
     - 8.00 against 5.72 mS (1.40 times)
   * - ss_hot, RF-mode varactor and metal inductor
     - 21 to 24 (Q 25.8, 28.7, 32.2, 36.7)
     - none
     - 8.04 against 6.86 mS (1.17 times)
   * - ff_cold, RF-mode varactor
     - 11, 12 (Q 29.2, 36.0)
     - 17
     - 11.23 against 5.86 mS (1.92 times)
   * - ff_cold, RF-mode varactor and metal inductor
     - 7, 8 (Q 27.3, 34.0)
     - 13
     - 11.18 against 4.55 mS (2.46 times)

.. list-table:: Calibrated mode, RF-mode varactor and metal inductor
   :header-rows: 1

   * - Corner
     - Bare threshold code
     - Step there
     - gm at full scale against the bare loss
   * - ss_hot
     - 20
     - 0.179 mS
     - 10.07 against 8.13 mS (1.24 times)
   * - ff_cold
     - 1
     - 0.328 mS
     - 14.03 against 5.83 mS (2.41 times)

Before the rails carried their coefficient and inductance, the same runs (on the working
tree of commit 6a54d3d) read 1.21 times at ss_hot with a threshold at code 21, and code 2
with a step of 0.325 mS at ff_cold; the review estimated that the hot rails alone would
take the reach to about 1.19 times. The smaller varactor of the new split loses less, so
the reach is 1.24 times with the hot rails, and no base LSB was added. The lowest
threshold is now code 1, one code above the base's floor.

In the manual mode nothing oscillates at ss_hot with the metal inductor, but the codes in
the window are still reached. In the calibrated mode the bare tank oscillates at full
scale with 24 % gm to spare at ss_hot, and the lowest threshold (ff_cold, cold inductor)
is code 1, with a step of 0.328 mS against the plan's 0.35 mS. On the earlier design the
upward scan that came before the bisection read 0.196 and 0.336 mS for the two steps at
ff_cold, because its peak could sit up to 2 MHz from the sweep point where Re(Z) is read
(section "Simulation cost on two cores").

One extracted device per finger
-------------------------------

Magic writes one device per finger, so the drawn core came back as 807 devices where
the schematic has 15 instances. A 20 ns transient of the core alone (a one-off deck, not
kept) took 47 s against 2.4 s on the schematic, which would have pushed every
whole-circuit transient far past the CI budget. ``layout/fingers.py`` merges fingers that share gate, bulk, model, width,
length and both channel nets into one instance with ``m`` set to their count, with the
junction areas and perimeters summed per net, and the merged netlist is what both
configurations simulate (``extracted`` in their core entry). Magic's own netlist comes
from ``signoff extract`` on ``layout/extract.toml``, which lists the core without the
merged view, because with ``extracted`` set, ``signoff extract`` writes the project's
netlist back instead of Magic's. A one-off AC deck of the core alone at tt (not kept)
gave the same center (5.6375 GHz) and the same peak impedance (1818.5 ohm) from both
netlists, in 3.3 s of CPU against 22 s. ``tests/test_fingers.py`` keeps a smaller case:
four fingers in both orientations with unequal junctions and their merged device give
the same node impedance in ngspice with the kit's models, and halving a junction area
fails it. The merge leaves one mismatch draw per merged device, as the schematic's
instances had.

High band after extraction
--------------------------

With the fixed MIM cut to 7.2 um for a 40 fF per side budget, ``tuning`` on the first
extracted core read cover_high 6.088 GHz at ss_cold against 6.757 GHz on the schematic.
The drawn core adds about 90 fF from each rail to vss, vtune, the pair's tail and the
other rail (read from the extracted netlist), and the bank switch's interleaved source
and drain wiring adds 69 fF between its two nodes, which loads the bank's capacitors
with the bank off. At the top of the high band the core gained about 0.14 pF across the
rails, from a one-off AC deck of the core alone at ss_cold on both netlists (not
kept). The fixed MIM was removed, and cover_high is now 6.551 GHz at ss_cold, with
cover_low at 5.246 GHz (ff_cold) and both bands tuning at least 12.3 %.

Rails' inductance and the top of the high band
----------------------------------------------

Magic's extraction gives capacitance only, so ``layout/core.py`` writes each rail's series
resistance and inductance into ``spice/core_rails.sp``, which every bench includes (the
``model`` bench's core-alone decks too) and ``[[rebuilt]]`` holds equal to the drawing.

- **Resistance.** The ledger of wires and via arrays is as before. The resistor is now the
  kit's parasitic wire resistor ``Rparasitic``, which carries the temperature coefficient
  that the kit's model library gives it (TC1 0.00353 /K from 27 C, read by the script:
  0.77 times at -40 C and 1.20 times at 85 C) and the process factor ``res_rpara``, in
  every run.
- **Inductance.** Each rail is the partial inductance of its TopMetal2 strip less its
  mutual inductance to the other rail, which carries the opposite current. Both come from
  Neumann's integral in the closed form that F. W. Grover gives for parallel straight
  filaments of any length and offset (Inductance Calculations, chapter on the mutual
  inductance of straight filaments), taken at the rail's geometric mean distance from
  itself (0.2235 of its width plus thickness, from the same book's chapter on geometric
  mean distances) and at the distance between the two rails' cross-sections (midpoint
  rule). The rail is cut at the loads' taps, each stretch carries the share of the loads
  beyond it by capacitance, as for the resistance, and the lumped inductance is the one
  that stores the same energy. The substrate and the short straps and vias are left out.
  ``tests/test_rails.py`` holds the closed form against a numerical Neumann integral and
  against the long-filament limit, the distance between thin strips against its closed
  form, and the weighting (a load half-way carries its share, half the current to the far
  end gives a quarter).

On the drawing before this change (rails 93.1 um long, 18.70 um wide, 5 um apart) the
script gave 15.1 pH per side, more than the plan's estimate of 8 to 10 pH, because the
varactors carry 63 % of the current and hang 74 um from the rails' top edge. ``tuning``
then read cover_high 6.340 GHz at ss_cold against the limit of 6.4 GHz (6.432 GHz without
the inductance) and cover_low 5.114 GHz at ff_cold.

Where the capacitance at the top of the high band sits was read from one-off copies of
the ``tuning`` deck at ss_cold, band 1 and vtune at the supply, with parts of the extracted
netlist taken out or scaled (not kept): 1.223 pF per side in all, of which the bank adds
241 fF with its switch off, because the switch's own capacitance (about 500 fF on each
node, with the 69 fF of wiring between the two nodes counted twice) sits in series with
the MIM. The wiring alone was worth 45 fF and half the switch's width 48 fF; the rails at
5 pH instead of 15 pH would have given 0.97 % more frequency.

The same copies at four corners, with the switch's wiring scaled with its width, gave the
split below (worst over the four corners; the varactor in fingers of 2 um, the switch in
fingers of 4 um):

.. list-table:: Bank and varactor split, one-off copies of the ``tuning`` deck
   :header-rows: 1

   * - Switch fingers
     - MIM side (um)
     - Varactor fingers
     - cover_low (GHz)
     - cover_high (GHz)
     - Overlap (MHz)
     - Low / high tuning (%)
   * - 120
     - 17.5
     - 208
     - 5.114
     - 6.340
     - 245
     - 12.1 / 14.4
   * - 60
     - 17.5
     - 208
     - 5.114
     - 6.552
     - 108
     - 12.1 / 15.2
   * - 120
     - 15
     - 208
     - 5.291
     - 6.432
     - 464
     - 13.1 / 14.7
   * - 60
     - 16
     - 196
     - 5.290
     - 6.653
     - 221
     - 12.2 / 14.8
   * - 64
     - 16
     - 192
     - 5.316
     - 6.661
     - 219
     - 12.1 / 14.6
   * - 64
     - 16.5
     - 192
     - 5.281
     - 6.650
     - 168
     - 11.9 / 14.6
   * - 72
     - 16
     - 196
     - 5.290
     - 6.604
     - 252
     - 12.2 / 14.6

The design took the switch at 64 fingers (256 um, 3.4 ohm at ss_hot, a bank Q of 42 at
5.4 GHz against about 70 before), the MIM at 16.5 um and the varactor at 192 fingers in
six rows of 32, which kept both band ends about 1 % inside the targets of 6.59 and
5.35 GHz at the four corners. The MIM and the switch were changed again for a corner
crossing (next section). A narrower switch buys the top of the high band with the low band's loss, a
smaller MIM with the overlap, and a smaller varactor with the tuning range. Shorter rails
were not drawn: by the same weighting, the varactors next to the rails' top edge would
take about 10 pH off (an estimate; no such floorplan was drawn), worth about 1 % at the
top of the band, and that stays in hand for the top level.

The drawn rails were then 88.8 um long and 18.22 um wide, with 0.2489 ohm and 14.7 pH per
side (``make layout``), and ``tuning`` on the extracted core read cover_high 6.674 GHz at
ss_cold, cover_low 5.290 GHz at ff_cold, an overlap of at least 164 MHz (ss_hot) and
tuning ranges of at least 11.9 and 14.6 % (ss_hot), in a clean-clone sign-off run of
commit 2033e08. At ss_cold each pH per side that the top level adds to the tank costs
about 6.5 MHz at the top of the band and each fF about 3.0 MHz.

**Model.** The ``model`` bench turns the core-alone centers into capacitance with the
inductance in series with each side. With the inductor's half alone (0.5 nH) the model's
centers came out 0.22 to 0.26 % above the whole circuit's, because the core-alone
capacitance then took in the rail's inductance and the gain stage's and followers' port
capacitance did not. The bench now adds the rail's inductance from
``spice/core_rails.sp``, and the worst error is 0.086 % (ss_hot).

**Input compression.** The new split has less loss at the Q-of-10 code at ff_cold (Q 11.2
against 10.6), so the gain there is higher. The model's input P1dB at ff_cold, a stretch
row of at least -20 dBm, fell from -18.69 dBm to -20.08 dBm with the old compression law,
and to -20.21 dBm with the law refitted at tt on this design (``make law``, which writes
``model/compression.law``). The whole circuit at ff_cold reads -20.63 dBm (``python3 -m
meas.law --corner ff_cold``, a check of the law whose file is not kept), so the miss is
the circuit's and not the model's. That check wrote over ``model/compression.law``,
because its output defaulted to the law file at every corner although its help says that
another corner writes a check; the tt law was copied back, and a check now goes to its
run folder in ``build/law`` unless ``--out`` names a file. The trim scan's nearest code to Q 10 at tt is still
code 2 (Q 10.37). The stretch row gates nothing, and no design change was tried for it. It stands in
``signoff/pending``, which CI prints, under the key ``model_p1db_stretch`` with its figure.

Bottom of the low band at the slow process with fast passives
--------------------------------------------------------------

``make crossings`` ran the slow process with fast passives at -40 C only, and had not been
run since the smaller bank and varactor of the previous section. With that crossing
added at 85 C (ss, 1.08 V, res, cap and hbt at bcs), the lowest center read 5.419 GHz
against at most 5.4 GHz (``python3 -m meas.crossings --crossing ss_bcs_hot --bench
tuning`` on commit 77a771b). The fast MIMs give the low band the least capacitance at its
bottom, the slow devices at 85 C add the least, and the smaller bank had raised every
center. The crossing stays in ``make crossings``.

The bank MIM went from 16.5 to 17 um, about 25 fF more per side with the bank on. With
the bank off the MIM sits in series with the switch's own capacitance, so it also costs
the top of the high band, and the switch went from 64 to 60 fingers to give that back.
The runs below are ``tuning`` at the four corners (``signoff sim``) and at the crossing
(``make crossings``'s script), on the working tree of each step, not kept.

.. list-table:: Bank split for the bottom of the low band
   :header-rows: 1

   * - Switch fingers
     - MIM side (um)
     - cover_low at the crossing (GHz)
     - cover_high at ss_cold (GHz)
     - Overlap at ss_hot (MHz)
     - Low band tuning at ss_hot (%)
   * - 64
     - 16.5
     - 5.419
     - 6.674
     - 164
     - 11.9
   * - 64
     - 17
     - 5.383
     - 6.664
     - 113
     - 11.7
   * - 60
     - 17
     - 5.383
     - 6.683
     - 100
     - 11.7

The design takes the last row. The switch is 3.67 ohm at ss_hot against 3.44 ohm (a
one-off operating point of the switch alone at 1.08 V gate drive, not kept), so the bank's
Q at 5.4 GHz falls from 42 to 37, an estimate of about 0.07 mS more loss per side in the
low band, where no row judges the Q. The top of the high band at ss_cold now sits 93 MHz above its 3 %
target of 6.59 GHz, 9 MHz more than before. The rails are 89.3 um long, 0.2427 ohm and
14.7 pH per side, and the core 140.30 by 107.98 um.

The high band's 6 GHz point moves a little with the bank's off capacitance, so the figures
at 6 GHz move too. ``calq`` at ss_hot (``signoff sim``, one corner, before and after the
change) keeps the same codes (c* 10, kept code 9), but the kept code's bare conductance
falls from 0.185 to 0.167 mS, so its Q rises from 32.7 to 33.0 and the Q 25 K colder from
39.9 to 40.4. The model's input P1dB at ff_cold moves from -20.21 to -20.23 dBm, with the compression law refitted at tt (``make law``).

Drawing the core
----------------

- The kit's MIM cell insets its top plate by an amount that depends on its size
  (0.335 um at 10.75 um, 0.56 um at 17.5 um), which gave TopMetal1 spacing errors at
  the fixed capacitor. The script now reads the plate from the cell.
- Via stacks on the pair's outer source stripe landed past the gate strap's end
  (Metal1 enclosure of Via1). They now go on inner stripes only.
- A Metal3 line that started at a via's center at a pull-up's well tie broke the Metal3
  enclosure of Via2. It now starts below the via.
- A box exactly one TopVia2 wide held no via after floating-point rounding, and the
  count is now taken with a small tolerance.
- Without ``KLAYOUT_PATH`` the kit's PCell library is missing, and a PCell that fails
  leaves an empty cell while KLayout goes on. The script checks both and stops.
- Strapping the varactor gates at both ends added about 13 fF per side to the tank. The
  gates are strapped at one end, since the poly is a small share of the loss, and the
  rails' resistance rose from 0.128 to 0.222 ohm per side, well under the 0.75 ohm
  first-cut estimate.

Core-alone trim bench in the high band
--------------------------------------

The first ``coretrim`` ran in the high band and failed at ss_hot with no vtune
bracketing 6 GHz at code 0. Without the gain stage's and followers' capacitance the core
alone's high band starts above 6 GHz. The bench now runs in the low band, where the
core alone reaches 6 GHz at every corner.

Q-of-10 code
------------

The drawn rails (0.228 ohm per side against 0.75 ohm) take about 1.4 mS off the tank's
loss, so code 5 read Q 14.3 at tt on the extracted core. The ``qtrim`` scan at tt gives
Q 10.43 at code 2, which is now the Q-of-10 code of every untrimmed bench.
With the rails' inductance and the smaller varactor and bank (section "Rails'
inductance and the top of the high band") code 2 reads Q 10.37 at tt, and stays the
Q-of-10 code.

Power-down current over pin states
----------------------------------

The worst pin state at every corner is band 0, code 31, vtune 0, and ``powerdown`` now
reports the worst of the eight states of band, code and vtune, each with the calibration
pins all low and all high. A schematic run at ff_cold and 85 C in that state
(4.02 uA), repeated as a one-off operating point with an ammeter in each block's
supply (not kept), gave these paths:

.. list-table::
   :header-rows: 1

   * - Path
     - Current
   * - Follower sinks below threshold with sbias at vss (the followers stay on and their
       outputs float near 1.09 V)
     - 2.25 uA
   * - Varactor gate tunnelling, tank at 1.32 V to vtune at 0 V (gone at vtune = VDD)
     - 0.59 uA
   * - Gain pair and its 128-unit tail below threshold
     - 0.46 uA
   * - Cross-coupled pair through the off DAC switches
     - 0.37 uA
   * - Gate tunnelling of the bank switch with bandsel high (band 0)
     - 0.22 uA
   * - Off PMOS mirror devices in ``bias``
     - 0.13 uA

This is twice the plan's 2 uA share, though under the 5 uA limit. A series power-down
switch in the follower sinks would remove most of it. With the calibration parts (a larger
logic block, the kick drivers, the detector and the Q-setting resistor's weak inverter)
the worst state at ff_cold read 4.62 uA in a clean-clone sign-off run, 0.40 uA more,
with the calibration pins all high. The new paths were not broken down one by one. With
the detector's latch held while it is off (next section) the worst state reads 4.60 uA,
with the calibration pins low.

Detector latch in power-down
----------------------------

The detector's latch is two inverters in a loop while clk is low, and nothing set it
while the detector was off. In DC that loop also has a balanced solution with hold and
holdb both at about 0.69 V and both inverters conducting. A clean-clone run with a larger
gmin-stepping factor (section "Simulation cost on two cores") found that solution in the
four ``powerdown`` states at ff_cold and 85 C with the calibration pins low and vtune at
VDD, and read 73.7 uA, against 4.02 uA from ngspice's default stepping; the 1 us transient
that follows stays on it. An NMOS now pulls hold to vss while the detector is disabled,
so the power-down state has one DC solution. With it and the larger factor ``powerdown``
reads 4.60 uA at ff_cold, in the state with the calibration pins low, band 0, code 31 and
vtune 0 V (``signoff sim``, not kept). The clamp is off while the detector is enabled, and
the ``det`` bench at the four corners read the same decisions, 62 to 120 uA on, 0.03 to
3.5 nA off at 85 C and 7.27 to 7.48 fF of load, and at ten mismatch samples at tt every
decision was right. The trim's mismatch samples moved by up to 0.07 in Q (tt sample 7,
31.52 to 31.45, in the clean-clone run of section "Bench run times"), because the new device takes
a mismatch draw of its own ahead of others: with its gate held at vss instead (a copy,
``signoff sim``, not kept) samples 1 and 2 read the same 29.388 and 32.010 as with the
clamp working. At the corners the figures are unchanged, apart from ``calq``'s Q 25 K
colder at ss_hot, 41.656 against 41.666 before.

Power-down through an enable edge
---------------------------------

The latch of the previous section could stand in for the power-down state only because
``powerdown`` started every pin state from a DC operating point with enable low, and a
failed operating point that turns into a transient one would hide a state the same way.
Each state now starts enabled at its operating point, enable falls with a 50 ps edge
10 ns into a 3 us run, and the figure is the average over the last 0.5 us. The post
refuses a run that drew under 1 mA before its edge, because it did not start enabled, and
one whose last 0.5 us reads more than 0.5 % above the 0.5 us before, because a current
that still rises has no final value yet.

The first version ran for 2 us and compared 1.5 to 2 us with 1 to 1.5 us. Its clean-clone
CI run failed at tt, where the worst state still rose by 0.54 % between those windows:
after the edge the current dips and comes back with the bias lines, whose filters have
time constants near 440 ns. The run is now 3 us, so its windows start about five of
those time constants after the edge. Over 0.5 to 1, 1 to 1.5, 1.5 to 2, 2 to 2.5 and 2.5
to 3 us the worst state then reads:

.. list-table:: Worst power-down state after the enable edge, 85 C
   :header-rows: 1

   * - Corner
     - Current over the five windows (uA)
   * - tt
     - 0.8706, 0.9334, 0.9384, 0.9377, 0.9374
   * - ss_hot
     - 0.1924, 0.1503, 0.1365, 0.1306, 0.1278
   * - ff_cold
     - 4.4758, 4.4740, 4.4737, 4.4736, 4.4735

At the slow process the current still falls at 3 us, because the follower outputs charge
toward the supply through their devices' subthreshold current once the sinks are off, so
the figure there is an upper bound, far under the 5 uA limit. These come from ``signoff
sim`` of the bench at the four corners on the working tree after commit 84062b0 (not
kept), with points at most 5 ns apart. With points up to 50 ns apart the worst states read
the same to 0.03 % at tt, ss_hot and ff_cold, and the bench takes about 40 CPU-seconds a
corner instead of 65, so it runs that way.

Mixer stub bias
---------------

The stub's pair was biased by the follower's output and drew 0.7 uA at ss_cold and
576 uA at ff_cold. With its gates coupled through 0.6 pF MIMs and biased from a 20 uA
reference of its own through 12 kohm rhigh resistors, each stub device draws 113 uA
(ss_cold) to 144 uA (ff_cold) in schematic runs of the whole circuit at the four
corners.

Gain overshoot after the fast-settle pulse
------------------------------------------

At the slow process with fast passives (``make crossings``) the gain is about 0.8 dB
high just after the fast-settle pulse ends, and decays with about 45 ns. It stays inside
the 1 dB tolerance, so wake_ns reads about 11 ns, but a larger release step in ``bias``
would move wake_ns to the tail's decay time. ss_cold shows the same overshoot.

Control-language traps in the trim search
-----------------------------------------

``ac lin 2`` returns a single point in ngspice 45, and ``>`` inside ``let`` is read as an
output redirection. The search probes three points (5.999, 6.000 and 6.001 GHz) and
compares with ``gt`` and ``lt``.

Mismatch samples on all cores
-----------------------------

``signoff sim`` runs the mismatch samples of a bench on every core unless told
otherwise. Design runs use ``--samples 0 -j 1`` (or ``-j 2``) to stay within their
share of the machine.

Make targets that rebuild the extraction
----------------------------------------

Every simulation target (``margin``, ``calwake``, ``detector``, ``law``, ``crossings`` and
the others) first runs ``make extract``, which deletes the merged netlist of the core and
writes it again. A ``make margin`` started while ``make crossings`` was running made 16 of
the crossings' runs fail with "missing netlists". Start a second target only after the
first has finished, or run its ``signoff sim`` or ``python3 -m meas.…`` command directly
once the extraction is built.

Trim at each corner
-------------------

The ``qtrim`` scan of the extracted core in ``signoff run signoff/sakvel.toml`` on this
commit gave the following. The step is the change in net conductance per side between
the chosen code and the next one up, and the spare is the gm at full scale over the gm
needed for Q 40.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chosen code
     - Q
     - Step (mS)
     - Codes with Q 25 to 40
     - First oscillating code
     - Spare at full scale
   * - tt
     - 11
     - 29.9
     - 0.29
     - 3
     - 18
     - 1.86 times
   * - ss_cold
     - 11
     - 31.9
     - 0.28
     - 3
     - 18
     - 1.90 times
   * - ss_hot
     - 14
     - 33.3
     - 0.22
     - 4
     - 22
     - 1.62 times
   * - ff_cold
     - 9
     - 28.6
     - 0.36
     - 2
     - 15
     - 2.15 times

The ten mismatch samples at tt chose code 11 or 12, with Q from 29.7 to 34.1, steps from
0.26 to 0.29 mS and two or three codes in the window. ff_cold is the tightest corner,
with two codes in the window and a step of 0.36 mS against the plan's 0.4 mS. The core
alone (``coretrim`` in ``signoff run signoff/core.toml``, low band) chose codes 10 to 14
with Q from 29.2 (tt) to 34.4 (ff_cold).

Corner crossings
----------------

``make crossings`` on commit e760c20 ran ``tuning``, ``noise``, ``powerdown`` (at 85 C),
``wake`` and ``qtrim`` on the extracted core at the five crossings that the sign-off
corners leave out, with model headers built from the kit's corner libraries, because
``signoff sim`` cannot set the passives apart from the corner. ``powerdown`` was run
again on commit 6b74052, with its final 3 us run, and read the same to the figures shown.
Every row was met.

.. list-table::
   :header-rows: 1

   * - Crossing
     - cover_low / cover_high (GHz)
     - Tuning low / high (%)
     - NF (dB)
     - Power-down (uA)
     - Wake (ns), pulse (ns)
     - Q, code, step (mS), codes in window
   * - ss, -40 C, 1.32 V, slow passives
     - 5.203 / 6.707
     - 12.3 / 15.4
     - 6.79
     - 0.18
     - 20.2, 19.4
     - 28.8, 8, 0.34, 2
   * - ff, 85 C, 1.08 V, fast passives
     - 5.294 / 6.696
     - 13.2 / 15.8
     - 9.42
     - 3.59
     - 17.8, 16.8
     - 29.6, 13, 0.26, 3
   * - ss, -40 C, 1.08 V, fast passives
     - 5.353 / 6.739
     - 12.7 / 15.2
     - 6.66
     - 0.13
     - 18.2, 17.1
     - 33.0, 11, 0.28, 2
   * - ss, 85 C, 1.08 V, fast passives
     - 5.383 / 6.764
     - 12.4 / 14.9
     - 9.94
     - 0.13
     - 17.3, 16.1
     - 33.4, 15, 0.21, 4
   * - ff, -40 C, 1.32 V, slow passives
     - 5.122 / 6.639
     - 13.0 / 16.2
     - 6.55
     - 4.47
     - 21.2, 20.3
     - 29.7, 8, 0.36, 2

The slow devices with fast passives are nearest the bottom limit of the coverage, 17 MHz
inside it at 85 C, because the fast MIMs lower the low band's largest capacitance
(section "Bottom of the low band at the slow process with fast passives"). Power-down is
run at 85 C at each crossing's process, supply and passives, so the two crossings with
the slow process at 1.08 V read the same.

In an earlier run, after the input source was held and the vbias replica boosted (see
"Input bias with a source that holds the pins"), the wake-up at the slow devices with fast
passives rose from 11.0 to 18.3 ns, because the pulse now charges the input coupling
capacitors, and power-down at the fast devices rose by about 0.2 uA.

Control logic through the stock flow
------------------------------------

``drive`` is written in ``rtl/drive.sv`` and put through the kit's stock OpenROAD flow
by ``flow/run.sh``. ``flow/spice.py`` writes its SPICE netlist from the flow's netlist
of placed kit cells, and every transistor bench simulates that netlist. Five things
went wrong on the way.

The stock power grid stopped the flow (PDN-0185), because its TopMetal straps need a
core about 60 um wide. A 95 um die worked but held the cells in 1.7 % of its area.
``flow/pdn.tcl`` now lays a grid on Metal1, Metal4 and Metal5, and the die is 40 um.

OpenSTA crashed with signal 11 in its fanout check when the fanout violation count was
read first. ``flow/sta.tcl`` runs ``report_check_types`` before it reads the counts.

The slack printed as 0.0000, because OpenSTA returns slack in seconds from its Tcl
calls. The script converts it to ns before printing.

A test of the SPICE writer with an output port that reached no cell passed. The writer
now fails when a port reaches no cell, as it does for an unknown cell, an open pin, an
``assign`` or a constant.

The flow's port buffers and buf_16 drivers took ``drive`` from 8 to 20 cells, and the
power-down current at ff_cold rose from 4.00 to 4.25 uA. Every pin's load and driver is
stated in the SDC (switch-gate loads from a small-signal ngspice deck of the DAC and bank
switches at tt, which is not kept), so we set ``DONT_BUFFER_PORTS``. With the 40 um die
the block has ten cells, and ``powerdown`` at ff_cold reads 4.08 uA
(``signoff sim signoff/sakvel.toml powerdown --corner ff_cold --samples 0``). Hold slack
at the fast corner fell from 0.170 to 0.082 ns without the port buffers, which is still
positive with the 5 % derate.

The kit's DRC deck, run by the flow's ``drc`` step, reports 15 items on the block, every
one a chip-level density rule (global density or 800 um windows) that a 40 um block
cannot meet before chip fill. ``flow.violations`` counts routing, antenna and every
other DRC item but not these, and the ``flow`` bench prints the density items on their
own line at every run.

Real-number model
-----------------

``model/sakvel_model.sv`` takes its tables from block benches at each corner, written by
the ``model`` bench (``meas/model.py``), and its center is compared with the whole
circuit's at 31 to 33 points. Six things went wrong while it was built.

The first supply bench tied each input pin to ground through 50 ohm. vbias was then
still 0.33 V at 70 ns, because the gain stage's 1.9 pF coupling capacitors charge
through the fast-settle bypass. That hazard is the next section.

A first one-off comparison at tt read the model 0.17 % off at the steepest point of the
C-V curve. The gain stage's 1.5 mA per side drops about 3 mV across the inductor and the
rails, which shifts the varactor's bias. The core-alone bench now carries the same DC
current into the tank ports, taken from the port bench, and that point reads +0.03 %.

The model's gain referred to the input pins read 0.41 dB low at tt (2.85 against
3.26 dB). At the center the tank feeds back through the gain stage's drain-gate
capacitance, so the pins see 0.887 of the source in the whole circuit against 0.935 with
the tank ports held. Gain and the input transconductance are now referred to the
source's open-circuit voltage.

Two forms of the compression law failed. A Rapp law on the output fitted the tt points
to 0.10 dB rms but missed P1dB by 1.1 dB. A law with a fixed share of the loss cancelled
by the pair fitted tt to 0.02 dB rms but read ff_cold 2.3 dB optimistic (-17.4 against
-19.7 dBm). The share is now the model's own gm_pair/G_loss at the code and corner (the
whole circuit's own share agrees, 0.203 against 0.206 at tt), and the hard limit acts
on the source amplitude, that is, on the gain stage.

The P1dB search took its reference gain from a level that was already compressed, which
gave 0.2 dB of error. A sweep must now move less than 0.02 dB over its first 6 dB, and
the sweeps start at -60 dBm (model) and -50 dBm (transistors).

Icarus 13 treats ``soft`` as a keyword, and its functions take neither output nor
unpacked-array arguments, so the tables sit in two-dimensional arrays addressed by a
table id.

Input bias with a source that holds the pins
--------------------------------------------

Until this change the benches' 100 ohm source floated, with 1 Mohm from one side to
ground. In power-down the bias block pulls vbias, and so the gain stage's gates, to vss.
At the enable edge the fast-settle bypass charged the gates to vbias, and the input pins
rose with them through the 1.9 pF coupling capacitors, so almost no charge was needed.
The pins then discharged through the 1 Mohm over microseconds and pulled the gates
down, from 0.815 V at 20 ns to 0.62 V at 0.5 to 1 us (one-off 6 us run of the whole
circuit at tt, not kept). ``power`` averaged over 200 to 300 ns, inside that dip, and read
8.43 mW where the settled figure is 9.35 mW. ``wake`` passed because the gain drifted
only 0.55 dB by 200 ns.

An LNA output behind a transformer with a grounded center tap holds the pins at 0 V, and
then the pulse has to charge both coupling capacitors to vbias, about 3 pC. The vbias
replica could give only its own 100 uA, so the gates were still at 0.31 V when the pulse
ended, ``wake`` at tt did not settle within 70 ns and ``power`` read 6.19 mW. The frame's
source now has its midpoint grounded, and ``bias`` has a 16-times copy of the vbias
replica (1.6 mA) that runs only during the pulse. Its PMOS leg sits behind a drain
switch matched per unit by a switch in the main replica's leg, and its NMOS leg is
switched at the gates, so the current density and vdio are the same in both. The
bypass into vbias is wider (72 um PMOS in fingers of 6 um, with a 16 um NMOS for the
low-voltage start), and a 1.5 pF MIM on vbias dilutes the release charge. The gates now
reach 3 % of their final value 6.4 to 10.0 ns after the switches close, and vbias is
within 0.7 % of its final value 10 ns after the pulse ends (one-off transients at the
four corners, not kept).

Several tries failed on the way:

- Boost legs placed on vbias itself gave an 83 mV spike when they switched off at
  different times. The boost now sits on vdio, behind the bypass.
- A first 48 um single-finger PMOS bypass was weaker than the old 16 um one. In the lv
  PMOS model the current per um falls off above about 12 um a finger (at tt and
  VSG 0.74 V, a 24 um finger carries 41 % and a 48 um finger 11 % of the current per um
  of 4 um fingers). Every new PMOS uses fingers of 6 um or less. The older 24 um fingers
  of xm_bn_p, xm_bs_p and xm_bd_p were left as they are, and their release balance rests
  on that part of the model.
- A separate boost mirror from iref kicked iref up by 0.17 V at the edge, which took
  10 ns to recover. The pgate diode runs at 100 uA instead.
- A transmission gate switching the boost PMOS at its gate was nearly off at ss_cold
  (pgate near 0.47 V at 1.08 V), so the leg lagged by 5 ns.
- A PMOS-only bypass stays off below about 0.6 V at ss_cold, so vbias sat near 0 V for
  9 ns. The NMOS half fixed it.
- Half-width charge dummies on the gain stage's gates cost 0.1 dB of gain and 0.17 dB
  of NF at every corner, and were removed. The release residual is +0.2 to +0.7 %.
- Skew between the fast and fastb edges, and vdio's collapse coupling through the
  bypass wells, gave a release glitch of about 5 % on vbias. The 1.5 pF MIM and a
  stronger fastb inverter (inv_16) fixed it. A MOS capacitor of that size leaked across
  the 400 kohm filter and moved vbias by 2.4 mV at ff_cold.

``wake`` now reads the run from power-down to 200 ns after the edge, so a drift after
the 60 ns point fails, and ``power`` averages the third microsecond and prints no figure
unless it is within 0.2 % of the second. With the old design that bench would have read
a 2.3 % drift. The new bias raised the power-down current at ff_cold and 85 C from 4.08
to 4.22 uA.

Start-up calibration
--------------------

The calibrated mode adds four parts to the tank and one block beside it. The DAC has a
base current of twelve LSBs that ``drive`` switches on with qmode, the core holds the
switched Q-setting resistor (``qset``) and the two kick capacitors (``kick``), the kick
capacitors are driven by ``kickdrive``, and ``det`` tells a growing tank from a decaying
one. The ``calq`` bench plays the search on transistors, and its results are in the
datasheet, section "Start-up Q calibration". The paragraphs below give what went wrong on
the way, and the runs behind two choices.

**Reach of the bare threshold.** The margin case of the review (RF-mode varactor and the
inductor's series resistance with a metal coefficient of 0.0039 /K) left no oscillating
code at ss_hot on the landed core. With a base of nine LSBs the calibrated-mode scan of
``make margin`` found the threshold at code 24 there, with full scale giving 9.66 mS of
gm against 8.39 mS of bare loss, 1.15 times. The base is now twelve LSBs, which the
layout draws as six more switch and mirror columns in the DAC's common-centroid row. The
lowest threshold, ff_cold with the cold inductor, stays above code 0 (see the margin
table below).

**Switch node of the Q-setting resistor.** The first drawing put 11.7 fF on each switch
node (3.8 fF of wiring and coupling, 5.2 fF of the 8 um switch and 2.8 fF of its weak
inverter), which loads the tank by 0.14 mS with the switch off. The switch is now 6 um and
the weak devices 0.3 um, and the resistors are 3.9 um long so that the switched increment
stays near 1.4 mS at ss_hot. The switch then has about 150 ohm at ss_hot, 12 % of the
resistor against a plan of 5 %, which widens the increment's spread over the corners
(1.38 to 1.74 mS in the ``calq`` runs below).

**Kick from the logic cells.** Kick capacitors of 7 fF driven straight from ``drive``'s
and2_1 and inv_1 cells put only 4.3 mV on the tank at tt. The cells' edges were about
100 ps long against the 167 ps period, and the two sides switched about 40 ps apart, so
the tank saw about a third of the charge. The cells' output resistance of 1 to 3 kohm in
series with the capacitors also loaded the tank by about 0.15 mS. ``kickdrive`` now
takes the edges through a small inverter into a 6/12 um inverter per side, and the
capacitors are 3.6 um square. A one-stage driver of the same size gave 20 mV at tt but
only 5 mV at the slow corners, where the logic cells could not drive its gates fast
enough.

**Detector.** A square-law detector on the follower outputs sees only a few mV at the
kick's level, and its output current moves by well under 1 % of its bias, less than the
mismatch of any comparator. Three designs were tried:

- An auto-zeroed chain of three resistor-loaded stages with a StrongARM latch, released
  stage by stage in each clock cycle, decided correctly only at tt nominal. The release
  residue of each stage moved the threshold with the corner and the mismatch sample by
  more than the signal, and only three of ten mismatch samples were right.
- An RF preamplifier ahead of the rectifier gave a gain of about 1.3 per stage at 6 GHz
  for 100 uA (a one-off deck at tt, not kept), so the gain of about 8 that the rectifier
  needed would have cost several hundred uA.
- The design that is kept compares the rectified current with its own value at the start
  of the window. A PMOS current memory tracks the cascoded rectifier's current while clk
  is low and holds it while clk is high, so the integrating node moves only with the
  change of the envelope. A first version with a StrongARM latch on the two nodes lost
  the decision to its own kick-back, which moved the small integrating node by 90 mV
  and the large memory node by 10 mV. The comparison is now a continuous NMOS pair whose
  integrating-node device is 8 % wider (now 6 %, see below), so a steady envelope reads decaying, and a
  latch holds the result from the falling edge. A PMOS pair in that place ran out of
  headroom at ss_cold, whose 1.08 V supply leaves too little above the memory node, and
  read every case there as growing in the ``det`` bench.

The detector's memory takes up to about 0.8 us after deten rises to settle at ss_cold, and
a first ``det`` bench that opened its no-tone window 200 ns after enable read growing
there and at ss_hot. The bench now opens that window 1.2 us after enable, and the
calibration must enable the detector about 1 us before its first decision.

With the decision on the change of the envelope, a small kick gives a small signal, so
the kick is now about 20 mV at tt and 12 to 14 mV at the slow corners instead of 10 mV.
That is still below the limit cycle of a tank just past its threshold (about 30 mV at
ss_cold, about 100 mV at tt), which the review's R3 case showed must not be exceeded.

**DAC settling.** Every code step kicked dbias through the mirror units' drains, and its
400 kohm filter recovered with about 440 ns, so a step from 16 to 15 left 2.3 % of the
tail current (56 % of an LSB) at 75 ns at tt. A large step also moved the tank's DC by
about 1.6 mV through the inductor's resistance, which kicked sbias through the follower
sinks. The dbias filter is now about 5 kohm and the sbias filter about 20 kohm. The
``codestep`` bench steps 16 to 15, 15 to 16 and 31 to 0 in the calibrated mode and reads
the supply current against runs that start settled at the final code. On the final
design (``signoff sim signoff/sakvel.toml codestep`` at the four corners, extracted core)
the worst step at every corner is within 0.084 % of the tail current 75 ns after the step
and within 0.075 % at 150 ns, and stays within 0.3 % from 48 to 52 ns after the step.
One-LSB steps were within 0.3 % after about 21 ns in the first runs of the bench. The
noise figure at ss_hot did not move with the new filters (10.613 dB with both, ``noise``
bench, before the other calibration parts were added) and wake-up stayed at 20.7 ns
there. After an enable edge
in the calibrated mode dbias is within 0.3 % of its final value after 29 to 37 ns over the
four corners (a one-off transient of the ``codestep`` frame, not kept).

**Entry trial of a decision.** A decision transient that runs the previous trial in full
(its kick and its 100 ns wait) cost about as much again as the decision itself. The
``calq`` transients start instead from the operating point at the previous trial's code
in the state that trial ends in (resistor out, kick high), so the DAC steps from that
code. The previous trial's ringing is left out: the resistor goes in with the code step
and takes the envelope down with a time constant of about 2 ns, and an early run that
did simulate the previous trial at tt (code 12, limit cycle 158 mV) showed the ringing
under 0.01 mV 40 ns after the step.

**Step of the decision transients.** The decision at code 7 at tt was run once more with a
2 ps maximum step in place of 8 ps (a copy of the ``calq`` deck, not kept). The kick read
19.86 against 19.55 mV, the envelope 30 ns later 83.3 against 81.8 mV and at the clock
edge 92.7 against 93.0 mV, and both runs read growing. The 2 ps run took four times the
points.

**A disagreement that the sign-off could not count.** ``calq`` first stopped with an
error at the first decision that disagreed with the AC scan, and printed no Q. The
planted fault (comparator inputs swapped) then made the row give no value at all four
corners, which the sign-off counts as an error of the bench and not as a failed row, so
the fault was not caught (``signoff run`` in the first clean-clone CI run). The bench now
ends at a disagreement with no code kept and gives the Q as 0, so the row fails.

**Detector threshold after the tank change.** With the rails' inductance and the new
bank and varactor split, the bare threshold at ss_hot came to code 10 with a bare
conductance of -0.025 mS, inside the detector's dead zone there (finding K8 of the design
review). The first sign-off run of the change (8-core run of ``signoff run``, not a clean
clone) read that decision as decaying, so ``calq`` kept no code and ``q_calibrated`` read
0 at ss_hot. In the decision's transient the tank grew from 13.7 mV at the end of tracking
to 31 mV at the clock edge, where it levels off: just past the threshold the pair's gm
compresses by about the 1 % of net conductance that drives the growth, so a longer wait
adds little and a larger kick leaves less room to grow. The integrating node ended
4.0 mV below the memory, against a trip point of about 3.5 mV of the 8 % comparator
(a DC sweep of the comparator alone at ss_hot, not kept). The attempts, each on a copy of
that decision's deck at ss_hot (not kept):

- The comparator pair at l=2u instead of 4u, whose gate is most of the integrating node's
  capacitance: the node ended 5.5 mV below and the decision read growing, but the
  ``det`` bench at ten mismatch samples at tt then read the no-tone case as growing at one
  sample, so it was dropped.
- Rectifier devices of 8 um with an 8 um cascode and a memory device of 32 to 64 um: the
  node ended 6.0 to 6.7 mV below, but its DC level fell to 0.42 to 0.44 V, the
  comparator's output reached only 0.16 to 0.18 V at the edge, and the decision read
  decaying.
- The cascode gate at 0.6 to 0.72 of the supply instead of half, a capacitor of 0.2 to
  1.2 pF on the comparator's tail node, or half the integrating capacitor: 4.1 to
  4.6 mV, decaying.
- The comparator's integrating-node device 6 % wider instead of 8 %: 4.3 mV against a
  lower trip point, and the decision read growing. ``make detector`` on this design gives
  the same decisions as before at the four corners and at ten mismatch samples at tt
  (no tone, the decaying tone and the growing tone), and ``calq`` at the four corners
  keeps a code at each. This is the change that is kept.

The planted fault ``det_swapped_inputs`` carried the old comparator line as its patch's
context and stopped applying (the first sign-off run of the change counted it as an
error); its patch now carries the 6 % line. The smaller threshold leaves less room between
a steady envelope and a growing read. On the current design the decision at c* near
the threshold was run once at ss_hot and ss_cold with the reference current moved
(datasheet, section "Start-up Q calibration"): at ss_hot a c* at -0.005 mS reads
decaying. The decision at c* - 1 at +0.01 mS, the other side of the dead zone, is not
run yet.

**Cost of the whole circuit.** The new logic cells, ``kickdrive`` and ``det`` roughly
doubled the devices that every whole-circuit simulation evaluates. Plain Newton never
converges on the whole circuit's operating point, which then falls back to gmin stepping,
so the bench frame now skips the 100 wasted iterations (``.option noopiter``), as the
``model`` bench's decks already did. On the ``qtrim`` scan at tt that took 14 % off the
CPU time (190 against 164 s, the same vtune at every code), and on a ``calq`` decision run
6 %. ``calq``'s transients also use KLU, which took 15 % off a decision run. Both figures
come from one-off runs side by side on a loaded machine, which are not kept. KLU is not
used in AC runs, where it breaks the noise analysis.

Simulation cost on two cores
----------------------------

After the calibration's analog half a clean-clone CI run took 259 CPU-minutes, more than
a 2-core machine can give in CI's 120 minutes. A profile of a whole-circuit transient
(``perf`` on the ``function`` deck at tt) put 65 % of the time in the PSP model's
evaluation and its maths library calls, and ``rusage`` put 87 % in the matrix load. KLU
only speeds up the factor and solve, about 6 % of a run, so the time had to come from
fewer operating points and fewer simulated nanoseconds. Every whole-circuit transient
costs about 0.6 to 1 CPU-second per simulated ns at the 8 ps step that the 6 GHz tank
needs, and every operating point about 0.6 s, because gmin stepping from the zero state
takes about 340 Newton iterations. The same deck also runs about 1.5 times slower with six
others beside it on the 8-core machine than alone (56 against 36 s), so CPU-minutes
measured with every core busy read high for a 2-core machine.

**Trim scan.** The scan used to read every code upward from 0 and find vtune for each by
bracketing the peak of ``|Z|`` between 5.999 and 6.001 GHz, about six operating points a
code (132 at tt). It now reads each code from one 401-point sweep. The peak comes from a
parabola through ``1/|Z|^2`` at 6 GHz and its two neighbours, which is exact for a tank whose
conductance and susceptance are linear in frequency, and vtune moves by secant steps
until the peak is within 1 MHz of 6 GHz. The first oscillating code is found by
bisection between code 0 and full scale, and the codes below it are read downward until
one has Q under 24 (the estimate from three points, against the window's 25 from the
3 dB bandwidth), plus the Q-of-10 code for the datasheet. At tt that is 15 codes and 29
operating points, and the scan took 38 s instead of 135 s. Bisection assumes that the net
conductance falls from code to code. The scan checks that on every code it read, and
if it does not hold it reads every code upward as before (``tests/test_qtrim.py`` has a
tank whose bit 4 weighs 14 LSB and falls back). At the four corners the new scan gave
the same trim code, Q, codes in the window, first oscillating code and spare as the
clean-clone sign-off run of the calibration's analog half, and the step within 0.01 mS
(0.271 against 0.268 mS at tt).

**The calibration bench keeps the bracketing search.** The new scan was first used in
``calq`` too, and a clean-clone CI run on two cores failed ``q_calibrated`` at ss_cold.
The bracketing search had left code 6 at vtune 0.5395 V with its peak at 6.0032 GHz,
where it read -0.084 mS and the detector read it growing. The new search put the peak at
6.0000 GHz (vtune 0.5390 V), where code 6 reads -0.015 mS, and the block's own detector
read it decaying, so the bench gave Q 0 at its first decision. That is the detector's
dead zone at the slow corners, which the review found at ss_hot (K8 in the design
review of the calibration's analog half): the decision at c* holds only while the
threshold falls well past the step's edge. The real loop would then keep code 6 instead
of 5, one step more Q, but the bench counts any disagreement as a failure. Until the detector's dead zone is closed, ``calq`` keeps the
bracketing search of the landed design (``meas/bracket.py``) for its scan, its kept
code and its temperature runs, so its operating points are the ones that were reviewed.
The search costs about 25 CPU-seconds more a run.

The bare conductance near the threshold also follows where the peak falls on the sweep's
points. Re(Z) is read at the point nearest the peak, and at c* - 1 the tank's bandwidth
is only about 11 MHz at tt, so a peak 1.6 MHz from that point reads the conductance about
9 % high at Q 555. A ``calq`` run at tt with the new scan (``signoff sim``, not kept) read
code 6 at 0.069 mS against 0.094 mS, which moved ``step_ms`` from 0.273 to 0.248 mS and
``gq_ms`` from 1.534 to 1.566 mS, while the kept code and its Q stayed put.

**A looser current tolerance tried.** With ``option abstol=1e-10`` the first 10 ns of the
``function`` deck (the enable edge) took 16 % fewer Newton iterations and its output moved
by 7 uV on 5 mV, but a ``calq`` decision took only 2 % fewer and read the same envelope.
The tolerances were left at ngspice's defaults.

**Source stepping tried for the scans.** With ``option gminsteps=0`` the scan's operating
points went straight to source stepping, in 126 iterations instead of 343, and the
tank's impedance at tt agreed to nine digits. At ss_cold one operating point fell back to
a transient one, so gmin stepping was kept. A scan now refuses any operating point that
ngspice reports as found by a transient.

**Step of the kick transients.** ``qtrim``'s kicks moved from a 2 ps to an 8 ps step, and
then to 10 ps. The chosen code, the next one up and the first oscillating code were
kicked at each step (copies of the bench's kick deck on the operating points of the
clean-clone run of commit 812deac, not kept):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Envelope at 5 ns, 2 ps / 8 ps / 10 ps (mV)
     - Ratio, 2 ps
     - Ratio, 8 ps
     - Ratio, 10 ps
   * - tt, 12 (trim)
     - 0.290 / 0.317 / 0.321
     - 9.2e-6
     - 1.2e-5
     - 1.3e-5
   * - tt, 13
     - 0.466 / 0.502 / 0.506
     - 6.1e-5
     - 7.4e-5
     - 8.7e-5
   * - tt, 19 (first oscillating)
     - 6.98 / 6.88 / 6.92
     - 3.47
     - 3.42
     - 3.33
   * - ff_cold, 10 (trim)
     - 0.303 / 0.331 / 0.335
     - 1.1e-5
     - 1.4e-5
     - 1.6e-5
   * - ff_cold, 11
     - 0.553 / 0.593 / 0.598
     - 1.2e-4
     - 1.5e-4
     - 1.7e-4
   * - ff_cold, 15 (first oscillating)
     - 5.61 / 5.60 / 5.61
     - 1.49
     - 1.48
     - 1.46

The stable codes' late envelope is a few tens of nV, so their ratios sit near the
integration's own floor at every step, three to four decades under the 0.9 limit. An
oscillating code's growth over the 20 ns reads 4 % lower at 10 ps than at 2 ps at tt
(3.33 against 3.47), a growth rate 3 % lower. Near the limit that moves a ratio of 0.9
by about 0.3 %. ``calq``'s kicks with the Q-setting resistor in run at the same step: at
ss_hot the worse ratio read 1.26e-4 against 1.07e-4 at 8 ps, and every other ``calq``
figure was unchanged (``signoff sim``, not kept). ``make calwake`` keeps 8 ps, the step
of its recorded figures.

**Wake.** The wake-ups after 10 ns and 50 ns off run from a second deck
(``benches/wake_short.sp``) at the vtune that the first deck found, and ``meas/wake.py``
leaves them out when the wake from power-down already reads 70.08 ns or more. Their runs
end 70.1 ns after their edges, so neither could then change the worst figure. That
happens only in a failing block, such as the planted one-shot fault. A run of all three wakes in one transient
was tried first. It saved only two operating points and 2 ns of 413, so the short
power-downs kept their start from the settled operating point. The figures at the four
corners are the same as before to 0.01 ns at 8 ps.

The wake transients then moved from 8 ps to 10 ps. A run of the bench at 10 ps and at
12 ps at the four corners (copies of the decks, ``signoff sim``, not kept) gave:

.. list-table:: ``wake_ns`` (worst of the three wakes) against the maximum step
   :header-rows: 1

   * - Corner
     - 8 ps
     - 10 ps
     - 12 ps
   * - tt
     - 19.01
     - 19.00
     - 19.00
   * - ss_cold
     - 21.61
     - 21.60
     - 21.59
   * - ss_hot
     - 20.67
     - 20.67
     - 20.66
   * - ff_cold
     - 17.50
     - 17.49
     - 17.48

The pulse length moved by less than 1 ps. 10 ps was taken rather than 12 ps, where the
simulated center sits 1.7 % off the tone and the phase is about 11 % less sensitive to a
center shift.

**Early end of a failing wake.** The run from power-down pauses 71.1 ns after its edge
(ngspice's ``stop when`` and ``resume``). If the peak-to-peak output over the last 5 ns is
then more than 2 dB off the settled run's, the wake-up already reads past 70 ns and fails
the 60 ns limit whatever follows, so the run ends there and ``meas/wake.py`` reads it as a
lower bound of 71.07 ns. That is longer than a short power-down's run can read, so those
runs are left out too. A run that ended there but reads settled is refused as
undecided. The first version refused it only when it read settled before 70.08 ns, so a
response settling at 70.9 ns, inside the ended run, would have been printed as a wake-up
time. It now refuses any settled reading of an ended run, and ``tests/test_wake.py`` has
that case. Any other run resumes to 200 ns. On this design the output is within 0.1 dB
of the settled run at that point at every corner, and with the planted one-shot fault
it is 20.3 to 22.5 dB off, so the fault's four runs now end at 71.07 ns. They took 48 to
58 s each in the clean-clone run of section "Bench run times", against 129 to 153 s in
the run of commit 812deac. For the good design the wake_ns at the four corners is the same as before to
0.1 ps (``signoff sim``, not kept). The resumed run differs from an uninterrupted one only
for a few ns after the pause, by 0.02 % in amplitude and 0.14 degrees in phase at tt.
ngspice 45 prints ``doAnalyses: Too many iterations without convergence`` when these decks
pause (a small RC deck prints ``pause requested`` instead), and the resumed run goes on
to its end as above.

**Center search.** The deck benches' search for the vtune that centers the gain at 6 GHz
(``benches/lib/center6g.inc``) bisected vtune ten times, each probe with a 201-point
sweep whose 10 MHz grid left the peak near 5.995 GHz. It now probes three points, 6 GHz
and 5 MHz either side, takes the peak from the parabola through ``1/|gain|^2`` as the trim
scan does, and moves vtune by secant steps until the peak is within 1 MHz of 6 GHz. From
the frame's 0.67 V that took 5 to 7 probes at the four corners in the clean-clone run of
section "Bench run times", each with a three-point sweep, against ten 201-point probes
before. A search that cannot get there prints an error line, which fails the bench. The
include is written by ``python3 -m meas.center`` with the trim scan's secant step and
tolerances from ``meas/qtrim.py``, and a test holds the committed file equal to it.
``tests/test_center.py`` runs it on a junction-tuned tank from three starts, with a
center out of reach and with the tuning's sign reversed. At the four corners vtune moved
up by 0.8 to 1.2 mV, and the settled wake response's center is now 5.9993 to 6.0000 GHz
instead of 5.9937 to 5.9964 GHz (``signoff sim``, not kept):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``noise`` nf_db, before / now
     - 8.443 / 8.435
     - 7.239 / 7.233
     - 10.622 / 10.617
     - 6.283 / 6.276
   * - ``function`` gain_db, before / now
     - 2.936 / 2.966
     - 3.600 / 3.627
     - 0.110 / 0.128
     - 5.747 / 5.786
   * - ``function`` selectivity_db, before / now
     - 18.467 / 18.507
     - 18.658 / 18.694
     - 17.868 / 17.893
     - 19.146 / 19.199
   * - ``wake`` wake_ns, before / now
     - 19.003 / 19.003
     - 21.600 / 21.600
     - 20.667 / 20.667
     - 17.493 / 17.493

A 5 MHz move at Q 10 is worth under 0.001 dB of gain on its own. ``function`` gains more
because its 8 ps transient puts the tank's center about 0.8 % below the AC one, under the
6 GHz tone, and the move takes it 5 MHz toward the tone. The compression law in
``model/compression.law`` was fitted with the earlier search and was not refitted.

**Gmin stepping.** ngspice's dynamic gmin stepping divides gmin by a factor that starts
at 10. With 30 (``.option gminfactor=30`` in the benches' frame), 24 operating points of
the trim bench's circuit, codes 0 to 31 at three vtunes, took 128 to 443 Newton iterations
each (220 on average) instead of 175 to 489 (314) at the four corners, and the tank's
impedance at 6 GHz agreed
to the six digits printed (one-off decks on the netlists of the 812deac run, not kept).
Its trim scan at tt took 20 s instead of 31 s, with the same figures (``signoff sim`` on
the 8-core machine beside other runs, not kept). A factor of 100 was
not faster every time (355 iterations at one point against 156 at 30), and ngspice's
older stepping with a fixed number of steps (``gminsteps`` above 1) failed at tt and fell
back to source stepping.

**Decision step.** ``calq``'s decision transients moved from 8 ps to 10 ps. At the four
corners (``signoff sim``, not kept) every decision read the same, and the envelope at the
clock edge moved by at most 0.3 %: tt code 7 93.47 against 93.22 mV, code 6 3.76 against
3.69 mV, ss_cold code 6 29.02 against 29.05 mV. Every ``calq`` figure at the four corners
is the one of the landed design to its printed digits (tt Q 32.21, ss_cold 31.84, ss_hot
35.21, ff_cold 26.05). The kick transients stayed at 8 ps then, and have since moved to
10 ps (above).

**Function.** The ``function`` transient moved from 4 ps to 8 ps. At the four corners the
gain at 6 GHz read 0.02 to 0.05 dB lower and the selectivity 0.08 to 0.10 dB lower than at
4 ps (tt 2.94 against 2.98 dB and 18.47 against 18.56 dB, ss_hot 0.11 against 0.16 dB).
The 9 GHz tone reads 0.3 dB low at 14 samples a cycle, but the 4 GHz tone is the one that
sets the selectivity. A step of 10 ps was tried later and dropped: at tt it read the gain
2.82 dB and the selectivity 18.31 dB, 0.16 dB of gain under the 4 ps run for about one
CPU-minute of CI (``signoff sim`` at the four corners, with the earlier center search,
not kept).

**Model bench.** The vtune-table and circuit decks now start Newton from the node voltages
of one operating point at the benches' own settings (``.nodeset``), in 5 to 40 iterations
instead of about 350. The code sweeps and the trim-code point still start from zero,
because the tail node converges only to within reltol and its value then depends on the
start: starting the code sweep from the Q-of-10 point moved the conductance at code 16 by
14 uS at tt. Runs that need only a peak sweep a window of the full sweep's own points,
and sweep again past the window's edge when the peak lands on it. The supply deck's
wake-up transient runs at 0.1 ns to 48 ns instead of 0.05 ns to 72 ns (the wake moved by at
most 4 ps). The bench's printed figures are the same at all four corners, and a run took
29 to 38 CPU-seconds in the clean-clone run instead of 77 to 95.

**Calibrated wake-up.** ``wake_cal_ns`` has no row, so ``calq`` runs its wake-up only under
``make calwake`` (``SAKVEL_CALQ_WAKE=yes``), at ss_cold and ss_hot. With the earlier
center search it read 17.79 ns at ss_cold and 22.89 ns at ss_hot, as the sign-off's
``calq`` did before. With the three-point center search (above) it reads 18.03 and
24.21 ns (``make calwake`` on commit adda794). That search puts the AC center about
5 MHz higher, at 6 GHz, and the calibrated tank's Q of 32 to 35 makes the wake-up more
sensitive to where its center sits than the Q-of-10 code's: the 8 ps transient already
puts the simulated center about 0.8 % under the tone, and the move takes it 5 MHz
nearer. Both stay well inside the 60 ns that the specification sets for the Q-of-10
code.
With the rails' inductance, the new bank and varactor split and the detector's 6 %
threshold (kept codes 4 and 9) it reads 18.69 ns at ss_cold and 25.05 ns at ss_hot
(``make calwake`` run before that change was committed, on the same circuits and benches).

**Demo.** For the clean-clone run of commit 812deac CI ran only the README's test
command, to save the demo's two simulations. Nothing then showed that the README's first
command works on a fresh machine, so ``.ci/run`` runs ``make demo`` again ahead of ``make
test``, and the run in the next section includes it. Its ``tuning`` and ``function`` runs
at tt took 21 and 73 s in the first clean-clone run of this work, and the drawn core is
built once more for it.

Bench run times
---------------

The gate on CI's time is the whole run's total: at most 100 CPU-minutes of user and system
time for ``.ci/run`` on a clean clone held to two cores (``taskset -c 0,1 /usr/bin/time -v
bash .ci/run`` with an empty HOME, so ``signoff run`` uses two jobs). The shares per bench
and per fault below are the plan that a new block fits into, not gates, because the same
benches have run at very different speeds from one day to another on this kind of
machine.

The latest run is of commit 6b74052 (the bank of section "Bottom of the low band at the
slow process with fast passives" and the power-down entered through an enable edge). It
ran the README's demo and test commands, ended in SIGNOFF PASS for both configurations,
and took 2,554 s of user and 79 s of system time, 43.9 CPU-minutes, in 25 minutes
0 seconds of wall time. Each run's time below is read from the times of the files in its
folder, from the first file that the run itself writes to the last. These spans add up to
47.3 minutes, more than the run's CPU time, because a run can wait for a core while
``signoff`` starts the next one. The last column is the clean-clone run of commit 2033e08
(96.7 CPU-minutes, 55 minutes 37 seconds), read the same way. A later clean-clone run of
commit fda830f, which changes only documents after 6b74052, ended in SIGNOFF PASS for
both configurations with 429 unit tests passed, and took 2,742 s of user and 86 s of
system time, 47.1 CPU-minutes, in 27 minutes 1 second.

.. list-table:: Sign-off runs of ``signoff/sakvel.toml``, commit 6b74052
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Minutes
     - 2033e08 (minutes)
   * - wake
     - 4
     - 134 to 144
     - 9.3
     - 22.1
   * - calq
     - 4
     - 118 to 142
     - 9.0
     - 21.3
   * - qtrim
     - 4 corners and 10 samples
     - 24 to 40
     - 7.0
     - 15.1
   * - function
     - 4
     - 34 to 41
     - 2.5
     - 5.2
   * - powerdown (85 C)
     - 4
     - 32 to 43
     - 2.5
     - 2.7
   * - model
     - 4
     - 15 to 16
     - 1.0
     - 2.3
   * - flow
     - 1
     - 51
     - 0.85
     - 2.0
   * - tuning
     - 4
     - 7 to 11
     - 0.56
     - 1.5
   * - noise
     - 4
     - 2 to 5
     - 0.20
     - 0.5
   * - power
     - 1
     - 8
     - 0.14
     - 0.3
   * - logic
     - 1
     - 8
     - 0.14
     - 0.2

.. list-table:: Planted faults of ``signoff/sakvel.toml``, each rerun at its row's corners
   :header-rows: 1

   * - Fault
     - Bench
     - Seconds a run
     - Minutes
     - 2033e08 (minutes)
   * - ``short_oneshot``
     - wake
     - 28 to 69
     - 3.8
     - 4.2
   * - ``det_swapped_inputs``
     - calq
     - 70 to 133
     - 7.5
     - 10.5
   * - ``band_polarity``
     - model
     - 21 to 48
     - 2.6
     - 2.5
   * - ``ungated_code``
     - logic
     - 15
     - 0.25
     - 0.6

The rest of the run, set-up, the demo's ``tuning`` and ``function`` at tt, the unit tests,
``make flow``, the drawn core with its extraction and ``signoff run signoff/core.toml``,
has no folder of its own to read. A run of commit 72c1011 the same way, with the
power-down bench at 5 ns steps, took 43.4 CPU-minutes in 24 minutes 49 seconds.

Benches whose code did not change ran 2.2 to 2.5 times faster in this run than in the
2033e08 run (``wake`` 9.3 against 22.1 minutes, ``calq`` 9.0 against 21.3, ``qtrim`` 7.0
against 15.1). On a day like that one this commit would take roughly 2.3 times its
43.9 CPU-minutes, about 100, because the new power-down bench costs more than the DC
start did (2.5 minutes here against 2.7 on the slower day). The plan therefore counts in
shares of the whole run: ``wake`` and ``calq`` about a fifth each, ``qtrim`` a seventh,
the planted faults together close to a third. The blocks still to come, the calibration's
state machine in transistors where it acts or leaks (D3 in the design review) and the
calibrated window's AC runs at 5.4 and 6.4 GHz, must fit into what the slowest day
leaves, so each is planned as a small share: AC benches, faults aimed at short benches,
and long records as make targets.

Earlier clean-clone runs read 76.0 CPU-minutes (commit dcb7daa), 77.3 (f8d5051) and 89.6
(a second run of 2033e08). Before the work to fit two cores, a clean-clone run of the
calibration's analog half took 259 CPU-minutes (57 minutes 41 seconds on 8 cores), with
``qtrim`` at 364 to 459 s a run, ``wake`` at 505 to 544 s, ``calq`` at 462 to 837 s,
``function`` at 222 to 243 s and ``model`` at 78 to 95 s.
