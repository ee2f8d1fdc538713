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
     - covered, the test fails the search as meant
   * - R3
     - A sine-law Adler model misses the transistors by 6 to 20 degrees at
       strong injection.
     - major
     - Strong-injection form of Adler's equation, fitted to lock range and
       swing ratio.
     - The model's unit test and the model bench.
     - pending, comes with the model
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
