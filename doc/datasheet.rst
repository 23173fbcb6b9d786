Sakvel datasheet
================

Sakvel is a Q-enhanced LC band-pass preselector for the receive path of a duty-cycled
5 to 6 GHz radio. It sits between the LNA and the mixer and tunes 5.4 to 6.4 GHz in two
switched bands. An rsil-degenerated NMOS pair drives a differential tank made of a 1 nH
inductor (Q 10 at 6 GHz, off the core), inversion-mode MOS varactors on the vtune pin
and a MIM bank switched by the band pin. A cross-coupled NMOS pair cancels most of the
tank loss, and its 5-bit tail DAC sets the loaded Q. Two NMOS source followers buffer the
tank into the mixer's input pair. The block powers down on the en pin and wakes in about
20 ns.

It is built in IHP SG13G2 with sg13_lv MOS devices only and runs from one supply of 1.08
to 1.32 V at -40 to 85 C. The core (cross-coupled pair, tail DAC, varactors and band
bank) is drawn, and every simulated figure below comes from its extracted netlist, with the
other blocks as schematics.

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

The digital pins (en, band, q[4:0]) are CMOS inputs at the vdd level. They drive kit
standard cells, which gate the Q code with enable and invert the band bit for the bank
switch.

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
the trim code is the stable code whose Q at 6 GHz is nearest 31.6, found by scanning
codes upward from 0. The Q-of-10 code is code 2, chosen once at tt. All untrimmed figures
(tuning, noise, wake-up, power, gain) use it at every corner.

For example, at tt a 6 GHz center in the high band needs vtune = 0.674 V at code 2. The
trim code there is 11, which gives Q 30.0, and the tank oscillates from code 18 up.

Where the figures come from
---------------------------

Every figure below comes from ``signoff run signoff/sakvel.toml`` on this commit, as
``make test`` runs it on a clean clone, unless its section names another run (the corner runs, without the mismatch samples, which the README's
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
     - 5.245 to 6.003
     - 5.620 to 6.584
     - 383
     - 13.5
     - 15.8
   * - ss_cold
     - 5.207 to 5.909
     - 5.632 to 6.551
     - 277
     - 12.6
     - 15.1
   * - ss_hot
     - 5.236 to 5.926
     - 5.667 to 6.574
     - 259
     - 12.4
     - 14.8
   * - ff_cold
     - 5.246 to 6.070
     - 5.566 to 6.582
     - 504
     - 14.6
     - 16.7

The specification asks for every frequency from 5.4 to 6.4 GHz in at least one band and
a tuning range of at least 10 % in each band. The tuning range is
(fmax - fmin) / ((fmax + fmin) / 2).

Q against code
--------------

.. figure:: q_code.png
   :alt: Loaded Q at 6 GHz against the Q code at four corners

   Loaded Q of the tank at 6 GHz against the Q code, with vtune set for a 6 GHz center at
   each code. The circle is the trim code and the dotted line the first code at which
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
     - 30.0
     - 10 to 12
     - 0.27
     - 18
     - 1.86 times
     - 2.6e-5
   * - ss_cold
     - 10.9
     - 11
     - 31.9
     - 10 to 12
     - 0.28
     - 18
     - 1.90 times
     - 5.6e-5
   * - ss_hot
     - 10.2
     - 14
     - 33.4
     - 12 to 15
     - 0.22
     - 22
     - 1.62 times
     - 6.1e-5
   * - ff_cold
     - 10.8
     - 9
     - 28.6
     - 9 and 10
     - 0.36
     - 15
     - 2.15 times
     - 2.4e-5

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
     - 3.29
     - -15.55
     - -16.85
     - 18.8
   * - ss_cold
     - 4.09
     - -15.08
     - -16.58
     - 19.2
   * - ss_hot
     - 0.59
     - -17.76
     - -19.56
     - 18.4
   * - ff_cold
     - 5.99
     - -13.44
     - -14.38
     - 19.4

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
     - 3.32
     - 8.37
   * - ss_cold
     - 2.83
     - 7.15
   * - ss_hot
     - 4.28
     - 10.50
   * - ff_cold
     - 2.53
     - 6.23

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
     - 18.99
     - 19.01
     - 19.00
     - 18.07
   * - ss_cold
     - 21.55
     - 21.64
     - 21.58
     - 20.51
   * - ss_hot
     - 20.65
     - 20.67
     - 20.66
     - 19.50
   * - ff_cold
     - 17.48
     - 17.50
     - 17.49
     - 16.71

Power and power-down current
----------------------------

Power is the supply current averaged over the third microsecond after the enable edge,
at the Q-of-10 code, times VDD, with the 50 uA reference included and the mixer stub's own
supply left out. The bench prints no figure unless the average is within 0.2 % of the
second microsecond's. The specification states power at tt. Power-down current is the supply
current with en low at 85 C, reference excluded, in the worst of the eight states of
band, code (0 or 31) and vtune (0 or VDD). At every corner that is band 0, code 31 and
vtune 0 V.

The sign-off run judges power at tt only. The other corners' power comes from
``signoff sim signoff/sakvel.toml power --corner tt,ss_cold,ss_hot,ff_cold --samples 0``
on the same design, which gives the same tt figure.

.. list-table:: ``power`` and ``powerdown`` benches, extracted core
   :header-rows: 1

   * - Corner
     - Power (mW)
     - Power-down current at 85 C (uA)
   * - tt
     - 9.35
     - 0.88
   * - ss_cold
     - 6.91
     - 0.13
   * - ss_hot
     - 7.21
     - 0.13
   * - ff_cold
     - 11.35
     - 4.22

ss_cold and ss_hot give the same power-down current, because at 85 C both are the slow
process at 1.08 V. More than half of the ff_cold figure flows through the followers,
whose sinks are below threshold but not off. The design notes break it down by path in
the section "Power-down current over pin states". The boosted vbias replica added
0.14 uA at ff_cold.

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
output over the follower's gain (0.77 at ff_cold), and that run is not kept. Inputs
above the bound must be kept out by the receiver's gain control.

Core area and layout
--------------------

The drawn core measures 104.55 by 78.35 um (8191.5 um2). It holds the cross-coupled pair
and the tail DAC in common-centroid placement with dummies, the varactors and the band
bank placed symmetrically on the two tank rails, and the rails leaving on top metal
toward the inductor's ports. The inductor, the gain stage, the followers, the bias and
the control cells are outside it.

.. figure:: core_layout.png
   :alt: Layout of the drawn core

   The drawn core, from ``make picture``.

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
compares the model's center with the whole circuit's at 25 points between the table's
nodes in both bands and at the model's own trim code.

.. list-table:: ``model`` bench, sign-off run, whole circuit on the extracted core
   :header-rows: 1

   * - Corner
     - Worst center error (%)
     - Input P1dB on the model (dBm)
   * - tt
     - 0.049
     - -14.85
   * - ss_cold
     - 0.068
     - -16.42
   * - ss_hot
     - 0.085
     - -11.50
   * - ff_cold
     - 0.052
     - -18.97

The specification's limit on the center error is 2 % at every corner. Input 1 dB
compression is a stretch row of at least -20 dBm, taken as the available power of the
100 ohm source at 6 GHz and the Q-of-10 code. The compression law is fitted to the whole
circuit at tt by ``make law``, and ``doc/compression.rst`` holds the model's curve beside
the transistor points. ``doc/qsweep.rst`` gives the model's Q against code at the four
corners.

Control logic
-------------

``drive`` is written in SystemVerilog (``rtl/drive.sv``) and put through the kit's stock
OpenROAD flow by ``flow/run.sh``. The routed block is 40 by 40 um and holds ten kit
cells. A virtual clock of 1 ns bounds the delay from the pins to the switch gates, with
the switch gates' capacitance as the load. The transistor benches simulate the netlist
that ``flow/spice.py`` writes from the flow's placed cells.

.. list-table:: ``flow`` and ``logic`` benches, sign-off run
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow and fast Liberty, 5 % derate
     - 0.410 ns
   * - Worst hold slack, slow and fast Liberty, 5 % derate
     - 0.082 ns
   * - Routing, antenna and rule violations
     - 0
   * - Failed checks of the logic testbench
     - 0
   * - Unknown outputs after reset
     - 0

The kit's DRC deck also reports chip-level density rules on the block, which a 40 um
block cannot meet before chip fill. They are printed by the ``flow`` bench and not
counted as violations.
