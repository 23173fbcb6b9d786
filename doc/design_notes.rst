Design notes
============

Failures met while building the first cut, each with its cause and fix. Figures are
from schematic runs of ``signoff sim`` or from plain ngspice runs of one block, as
stated.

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
side about 0.6 pF short of the plan's figure. A fixed MIM across the rails in ``bank``
now supplies it.

Magnitude of a differential node in a measure
---------------------------------------------

``meas ac ... max_at vm(outp,outn)`` fails in ngspice 45. The search in
``benches/lib/center6g.inc`` forms the magnitude with ``let`` first and measures that.

Demodulator amplitude error from coarse samples
-----------------------------------------------

A tone sampled every 5 ps (33 points per cycle at 6 GHz) read 0.3 % low after linear
resampling, which moved a 1 dB settling time by 8 ns in the slow-tail test. The wake
bench takes its final values from the settled run through the same demodulator and
time step, so the error cancels, and its transients use a 4 ps maximum step.

Long wake and function runs
---------------------------

The first ``wake`` deck took 10 minutes at tt (five transients of up to 175 ns at 4 ps)
and ``function`` 3 minutes (100 ns at 2 ps). The runs were cut to what the figures need:
wake-up is read to 85 ns after each edge with off times of 10 ns and 50 ns, and the
tones are read over 50 to 80 ns.

Bench run times
---------------

CPU time of one run at tt with ``signoff sim``, one ngspice thread each. ``qtrim`` runs
once per corner and ten more times for the mismatch samples at tt, and the planted
one-shot fault reruns ``wake`` at every corner, so a whole ``signoff run`` takes about
75 minutes of CPU, or about 20 minutes on 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time at tt
   * - tuning
     - 14 s
   * - qtrim
     - 2 min 30 s
   * - noise
     - 7 s
   * - wake
     - 7 min
   * - powerdown
     - 7 s
   * - power
     - 21 s
   * - function
     - 3 min 30 s

Open risk: varactor loss under the RF model
-------------------------------------------

The benches use the kit's default quasi-static MOS model, in which the varactor's Q at
6 GHz is above 150. A block run of the core with the kit's RF variant of the model on
the varactor alone (``rfmode=1``, non-quasi-static with gate resistance) gave a
varactor Q near 14, about 1.4 mS of extra loss per side, and moved the Q window at tt up
by about 5 codes, leaving less than the planned 20 % of spare gm at ss_hot. The drawn
and extracted core will show which figure holds. If the loss is real, the pair needs
about 1.5 mS more gm at full scale or the varactor a shorter channel.

Trim at each corner
-------------------

The ``qtrim`` scan of the schematic in the sign-off run of this commit gave the
following. The step is the change in net conductance per side between the chosen code
and the next one up. The gm of the pair at ff_cold is only about 1.25 times that at
ss_hot for the same tail current, less than the 1.55 to 1.75 of the plan, so every
corner keeps at least two codes in the window with a step under 0.31 mS.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chosen code
     - Q
     - Step (mS)
     - Codes with Q 25 to 40
     - First oscillating code
   * - tt
     - 17
     - 33.8
     - 0.25
     - 3
     - 24
   * - ss_cold
     - 16
     - 30.6
     - 0.30
     - 3
     - 23
   * - ss_hot
     - 20
     - 30.8
     - 0.22
     - 3
     - 29
   * - ff_cold
     - 14
     - 34.1
     - 0.30
     - 2
     - 19

The ten mismatch samples at tt chose code 16 or 17, with Q from 29.3 to 33.5, steps
from 0.23 to 0.28 mS and three or four codes in the window. The fast-settle pulse was
16.7 ns (ff_cold) to 20.5 ns (ss_cold) in the ``wake`` runs.
