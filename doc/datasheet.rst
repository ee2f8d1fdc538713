ditphase datasheet
==================

ditphase generates the quadrature LO of a 2.4 GHz low-IF receiver in SKY130.
Two identical injection-locked LC dividers take a differential carrier of 4.80
to 4.96 GHz and lock at half its frequency. The Q divider receives the carrier
with its polarity swapped, so the outputs settle 90 degrees apart, modulo 180
degrees because each divider can lock in either of two states. Each divider's
tail is a switching quad that steers the whole tail current with the carrier,
so switching sets the injection ratio and not device size. A 2-bit band code
and two 5-bit fine codes tune the tanks with MIM banks. Detuning the two tanks
in opposite directions with the fine codes trims the angle, and so the
receiver's image rejection. CML buffers drive the gates of a passive mixer
quad per output pair through coupling capacitors, onto a gate bias that
follows the switches' threshold above the mixer's common mode.

::

  carrier_p/n ──┬──────────────► ilfd I ── coil I ── cml_buffer I ──► lo_i_p/n
   (50 ohm)     └──(swapped)───► ilfd Q ── coil Q ── cml_buffer Q ──► lo_q_p/n
  ibias, vmix ─► bias ── vtail, vcasc, vquad ─► both ilfd    vbuf, vgate ─► both buffers
  band1, band0 ─► both ilfd      fine_i4..0 ─► ilfd I      fine_q4..0 ─► ilfd Q

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 1.71 to 1.89 V, one supply, with digital ripple
   * - Temperature
     - -40 to 85 C
   * - Carrier
     - 4.80 to 4.96 GHz, 300 mV peak per side behind 50 ohm, AC-coupled
   * - Bias
     - 100 uA sunk into ``ibias`` from a pfet_01v8 mirror, the pin at least
       0.4 V below vdd
   * - Corners signed off
     - tt, 27 C, 1.80 V; ss, -40 C, 1.71 V, high R and C; ff, 85 C, 1.89 V,
       low R and C
   * - Mixer common mode
     - 0.4 to 0.6 V on ``vmix``
   * - Power-down
     - ``pd`` high, static
   * - Coils
     - the geometry and spacing of the section on coils
   * - Supply current
     - 11.7 mA at tt while locked, 0.13 uA or less in power-down

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - carrier_p, carrier_n
     - input
     - differential carrier, AC-coupled and unterminated on chip
   * - ibias
     - input
     - 100 uA into a diode-connected nfet_01v8
   * - band1, band0
     - input
     - static, 0 or vdd, the same band for both dividers
   * - fine_i4 to fine_i0, fine_q4 to fine_q0
     - input
     - static, 0 or vdd, one 5-bit code per divider
   * - pd
     - input
     - static, 0 or vdd, power-down when high
   * - vmix
     - input
     - the mixer's common mode, the DC level of its RF and IF nodes, 0.4 to
       0.6 V; it sinks the gate-bias replica's current, 89 to 98 uA
   * - lo_i_p, lo_i_n, lo_q_p, lo_q_n
     - output
     - mixer gate nodes, each AC-coupled from a CML buffer and biased on
       ``vgate``; each pair drives one passive mixer quad of four nfet_01v8
       gates (W 16 um, L 0.15 um)

Use
---

Select the band at start-up with the carrier off and both fine codes at 16:
step through the four band codes and keep the one whose free-running
frequency lies nearest half the carrier. The benches do exactly this in one
transient, 8 ns a code. Then turn the carrier on and set the fine codes from
the receiver's image-rejection measurement, moving ``fine_i`` and ``fine_q``
in opposite directions from 16. On average one code step of one divider
moves the phase difference by 0.7 to 1.1 degrees, depending on the corner:
the reach from (0, 31) to (31, 0) under Phase difference against the fine
codes, over its 62 steps. Single steps are uneven, because neighbouring
fine-bit lines couple in the drawn bank (at tt the free-running frequency
steps by 0.45 to 2.76 LSB around code 7), and the angle's steps follow them.
Both outputs stay locked at the extreme pairs and at equal codes on all three
channels at every corner.

A carrier dropout can make one divider relock in its other state, which
inverts the quadrature sign, so the receiver keeps the image and rejects the
wanted channel. Every figure of this datasheet reads the same angle modulo 180
degrees after such a slip. Resolve the sign again after every carrier loss,
band change or channel change.

Driving the mixer
-----------------

The coupling capacitors and the gate bias are on the LO side, inside
ditphase. Each ``lo`` pin is a mixer gate node: the buffer drain reaches it
through a 0.5 pF MIM (16 x 16 um, bottom plate on the buffer side), and a
0.67 kohm res_high_po biases it from ``vgate``. Connect the four gates of
each quad to their pins and add no bias of your own. ``vgate`` is the
gate-source voltage of a replica of one switch finger (nfet_01v8, W 8 um,
L 0.15 um) fed 100 uA, with its source on ``vmix``, so the gates sit about
one threshold above the mixer's common mode at every corner and follow it.
The replica drives ``vgate`` directly into about 19 pF of MIM, which holds it
at about 170 ohm at 40 MHz and settles it in about 17 ns. No DC flows into the
gates, so their mean level equals ``vgate``'s operating point once the
buffers run: a 400 ns run of the quadrature bench (``make settle``) finds the
two within 0.05 mV at every corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - mixer common mode expected on ``vmix``
     - 0.4 to 0.6 V (0.5 V nominal), the DC level of the mixer's RF and IF
       nodes; the source must sink the replica's current, 89 to 98 uA
   * - gate bias ``vgate`` above ``vmix``
     - 0.83 V at tt, 0.90 V at ss, 0.76 V at ff
   * - LO at the gates, peak differential
     - 619 mV at tt, 693 mV at ss and 550 mV at ff at equal codes, at least
       524 mV across the tuning pairs and channels
   * - highest gate, and its height above ``vmix``
     - 1.82 V at ss with vmix at 0.6 V, 0.11 V above vdd. The oxide sees at
       most 1.22 V from gate to the switch's source and drain, which sit at
       ``vmix``
   * - conversion gain of each quad against an ideal-LO twin
     - -0.25 dB (ss) to -0.02 dB (tt) at equal codes, the worst pair of each
       tuning run between -0.35 and +0.22 dB, and -0.29 to +0.06 dB with vmix
       at 0.4 or 0.6 V

The ideal-LO twin is a reference pair of quads driven by 50% square waves
from ``vmix`` to vdd, 20 ps edges, behind 50 ohm, 90 degrees apart, on its own
50 ohm RF source and IF loads of 1 kohm and 0.5 pF. Two 50% quads on one RF
node load each other, and unevenly away from quadrature: at the extreme
tuning pairs (55.5 and 123.6 degrees apart at ss) their gains differ by
0.14 dB with this LO, and by 0.31 dB with the ideal one driven 54.6 and
124.6 degrees apart, against at most 0.007 dB at equal codes. The mismatch
follows how long the I and Q switches conduct together, so a lower gate bias
shrinks it (0.05 dB with the gates 0.25 V lower on the previous LO), but the
quads then convert about 1.5 dB over their twins. This LO keeps the gate
bias that holds the gain within 1 dB of the twin, and leaves the 0.14 dB at
the extreme pairs.

Supply ripple at the IF
-----------------------

A ripple on vdd barely moves the LO's angle (0.07 degrees at most for 20 mV
peak at 40 MHz), but it moves the mixer gates' common mode and so the
switches' conduction, which puts sidebands beside the wanted IF. With 20 mV
peak at 40 MHz on vdd and the receiver's mixer on the outputs, the larger
sideband of I + jQ at the wanted IF plus or minus 40 MHz is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst of (16, 16), (0, 31) and (31, 0), 4.88 GHz
   * - tt_27C_1v80
     - -57.6 dBc
   * - ss_m40C_1v71
     - -53.2 dBc
   * - ff_85C_1v89
     - -66.4 dBc

The project's own limit is -60 dBc, which this release misses at tt and ss
(see the README). Sidebands scale with the ripple, so budget your supply's
ripple near your blocker offsets from this table: 6 dB less ripple gives 6 dB
lower sidebands. The buffers' loads return to vdd, which is the main path, so
a quiet vdd at the LO matters more than at the dividers. The figures are for
the 4.88 GHz channel; the edge channels have not been run and are expected to
be worse at the extreme fine codes, where the dividers run near their lock
edge.

Power-down and wake-up
----------------------

Drive ``pd`` high (vdd) to power ditphase down and low (0 V) to run it. It is
a static input like the codes. In power-down the tail, cascode, quad and
buffer bias lines are pulled to vss, the bias block's pfet mirror is turned
off at its gates, the reference path opens at the sources of the ``ibias``
diode and its mirror, and ``vgate`` is tied to ``vmix``, so the mixer switches
rest off. Nothing is held, so the circuit sits in a true DC state and can stay
down for any time. The ``ibias`` pin then rises to vdd, so your bias source
must tolerate running out of headroom. The band and fine codes hold.

When ``pd`` falls, a one-shot made of a res_high_po and two MIMs keeps a
transmission gate closed across each bias filter resistor for 384 ns (ff) to
543 ns (ss),
so every line charges straight from its diode node instead of through its
filter. The replica rebuilds ``vgate`` with its 100 uA meanwhile. The filters
close again once every line has settled, and the one-shot draws no current
while you run. With high-corner passives it lasts longer: at tt and at ss,
85 C, 1.71 V with high resistance and capacitance it was still on at the end
of the 0.6 us run, with every line settled on its diode node, and the wake-up
there was 0.33 and 0.35 us (``make crossings``). A pd pulse of 5 ns, the shortest that was run, rearms it fully.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt_27C_1v80
     - ss_m40C_1v71
     - ff_85C_1v89
   * - current into vdd and ibias with ``pd`` high
     - 0.034 uA
     - 0.015 uA
     - 0.130 uA
   * - one-shot, from ``pd`` falling
     - 471 ns
     - 543 ns
     - 384 ns
   * - wake-up, from ``pd`` falling
     - 0.30 us
     - 0.37 us
     - 0.27 us
   * - both outputs within 1 degree of their final phase
     - 0.18 us
     - 0.32 us
     - 0.15 us
   * - mixer gate level within 5 mV of settled
     - 0.30 us
     - 0.36 us
     - 0.25 us
   * - slowest bias line within 5 mV of settled
     - 0.26 us (vquad)
     - 0.37 us (vtail)
     - 0.27 us (vquad)
   * - wake-up after a 5 ns pd pulse
     - not run
     - 0.22 us
     - 0.20 us

The wake-up time runs from ``pd`` falling to both outputs locked in
quadrature, with each output's phase within 1 degree of its final value, and
the mixer gate level and every bias line within 5 mV of their settled levels.
It was simulated with ``vmix`` behind 500 ohm and 10 pF: the replica's 95 uA
into ``vmix`` stops and starts at each pd edge and steps it by about 47 mV,
and on entering power-down ``vgate``'s 19 pF discharges into ``vmix`` (91 mV
at ff in a review run). After every wake-up each divider may lock in either
state, so resolve the quadrature sign again, as after a carrier loss.

From the supply, with ``pd`` low and vdd ramped from 0 over 1 us, both
outputs lock in quadrature 0.98 us after the ramp starts at tt and 1.14 us at
ss, the gate level comes within 5 mV of settled at 0.98 and 1.13 us, and every
bias line at 1.06 and 1.27 us (``make powerup``). Slower ramps were not run.

The table's figures come from the wake-up bench of one ``signoff run
signoff/ditphase.toml`` (schematic bias and buffers, extracted dividers), the
pulse from ``make wake-pulse``.

Coils
-----

The two coils stand outside the drawn core, side by side above it. The
benches model each as a lumped centre-tapped coil with a Q of 8 at 2.44 GHz,
its own capacitance to substrate, and a lead from the core's tank port, with
a differential coupling between the two coils. These are the values that the
design assumes:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Assumed
   * - coil
     - octagonal, 3 turns on met5, 308 um outside, 10 um wide, 2 um spacing,
       the inner end brought out under the turns beside the outer end
   * - inductance, differential
     - 4.69 nH by summing partial inductances (the model's value), 4.84 nH by
       the current-sheet expression
   * - capacitance to substrate
     - 64 fF on each end (a third of each half's 191 fF)
   * - centre spacing of the two coils
     - at least 902 um (5.86 radii), with the centres 439 um above the core's
       top edge
   * - lead, core to coil
     - two met5 lines 450 um long, 20 um wide at a 30 um pitch: 0.32 nH
       loop, 0.65 ohm (29 mohm per square) and 92 fF each
   * - route of the leads
     - each pair rises 40 um from its tank ports, runs outward at 45 degrees
       and meets its coil square on the flat that faces the core
   * - winding sense
     - the ends of both coils cross in the last 30 um of their leads, so
       each coil winds against its own lead (seen from above, with the
       current out of the p port, coil I winds counter-clockwise and coil Q
       clockwise)
   * - coupling of the closed circuits
     - +0.090%, either sign (M = 4.56 pH)
   * - coupling of the coils alone
     - 0.10% (0.11% with each coil closed across its ends)
   * - coupling that the benches apply between the windings
     - 0.097%, either sign: the same M over the winding's own 4.71 nH,
       because the lumped model couples the windings and keeps the leads
       apart

``scripts/coil_coupling.py`` gives these from the geometry. It sums the
partial inductances of the coil's segments by Neumann's formula and checks
the result against the current-sheet expression of *Simple accurate
expressions for planar spiral inductances* (within 3.1% here), and it takes
the capacitances from Magic's met5 extraction values. Magic extracts no
inductance, so the inductances come from this script alone. The coil and its
lead together make 5.0 nH, as the lumped coil of the signed-off circuit did,
and the core's fixed MIMs were cut from 9.98 to 9.2 um to make room for the
coils' own and the leads' capacitance, so the bands stay where they were.

The coupling that matters is that of the closed circuits, each coil with its
lead pair back to its core's tank ports (the tank is taken as a straight link
between the two ports), and not that of the coils alone. The script computes
it over the drawn positions of the four tank ports, with k taken as M over
the root of the two circuits' own self-inductances (5.05 nH each, winding
and lead together). It is a free-space estimate, with no substrate or fill.
You get the assumed route and crossing, and a table of the others, with::

  python3 scripts/coil_coupling.py --route straight --crossed both

The other choices give, with 450 um leads:

.. list-table::
   :header-rows: 1

   * - Route of the leads
     - No ends crossed
     - One coil's ends crossed
     - Both coils' ends crossed
   * - rise, then 45 degrees (assumed)
     - +0.155%
     - -0.084%
     - +0.090%
   * - up, then across into the inner flat
     - +0.236%
     - -0.036%
     - +0.107%

Across and then up into the bottom flat needs leads of at least 459 um, and
gives +0.149%, -0.089% and +0.080% with 460 um. Crossing the ends of one coil
alone gives the least coupling, but it raises that coil's closed-circuit
inductance by 1.5% against the other's, because its lead then couples to its
coil in the other sense, and the two tanks would no longer match. With both
coils crossed, the two circuits stay mirror images. The crossing lengthens
the lines to 450 and 475 um (0.67 ohm and 94 fF each on average), and each
circuit makes 5.05 nH against the 5.03 nH of the model's coil and lead.

The coupling pulls the angle by about 0.5 degrees at 0.097% and splits the two
tanks' losses by about kQ, which the limiting buffers and hard-switched quads
keep out of the gain match. ``make coupling`` records the error against the
coupling at tt (see the README).

Results
-------

Every figure below comes from one ``signoff run signoff/ditphase.toml`` of
this release, which simulates the drawn ``dividers`` cell as extracted (with
capacitance) together with the bias block, the buffers, the top level and the
coil pair from their schematics, with the coils' windings coupled by 0.097% and the
receiver's mixer quads on the outputs. The worst value over the three corners is shown.
The model row compares the phase-domain model, fitted at each corner from
transistor runs of the same extracted circuit, with those transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
     - Source
   * - lock at 4.80, 4.88 and 4.96 GHz, drift over the last 20 ns
     - under 1 deg
     - 0.132 deg
     - ss_m40C_1v71, 4.80 GHz
     - extracted
   * - untrimmed quadrature error, equal fine codes, 4.88 GHz
     - within 3 deg
     - -0.488 deg
     - tt_27C_1v80
     - extracted
   * - untrimmed quadrature error, mean plus and minus 3 sigma, 30 samples
     - within 6 deg
     - +0.51 deg (-1.37 deg)
     - tt_27C_1v80
     - extracted, mismatch
   * - phase difference at the pair that lowers it, (0, 31) or (31, 0)
     - at most 75 deg
     - 68.1 deg
     - ff_85C_1v89
     - extracted
   * - phase difference at the pair that raises it
     - at least 105 deg
     - 111.3 deg
     - ff_85C_1v89
     - extracted
   * - drift at the tuning pairs
     - under 1 deg
     - 0.132 deg
     - ss_m40C_1v71
     - extracted
   * - phase-difference ripple, 20 mV peak at 40 MHz on vdd, largest of three pairs
     - at most 2 deg
     - 0.065 deg
     - ff_85C_1v89
     - extracted
   * - least LO swing at the mixer gates across codes
     - at least 250 mV
     - 546 mV
     - ff_85C_1v89
     - extracted
   * - I to Q swing imbalance across codes
     - within 1 dB
     - 0.33 dB
     - tt_27C_1v80
     - extracted
   * - supply current while locked
     - at most 14 mA
     - 11.69 mA
     - tt_27C_1v80
     - extracted
   * - model against transistors, phase difference at five fine-code pairs
     - within 4 deg
     - 0.84 deg
     - ss_m40C_1v71
     - model against extracted
   * - stretch: lock at 4.70 and 5.06 GHz
     - under 1 deg
     - 0.131 deg
     - ss_m40C_1v71, 5.06 GHz
     - extracted
   * - stretch: untrimmed quadrature error
     - within 1.5 deg
     - -0.488 deg
     - tt_27C_1v80
     - extracted

The same run holds the design to its own rows, which are listed with their
figures in the README. The one that the model feeds is the lock margin: the
least distance between the detuning at fine code 0 or 31 and the edge of the
lock range, on the three channels, is 1.27% of f0 (ss_m40C_1v71) against at
least 0.7%. The rows on the mixer hold each quad
within 0.29 dB of its ideal-LO twin, the I to Q gain within 0.007 dB at equal
codes and the image rejection at 46.0 dB or more with the coils coupled by
0.097% in either sign. The wake-up from power-down takes 0.37 us at worst (ss) and the power-down
current is 0.13 uA at worst (ff), against 1 us and 10 uA. Two own rows are
open: the ripple sidebands (see Supply ripple at the IF) and the I to Q gain match at the extreme tuning
pairs, 0.14 dB at ss against 0.1 dB, which trades against
the gain over the twin (see Driving the mixer).

The drawn core is signed off on its own by ``signoff run
signoff/dividers.toml``: no DRC violation in the KLayout deck or Magic's full
rules, 282 devices and 23 ports matched by LVS, 41,167 um², and a core
quadrature error of -0.48 deg at worst with the coils coupled by 0.097%.

Phase difference against the fine codes
---------------------------------------

.. image:: tuning.png

The lines are the model along the pairs (c, 31 - c) at 4.88 GHz, the dots the
transistor runs of the model bench at the five compared pairs, and the crosses
the model at those same pairs. The dashed lines are the 75 and 105 degree
limits of the extreme pairs. The transistors reach 55.9 and 124.1 degrees at
ss, 63.4 and 116.6 at tt, and 68.4 and 111.6 at ff, because the fine range
follows the MIM corner (3.83%, 3.20% and 2.48% of f0).

Lock range
----------

.. image:: lock_range.png

The shaded regions are the carrier frequencies at which the I divider locks,
against its fine code, in the band chosen at 4.88 GHz, from the model with the
lock range of each corner. The dashed lines are the three channels. The
one-sided lock range measured at fine code 16 is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - f0 at code 16
     - Above f0
     - Below f0
     - Fine range, code 0 to 31
   * - tt_27C_1v80
     - 1
     - 2.478 GHz
     - 4.43%
     - 5.08%
     - 3.20%
   * - ss_m40C_1v71
     - 0
     - 2.452 GHz
     - 4.45%
     - 5.33%
     - 3.83%
   * - ff_85C_1v89
     - 3
     - 2.434 GHz
     - 4.28%
     - 4.76%
     - 2.48%

Bands
-----

.. image:: bands.png

Each bar is the free-running frequency of one band code with both fine codes
at 16, from the band search of the model bench. A short black bar marks, in
the band that each channel selects, half the carrier of that channel.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0
     - Band 1
     - Band 2
     - Band 3
     - 4.80 GHz
     - 4.88 GHz
     - 4.96 GHz
   * - tt_27C_1v80
     - 2.574
     - 2.475
     - 2.380
     - 2.301
     - band 2, -0.85%
     - band 1, +1.43%
     - band 1, -0.22%
   * - ss_m40C_1v71
     - 2.449
     - 2.351
     - 2.257
     - 2.179
     - band 0, +2.03%
     - band 0, +0.36%
     - band 0, -1.25%
   * - ff_85C_1v89
     - 2.707
     - 2.607
     - 2.511
     - 2.431
     - band 3, +1.29%
     - band 3, -0.38%
     - band 2, +1.26%

Frequencies are in GHz, and the offset is the band's free-running frequency
against half the carrier.

Outputs
-------

.. image:: lo_tt.png

The last 2 ns of ``make lo`` (tt_27C_1v80, 4.88 GHz, fine codes 16 and 16,
band 1), drawn by ``scripts/plot_lo.py``.

Layout
------

.. image:: layout.png

``build/layout/dividers.gds`` as ``layout/dividers.tcl`` draws it, plotted by
``scripts/plot_layout.py``. Each fine bank is a 3 x 13 common-centroid array
with bit 0 at its centre and dummy units at both ends. The band bank places
its LSB unit between the two MSB units. The Q core is the mirror image of the
I core, and both carriers reach both quads with equal length, layers and via
counts, swapping once, symmetrically, in the gap.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is an estimate,
not a simulated figure. ``make datasheet`` runs the ``noise`` bench, an AC and
``.noise`` analysis of the I tank with the extracted dividers, the buffers and
the coil in the band that each corner selects at 4.88 GHz, with the bias
switched off so that the cross pair is no negative resistance. It gives the
tank's resonance, peak impedance, Q and noise. ``scripts/phase_noise.py`` puts
them into Leeson's formula (*A simple model of feedback oscillator noise
spectrum*) with the free-running tank swing of the model bench and an excess
noise factor 1 + gamma for the cross pair, gamma = 2/3 assumed (*Physical
processes of phase noise in differential LC oscillators*, the NMOS-only
oscillator). Inside the lock range the divider's own noise is suppressed by
df²/(df² + fL²), with fL the narrower one-sided lock range at the output, and
the carrier's phase noise reaches the outputs 6 dB lower.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tank Rp
     - Tank Q
     - Free-running swing
     - Free-running, 1 MHz
     - Suppression, 1 MHz
     - Added by the divider, locked, 1 MHz
   * - tt_27C_1v80
     - 575 ohm
     - 7.16
     - 536 mV
     - -117.9 dBc/Hz
     - -40.8 dB
     - -158.7 dBc/Hz
   * - ss_m40C_1v71
     - 571 ohm
     - 7.21
     - 536 mV
     - -119.2 dBc/Hz
     - -40.7 dB
     - -159.9 dBc/Hz
   * - ff_85C_1v89
     - 542 ohm
     - 6.85
     - 488 mV
     - -116.4 dBc/Hz
     - -40.4 dB
     - -156.7 dBc/Hz

At 1 MHz offset the LO's phase noise is therefore that of the carrier less
6 dB for any carrier noisier than about -151 dBc/Hz. The tank Q includes the
leads' loss. The idle tank resonates about 1.5% above the oscillating f0 at tt, because the unbiased devices'
capacitance differs, and flicker upconversion, tail noise and the buffers'
own noise are left out of the estimate.

Model
-----

Each divider is described in the phase domain by the strong-injection form of
Adler's equation (*Double-balanced injection-locked divider for dual-phase
generation with tunable phase difference*, Section II, Eqs. 1 and 2, where the
output's phase shift and amplitude follow the injection ratio). With theta
the carrier phase less twice the output phase,

  dtheta/dt = dw - (w0/2Q) K sin(theta) / (1 + K cos(theta)),

where w0 is twice the free-running frequency, dw the carrier's angular
frequency less w0, and K the injection ratio. The lock edge lies at
cos(theta) = -K, where dw reaches (w0/2Q) K / sqrt(1 - K²), and the output's
phase against half the carrier is -theta/2. Locked, the tank swing is
1 + K cos(theta) times the free-running swing, so K is the swing ratio at the
centre of the lock range less one.

``model/ilfd_adler.va`` holds theta on a 1 F node, because OpenVAF integrates
only through ``ddt``, and takes the free-running frequency at the fine code,
the one-sided lock range above and below f0 and the swing ratio at the centre,
1 + K, as parameters. The measured lock range differs on the two sides by up to 1%
of f0, so the model takes the Q of each side from that side's edge.
``model/quadrature.sp`` places an I and a Q instance, the latter with its
injection 180 degrees away, and prints their phase difference modulo 180.
``make model`` compiles the model into ``build/model/ilfd_adler.osdi``.

The model bench (``benches/model.py``) fits the model at each corner from 20
transistor runs of the extracted circuit, four at a time with one thread each:

1. A band search at 4.88 GHz, as in every bench.
2. Five runs at the pairs (0, 31), (31, 0), (16, 16), (8, 24) and (24, 8), each
   free-running for 30 ns and then locked to the 4.88 GHz carrier for 50 ns.
   They give each divider's free-running frequency and swing at five codes, and
   the locked swings and phase difference.
3. Seven bisection steps on each side of f0 at fine codes 16, each run of the
   same form, for the one-sided lock range. The edge is known to 0.1% of the
   carrier.

K is the injection ratio that puts the closed form's phase difference at the
pair (8, 24) on the transistors' own. The model then runs at the five pairs
with each run's own free-running frequencies and is compared with the
transistors, so the extreme pairs (0, 31) and (31, 0), which sit at 0.6 to 0.8
of the lock range, test the law's shape away from the point that fixed it.
The coils are uncoupled in these runs, because the model describes each
divider alone. The bench still fits K to the locked to free-running tank
swings, by least squares on 1 + K cos(theta), and prints that figure as
``k_swing``.

.. list-table::
   :header-rows: 1

   * - Corner
     - K from (8, 24)
     - K from the swings
     - (0, 31) transistors / model
     - (8, 24)
     - (24, 8)
     - (31, 0)
     - Largest difference
   * - tt_27C_1v80
     - 0.36
     - 0.41
     - 116.63 / 117.23
     - 103.59 / 103.59
     - 76.40 / 76.41
     - 63.37 / 62.77
     - 0.60 deg
   * - ss_m40C_1v71
     - 0.45
     - 0.45
     - 124.11 / 124.92
     - 107.63 / 107.63
     - 72.37 / 72.37
     - 55.87 / 55.08
     - 0.81 deg
   * - ff_85C_1v89
     - 0.28
     - 0.47
     - 111.57 / 111.33
     - 100.95 / 100.95
     - 79.04 / 79.05
     - 68.43 / 68.67
     - 0.24 deg

K lies between 0.28 and 0.45, below the 2/pi that ideal switching of the quad
would give. The swing law fits the runs to about 0.13 rms, since the swing
also rises with frequency across the lock range, and its K does not follow the phase
over the corners (0.47 at ff, where the phase gives 0.28, and 0.45 at ss, where it gives 0.45), because the
oscillator's amplitude there is not held by its tail current. A model with K
from the swings overstated the extreme pairs by 4.4 degrees at ff.

What this kit changed in the published divider
----------------------------------------------

The design starts from the divider of *Double-balanced injection-locked
divider for dual-phase generation with tunable phase difference* (Sections II
and III), built in 0.18 um CMOS with varactor tuning, one shared switching pair
and an on-chip balun divider.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - each divider owns its switching quad
     - the two dividers are identical cells and the Q polarity is a wire swap,
       at the price of the dumped half of each tail
   * - the dumped half drains into a replica of the cross pair
     - a dump into the supply leaves the quad's halves at unequal drain
       voltages, and channel-length modulation then sets the split instead of
       switching
   * - MIM banks with nfet_01v8 switches instead of varactors
     - a digital code does not pick up supply ripple the way a varactor's
       control voltage does
   * - fine unit of three MIMs with a shared switch per bit
     - the kit's Magic generator draws no MIM below 2 um, and the ratio of two
       small MIMs gives a 2 fF step
   * - band search at start-up
     - the MIM and MOS corners move f0 by about 12% between ss and ff, more
       than twice the lock range
   * - res_high_po and MIM filtered bias, AC-coupled quad gates
     - the quad's switching ratio stays independent of the carrier's DC level
       and the supply ripple
   * - differential carrier from outside, no balun divider
     - the receiver's synthesizer delivers a differential carrier
   * - fine banks folded into a 3 x 13 common-centroid array, dummies tied to
       vss
     - a fine bank in one row left 300 um tank buses that added 131 to 165 fF
       a node, and dummy plates with no DC path made every operating point
       singular
   * - bands centred on the extracted netlist
     - extraction adds 129 fF (p) and 137 fF (n) to each tank node, about 50
       fF of it MIM fringe, against the 30 fF estimated on the schematic
   * - a one-sided lock range of 4.1 to 5.3% of f0, with the fine range set
       from it
     - the transistor runs show an injection ratio near 0.4 rather than the
       2/pi of ideal switching, and the lock range falls below the plan's 5%.
       The band offset plus the fine detuning stays at least 1.26% inside it
       on every channel.
   * - buffers AC-coupled onto the mixer gates, with a gate bias from a
       replica of one switch finger above the mixer's common mode
     - a CML level that the buffer sets cannot switch an nfet_01v8 passive
       mixer at all three corners, and the switch threshold moves by 0.14 V
       over them
   * - buffer loads of 370 ohm and a tail without a cascode, with MIMs from
       each gate to the opposite drain
     - the drains' swing would load the tank through the pair's Cgd in step
       with the tank's own swing, and larger loads put the pair in triode at
       ss
   * - 0.67 kohm gate resistors on a vgate driven straight from its replica
       into about 19 pF
     - the loads tie the drains' common mode to vdd, and a 5.3 kohm gate
       resistor passed half of its 40 MHz ripple to the mixer gates
   * - a ``pd`` input that pulls every bias line to vss, and a one-shot of
       res_high_po and MIM that bypasses the filter resistors at wake
     - a duty-cycled receiver turns its LO off between packets, and the
       filters' time constants of 200 to 600 ns would otherwise set the
       wake-up time
   * - coils 902 um apart with 20 um leads whose ends cross at both coils,
       and the fixed tank MIMs cut to 9.2 um
     - a 1% coupling between the coils moves the angle by 6 degrees, and the
       coils' and leads' own capacitance would otherwise squeeze the bands

The published divider measures 55 degrees of tuning from one core and 100
degrees differentially, around quadrature, with a 15 to 17% lock range. This
design trades reach for resolution: 43 to 68 degrees differentially over
the pairs (0, 31) to (31, 0), so that one code step moves the angle by about 1
degree on average, with a lock range of about 9% in all.
