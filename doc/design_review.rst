Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the limits file. A second reading of the plan
found three more cases (S1 to S3). The table keeps each failing case, its
severity, the fix, the test or run that covers it, and its status after the
first-cut runs on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The bias filter (corner below 1 MHz) has not settled 50 ns after a
       1 ns supply ramp, so the tails are off and no bench locks.
     - blocker
     - Benches start from the operating point at the corner's supply.
       Power-up is a separate 1.5 us run.
     - Row ``bias_settled`` (supply current over the first and last 20 ns
       within 1%), ``op_supply_ma`` printed by every bench, ``make powerup``.
     - row met at every corner; power-up recorded in the README
   * - R2
     - Symmetric tanks never leave their balance, so the band search with the
       carrier off sees no oscillation.
     - blocker
     - Differential .ic of 25 mV on each tank. One carrier-off transient of
       10 ns plus four 8 ns windows, which stops the run when a window has too
       few crossings or too little swing.
     - Every bench prints each band's frequency and swing. The test
       ``test_band_search_fails_without_tank_kick`` runs the quadrature deck
       without the .ic and expects the search to fail.
     - the test is a listed miss since the receiver change: without the
       .ic the tanks reach 0.52 V by 12 ns and the search goes on; the
       benches keep the .ic
   * - R3
     - A sine-law Adler model misses the transistors by 6 to 20 degrees at
       strong injection.
     - major
     - Strong-injection form of Adler's equation, fitted to lock range and
       swing ratio.
     - The model's unit tests against the closed form at 0.4 of the lock
       range in both detuning signs, and the model bench at every corner.
     - met: within 2.69 deg of the transistors at ff, 1.68 at tt, 0.30 at ss.
       The fitted K is 0.39 to 0.44, not 2/pi, and the lock range differs by
       up to 1.0% of f0 on its two sides, so the model takes each side's edge.
   * - R4
     - MIM edge spread moves f0 by 11 to 13% over corners, so a binary band
       bank with a fixed table cannot cover the channels.
     - major
     - Band chosen by search at every bench. Bits weighted for near-equal
       steps. Residual offset at most 1.9%.
     - Row ``band_offset`` at every corner, and ``band`` and
       ``band_offset_pct`` printed by every bench.
     - row met at every corner
   * - R5
     - A 0.9% 3-sigma free-running mismatch gives 10.6 degrees at the strong
       slope.
     - major
     - Mismatch budget 0.45% at 3 sigma.
     - Row ``quadrature_mismatch`` (30 samples), each sample printing
       ``free_running_mismatch_pct`` beside ``error_deg``.
     - row met
   * - R6
     - A 3.5% fine range moves the difference by only 12.6 degrees at the
       widest lock range.
     - major
     - Fine range near 4.5% with the lock range held near 5%.
     - Rows ``tuning_low``, ``tuning_high``, ``tuning_lock`` and
       ``tuning_locked`` at every corner.
     - rows met at every corner
   * - R7
     - A cycle count over 20 ns reads 48 or 49, a phase near 180 degrees wraps,
       and a flat output could read as zero drift.
     - major
     - Windows of whole carrier periods, unwrapping with a period of 180
       degrees, non-zero exit on too few crossings.
     - ``tests/test_post.py``: window cut mid-cycle, 179.8 degrees with
       jitter, flat output, truncated and garbled files.
     - covered
   * - R8
     - The CPU plan assumed perfect packing and a serial model bench.
     - major
     - One band search per deck, reused for every code pair. No run over
       10 CPU minutes.
     - CPU times per bench and the sign-off wall time in the README.
     - recorded
   * - R9
     - A configuration of kind models runs no DRC, LVS or extraction.
     - minor
     - The drawn dividers get their layout key and an analog configuration.
     - The layout work.
     - pending, comes with the layout
   * - S1
     - At equal fine codes the I and Q dividers are identical, so supply
       ripple cancels in the phase difference and the supply row cannot fail.
     - major
     - The supply bench runs the pairs (16, 16), (0, 31) and (31, 0) and
       reports the largest movement.
     - Rows ``supply``, ``supply_trimmed``, ``supply_trimmed_reverse`` and
       ``supply_locked``.
     - fixed, rows met at every corner
   * - S2
     - Band MIMs of at least 20 um a side force a coil near 0.8 nH, about
       100 ohm of tank resistance and 80 mV of swing at the planned current.
     - major
     - The 20 um rule is dropped. A 5 nH coil, an 8 um band unit sized for a
       3.6% step, and a fixed MIM that sets the band-0 frequency.
     - Rows ``tank_swing`` (at least 500 mV locked) and
       ``free_running_swing`` (LO swing in the lowest band).
     - fixed, rows met at every corner
   * - S3
     - Mirrored code pairs hide the I to Q swing imbalance that a pair such as
       (16, 31) shows.
     - major
     - ``imbalance_db`` is the largest swing of either output at any tested
       pair over the least swing of the other at any tested pair.
     - Row ``swing_balance``, and the unequal-amplitude cases of
       ``tests/test_post.py``.
     - fixed, row met at every corner

Review of the second cut
------------------------

The first whole circuit was then read device by device and run at the
corners and seven crossings (D1 to D6). The changes made for it (band plan,
drawable fine unit, dump node, headroom, bias pin, limiting buffer) were
written up as one change and handed to a reviewer who had only that text
and the specification, and who worked cases by hand from the kit's model
files and with small ngspice decks of its own (V1 to V7). The status column
gives the figures of the sign-off run on the extracted dividers, unless it
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - ff_85C_1v89, 4.80 GHz, pair (0, 31): the band sits +2.57% off and fine
       code 0 adds 2.2%, so the I divider runs near its lock edge. Swings
       303 and 370 mV, 1.73 dB against 1 dB.
     - blocker
     - Band steps of 4.0%, 4.0% and 3.4%, a fine range of 3.22% at tt
       (2.51% at ff, 3.84% at ss) and a buffer sized to limit.
     - Own rows ``tuning_edge_swing``, ``tuning_edge_balance`` and
       ``tuning_edge_locked`` (the tuning pairs at 4.80 and 4.96 GHz), and
       ``lock_margin`` (the 0.7% margin on every channel, from the model's
       fit).
     - met at every corner: least swing 368 mV, imbalance at most 0.37 dB, locked; met at every crossing (0.51 dB worst); lock margin 0.72% at ss, 4.96 GHz
   * - D2
     - ss_m40C_1v71, 4.96 GHz: 30 fF more on each tank node unlocks the
       pair (0, 31).
     - major
     - Bands centred on the schematic with a 30 fF allowance per tank node,
       then centred again from the extracted netlist.
     - Every row, simulated on the extracted dividers. The README records
       the tank capacitance that extraction adds.
     - extraction adds 129 to 137 fF per tank node; bands re-centred, worst residual -1.82% (ss, 4.96 GHz) and +1.81% (ff, 4.80 GHz)
   * - D3
     - The 1.6 um fine MIM is below the 2 um minimum of the kit's Magic
       generator.
     - major
     - Fine unit of three drawable MIMs: 2.1 um squares from each tank node
       and a 2 um square across the switch, so the step is a MIM ratio. The
       units of a bit share one switch of 2 um per unit.
     - DRC and LVS of ``signoff/dividers.toml``.
     - fixed: DRC clean in both decks, LVS match
   * - D4
     - ss_m40C_1v71: the quad's pair side at Vds 0.34 V and its dump side at
       1.29 V, so 40% of the tail reached the pair. At ff_85C_1v89 the tail
       mirror sat in triode.
     - major
     - The dump side drains into ``sd``, held by a replica of the cross
       pair whose gates follow the tank. Cascode bias from its own
       low-voltage branch.
     - Own rows ``pair_share`` (45 to 55%), ``quad_drain_offset`` (at most
       50 mV) and ``tail_margin`` (at least 50 mV over vdsat).
     - met: share 50.6 to 51.7%, offset at most 32.5 mV, margin at least 94.6 mV; at the crossings 52.3%, 31.7 mV and 84 mV
   * - D5
     - The tail-gate filter corner measured 1.09 MHz, against a stated
       0.65 MHz and the plan's 1 MHz.
     - minor
     - Filters sized from an AC run with every gate they feed.
     - The ``filters`` bench and own rows ``filter_corner`` (at most 1 MHz)
       and ``filter_loss`` (at least 30 dB at 40 MHz).
     - met: corners 0.54 to 0.79 MHz, at least 32.9 dB at 40 MHz
   * - D6
     - ss_m40C_1v71: the ibias pin 0.27 V below vdd, so the receiver's
       pfet_01v8 mirror delivers about 95 uA.
     - minor
     - ibias sinks into a diode-connected nfet_01v8 of W/L 8. Every bench
       feeds it from a pfet_01v8 mirror on vdd.
     - Own row ``ibias_headroom`` (at least 0.4 V).
     - met: at least 0.82 V at every corner and crossing
   * - V1
     - Two binary band bits cannot hold a 2.05% residual over the measured
       13.6% ff to ss spread: the least residual is about 2.11%.
     - major
     - Residual budgeted at 2.15%. On the extracted core, whose wiring
       capacitance does not move with the corners, the spread fell to 11.8%,
       so steps of 4.0%, 4.0% and 3.4% (span 11.9%) cover it.
     - Band table per corner in the README, and the edge-channel rows of D1.
     - worst residual 1.82% at the corners, 2.16% at ss, 85 C, 1.71 V on the schematic
   * - V2
     - Near lock the tank capacitance is pinned by the coil, so the fine
       range follows the MIM corner: ss_high over ff_low is 1.46, while a
       3.6 to 4.5% window allows 1.25.
     - major
     - The fine range is set at tt and follows the MIM spread to the other
       corners.
     - Fine range per corner in the README (``make lockrange``).
     - fine range 3.22% at tt, 3.84% at ss, 2.51% at ff (extracted)
   * - V3
     - With a 2.2 or 2.3 um unit, residual plus half the fine range exceeds
       the 4.3% that a 5% lock range leaves at ss_high.
     - major
     - 2.1 um unit: 3.22% at tt, 3.84% at ss, 2.51% at ff on the extracted
       core.
     - Rows ``tuning_low`` and ``tuning_high`` at ff, where the range is
       smallest, and the edge-channel rows of D1.
     - met: 67.1 and 112.9 deg at ff, edge rows met at every corner and crossing
   * - V4
     - The replica tracks ``s`` on average only (``sd - s`` swings -0.23 to
       +0.32 V at ss), and adds about 44 fF of MOS capacitance per tank
       node.
     - minor
     - The replica stays. Its capacitance is inside the band centring and
       the corner spread.
     - Own rows ``pair_share`` and ``quad_drain_offset``.
     - rows met; the replica's capacitance is inside the extracted band table
   * - V5
     - The fine bank's loss depends on the code: 163 uS at code 31, so the
       two tanks' swings differ by up to 1.6 dB at (0, 31).
     - minor
     - Switches of 2 um per unit instead of 1 um.
     - Rows ``swing_balance`` and ``tuning_edge_balance``.
     - met: 0.29 dB at 4.88 GHz, 0.37 dB on the edge channels
   * - V6
     - ss at 85 C and 1.71 V: about 16 mV of window left for the quad with
       small tail devices.
     - minor
     - Tail mirror 3 x W 100 at L 0.5 and cascode W 80 for 3 mA.
     - Own row ``tail_margin``, and the crossings run.
     - met: 84 mV at ss, 85 C, 1.71 V with the 4 x W 24 um quad
   * - V7
     - A vcasc stack hung on the ibias pin needs 1.84 V at ss.
     - minor
     - The vcasc branch is fed from a pfet_01v8 mirror on vdd.
     - Own row ``ibias_headroom``.
     - met: 0.82 V at ss

Review of the signed-off circuit
--------------------------------

The signed-off circuit was then run as a receiver would use it, at the three
corners and four crossings, with short decks beside the project's benches
(E1 to E6). The status column gives the figures of the sign-off run on the
extracted dividers, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - Every corner, 4.88 GHz, codes (16, 16): the mixer gates sit at 1.5 to
       1.7 V and swing 0.2 to 0.25 V per side, so with the fixture's mixer at
       vdd - 0.7 V no switch turns on, and no mixer common mode switches the
       quads at all three corners.
     - blocker
     - The buffers drive the gates through 0.5 pF MIMs, each gate is biased
       through 5.3 kohm from ``vgate``, which a replica of one switch finger
       holds at its Vgs above the mixer common mode ``vmix``. The loads rise
       to 400 ohm and the tails to 2.5 mA without a cascode, so the gates
       swing about 0.9 V peak differential.
     - Own rows ``mixer_gain``, ``mixer_gain_common_mode``,
       ``mixer_gain_match``, ``tuning_mixer_gain`` and ``image_rejection``
       (the receiver's quads against an ideal-LO reference pair), and the
       swing rows, now taken at the gates.
     - met at every corner: each quad within +0.16 to +0.45 dB of its twin at equal codes, +0.10 to +0.51 dB at vmix 0.4 and 0.6 V, at most +0.67 dB at the tuning pairs; I to Q match at most 0.006 dB at equal codes; at least 45.8 dB of image rejection; at least 782 mV at the gates. The tuning pairs' gain match is open (G1)
   * - E2
     - tt, carrier off: the drawn fine bank steps by 0.45 to 2.76 LSB around
       code 7, because neighbouring bit lines couple by 28 to 38 fF.
     - major
     - Bit lines separated or shielded, with a steps figure at every corner.
     - The margin work that follows this one (a steps bench on the extracted
       core).
     - open
   * - E3
     - tt, 4.88 GHz, codes (16, 16): a differential coupling of 1% between
       the coils moves the difference by 6 degrees, and nothing limits it.
     - major
     - A coupled coil pair with self capacitance and leads in every bench
       (``coil_pair``), coils spaced for at most 0.1%, and every bench at
       +0.1% by default.
     - Own rows ``coupled_quadrature``, ``coupled_tuning_low``,
       ``coupled_tuning_high`` and ``image_rejection`` at -0.1% and +0.1%, and
       the record of ``make coupling`` in the README.
     - met at every corner at -0.097% and +0.097%, the closed circuits' coupling since H3: error at most 0.485 deg, tuning pairs 68.7 and 111.3 deg at worst (ff), image rejection at least 46.0 dB; the error against coupling is recorded in the README
   * - E4
     - tt, 4.88 GHz, codes (0, 31): a carrier dropout of 1 to 26 ns makes one
       divider relock in its other state and inverts the quadrature sign,
       which no figure shows.
     - serious
     - The datasheet tells the receiver to resolve the sign again after every
       carrier loss, band or channel change. The trim loop stops with a flag
       when image rejection falls below 0 dB.
     - The datasheet's use section; the trim loop's testbench and
       closed-loop run, which come later.
     - datasheet done; the loop is open
   * - E5
     - ss_m40C_1v71, 4.96 GHz, pair (31, 0): 40 fF more on each tank node
       unlocks the I divider, and at ss, 85 C, 1.71 V the extreme pairs unlock
       with the carrier at 200 mV per side.
     - major
     - Coil capacitance in the model, bands re-centred, the lock margin
       measured by bisection at the worst channel and code.
     - The coil's own and lead capacitance are in ``coil_pair`` now; the
       measured margin and the weak-carrier rows come with the margin work.
     - the model's lock margin reads 0.72% (ss, 4.80 GHz, code 31) with the coils' capacitance in the model; the bisection at codes 0 and 31 and the weak carrier are open
   * - E6
     - tt, 4.80 GHz: the model misses the transistors by 4.67 degrees when
       another band is scaled from the fitted one, and by 4.06 degrees at ff
       near the lock edge.
     - major
     - f0 and lock range taken in each channel's band, and a phase law
       fitted near the lock edge.
     - The margin work's model row at the edge channels.
     - open
   * - E7
     - Smaller points: the fixture's comment on vmix was wrong, the failures
       note gave the fine unit as 1.6 um, bias.sch and ilfd.sch stated
       figures that the drawn core no longer gives, and the band search
       measures while the switch nodes settle (about 3 MHz low at tt).
     - minor
     - The fixture's mixer section is rewritten, the failures note and the
       schematic notes give the drawn core's figures (quad sources 0.35 V
       above mid at tt, fine range 3.2% at tt).
     - Reading the files.
     - mended, except the band search's settling, which the band re-centring
       of the margin work takes up
   * - E8
     - The datasheet gave 0.7 to 1.2 degrees as one fine step, an average
       over the reach; single drawn steps are uneven (E2).
     - minor
     - The datasheet gives the average and the unevenness.
     - Reading the datasheet.
     - mended

Review of the plan for the receiver
-----------------------------------

The receiver part of the plan was read by one reviewer with only the
specification, the plan and E1 to E6, working by hand (F1 to F5).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - A lone reference quad is no fair measure: I and Q quads on one RF node
       split its current, so each gives up to 6 dB less than a lone quad.
     - blocker
     - The reference is a whole ideal-LO I/Q pair on its own identical RF
       source and IF loads, and each real quad is held against its twin.
     - Own rows ``mixer_gain`` and ``tuning_mixer_gain``; the reference
       pair's own figures (``ref_gain_i_db``, ``ref_irr_db``) in every run.
     - met: the reference pair converts at -5.9 to -6.2 dB, each quad within +0.16 to +0.67 dB of its twin
   * - F2
     - ss, skews of 8 degrees: 40 dB after a trim needs the best pair and a
       gain match, because 0.5 dB of gain error alone caps the rejection at
       30.8 dB and the coils' coupling splits the tanks' losses.
     - blocker for the loop
     - I to Q gain match within 0.1 dB at equal codes and at the tuning
       pairs, limiting buffers and strong switches, coils spaced for at most
       0.1%; the loop re-measures its best pair and both neighbours.
     - Own rows ``mixer_gain_match``, ``tuning_gain_match`` and
       ``image_rejection``; the loop's rows come later.
     - met at equal codes (0.006 dB, at least 45.8 dB); open at the extreme tuning pairs (G1); the loop is open
   * - F3
     - ss, 4.80 and 4.96 GHz, codes 0 and 31: a 1.2% lock margin is out of
       reach with 4.1% band steps.
     - blocker for the budget
     - The 0.7% margin is kept, measured by bisection at the worst channel
       and code; a 3 dB weak-carrier row holds the trim's working range.
     - The margin work.
     - open
   * - F4
     - ff, 4.80 GHz, extreme pairs at 0.6 to 0.7 of the lock range: fitting
       per band does not mend a K taken from the swings.
     - major
     - The law's shape fitted to one near-edge transistor phase point.
     - The margin work's model row.
     - open
   * - F5
     - The closed trim loop takes 6 to 9 CPU minutes a corner on the
       extracted core, and a dropout case with a restart twice that.
     - major, estimate
     - A faster loop clock with a scaled settle count, one closed loop a
       corner in CI, the rest against the model.
     - The trim loop's bench times in the README.
     - open

Review of the receiver change
-----------------------------

The change for the receiver (coupling capacitors and gate bias on the LO
side, a ``vmix`` input, the buffer's swing, level and current, the mixer
fixture and the coil pair) was written up and handed, with the
specification, to one reviewer with no part in it. It rebuilt the LO chain
from that text on the real bias block and ran 20 short decks of its own at
the corners and crossings (G1 to G8).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - tt, I and Q drives 67 degrees apart: the two quads on one RF node
       differ in gain by 0.27 dB, against 0.001 dB at 90 degrees, because
       their overlap is uneven away from quadrature.
     - major
     - None in the LO: the row stays as asked and is open with three
       recorded attempts. The ideal-LO reference pair driven at the same
       angles shows the same mismatch.
     - Own row ``tuning_gain_match``; the reference pair at the extreme
       angles (``ref_angle_deg``); ``doc/failures.rst``.
     - open, out of reach: 0.162 dB at ss with the LO of the LO-path change (0.339 dB before, 0.309 dB for the reference at the old angles); the row conflicts with mixer_gain (H7); four attempts in doc/attempts
   * - G2
     - ff, gate bias 0.1 V low: the quad gains 1.19 dB over its twin, past a
       two-sided 1 dB row, because a softer LO overlaps less than the
       reference's square.
     - major
     - The row stays two-sided as asked. The gate bias takes the replica's
       Vgs at 100 uA, which puts every corner between +0.1 and +0.7 dB, and
       the common-mode range is run at both ends.
     - Own rows ``mixer_gain``, ``mixer_gain_common_mode`` and
       ``tuning_mixer_gain``.
     - met: -0.23 to +0.01 dB at the corners, -0.28 to +0.08 dB at vmix 0.4 and 0.6 V, -0.33 to +0.25 dB at the tuning pairs and channels (LO-path change)
   * - G3
     - vgate - vmix is 0.828 V at tt, 0.906 V at ss and 0.760 V at ff, so
       the overdrive at the LO crossing differs by 0.14 V over corners.
     - major
     - A replica at 25 uA was tried and raised the gain past the 1 dB row
       at ss (see G1's third attempt). The 100 uA replica stays, and the
       gain rows hold its spread at every corner.
     - Own rows ``mixer_gain`` and ``tuning_mixer_gain`` at every corner.
     - vgate - vmix is 0.825 V at tt, 0.901 V at ss and 0.759 V at ff; the gain rows are met at every corner
   * - G4
     - ss, -40 C, 1.71 V, vmix 0.9 V: the replica's pfet mirror leaves
       saturation, its current falls to 5.7 uA and vgate sits 0.1 V low.
     - major
     - The datasheet gives vmix a range of 0.4 to 0.6 V, and the gain row
       runs at both ends at every corner.
     - Own row ``mixer_gain_common_mode``.
     - met at both ends of 0.4 to 0.6 V at every corner (-0.28 dB at worst, ss, 0.6 V); not run outside that range
   * - G5
     - 40 dB of image rejection needs eps² + phi² at most 0.02², so a 0.15%
       coupling (0.9 degrees) beside 0.1 dB of gain error leaves no room.
     - major
     - Coils spaced for 0.1% (902 um between centres), every bench at +0.1%
       by default, the rows at both signs.
     - Own rows ``image_rejection``, ``coupled_quadrature``,
       ``coupled_tuning_low`` and ``coupled_tuning_high``, and ``make
       coupling``.
     - met: at least 46.0 dB (tt, -0.097%, the closed circuits' coupling since H3), error within 0.485 deg at both signs
   * - G6
     - The 20 kohm gate resistors and 0.58 pF give 11.6 ns, so an abrupt LO
       start leaves a residue (0.17 dB, 39.9 dB) in a 13 ns window.
     - minor
     - Gate resistors of 5.3 kohm (about 3 ns), and a row on the gates'
       mean level.
     - Own row ``gate_settled`` (mean gate level over the last IF period
       against its settled level, the operating point's, within 5 mV).
     - met: -0.10 mV at worst
   * - G7
     - The change's figures were off: vbuf is 1.21 to 1.30 V, not 1.0 V, the
       gate swing 0.93 to 0.96 V peak differential, and the buffer's Miller
       load moves each tank by about -0.28%.
     - minor
     - The datasheet gives the simulated levels, and the bands were centred
       again with the new buffer.
     - Every row, on the extracted dividers; the band table in the README.
     - vbuf about 90 mV lower since the LO-path change (1.16 V at tt); bands within 0.1% of the signed-off ones; every row but G1's and the ripple sidebands met
   * - G8
     - The coil model left out the leads' loss (about 1 ohm a line, Q from
       8 to 6.8) and took 40 fF of self capacitance against 40 to 65 fF
       from the geometry.
     - minor
     - Leads of 20 um met5 (0.65 ohm a line), the self capacitance from
       the geometry (64 fF a node), and the core's fixed MIMs cut from 9.98
       to 9.2 um so that the tank keeps its capacitance and the band plan.
     - ``scripts/coil_coupling.py`` and its tests; every row.
     - met: 0.65 ohm leads, locked tank swing at least 725 mV (744 mV before), every row but G1's met

Review of the receiver front end
--------------------------------

The mixer drive, the coil pair and the model after the receiver change were
run as a receiver meets them, on the extracted core with the reviewers' own
decks, and the plan for the LO path, the drawn blocks and the margins was then
read against those runs (H1 to H8, P1 to P5). The figures in the failing
cases are the reviewers'; the status column gives this project's runs.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - H1
     - 20 mV peak at 40 MHz on vdd, codes (16, 16): the gates' common mode
       carries 9.1 mV and I + jQ sidebands of -45.6 dBc at the wanted IF plus
       and minus 40 MHz at tt, while the phase moves by 0.022 degrees.
     - major
     - Split the paths with diagnostic decks, then hold the gates' common
       mode against the supply. Own row on the sidebands at every corner.
     - Own rows ``ripple_sidebands`` and ``ripple_sideband_floor`` from the
       supply bench's record; ``make ripple-split``.
     - open: -54.3 dBc at ss, -58.7 dBc at tt, -63.5 dBc at ff, worst of three pairs (-44.8 dBc before); four attempts in doc/attempts, listed in signoff/pending
   * - H2
     - A 5 ns carrier dropout at (4, 28) inverts the quadrature sign, and the
       image rejection, which takes the larger sideband over the smaller,
       cannot show it.
     - major, for the trim loop
     - A signed image rejection read by the loop, and a dropout case.
     - The trim loop's work.
     - open: not built yet
   * - H3
     - The coils' coupling leaves out their leads: 0.16% with straight
       leads and 0.34% routed up and then across, where the image rejection
       falls to 35 dB.
     - major
     - The datasheet states the leads' route and the winding sense, the
       coupling script sums the closed circuits, and the rows run at the
       computed coupling in either sign.
     - ``scripts/coil_coupling.py`` and its tests (a hand-worked pair of
       closed loops); own rows ``image_rejection``, ``coupled_quadrature``,
       ``coupled_tuning_low`` and ``coupled_tuning_high`` at
       coil_k = -0.00097 and 0.00097; ``make coupling``.
     - met: the closed circuits couple by 0.090% (0.097% between the windings) with both coils' ends crossed; image rejection 46.0 dB, error within 0.485 deg, pairs at 68.7 and 111.3 deg in either sign
   * - H4
     - The model misses the transistors by 6.73 degrees at ss on the
       4.80 GHz channel in another band, and it takes K from a phase point
       that it is compared on.
     - major
     - f0 and the lock range measured in each band that a channel uses, no
       phase point in the fit.
     - The margin work's model row.
     - open: not built yet
   * - H5
     - At ss after a 1 us supply ramp the gate level is 25 mV low 0.7 us
       after lock, and the 50 ns benches measure it 5 to 9 mV short.
     - major, at start-up
     - Faster vbuf and vgate lines, ``gate_settled`` against the settled
       level, the power-up run's gate-level time.
     - Own rows ``gate_settled`` and ``wake_up``; ``make settle`` and
       ``make powerup``.
     - met: the gate level -0.10 mV from settled in the benches' window; from
       a 1 us supply ramp it is within 5 mV at 0.98 us (tt) and 1.13 us (ss)
   * - H6
     - ss, (16, 16): the buffer pair's drain falls 38 mV into triode for 18%
       of each cycle.
     - moderate
     - A lower vbuf at ss, with the tail's margin kept at ff; a transient
       row on the pair.
     - Own row ``buffer_pair_margin`` (least Vds - Vdsat of the four pair
       devices over the last 20 ns of the quadrature bench) beside
       ``tail_margin``.
     - met: 131.5 mV at ss with the tail 78.0 mV above vdsat at ff
   * - H7
     - ss, (0, 31), gates 0.25 V lower: the gain match is 0.051 dB while the
       quads convert 1.53 dB over their twins, so the recorded reason for
       ``tuning_gain_match`` being out of reach was wrong.
     - moderate
     - The record states the conflict between ``tuning_gain_match`` and
       ``mixer_gain``; no row is eased.
     - ``doc/failures.rst``, the third attempt's record and
       ``signoff/pending``.
     - done: the records state the conflict; the row stays open
   * - H8
     - ss, 4.80 GHz: ``lock_margin`` takes band 1 while the benches pick
       band 0.
     - minor
     - Every margin taken in the band that the search picks.
     - The margin work.
     - open: not built yet
   * - P1
     - A clean rail for the buffers reaches only -56 dBc, a stiff vgate
       about 1 dB more, and the estimator's floor lay only 8.5 dB under the
       row.
     - major
     - Split the paths before the redesign and give each its share; the
       floor 20 dB under the row.
     - ``make ripple-split``; own row ``ripple_sideband_floor``.
     - split done; the floor reads -124.6 dBc at worst, 64 dB under the row; the sidebands stay open (H1)
   * - P2
     - A pole that rejects 40 MHz by 30 dB needs at least 126 ns, so a
       filtered line cannot settle inside a bench.
     - major
     - Lines disturbed less, vgate out of the filter rows, settled level
       from a long run.
     - Own row ``gate_settled`` against the operating point; ``make
       settle`` (400 ns at every corner).
     - done: vgate on its replica into 19 pF, vtail on four times the MIM at
       the same corner; the gate level within 0.05 mV of the operating point
       after 400 ns
   * - P3
     - The nearest band is the wrong band: at ss, 4.80 GHz, band 1 on its
       narrow side leaves 0.60 to 0.66% against 1.17% in band 0.
     - major
     - One rule for the search, the margin row and the datasheet: the least
       offset relative to the lock range on the carrier's side.
     - The margin work.
     - open: not built yet
   * - P4
     - One K cannot follow the corners from lock range and swing.
     - major
     - A second term of the law fixed by the two measured lock edges.
     - The margin work's model row.
     - open: not built yet
   * - P5
     - The planned additions would bring CI near 44 minutes.
     - major, estimate
     - Each new row states its CPU minutes; figures of one operating point
       come from one deck per corner.
     - The README's CPU figures.
     - done for this change: the sideband and pair rows take their figures
       from the supply and quadrature records that CI already makes (no new
       run)

Review of the LO-path change
----------------------------

The split of the ripple's paths (``make ripple-split``), the two new rows and
a first candidate for the buffer (a pfet_01v8 pair and tail referenced to vdd,
with its loads returned to vss) were handed, with the specification, to one
reviewer with no part in them. It ran 15 transistor runs of its own at the
corners and crossings (L1 to L8). The candidate was dropped on its findings,
and the buffer that was built instead is described under L1.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The pfet-pair buffer misses -60 dBc at ss (-57.0 dBc), at ss 85 C
       1.71 V (-54.3 dBc) and at tt with high passives (-57.3 dBc).
     - blocker
     - The candidate was dropped. The buffer keeps its nfet pair, and the
       gate resistors fall to about 0.67 kohm on a vgate taken straight from
       the switch-finger replica into a bank of MIMs (reviewed again as M1
       to M8).
     - Own row ``ripple_sidebands`` at every corner; ``make ripple-split``
       prints the candidates.
     - open: -54.3 dBc at ss with the buffer that was kept (2.5 mA tails, see M1 and M2)
   * - L2
     - The pfet pair enters triode (-43 mV at ss, -105 mV at ss 85 C 1.71 V),
       which turns ripple into 0.26 to 0.44% of LO amplitude modulation.
     - major
     - Dropped with the candidate. In the nfet buffer that was kept, a lower
       vbuf and 8% lower loads keep the pair out of triode at ss.
     - Own row ``buffer_pair_margin``.
     - met: 131.5 mV at ss
   * - L3
     - The pfet buffer adds 0.16 to 0.19 degrees of common phase ripple
       (-57 to -55 dBc by itself), against 0.055 degrees for the nfet
       buffer.
     - major
     - Dropped with the candidate. Every candidate is judged on the
       sidebands of I + jQ, which hold amplitude and phase together.
     - Own row ``ripple_sidebands``.
     - closed with the candidate
   * - L4
     - The sidebands at the tuning pairs are far worse: -52 dBc at ss,
       4.96 GHz, (0, 31), where 0.29 degrees of common phase ripple alone
       gives -52 dBc, because the dividers' phase is most sensitive to f0
       near the lock edge.
     - major
     - The supply bench writes the IF outputs of all three pairs. The row
       at equal codes holds the buffer's paths, and a second row takes the
       worse tuning pair.
     - Own rows ``ripple_sidebands`` and ``ripple_sidebands_tuning``.
     - the row takes the worst of the three pairs at 4.88 GHz (-54.3 dBc at ss); the edge channels stand in signoff/pending as an own row not built
   * - L5
     - The pfet buffer's quads convert +1.16 to +1.85 dB over their twins,
       past ``mixer_gain``.
     - major
     - Dropped with the candidate.
     - Own rows ``mixer_gain`` and ``mixer_gain_common_mode``.
     - closed with the candidate
   * - L6
     - Lines referenced to vdd cannot be pulled to vss in power-down (16 to
       19 mA would flow), and the candidate's tail took 9 to 10 us to start.
     - blocker for power-down
     - Dropped with the candidate. The buffer that was kept has no line
       referenced to vdd.
     - The start-up and power-down work.
     - closed with the candidate
   * - L7
     - The floor read on the ideal-LO twin cannot fail: it measures the
       estimator and the time step, not the circuit. The real pair with the
       ripple off reads -111 to -113 dBc at ss.
     - minor
     - The twin's reading stays the floor row, as asked, and is described as
       the estimator's floor on the same record. A ripple-off run would cost
       a run a corner and is not added.
     - Own row ``ripple_sideband_floor``; the estimator's tests.
     - kept as asked; -124.6 dBc at worst
   * - L8
     - A window of 37.5 to 40 ns reads a -60.0 dBc sideband as -50.9 to
       -53.4 dBc beside a -40 dBc tone at the IF plus 80 MHz, because the
       fit leaves out the second order.
     - minor
     - The fit refuses a window that is not a whole number of ripple
       periods; the bench takes 50 ns, two periods.
     - ``test_sideband_window_too_short``.
     - fixed

A second reviewer with no part in it then tried to break the next candidate:
0.67 kohm gate resistors on a vgate driven straight from its replica into
about 20 pF, with 3.5 mA tails to pay for the LO's loss (M1 to M8, 18 runs
of its own at the corners and crossings). The 3.5 mA tails were dropped on
its findings, and the gate resistors and vgate were kept with 2.5 mA tails.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1
     - ss, (16, 16): 3.5 mA through 370 ohm puts the buffer pair 48 mV into
       triode (-103 mV at ss 85 C 1.71 V).
     - blocker
     - Tails back at 2.5 mA.
     - Own row ``buffer_pair_margin``.
     - met: 131.5 mV at ss
   * - M2
     - ff: the 3.5 mA tail sits 36 mV above vdsat (20.6 mV at ff 85 C
       1.71 V).
     - blocker
     - Tails back at 2.5 mA.
     - Own row ``tail_margin``.
     - met: 78.0 mV at ff
   * - M3
     - The extreme pairs at ss read -57.8 and -57.2 dBc, where (16, 16)
       read -62.3 dBc.
     - blocker
     - None found: the row takes the worst pair and stays open.
     - Own row ``ripple_sidebands``.
     - open: -54.3 dBc at ss with 2.5 mA tails
   * - M4
     - At the crossings ff 85 C 1.71 V and ff 85 C 1.89 V with high
       passives the sidebands read -59.2 to -57.4 dBc.
     - major
     - Kept as a record of the crossings; the row is open at the corners.
     - ``make crossings`` runs the quadrature and tuning benches only, not
       the supply bench.
     - not run on the design that was kept
   * - M5
     - With the dividers on a clean supply ss reads -50.7 dBc: the pass at
       (16, 16) rests on a partial cancellation between the buffer path and
       the dividers' path, which the extreme pairs undo.
     - major
     - None found within the gate resistor and vgate levers; the buffer
       path alone must come about 10 dB down.
     - ``make ripple-split``; ``doc/failures.rst``.
     - open
   * - M6
     - The diagnostic decks' tail and pair margins came from the band
       search's stand-in devices, not from the buffers.
     - moderate
     - Margins are taken from the project's benches on the real circuit,
       never from the diagnostic decks.
     - Own rows ``tail_margin`` and ``buffer_pair_margin``.
     - met on the sign-off run
   * - M7
     - 3.5 mA tails leave about 0.2 mA under 14 mA.
     - moderate
     - Tails back at 2.5 mA.
     - Row on the supply current.
     - met: 11.86 mA at tt
   * - M8
     - At ff 85 C 1.89 V with high passives the quads convert 1.01 dB over
       their twins at (0, 31).
     - minor
     - Listed with the crossings.
     - ``make crossings``, ``signoff/pending``.
     - met: +0.63 dB with 2.5 mA tails (make crossings on this release)

Review of the plan for power-down
---------------------------------

The plan's subsection on start-up and power-down was read by one reviewer
with the specification, the schematics and H5, working by hand (Q1 to Q5).
The plan was fixed before the change below was drawn up.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Q1
     - MIMs held at their running levels on the tail, cascode, quad and
       buffer gates leave 11 mA flowing in power-down.
     - blocker
     - Nothing is held: the lines are pulled to vss and recharged at wake
       through a one-shot bypass of each filter resistor.
     - Own row ``power_down_current``.
     - met: 0.13 uA at worst (ff_85C_1v89), 0.015 uA at ss
   * - Q2
     - A held level is wrong at wake: the reference nodes take 15 to 20 ns to
       return and leakage droops held lines by 19 to 48 mV per ms at ff 85 C.
     - major
     - As Q1, no hold.
     - Own row ``wake_up`` with every line timed against its settled level.
     - met: 0.27 to 0.37 us with every line timed
   * - Q3
     - vgate through its 203 ns line needs about 1.1 us to come back at ss.
     - major
     - vgate driven by the replica into about 19 pF and rebuilt at wake;
       the wake-up bench feeds vmix through 500 ohm and 10 pF.
     - Own rows ``wake_up`` and ``gate_settled``.
     - met: the gate level is within 5 mV 0.25 to 0.36 us after pd falls; ``gate_settled`` -0.10 mV at worst
   * - Q4
     - A 1.1 us wake-up run is 11 CPU minutes a corner.
     - major
     - The bench starts from the power-down operating point and the design
       aims at about 0.3 us, so 0.6 us is run.
     - The README's CPU figures.
     - done: 0.6 us runs of about 3.8 CPU minutes a corner
   * - Q5
     - A switch between the ibias pin and its diode sits at 0.9 V with one
       threshold of drive at ss.
     - moderate
     - One nfet (W 14 um, L 0.15 um) at the joined sources of the input
       diode and its mirror, which drop the same few mV.
     - Own row ``ibias_headroom``.
     - met: the ibias pin 0.81 V below vdd at ss

Review of the power-down change
-------------------------------

The power-down switches, the wake-up one-shot, the settled gate level and the
wake-up bench were handed, with the specification, to one reviewer with no
part in them. It built the proposed bias block into copies of the sign-off
decks on the extracted dividers and ran the corners, entering and leaving
power-down and a short pd pulse (about 25 runs of its own). The change was
fixed on its findings before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 20 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - ss: at wake the tail reference's cascode has no gate drive until the
       ladder brings cref up, so tref runs to 1.48 V and vtail follows it
       through the bypass. The standard-Vt bypass gates then show 323 kohm
       near 0.9 V, and vtail is still 83 mV high 0.6 us after wake (the
       supply at 20.3 mA).
     - blocker
     - Bypass gates of nfet_01v8_lvt and pfet_01v8_lvt at L 0.35 um (under
       10 kohm from 0.3 to 1.7 V at ss), and the reference's cascode
       device biased from a diode of its own, so tref no longer waits for
       the ladder.
     - Own row ``wake_up``, which times vtail against its settled level.
     - met: vtail within 5 mV 0.20 to 0.37 us after pd falls
   * - W2
     - The bench's criteria saw only the phase and the gate level, so ss
       passed at 0.352 us with vtail 83 mV high and the phase still moving.
     - major
     - vtail, vcasc, vquad and vbuf are each timed to 5 mV of their levels
       at the pd-low operating point, where no DC flows into them.
     - ``benches/post/wake.py`` and its tests on generated records
       (``wake_line``, ``wake_stuck``).
     - fixed
   * - W3
     - With the vquad bypass left off, the wake-up row still passed (0.524 us
       at tt) with vquad 578 mV low.
     - major
     - As W2. Such a record now gives no wake-up time, so the row fails as
       not measured. Sign-off counts a planted fault only when a met figure
       turns into a missed one, so the planted fault of this part drives
       the vquad bypass pfet from the enable instead of its inverse.
     - Test ``test_wake_not_reached`` (``wake_stuck``); planted fault
       ``bypass_pfet_on_en``, which must fail ``filter_loss``.
     - fixed; the planted fault leaves about 4 dB of loss at 40 MHz
   * - W4
     - ff: the one-shot ended at 309 ns with vquad 21 mV and vcasc 13 mV
       short, because the 25 uA ladder charges about 5.5 pF.
     - moderate
     - The ladder's pfet, diode and resistor three times over (75 uA at the
       same levels) and the one-shot's resistor from 160 to 200 um.
     - Own row ``wake_up`` at ff.
     - met: at ff vcasc and vquad within 5 mV at 0.25 and 0.27 us, the one-shot ending at 0.38 us
   * - W5
     - A 5 ns pd pulse did not rearm the one-shot (its W 1 um reset left osx
       at 1.09 V at ff), while the lines collapsed and then recovered
       through their filters, vquad still 114 mV low 555 ns later.
     - moderate
     - The reset device W 10 um; the datasheet states the pulse that was
       run.
     - ``make wake-pulse`` (5 ns pulse at ss and ff, outside CI).
     - met: the one-shot rearms; wake-up 0.22 us at ss and 0.20 us at ff after a 5 ns pulse
   * - W6
     - The ladder doubled by widths moved vcasc by up to -19.4 mV and the
       tail margin at ss from 92.4 to 76.2 mV.
     - minor
     - Repeated instances of the same devices, so the levels do not move.
     - Own row ``tail_margin``.
     - met: 78.9 mV at ff
   * - W7
     - The change's one-shot lengths (250 to 350 ns) and the reference
       switch's drop (7 mV) were off: the runs gave 309 to 434 ns and 14 to
       17 mV, and with a 1 us supply ramp the one-shot closes before the
       supply is up.
     - minor
     - The datasheet and the schematic's comments give the simulated
       figures; the power-up run is recorded as it is.
     - ``make powerup``; the wake-up bench.
     - done: one-shot 384 to 543 ns, the ibias pin 0.81 V below vdd at ss, the power-up times in the datasheet

Held on review: in power-down vgate and vmix sit at 0.500 V, pgate at vdd,
every line within 0.2 mV of vss and the ibias pin at vdd; the gate level at
0.6 us lies within 1.41 mV of the pd-low operating point, so that point
serves as the settled level; charge injection at the end of the one-shot
moves no line by more than about 2 mV, because en falls over about 100 ns;
the lines fall below 25 mV within 60 ns of entering power-down (vquad within
100 ns), while vmix rises by 91 mV at ff as vgate's MIMs discharge into it;
a 600 ns run costs 161 to 173 CPU seconds a corner.
