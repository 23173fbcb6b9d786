Sakvel datasheet
================

Sakvel is a Q-enhanced LC band-pass preselector for the receive path of a duty-cycled
5 to 6 GHz radio. It sits between the LNA and the mixer and tunes 5.4 to 6.4 GHz in two
switched bands. An rsil-degenerated NMOS pair drives a differential tank made of a 1 nH
inductor (Q 10 at 6 GHz, off the core), inversion-mode MOS varactors on the vtune pin
and a MIM bank switched by the band pin. A cross-coupled NMOS pair cancels most of the
tank loss, and its 5-bit tail DAC sets the loaded Q. Two NMOS source followers buffer the
tank into the mixer's input pair. The block powers down on the en pin and wakes in about
20 ns. In the calibrated mode it finds its own Q code at start-up from the tank's
oscillation threshold, with a switched Q-setting resistor, a kick and a detector of its
own.

It is built in IHP SG13G2 with sg13_lv MOS devices only and runs from one supply of 1.08
to 1.32 V at -40 to 85 C. The core (cross-coupled pair, tail DAC, varactors, band bank,
Q-setting resistor and kick capacitors) is drawn, and every simulated figure below comes
from its extracted netlist, with the other blocks as schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - inp, inn
     - input
     - RF input from a 100 ohm differential source, AC-coupled on chip. The benches hold
       the pins at 0 V DC, as a transformer with a grounded center tap does.
   * - outp, outn
     - output
     - buffered tank voltage, DC-coupled, for a mixer input pair with its own coupling
       capacitors and bias (DC level in the table below)
   * - vtune
     - input
     - tuning voltage, 0 V (lowest frequency) to VDD
   * - iref
     - input
     - 50 uA reference current into the pin
   * - en
     - input
     - 1 enables the block, 0 powers it down
   * - band
     - input
     - 0 selects the low band (bank on), 1 the high band
   * - q[4:0]
     - input
     - Q code of the tail DAC, q[0] is the LSB, forced to 0 while en is low
   * - qmode
     - input
     - 1 selects the calibrated mode: the DAC's base current is on and the Q-setting
       resistor is in unless search is high. 0 is the manual mode of every figure
       outside the calibration section.
   * - search
     - input
     - 1 holds the Q-setting resistor out during the search
   * - kick
     - input
     - a rising edge kicks the tank differentially through the kick capacitors
   * - deten
     - input
     - 1 enables the calibration detector, while en is high
   * - clk
     - input
     - detector clock: the detector tracks while clk is low, compares while it is high
       and holds its decision from the falling edge
   * - osc
     - output
     - detector decision, 1 for a growing tank and 0 for a decaying one, 0 while the
       detector is off

The digital pins are CMOS inputs at the vdd level. They drive kit standard cells, which
gate the Q code and the calibration controls with enable and invert the band bit for the
bank switch. The calibration pins stand in for the state machine that will run the
search on the chip, which is not built yet.

The follower outputs sit at the DC levels below. They were read from the operating
point of the ``noise`` bench (enabled, Q-of-10 code, vtune for a 6 GHz center, high
band) in the sign-off run, on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - outp, outn at DC (V)
   * - tt
     - 0.517
   * - ss_cold
     - 0.366
   * - ss_hot
     - 0.397
   * - ff_cold
     - 0.641

Operating conditions
--------------------

Every figure is given at the four sign-off corners. Slow devices go with slow passives
(the kit's wcs resistor, capacitor and HBT corners) and fast devices with fast passives
(bcs).

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives
     - VDD (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 1.20
     - 27
   * - ss_cold
     - ss
     - wcs
     - 1.08
     - -40
   * - ss_hot
     - ss
     - wcs
     - 1.08
     - 85
   * - ff_cold
     - ff
     - bcs
     - 1.32
     - -40

Power-down current is given at 85 C at each corner's process and supply.

Using the block
---------------

The band pin picks the band and vtune moves the center within it. The tuning curves are
steep near the middle of the vtune range, up to about 4 GHz/V around 6 GHz, where 4 mV on
vtune moves the center by about 16 MHz. The Q code then sets the loaded Q. In the benches
the trim code is the stable code whose Q at 6 GHz is nearest 31.6, among the codes below
the first oscillating one, which the scan finds by bisection. The Q-of-10 code is code 2,
chosen once at tt. All untrimmed figures
(tuning, noise, wake-up, power, gain) use it at every corner.

For example, at tt a 6 GHz center in the high band needs vtune = 0.630 V at code 2. The
trim code there is 11, which gives Q 31.4, and the tank oscillates from code 18 up. In the
calibrated mode the block finds its code itself (section "Start-up Q calibration").

Where the figures come from
---------------------------

Every figure below comes from ``signoff run signoff/sakvel.toml`` as ``make test`` ran it
on a clean clone of this design, unless its section names another run (the corner runs, without the mismatch samples, which the README's
results table gives). That run simulates the extracted core with the other blocks as
schematics, and the model's figures come from its ``model`` bench. The plots are drawn
from the same run's folder by ``make plots RUN=build/signoff/sakvel``, and each plot's
title says which view of the core it holds.

Tuning
------

.. figure:: tuning_curves.png
   :alt: Center frequency against vtune for both bands at four corners

   Center frequency (peak of the gain from the input pins to the outputs) against vtune
   in 13 steps from 0 V to VDD, both bands, Q-of-10 code. ``tuning`` bench at the four
   corners of the sign-off run, extracted core.

.. list-table:: Coverage, ``tuning`` bench, sign-off run, extracted core
   :header-rows: 1

   * - Corner
     - Low band (GHz)
     - High band (GHz)
     - Overlap (MHz)
     - Low band tuning (%)
     - High band tuning (%)
   * - tt
     - 5.251 to 5.966
     - 5.735 to 6.706
     - 231
     - 12.8
     - 15.6
   * - ss_cold
     - 5.211 to 5.873
     - 5.753 to 6.683
     - 120
     - 11.9
     - 14.9
   * - ss_hot
     - 5.238 to 5.889
     - 5.789 to 6.706
     - 100
     - 11.7
     - 14.7
   * - ff_cold
     - 5.257 to 6.036
     - 5.674 to 6.692
     - 362
     - 13.8
     - 16.5

The specification asks for every frequency from 5.4 to 6.4 GHz in at least one band and
a tuning range of at least 10 % in each band. The tuning range is
(fmax - fmin) / ((fmax + fmin) / 2).

Q against code
--------------

.. figure:: q_code.png
   :alt: Loaded Q at 6 GHz against the Q code at four corners

   Loaded Q of the tank at 6 GHz against the Q code, with vtune set for a 6 GHz center at
   each code that the scan reads (the Q-of-10 code, the bisection's codes and every code
   from the window's foot to the first oscillating one). The circle is the trim code and the dotted line the first code at which
   the tank's real impedance at the center turns negative. ``qtrim`` bench at the four
   corners of the sign-off run, extracted core.

Q is read from the 3 dB bandwidth of the tank impedance seen by a small differential
test current, and stability from the sign of its real part at the center. The kick ratio
is the envelope 25 ns after a 7 fC differential kick over the envelope at 5 ns, the worse
of the trim code and the next code up. The step is the change in net conductance per
side between the trim code and the next one, and the spare is the gm at full scale over
the gm needed for Q 40.

.. list-table:: Trim, ``qtrim`` bench, sign-off run, extracted core
   :header-rows: 1

   * - Corner
     - Q at code 2
     - Trim code
     - Q after trim
     - Codes with Q 25 to 40
     - Step (mS)
     - First oscillating code
     - Spare at full scale
     - Kick ratio
   * - tt
     - 10.4
     - 11
     - 31.4
     - 10 to 12
     - 0.28
     - 18
     - 1.90 times
     - 6.7e-5
   * - ss_cold
     - 11.1
     - 10
     - 30.1
     - 9 to 11
     - 0.29
     - 17
     - 1.98 times
     - 4.8e-5
   * - ss_hot
     - 9.8
     - 14
     - 31.4
     - 13 to 15
     - 0.22
     - 22
     - 1.59 times
     - 4.6e-5
   * - ff_cold
     - 11.2
     - 9
     - 33.4
     - 8 and 9
     - 0.35
     - 14
     - 2.27 times
     - 2.2e-4

Note that the extracted core, like every signed-off run, has the varactor in the kit's
quasi-static MOS model, which leaves out its channel resistance. With the varactor in the
kit's RF mode the trim window moves up by three or four codes. The run that shows it
(``make margin``, at ss_hot and ff_cold) is recorded in the design notes, section
"Varactor loss in the kit's RF mode".

Gain and selectivity
--------------------

The ``function`` bench enables the block with a real edge at 2 ns and drives three 5 mV
tones at once, at 6 GHz (the center, set by vtune), 4 GHz and 9 GHz. The gain is from the
input pins to the outputs over 50 to 80 ns, at the Q-of-10 code in the high band, with
the mixer stub as the load.

.. list-table:: Gain, ``function`` bench, sign-off run, extracted core
   :header-rows: 1

   * - Corner
     - Gain at 6 GHz (dB)
     - Gain at 4 GHz (dB)
     - Gain at 9 GHz (dB)
     - Selectivity (dB)
   * - tt
     - 3.45
     - -15.29
     - -16.98
     - 18.7
   * - ss_cold
     - 4.41
     - -14.82
     - -16.71
     - 19.2
   * - ss_hot
     - 0.38
     - -17.52
     - -19.75
     - 17.9
   * - ff_cold
     - 6.59
     - -13.17
     - -14.48
     - 19.8

Selectivity is the center tone over the stronger of the two others. ``make demo`` runs
this bench and the tuning bench at tt, prints the same gains with the center and Q of the
response nearest 6 GHz in each band, and draws the response curves in
``build/demo/response.png``.

Noise figure
------------

The noise figure is taken from ``.noise`` at 6 GHz from a 100 ohm differential source,
at the Q-of-10 code, referred to 290 K at every corner.

.. list-table:: Noise, ``noise`` bench, sign-off run, extracted core
   :header-rows: 1

   * - Corner
     - Input-referred noise (nV/rtHz)
     - Noise figure (dB)
   * - tt
     - 3.30
     - 8.31
   * - ss_cold
     - 2.80
     - 7.06
   * - ss_hot
     - 4.30
     - 10.53
   * - ff_cold
     - 2.51
     - 6.14

Wake-up
-------

.. figure:: wake_up.png
   :alt: Gain and phase error of a 6 GHz tone after the enable edge at tt

   Gain and phase of a 6 GHz tone at the outputs against their settled values, after an
   enable edge from a settled power-down, Q-of-10 code. The grey bands are 1 dB and the
   phase change of a 1 % center shift. ``wake`` bench at tt in the sign-off run, extracted
   core.

The wake-up time runs from the enable edge until the gain stays within 1 dB and the center
within 1 % of their final values, read by sliding quadrature demodulation against a
second run that starts enabled and settled. The bench wakes the block from a settled
power-down and after 10 ns and 50 ns off, and reports the worst. The fast-settle pulse
bypasses the bias filters after the edge, and the small step at its end is visible in
the figure.

.. list-table:: Wake-up, ``wake`` bench, sign-off run, extracted core
   :header-rows: 1

   * - Corner
     - From power-down (ns)
     - After 10 ns off (ns)
     - After 50 ns off (ns)
     - Fast-settle pulse (ns)
   * - tt
     - 18.98
     - 19.01
     - 19.00
     - 18.07
   * - ss_cold
     - 21.54
     - 21.60
     - 21.57
     - 20.51
   * - ss_hot
     - 20.64
     - 20.67
     - 20.66
     - 19.50
   * - ff_cold
     - 17.47
     - 17.49
     - 17.48
     - 16.71

Power and power-down current
----------------------------

Power is the supply current averaged over the third microsecond after the enable edge,
at the Q-of-10 code, times VDD, with the 50 uA reference included and the mixer stub's own
supply left out. The bench prints no figure unless the average is within 0.2 % of the
second microsecond's. The specification states power at tt. Power-down current is the supply
current at 85 C after en falls, reference excluded, in the worst of the sixteen states of
band, code (0 or 31), vtune (0 or VDD) and the calibration pins (qmode, search, kick,
deten and clk all low or all high). Each state starts enabled and settled, en falls with
a real edge, and the current is averaged over the last 0.5 us of a 3 us run. At the slow
process the followers' outputs are still charging then, so the figure there is an upper
bound. At every corner the worst has band 0, code 31 and
vtune 0 V, and the calibration pins move it by at most 0.02 uA.

The sign-off run judges power at tt only. The other corners' power comes from
``signoff sim signoff/sakvel.toml power --corner ss_cold,ss_hot,ff_cold --samples 0``
on the same design.

.. list-table:: ``power`` and ``powerdown`` benches, extracted core
   :header-rows: 1

   * - Corner
     - Power (mW)
     - Power-down current at 85 C (uA)
   * - tt
     - 9.35
     - 0.94
   * - ss_cold
     - 6.91
     - 0.13
   * - ss_hot
     - 7.21
     - 0.13
   * - ff_cold
     - 11.36
     - 4.47

ss_cold and ss_hot give the same power-down current, because at 85 C both are the slow
process at 1.08 V. More than half of the ff_cold figure flows through the followers,
whose sinks are below threshold but not off. The design notes break it down by path in
the section "Power-down current over pin states". The boosted vbias replica added
0.14 uA at ff_cold, the calibration parts another 0.40 uA, and the clamp that holds the
detector's latch while it is off took 0.02 uA away again. The smaller bank switch and
varactor of the split in the design notes (section "Rails' inductance and the top of the
high band") took another 0.12 uA away. The figures above are read after a real enable
edge into each state (design notes, section "Power-down through an enable edge").

Input level and device stress
-----------------------------

The tank sits at VDD, so at 1.32 V and vtune = 0 the varactors already hold 1.32 V from
gate to channel, and each volt of tank swing adds to it. The sg13_lv devices are rated
for 1.5 V across any two terminals, which leaves 0.18 V of peak swing per side
(0.36 V peak differential on the tank). On the model at ff_cold (1.32 V), Q-of-10 code and
6 GHz, the tank reaches that swing at an input of -13 dBm of available source power (at
tt, -11.5 dBm). At the trim code the gain is about 10 dB higher, so the bound is near
-23 dBm there. These figures come from a one-off run of the model with the ``model``
bench's ff_cold and tt parameters of ``make qsweep``, taking the tank swing as the
output over the follower's gain (0.77 at ff_cold). That run is not kept, and it was made
on the design before the rails' inductance and the new bank and varactor split, whose
higher Q at the Q-of-10 code (11.2 against 10.6 at ff_cold) would lower the bound by
about 0.5 dB if the swing scales with the Q. This is an estimate; the run has not been
repeated. Inputs
above the bound must be kept out by the receiver's gain control.

Core area and layout
--------------------

The drawn core measures 140.30 by 107.98 um (15150 um2). It holds the cross-coupled pair
and the tail DAC with its base current in common-centroid placement with dummies, the
varactors, the band bank, the Q-setting resistor and the kick capacitors placed
symmetrically on the two tank rails, and the rails leaving on top metal toward the
inductor's ports. The inductor, the gain stage, the followers, the bias, the kick
drivers, the detector and the control cells are outside it.

The extraction gives capacitance only. ``layout/core.py`` computes each rail's series
resistance and inductance from the drawing, weighted by where the loads hang: 0.243 ohm
at 27 C with the kit's metal temperature coefficient (1.20 times at 85 C) and 14.7 pH per
side. Every simulation places them between the inductor and the extracted core.

.. figure:: core_layout.png
   :alt: Layout of the drawn core

   The drawn core, from ``make picture``.

Start-up Q calibration
----------------------

A fixed code cannot hold the Q window over the corners, so in the calibrated mode the
block finds its own code from the tank's oscillation threshold. With qmode and search
high the DAC's base current of twelve LSBs is on and the Q-setting resistor is out. A
successive approximation over the five code bits looks for c*, the first code at which
the bare tank oscillates. Each trial sets the code with the resistor in, which quenches
the previous trial's ringing, takes the resistor out after 50 ns, kicks the tank through
the two kick capacitors 2 ns later, and reads the detector 100 ns after the kick. The
block then keeps c* - 1 with search low, so the resistor's switched increment sets the
loaded Q, and the bare tank adds between 0 and one DAC step to it.

The detector compares the rectified follower output with its own value 10 ns after the
kick, so it reads the sign of the envelope's change rather than its size. clk low lets
it track, clk high holds the reference and compares, and the falling edge latches osc. It
needs about 1 us after deten rises before its first decision.

The search is not yet run by a state machine on the chip. The ``calq`` bench plays it on
transistors at each corner: an AC scan in the search mode finds c*, and two transients
with the block's own kick and detector must read growing at c* and decaying at c* - 1,
each starting from the code of the trial before it in the search. At c* - 1 it then
switches the resistor in and reads the loaded Q at a 6 GHz center, a 7 fC kick at that
code and the next, and the Q with the temperature moved 25 K either way at the same code.
The detector has a dead zone, so a c* only just past the threshold can read decaying.
This was seen failing at ss_hot with the calibration at a 6 GHz center: with the bench's
reference current 1 % low, code 10 sits at -0.005 mS per side (the real part of the bare
tank's admittance at 6 GHz), and its envelope grows from 13.4 to 25.1 mV over the window
but reads decaying. With 0.8 % less current (-0.010 mS) and at the nominal current
(-0.031 mS) it reads growing, and at ss_cold code 5 at -0.006 mS reads growing. The
block then keeps c*, one DAC step more Q than the table (Q 37.2 at ss_hot with the
current 1 % low, where code 9 gives 32.5), and the span over temperature is shorter
(below). These are one-off runs on this design of the sign-off run's decision and AC
decks, with the same entry codes and vtune and only the reference current moved.

.. list-table:: Calibration, ``calq`` bench, sign-off run, extracted core
   :header-rows: 1

   * - Corner
     - c*
     - Tank at the decision, c* / c* - 1 (mV)
     - Kept code
     - Switched increment (mS)
     - Step at c* - 1 (mS)
     - Q
     - Kick ratio
   * - tt
     - 6
     - 103.3 / 8.2
     - 5
     - 1.56
     - 0.26
     - 31.7
     - 6.3e-5
   * - ss_cold
     - 5
     - 77.6 / 2.4
     - 4
     - 1.42
     - 0.25
     - 34.3
     - 1.5e-4
   * - ss_hot
     - 10
     - 43.9 / 0.09
     - 9
     - 1.38
     - 0.21
     - 33.0
     - 6.8e-5
   * - ff_cold
     - 2
     - 79.2 / 0.12
     - 1
     - 1.75
     - 0.32
     - 26.6
     - 2.1e-5

The switched increment is read on the whole circuit at the kept code, resistor in
against resistor out. The resistor alone, as a schematic across an ideal tank, gives
1.68 mS on and 0.055 mS off at tt, and 1.49 to 1.87 mS on and 0.052 to 0.061 mS off over
the corners. The kick ratio is the worse of the kept code and the next code up, with the
resistor in. The specification's window is Q 25 to 40 at the kept code.

One calibration holds only over a limited span of temperature, because the bare tank's
conductance at a fixed code drifts with temperature. ``calq`` keeps the code and reads
the AC Q again with the temperature moved by 25 K either way:

.. list-table:: Q at the kept code with the temperature moved, ``calq`` bench, sign-off run
   :header-rows: 1

   * - Corner
     - 25 K colder
     - At the corner
     - 25 K warmer
   * - tt
     - 36.4
     - 31.7
     - 28.0
   * - ss_cold
     - 38.5
     - 34.3
     - 30.4
   * - ss_hot
     - 40.4
     - 33.0
     - 28.0
   * - ff_cold
     - 29.1
     - 26.6
     - 24.2

Where c* reads growing, as at the four corners of the sign-off run, the window is left,
interpolated in 1/Q, about 16 K warmer than a calibration at ff_cold and about 24 K
colder than one at ss_hot, and it holds for 25 K either way at tt and ss_cold. A radio
should therefore run the calibration again once the temperature has moved by 15 K since
the last one. Where c* reads decaying and is kept, the span is shorter: in the one-off
runs at ss_hot with the current 1 % low, code 10 reads Q 39.1 at 79 C and 40.6 at 75 C,
so the window holds only about 8 K colder. The runs at -65 C and 110 C lie outside the
specified range and only show the slope.

After an enable edge in the calibrated mode, at the kept code with the resistor in, the
gain is within 1 dB and the center within 1 % after 18.7 ns at ss_cold and 25.0 ns at
ss_hot (``make calwake`` on this design, ``calq`` with its wake-up run, no row; the
specification's 60 ns applies to the Q-of-10 code).

The detector alone, on the follower and the mixer stub with a 6 GHz tone, reads a kick of
20 mV whose envelope falls to 4.5 mV over 90 ns as decaying, one that rises to 90 mV as
growing, and no tone at all as decaying, at the four corners and at the ten mismatch
samples of ``make detector`` at tt (seeds 1 to 10). Other mismatch draws at tt read no
tone as growing, because the comparator's offset can exceed its built-in threshold: in a
one-off run of the ``det`` bench at 30 samples on this design, seeds 17, 23 and 26 did,
while all thirty read the falling and the rising envelope right. An offset that also
exceeded a decaying tank's fall would read every trial as growing, and the search would
keep too low a code. It draws 62 to 121 uA while on, a few nA while off at 85 C, and
loads each output by 7.3 to 7.5 fF. The figures other than the one-off run's come from
``make detector`` (the ``det`` bench, schematic detector and follower) on this design,
because the sign-off runs only benches that a row uses.

Real-number model
-----------------

``model/sakvel_model.sv`` is a real-number SystemVerilog model of the whole block, with
``drive``'s RTL inside it. From band, vtune, the Q code, enable and temperature it gives
the center frequency, the loaded Q, the gain at the center, the supply current, a
``ready`` output that rises one wake-up delay after the enable edge, and the output
amplitude through a compression law. Its tables come from block benches at each corner:
the drawn core alone with the inductor model and the rails for C(vtune) and the pair's
conductance against code, and the tank-port admittance of the gain stage and of the
followers with the mixer stub. They are written by the ``model`` bench, which then
compares the model's center with the whole circuit's at points between the table's nodes
in both bands (twelve spread over vtune and the four steepest steps a band, 30 to 32 once
repeats are dropped) and at the model's own trim code.

.. list-table:: ``model`` bench, sign-off run, whole circuit on the extracted core
   :header-rows: 1

   * - Corner
     - Worst center error (%)
     - Input P1dB on the model (dBm)
   * - tt
     - 0.054
     - -15.81
   * - ss_cold
     - 0.069
     - -17.74
   * - ss_hot
     - 0.088
     - -12.28
   * - ff_cold
     - 0.036
     - -20.23

The specification's limit on the center error is 2 % at every corner. Input 1 dB
compression is a stretch row of at least -20 dBm, taken as the available power of the
100 ohm source at 6 GHz and the Q-of-10 code. It is missed at ff_cold, where the Q-of-10 code
has the most gain (-20.23 dBm on the model, -20.66 dBm on the whole circuit from
``python3 -m meas.law --corner ff_cold`` on this design); stretch rows
gate nothing, and the design notes give the cause. The compression law is fitted to the whole
circuit at tt by ``make law``, and ``doc/compression.rst`` holds the model's curve beside
the transistor points. ``doc/qsweep.rst`` gives the model's Q against code at the four
corners.

Control logic
-------------

``drive`` is written in SystemVerilog (``rtl/drive.sv``) and put through the kit's stock
OpenROAD flow by ``flow/run.sh``. The routed block is 40 by 40 um and holds eighteen kit
cells. Besides the code gating and the band select it switches the base current, the
Q-setting resistor, the kick edges and the detector's enable, each only while en is high.
A virtual clock of 1 ns bounds the delay from the pins to the switch gates, with the
switch gates' capacitance as the load. The transistor benches simulate the netlist
that ``flow/spice.py`` writes from the flow's placed cells.

.. list-table:: ``flow`` and ``logic`` benches, sign-off run
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow and fast Liberty, 5 % derate
     - 0.252 ns
   * - Worst hold slack, slow and fast Liberty, 5 % derate
     - 0.046 ns
   * - Routing, antenna and rule violations
     - 0
   * - Failed checks of the logic testbench
     - 0
   * - Unknown outputs after reset
     - 0

The kit's DRC deck also reports chip-level density rules on the block, which a 40 um
block cannot meet before chip fill. They are printed by the ``flow`` bench and not
counted as violations.
