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
beyond the 5.1% lock range. The unit was cut to 1.6 x 1.6 um, which locked
the tuning bench at every corner on the schematic but which the kit's Magic
generator cannot draw (its least MIM side is 2 um). The drawn unit is three
MIMs, a 2.1 um square from each tank node and a 2 um square across the
switch, so the step is a MIM ratio.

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

The signed-off LO could not switch the receiver's mixer
-------------------------------------------------------

With the fixture's quads biased and fed as a receiver does it (mixer common
mode 0.5 V, one 50 ohm RF source for both quads, 1 kohm and 0.5 pF IF
loads), the signed-off circuit converted at -13.35 dB against -6.11 dB for
the ideal-LO reference pair (``signoff sim signoff/ditphase.toml quadrature
--corner tt_27C_1v80``, extracted dividers). Its gates sat at 1.6 V and swung
0.19 V per side, so every switch stayed on. The buffers now drive the gates
through 0.5 pF MIMs onto a gate bias that a replica of one switch finger
holds at its Vgs above the mixer common mode, with 400 ohm loads and a
2.5 mA tail without a cascode, and the same run gives -5.70 dB against
-6.11 dB.

Gate-bias line read as a bias filter
------------------------------------

The ``vgate`` line was first added to the filter bench, which measured a
1.41 MHz corner and 29.3 dB at 40 MHz against 1 MHz and 30 dB, and a longer
filter resistor made both worse (2.40 MHz, 27.8 dB). The reference current's
modulation reaches ``vgate`` through the buffers: it moves their tail
current, so their drains, and the 0.5 pF coupling MIMs and 5.3 kohm gate
resistors carry that back onto the line. The ratio measures that path, not a
filter. ``vgate`` feeds no mirror gate, and ripple on it is common to both
sides of every quad, so it stays off the filter rows, with a 40 um resistor
and 1.9 pF for a quiet DC level.

Coils' own capacitance squeezed the bands
------------------------------------------

With the coil's capacitance to substrate (62 fF a node) and 430 um leads
(61 fF a line) in the coil model, and the coil's inductance lowered to keep
band 1 at tt, the bands moved by -0.55%, -0.32%, -0.11% and +0.06% against
the signed-off ones (``signoff sim signoff/ditphase.toml quadrature --corner
tt_27C_1v80``). Those capacitances sit at the coil and do not switch, so they
shrank every band step, and the edge channels, already 1.8% off at ss and
ff, would have lost about 0.3% each. Leads of 10 um met5 also cost 1.25 ohm a
line, which dropped the tank's Q from 8 to about 6.6 and its swing from 744
to 603 mV. The leads are now 20 um wide (0.65 ohm), and the core's fixed MIMs
were cut from 9.98 to 9.2 um to give back the capacitance that the coils and
leads add, with coil and lead together at 5.0 nH. The bands then sit within
0.02% of the signed-off ones at tt.

Model missed after the receiver change
--------------------------------------

With the coil pair, its leads and the new buffers, the model bench overstated
the extreme pairs by 5.43 degrees at tt and 4.92 at ff against the 4-degree
row (the first sign-off run of this change, coils at +0.1%, 1.25 ohm leads).
Each change was then run alone through ``signoff sim signoff/ditphase.toml
model`` on a copy of the project:

.. list-table::
   :header-rows: 1

   * - Variant
     - K from the swings
     - Worst error
   * - 1.25 ohm leads, coils uncoupled, tt
     - 0.392
     - 3.13 deg
   * - leads without resistance, coils at +0.1%, tt
     - 0.389
     - 3.48 deg
   * - 1.25 ohm leads, coils uncoupled, ff
     - 0.455
     - 5.41 deg
   * - 0.62 ohm leads, bands re-centred, coils uncoupled, ff
     - 0.442
     - 3.98 deg
   * - the same with the old 200 ohm, 2.1 mA buffer load, ff
     - 0.417
     - 3.04 deg
   * - the same with leads without resistance, ff
     - 0.407
     - 7.89 deg
   * - 0.62 ohm leads, neutralized buffer, coils uncoupled, ff
     - 0.428
     - 2.94 deg

Two causes stand out. The coupling moves one tank's loss up and the other's
down by about kQ, which the swing law takes for a change in K, and the model
knows no coupling. The larger drain swing of the new buffer reaches the tank
through the pair's Cgd as a Miller load that changes with the tank swing,
which bends the phase law away from Adler's. The model bench now runs with
the coils uncoupled, because the model describes each divider alone, and the
coupled rows hold the transistors with the coupling in either sign. Each
buffer has a 2.4 um MIM from each gate to the opposite drain, about the pair's
Cgd, which cancels its Miller load. The swing law stays a poor estimate of the
phase's K: the leads' resistance alone swings the error from 2.9 to 7.9
degrees at ff, and the final circuit's first sign-off run fitted K = 0.468
at ff and missed by 4.37 degrees, where an earlier copy whose coil model differed by
3 fF of coil and 4 fF of lead capacitance had fitted 0.428 and missed by 2.94. The
transistors' phases of the two runs agreed within 0.13 degrees, and the K that
fits them is 0.30 in both, so the model now takes K from the transistors'
phase difference at the pair (8, 24), and the extreme pairs test the law's
shape: 0.26 degrees at ff and 0.84 degrees at ss on the same runs.

I to Q gain match at the extreme pairs
--------------------------------------

The own row ``tuning_gain_match`` asks for 0.1 dB at the tuning pairs. At ss,
4.88 GHz, the pairs (31, 0) and (0, 31) put the LOs 54.6 and 124.6 degrees
apart and the quads' gains 0.34 dB apart (0.20 dB at tt, 0.14 dB at ff),
while the equal codes give at most 0.006 dB. Three attempts, each a tuning
run at ss with the coils at +0.1%, are recorded in ``doc/attempts``:

1. The design as signed, gates at vmix + 0.90 V at ss: 0.339 dB.
2. The gate bias 71 mV lower (the replica at 25 uA), for less overlap between
   the I and Q switches: 0.293 dB, and the quads then gain 1.09 dB over their
   twins, past the 1 dB row.
3. Loads of 480 ohm for a larger gate swing (1007 mV): 0.354 dB.

The ideal-LO reference pair driven at the same angles in the same transient
gives 0.309 dB at 54.57 degrees and -0.307 dB at 124.57 degrees (``signoff
sim signoff/ditphase.toml quadrature --corner ss_m40C_1v71 --at
ref_angle_deg=54.57,124.57``), so at this gate bias the real LO adds at most
0.03 dB to what the shared RF node does. That does not make the row out of
reach for every LO, as an earlier version of this note said. With the mixer
gates 0.25 V lower the match at the extreme pairs is 0.051 dB at ss (0.168 dB
at 0.15 V lower, 0.018 dB at ff), because each switch then conducts for 41%
of the period instead of 52% and the I and Q quads overlap less. The quads
then convert 1.53 dB over their 50% twins at ss, past the 1 dB of the own row
``mixer_gain``. These figures come from the decks of the review of the
receiver front end, not from a run of this project. The two own rows
conflict at the gate biases tried, so ``tuning_gain_match`` stays open with
the design's figure and no row is eased. An earlier state of the change
(1.25 ohm leads, squeezed bands) gave 0.299, 0.264 and 0.305 dB for the same
three attempts at 61.4 and 117.8 degrees, against 0.285 dB for the reference.
The LO-path change brought the design's figure to 0.162 dB at ss, and the
power-down change to 0.138 dB, with vtail less disturbed at the start of the
run; neither is a new attempt at the row.

Gain over the twin at a crossing
--------------------------------

``make crossings`` after this change met every row at every crossing but one
besides the open gain match: at ff, 85 C, 1.89 V with high passives the
quads convert 1.12 dB over their ideal-LO twins at the tuning pairs, past the
1 dB of ``tuning_mixer_gain``, with 918 mV at the gates. Feeding the
gate-bias replica 150 uA instead of 100 uA (pfet Mpg W 120 um) lifts
``vgate`` by about 35 mV and gives 0.92 dB in the same crossing's tuning run
on a copy of the project. That change was not taken. The 0.67 kohm gate
resistors of the LO-path change lower the LO at the gates to 704 mV at that
crossing, and the quads there now convert +0.63 dB over their twins (``make
crossings`` on that release), so the crossing has left ``signoff/pending``.

Tanks start without the kick
----------------------------

The test ``test_band_search_fails_without_tank_kick`` drops the tanks'
differential .ic and expects the band search to stop the run, because a
symmetric circuit should never leave its balance. Since this change the
search no longer stops: on the schematic at tt, with the RF tone also off,
band 0 already swings 0.52 V in the first window (12 to 18 ns), against 27 to
36 ns from round-off to 0.25 V in the first cut. What now breaks the balance
so early has not been found. The benches keep the .ic, and the test stays in
as a listed miss (``xfail``) until the cause is known.

Supply ripple at the IF
-----------------------

A 20 mV peak ripple at 40 MHz on vdd moved the LO's phase by only 0.02 to
0.07 degrees, so the specification's supply row passed, but it put sidebands
of -44.8 dBc beside the wanted IF of I + jQ at ss. The buffers' loads tie the
drains' common mode to vdd, and the 0.5 pF coupling MIMs with the 5.3 kohm
gate resistors (a high-pass near 50 MHz) passed about half of it to the mixer
gates, 9 to 10 mV at 40 MHz, which moves the switches' conduction and so the
gain. ``make ripple-split`` runs the circuit with each block's supply or bias
line replaced by an ideal copy in turn (diagnostic decks only). With the
buffers on a clean supply ss still read -55.0 dBc, from the dividers' tank
common mode entering the buffer inputs, and only buffers and dividers clean
together reached -91 dBc.

Four designs were run (``doc/attempts``): the buffer as built, a pfet pair
with its loads returned to vss (-57.0 dBc at ss, but +1.2 to +1.5 dB of gain
over the twins and a pair in triode), 0.67 kohm gate resistors on a stiff
vgate with 3.5 mA tails (-57.6 dBc at ss, but the pair in triode at ss and
the tail 36.9 mV above vdsat at ff), and the same gate resistors and vgate
with the 2.5 mA tails, which is committed: -58.7 dBc at tt, -54.3 dBc at ss
and -63.5 dBc at ff. The power-down change that followed (vgate on 19 pF
instead of 21 pF, vtail on four MIMs, a cascode bias of its own for the tail
reference) reads -57.6 dBc at tt, -53.2 dBc at ss and -66.4 dBc at ff. The
row stays in ``signoff/pending`` with these figures.
The buffer path alone stays about 10 dB over the row at ss, and what brings
(16, 16) to -62.5 dBc there is a partial cancellation with the dividers' path
that the extreme code pairs undo, so a fix has to take the drains' common
mode off the supply itself.

Buffer pair in triode at ss
---------------------------

At ss the buffer pair's drains swing from 0.60 to 1.66 V while vbuf sat at
1.33 V, so the conducting device left saturation for about a fifth of each
LO cycle (-57.5 mV at worst, ``buffer_pair_margin``). vbuf's replica
resistor was cut from 2 to 1.3 um (about 90 mV lower) and the loads from 5.8
to 5.3 um (about 370 ohm), which gave +16.6 mV at ss with the buffer tail
78 mV above vdsat at ff. A lower vbuf alone trades the pair's margin at ss
one for two against the tail's at ff, which is why the loads moved too. With
the lower gate resistors of this release the LO is smaller and the margin at
ss is 131 mV.

Wake-up held up by the tail reference
-------------------------------------

The first power-down cut bypassed each filter resistor at wake with a
standard-Vt transmission gate (nfet W 1 um, pfet W 2 um, L 0.15 um) and fed
the ladder 50 uA through wider devices. A review run at ss found vtail still
83 mV high 0.6 us after pd fell, with the supply at 20.3 mA. The tail
reference's cascode device took its gate from cref, which the ladder charges
together with vcasc and vquad, so for the first 100 ns the reference's
102.5 uA had nowhere to go and tref ran up to 1.48 V, pulling vtail with it.
When tref came back, the standard-Vt gate showed 323 kohm near 0.9 V at
-40 C, more than the filter resistor, and vtail fell back only through its
filter. The bypass gates are now nfet_01v8_lvt and pfet_01v8_lvt at
L 0.35 um (under 10 kohm from 0.3 to 1.7 V at ss), and the cascode device
takes its gate from a diode of its own (a copy of the ladder's pfet and
diode, 25 uA), so tref settles in step with its own current. vtail then
peaks 3 mV above its level at tt and settles within 5 mV in about 0.1 us.

The same review found three more faults in the first cut. The ladder
doubled by widths moved vcasc by up to 19 mV, because the wider diode and the
shorter resistor do not scale exactly; the ladder is now the same pfet, diode
and resistor three times over. At ff the one-shot ended at 309 ns with vquad
21 mV short, and the 75 uA ladder with a 200 um one-shot resistor settles
vcasc and vquad in 0.27 to 0.30 us against a one-shot of about 390 to 540 ns.
(A second cut with the ladder twice over and a 240 um resistor kept the
one-shot on until 590 ns at ss, too close to the end of the 600 ns bench.)
And a 5 ns pd pulse did not rearm the one-shot, because its W 1 um reset left
the timing node above the NOR's threshold; the reset is now W 10 um.

Wake-up bench blind to the bias lines
-------------------------------------

The first wake-up post timed only the outputs' phase and the mixer gate
level, so it passed the first cut at ss in 0.352 us while vtail was 83 mV
high, and it passed a copy with the vquad bypass removed, vquad 578 mV low
at the end. It now also times vtail, vcasc, vquad and vbuf, each against its
level at the pd-low operating point, and gives no wake-up time for a record
in which any of them is still outside 5 mV at the end, so the wake-up row
fails as not measured.

A planted fault that leaves one line's bypass off was tried first (vquad,
then vtail, then vbuf). Each leaves the circuit short of settled at the end
of the 0.6 us run, so the row fails as not measured, but sign-off counts a
planted fault as caught only when a met figure turns into a missed one. An
extrapolation of the slow line's decay gave a figure at tt (1.31 us with the
vtail bypass off), but at ss the phase was still moving and at ff a second
line was drifting away, so no honest figure came out at every corner, and the
extrapolation was dropped. A fault that leaves the ibias diode and its mirror
on vss, so that the reference switch opens nothing, was caught by the
power-down current row at about 200 uA, but its run costs a wake-up bench at
every corner (about 6 minutes of CI). The planted fault of this part drives
the pfet of the vquad bypass gate from the enable instead of its inverse, so
that it stays on while the circuit runs, which the filter bench catches in
seconds (about 4 dB of loss left at 40 MHz). The missing-bypass case stays
covered by the line check and its tests.

Tail line disturbed when the oscillation starts
-----------------------------------------------

The 400 ns run of ``make settle`` showed vtail still 1.3 mV above its
settled level at the end of the 50 ns benches' window, and the supply current
1.1% high, because the tail gates' charge changes when the dividers start and
the line then relaxes through its filter (about 290 ns). vtail now has four
30x30 um MIMs instead of one and a 26 um filter resistor instead of 48 um, for
the same corner, so the same charge moves it about half as much: 0.66 mV and
0.57% at tt. The other lines move the supply less and were left as they were.

One-shot longer than the wake-up run
------------------------------------

At the corners the one-shot lasts 384 to 543 ns, but ``make crossings`` found
it still on at the end of the 0.6 us wake-up run at tt and at ss, 85 C,
1.71 V with high-corner passives, where the res_high_po and the MIMs are both
at their high ends. The deck's measure of the one-shot's length then found
nothing, which voided every figure of those runs. The deck now prints
``oneshot_open`` when the enable is still high at the end and measures the
length only otherwise. The one-shot was kept: the lines had settled on their
diode nodes by 0.33 and 0.35 us, and the review measured no step above about
2 mV when the filters close.
