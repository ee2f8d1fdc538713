Design failures
===============

Each entry gives what was seen, its cause and the fix. Runs are at the typical
corner on the schematic unless stated.

Coil three times too small
--------------------------

The first transient oscillated at 12.3 GHz instead of 2.44 GHz. An AC run of
the coil alone with 1 pF across it resonated at 5.03 GHz, so the differential
inductance was 1 nH instead of 3 nH. The two coupled halves were written with
opposite senses, so the mutual inductance subtracted in the differential mode.
Both halves now run from the ``end_p`` side towards ``end_n``, and the
differential inductance is ``2 * lhalf * (1 + k)``.

Tank capacitance far below the plan
-----------------------------------

With the coil mended and a 5 nH differential coil chosen for swing, band 0
resonated at 5.67 GHz. The devices and banks give only about 160 fF across
the tank, against the 0.85 pF that 2.44 GHz needs. A fixed MIM pair (two
anti-parallel 12.3 um squares) across each tank sets the band-0 frequency and
also dilutes the corner spread of the MOS capacitance.

Binned kit models refused some sizes
------------------------------------

With the binned SKY130 models, a 150 um tail device with 30 fingers gave
``could not find a valid modelname``, and a mixer switch of 16 um in four
fingers stopped on a negative ``Pclm``. Every device now keeps its width at or
below 100 um and its finger width at 7.5 um or more, except the small bank
switches. Sign-off simulates with the kit's continuous models, which take any
size.

Fine range too wide, extreme pairs unlocked
-------------------------------------------

With a 2 x 2 um fine unit the tuning bench lost lock at both extreme pairs
(drift over 550 degrees). Free-running runs gave 2.584 GHz at code 0 and
2.399 GHz at code 31, a 7.6% range, while an AC estimate had given 4.5%. With
a band offset of 1.6% the most detuned divider sat 5.9% from the carrier,
beyond the 5.1% lock range. The unit is now 1.6 x 1.6 um, and the tuning
bench locks at every corner.

Control-language traps in the band search
-----------------------------------------

The first band search stopped with ``ambiguous output redirect``, because
ngspice reads ``>`` in a ``let`` as a redirection, and then with ``no such
vector`` for ``v(a,b)`` in ``meas``. Comparisons now use ``gt`` and ``lt``,
and measures act on vectors made with ``let``.

Gear integration moved the absolute phase
-----------------------------------------

At a 5 ps step, gear integration shifted both outputs by 1.5 degrees against a
2 ps reference, while trapezoidal integration stayed within 0.2 degrees. The
difference between I and Q was 90.0 degrees in every case. The benches use the
default trapezoidal method and a 5 ps step.

Bias filter too slow for power-up
---------------------------------

The first power-up run (1 ns supply ramp, 1.5 us) drew only 2.3 mA at tt and
1.0 mA at ss after 1.5 us, and neither divider oscillated. The 200 um filter
resistors (about 220 kohm), with the 1.8 pF MIM and about 4 pF of tail gates on
``vtail``, gave a time constant near 1.3 us. The filter resistors are now 41 to 134 kohm, for
corners near 0.65 MHz, still far below the 40 MHz ripple. Both corners now lock
within 1.5 us.

Band steps missed the span after the first rescale
--------------------------------------------------

With the replica pair, the three-MIM fine unit and the core wiring
allowance in place, band 0 fell from 2.570 to 2.387 GHz at tt. Shrinking the
fixed MIMs to 10.8 um brought band 0 back to 2.586 GHz but left steps of
4.70%, 4.73% and 3.91%, because the band units now made a larger share of
the tank. At 4.3% a step leaves more than the 2.15% residual in its middle.
The band units were scaled from the measured steps to 8.26 um (LSB) and
8.26 x 8.59 um (MSB), for steps of 4.33%, 4.32% and 3.65%.

Band search window too short at ss
----------------------------------

With the bands re-centred, band 3 at ss_m40C_1v71 ran at 2.14 GHz. Twelve
periods after the first crossing then ended past the 6 ns window, the
search stopped the run as meant, and every row at ss had no value. The
search now times eleven periods, which fit down to 2.0 GHz.

Sourced save commands emptied the save list
-------------------------------------------

Device currents of the quad were first saved by a control script written
from the simulated netlist and read with ``source``. ngspice then saved every
node and none of the currents, so the share measure read zero. The cross
pair's DC current is now taken from a zero-volt sense in the coil's centre
tap, and the tail current from the operating point.

Extracted fingers named both ways round
---------------------------------------

On the first extracted netlist the probe generator found only 15 of the 30
tail mirror fingers of each core, because Magic names the drain and source
of a finger in either order. Fingers are now matched on either terminal, and
their vds and id are taken by magnitude.

Buffer pair loaded the tank twice as much
-----------------------------------------

A W 80 um buffer pair, sized to limit harder, gave 101 fF of input
capacitance per side against about 50 fF before, which would have moved
every band by about 1.5%. Its swing compressed by 0.67 to 0.95 dB from 0.45
to 0.8 V of tank swing, much as a W 40 um pair does (0.69 to 0.89 dB), so
the pair is W 40 um with 56 fF per side.

Power-up bypass was logic in the bias block
-------------------------------------------

To bring the tails within 1% in 1.0 us, a first bias cut shorted the filter
resistors through nfet switches released by an RC timer and an inverter.
That is logic and a start-up hazard in a block that has none, and the
switches could not pass the vquad and vbuf levels. It was removed. The vtail
and vcasc filter resistors were shortened instead (corners 0.5 to 0.9 MHz),
and the tails settle within 1% at 1.26 us at tt and 1.36 us at ss.

First layout: long tank buses and floating dummies
--------------------------------------------------

The first drawn core put the 31 fine units in one row, so the tank buses
ran about 300 um per core. Extraction added 131 fF to each p node and 165 fF
to each n node, against the 30 fF allowance, and 34 fF of p to n imbalance.
Its dummy MIMs had both plates on one net with no DC path, so the
operating point of every extracted run failed on a singular matrix, and
ngspice fell back to a transient operating point. The next version tied the
dummies to a vss line inside the bank that itself never reached the vss
rail, with the same result. The layout now folds each fine bank into a
3 x 13 common-centroid array, ties every dummy plate to the vss rail, and
has no net that holds MIM plates alone. The tank nodes still carry 129 and
137 fF, of which about 50 fF is MIM fringe that extraction counts as
wiring, so the bands were centred again on the extracted netlist.

Quad too narrow at ss and 85 C
------------------------------

The first crossings run on the schematic lost lock at ss, 85 C and 1.71 V on
the 4.80 GHz channel: band 0 sat +2.16% off half the carrier, fine code 0
added about 2%, and the detuned divider of each extreme pair drifted by 490
degrees. The 4 x W 15 um quad no longer steered the whole tail with 0.3 V of
carrier per side at hot slow transistors, so the injection ratio and the lock
range fell. With 4 x W 24 um the same case locks, reaching 48 and 132
degrees, and the quad's drain offset at tt falls from 38 to 4 mV.

Lock range below the plan's budget
----------------------------------

The plan budgets a one-sided lock range of 5.0% to 6.5% of f0 at every
corner. On the extracted dividers ``make lockrange`` gives +4.28% and -4.86%
at tt, +4.39% and -5.10% at ss, and +4.16% and -4.51% at ff. The fine
range was set at 3.22% at tt (2.51% at ff, 3.84% at ss) from the measured
lock range and band offsets, so the band offset plus half the fine range
still stays at least 1.0% inside the lock range on every channel, and the
tuning, swing and balance rows on the edge channels are met at every corner
and crossing. The budget itself stays missed and is recorded in the README.

Model's injection ratio from the edge runs alone
------------------------------------------------

The first model fit took K from the tank swings of the locked runs near the
lock edges only, with the swing law 1 + K cos(theta). It gave K = 0.37, 0.32
and 0.39 at tt, ss and ff, and the model missed the transistors by 1.15, 3.67
and 1.37 degrees at the (0, 31) and (31, 0) pairs, so ss sat 0.33 degrees
inside the 4-degree row. The swing law fits those points poorly (0.16 rms in
the ratio): the swing rises with frequency above the centre and falls below
it, and the edge runs sample the two sides unevenly, three above and five
below at ss. The K that fits the phase best is 0.34, 0.42 and 0.34. The fit
now takes every locked run, the five pairs at 4.88 GHz as well as the edge
runs, which brings in points near the centre on both dividers and gives
1.68, 0.30 and 2.69 degrees from the same runs. The swing law still leaves
about 0.13 rms, so K from the swings is an estimate of the phase's K and the
model's error stays at one to three degrees.
