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
     - RF input from a 100 ohm differential source, AC-coupled on chip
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
band) in the design run, on the extracted core.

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
trim code there is 11, which gives Q 29.9, and the tank oscillates from code 18 up.

Design run
----------

The figures in this datasheet come from one run of the benches at the four corners,
without mismatch samples, on the extracted core with the other blocks as schematics:

.. code-block:: text

   signoff sim signoff/sakvel.toml tuning qtrim noise wake powerdown power function \
       --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/sheetrun
   make plots RUN=build/sheetrun

This is a design run, not a sign-off run. The sign-off's mismatch rows (trim and kick at
ten samples at tt) are not part of it. ``make plots`` reads the run folder and writes the
PNG files in ``doc/``, and each plot's title says which view of the core it holds.

Tuning
------

.. figure:: tuning_curves.png
   :alt: Center frequency against vtune for both bands at four corners

   Center frequency (peak of the gain from the input pins to the outputs) against vtune
   in 13 steps from 0 V to VDD, both bands, Q-of-10 code. ``tuning`` bench at the four
   corners of the design run, extracted core.

.. list-table:: Coverage, ``tuning`` bench, design run, extracted core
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
   corners of the design run, extracted core.

Q is read from the 3 dB bandwidth of the tank impedance seen by a small differential
test current, and stability from the sign of its real part at the center. The kick ratio
is the envelope 25 ns after a 7 fC differential kick over the envelope at 5 ns, the worse
of the trim code and the next code up. The step is the change in net conductance per
side between the trim code and the next one, and the spare is the gm at full scale over
the gm needed for Q 40.

.. list-table:: Trim, ``qtrim`` bench, design run, extracted core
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
     - 29.9
     - 10 to 12
     - 0.29
     - 18
     - 1.86 times
     - 2.5e-5
   * - ss_cold
     - 10.9
     - 11
     - 31.9
     - 10 to 12
     - 0.28
     - 18
     - 1.90 times
     - 5.5e-5
   * - ss_hot
     - 10.2
     - 14
     - 33.3
     - 12 to 15
     - 0.22
     - 22
     - 1.62 times
     - 5.9e-5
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

.. list-table:: Gain, ``function`` bench, design run, extracted core
   :header-rows: 1

   * - Corner
     - Gain at 6 GHz (dB)
     - Gain at 4 GHz (dB)
     - Gain at 9 GHz (dB)
     - Selectivity (dB)
   * - tt
     - 3.32
     - -15.52
     - -16.81
     - 18.8
   * - ss_cold
     - 4.26
     - -14.90
     - -16.39
     - 19.2
   * - ss_hot
     - 0.61
     - -17.74
     - -19.54
     - 18.4
   * - ff_cold
     - 6.07
     - -13.35
     - -14.29
     - 19.4

Selectivity is the center tone over the stronger of the two others. ``make demo`` runs
this bench and the tuning bench at tt, prints the same gains with the center and Q of the
response nearest 6 GHz in each band, and draws the response curves in
``build/demo/response.png``.

Noise figure
------------

The noise figure is taken from ``.noise`` at 6 GHz from a 100 ohm differential source,
at the Q-of-10 code, referred to 290 K at every corner.

.. list-table:: Noise, ``noise`` bench, design run, extracted core
   :header-rows: 1

   * - Corner
     - Input-referred noise (nV/rtHz)
     - Noise figure (dB)
   * - tt
     - 3.32
     - 8.36
   * - ss_cold
     - 2.82
     - 7.14
   * - ss_hot
     - 4.28
     - 10.49
   * - ff_cold
     - 2.53
     - 6.23

Wake-up
-------

.. figure:: wake_up.png
   :alt: Gain and phase error of a 6 GHz tone after the enable edge at tt

   Gain and phase of a 6 GHz tone at the outputs against their settled values, after an
   enable edge from a settled power-down, Q-of-10 code. The grey bands are 1 dB and the
   phase change of a 1 % center shift. ``wake`` bench at tt in the design run, extracted
   core.

The wake-up time runs from the enable edge until the gain stays within 1 dB and the center
within 1 % of their final values, read by sliding quadrature demodulation against a
second run that starts enabled and settled. The bench wakes the block from a settled
power-down and after 10 ns and 50 ns off, and reports the worst. The fast-settle pulse
bypasses the bias filters after the edge, and the small step at its end is visible in
the figure.

.. list-table:: Wake-up, ``wake`` bench, design run, extracted core
   :header-rows: 1

   * - Corner
     - From power-down (ns)
     - After 10 ns off (ns)
     - After 50 ns off (ns)
     - Fast-settle pulse (ns)
   * - tt
     - 18.9
     - 18.9
     - 18.9
     - 18.1
   * - ss_cold
     - 11.3
     - 21.2
     - 21.2
     - 20.5
   * - ss_hot
     - 20.5
     - 20.5
     - 20.5
     - 19.5
   * - ff_cold
     - 17.4
     - 17.4
     - 17.4
     - 16.7

Power and power-down current
----------------------------

Power is the supply current averaged from 200 to 300 ns in a run with the enable edge
at 2 ns, at the Q-of-10 code, times VDD, with the 50 uA reference included and the mixer stub's own
supply left out. The specification states power at tt. Power-down current is the supply
current with en low at 85 C, reference excluded, in the worst of the eight states of
band, code (0 or 31) and vtune (0 or VDD). At every corner that is band 0, code 31 and
vtune 0 V.

.. list-table:: ``power`` and ``powerdown`` benches, design run, extracted core
   :header-rows: 1

   * - Corner
     - Power (mW)
     - Power-down current at 85 C (uA)
   * - tt
     - 8.43
     - 0.84
   * - ss_cold
     - 6.08
     - 0.13
   * - ss_hot
     - 6.48
     - 0.13
   * - ff_cold
     - 10.21
     - 4.00

ss_cold and ss_hot give the same power-down current, because at 85 C both are the slow
process at 1.08 V. More than half of the ff_cold figure flows through the followers,
whose sinks are below threshold but not off. The design notes break it down by path in
the section "Power-down current over pin states".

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

Model agreement
---------------

The real-number SystemVerilog model is held to the extracted transistors on its center
frequency. That figure comes from the ``model`` bench, as row ``model_f0`` of the sign-off
(the specification's limit is 2 % at each corner). The model and its bench are not built
yet, so the row is on the pending list and this datasheet gives no figure for it.
