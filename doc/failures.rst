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
