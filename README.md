# ditphase

ditphase is a quadrature LO generator IP for a 2.4 GHz low-IF receiver in SKY130. Two double-balanced divide-by-2 injection-locked LC dividers take a differential carrier of 4.80 to 4.96 GHz and deliver two LO pairs at half that frequency, 90 degrees apart. The Q divider receives the carrier with its polarity swapped, so the two lock in quadrature. Each divider's tail is a switching quad that steers the whole tail current with the carrier, so switching sets the injection ratio and not device size. Detuning the two tanks in opposite directions with the 5-bit fine codes trims the angle. Each divider may lock in either of two states, so the phase difference is defined modulo 180 degrees and the receiver's baseband resolves the sign.

```
carrier_p/n ──┬──────────────► ilfd I ── coil I ── cml_buffer I ──► lo_i_p/n ─► mixer quad I
 (50 ohm)     └──(swapped)───► ilfd Q ── coil Q ── cml_buffer Q ──► lo_q_p/n ─► mixer quad Q
ibias ─► bias ── vtail, vcasc, vquad ─► both ilfd      vbuf ─► both buffers
band1, band0 ─► both ilfd      fine_i4..0 ─► ilfd I      fine_q4..0 ─► ilfd Q
```

## Results

Both divider cores are drawn in Magic, so every figure below simulates the extracted `dividers` cell (capacitance only) with the bias block, the buffers and the top level from their schematics, junction areas and estimated wire loads outside the drawn core. The figures come from one `signoff run signoff/ditphase.toml` on this commit, whose last line is SIGNOFF PASS; the model row compares the model, fitted at each corner, with the same extracted transistors. The worst value over the three corners is shown, with the corner where it occurs.

| figure | limit | worst | corner | source |
|---|---|---|---|---|
| lock at 4.80, 4.88 and 4.96 GHz, drift over the last 20 ns | under 1 deg | 0.195 deg | ss_m40C_1v71, 4.80 GHz | extracted |
| untrimmed quadrature error, equal fine codes, 4.88 GHz | within 3 deg | -0.004 deg | ff_85C_1v89 | extracted |
| untrimmed quadrature error, mean plus and minus 3 sigma, 30 samples | within 6 deg | +1.20 deg (-1.12 deg) | tt_27C_1v80 | extracted, mismatch |
| phase difference at the pair that lowers it, (0, 31) or (31, 0) | at most 75 deg | 67.1 deg | ff_85C_1v89 | extracted |
| phase difference at the pair that raises it | at least 105 deg | 112.9 deg | ff_85C_1v89 | extracted |
| drift at the tuning pairs | under 1 deg | 0.196 deg | ss_m40C_1v71 | extracted |
| phase-difference ripple, 20 mV peak at 40 MHz on vdd, largest of three pairs | at most 2 deg | 0.077 deg | ss_m40C_1v71 | extracted |
| least LO swing at the mixer gates across codes | at least 250 mV | 381 mV | ff_85C_1v89 | extracted |
| I to Q swing imbalance across codes | within 1 dB | 0.29 dB | ff_85C_1v89 | extracted |
| supply current while locked | at most 14 mA | 10.44 mA | tt_27C_1v80 | extracted |
| model against transistors, phase difference at five fine-code pairs | within 4 deg | 2.69 deg | ff_85C_1v89 | model against extracted |
| stretch: lock at 4.70 and 5.06 GHz | under 1 deg | 0.24 deg | ss_m40C_1v71, 5.06 GHz | extracted |
| stretch: untrimmed quadrature error | within 1.5 deg | -0.004 deg | ff_85C_1v89 | extracted |

The project holds its own rows for the budgets of the plan and the cases of its reviews, and every one is met at every corner in the same run:

| own row | limit | worst | corner |
|---|---|---|---|
| bias settled, supply current over the first and last 20 ns | within 1% | 0.11% | tt_27C_1v80 |
| chosen band against half the carrier, 4.88 GHz | within 1.9% | +1.42% | tt_27C_1v80 |
| locked tank swing, peak differential | at least 500 mV | 744 mV | tt_27C_1v80 |
| LO swing in the lowest band, carrier off | at least 250 mV | 376 mV | ff_85C_1v89 |
| supply ripple at the trimmed pairs (0, 31) and (31, 0) | at most 2 deg | 0.077 deg | ss_m40C_1v71 |
| lock at every tuning pair and under ripple | locked | locked | every corner |
| LO swing at the tuning pairs, 4.80 and 4.96 GHz | at least 250 mV | 368 mV | ff_85C_1v89, 4.80 GHz |
| I to Q swing imbalance at the tuning pairs, 4.80 and 4.96 GHz | within 1 dB | 0.37 dB | ff_85C_1v89, 4.80 GHz |
| lock at the tuning pairs, 4.80 and 4.96 GHz | locked | locked | every corner |
| DC share of each tail that reaches the cross pair | 45 to 55% | 51.7% | ss_m40C_1v71 |
| quad drain potential, pair side against dump side | at most 50 mV | 32.5 mV | ff_85C_1v89 |
| least Vds above vdsat of every tail mirror and cascode | at least 50 mV | 94.6 mV | ss_m40C_1v71 |
| ibias pin below vdd | at least 0.4 V | 0.82 V | ss_m40C_1v71 |
| room inside the lock range at fine codes 0 and 31 on the three channels, from the model's fit | at least 0.7% | 0.72% | ss_m40C_1v71, 4.96 GHz |
| highest bias filter corner, AC with every gate it feeds | at most 1 MHz | 0.79 MHz | ff_85C_1v89 |
| least bias filter loss at 40 MHz | at least 30 dB | 32.9 dB | ff_85C_1v89 |

The planted faults of `signoff/ditphase.toml` are caught in the same run: the Q core taking the carrier unswapped (schematic and layout) fails the quadrature row at 90 degrees, and the quad's coupling MIMs entered as 6 um instead of 16 um shrink the lock range that the model's fit measures, so the lock margin falls to -0.03% to 0.65% against 0.7%.

The drawn core is signed off on its own by `signoff run signoff/dividers.toml`, whose last line is SIGNOFF PASS on this commit:

| check | result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS against the xschem netlist | 282 devices and 23 ports match |
| extraction | 2348 fF of wiring capacitance in all |
| core quadrature error (the dividers with their coils, the bias block and buffer loads, 4.88 GHz) | -0.005 deg worst, within 3 deg at every corner |
| planted layout fault (carriers drawn straight across the gap) | caught by LVS |
| area | 41,378 um² (459 x 90 um) |

![I and Q outputs at the typical corner](doc/lo_tt.png)

The plot shows the last 2 ns of `make lo` (extracted dividers, tt_27C_1v80, 4.88 GHz, fine codes 16 and 16, band 1).

## Commands

You need ngspice, xschem, Magic, netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3, and `signoff`, the project's sign-off command, whose last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. `make lo` and `make test` install the pinned Python packages of `requirements.txt` (numpy, pytest and matplotlib) before they run.

| command | what it does |
|---|---|
| `make lo` | The whole circuit at 4.88 GHz at the typical corner. It prints the chosen band, lock, phase difference, swings and supply current, and writes `build/lo.png`. |
| `make test` | The project's tests, then `signoff run` on each configuration in `signoff/`, then the pending list. This is the CI test command. |
| `make layout` | Draws the `dividers` cell into `build/layout/dividers.gds` with `layout/dividers.tcl`. |
| `make extracted` | Extracts the drawn dividers into `build/extracted/dividers.spice` for the runs outside sign-off. |
| `make model` | Compiles the phase-domain model `model/ilfd_adler.va` with OpenVAF into `build/model/ilfd_adler.osdi`. |
| `make crossings` | The quadrature and tuning benches at the corner crossings, on the extracted dividers (outside CI). |
| `make powerup` | The `powerup` bench through `signoff sim`: a 1.5 us run from a 1 ns supply ramp at tt and ss (outside CI). |
| `make lockrange` | The `model` bench through `signoff sim` at one corner (`CORNER=...`): band, fine range, one-sided lock range by bisection on the carrier, the model's fit and its agreement (outside CI). |
| `make datasheet` | The tank noise bench and the phase-noise estimate at each corner, then the datasheet's curves from the model fits of the last `make signoff` (outside CI). |
| `make netlists` | Netlists of the leaf blocks from xschem into `build/netlists/`. |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V with digital ripple |
| carrier_p, carrier_n | input | 300 mV peak per side behind 50 ohm, AC-coupled and unterminated on chip |
| ibias | input | 100 uA sunk into a diode-connected nfet_01v8, 0.82 V or more below vdd |
| band1, band0 | input | static, 0 or vdd, same code for both dividers |
| fine_i4 to fine_i0, fine_q4 to fine_q0 | input | static, 0 or vdd, one 5-bit code per divider |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | output | CML pairs, each loading a passive mixer quad of four nfet_01v8 gates, W 16 um, L 0.15 um |

## Design

Each divider (`ilfd`) is a cross-coupled nfet_01v8 pair (W 40 um) on a centre-tapped 5 nH coil with a Q of 8 at 2.44 GHz. The pair's common source `s` is fed by a switching quad of four nfet_01v8 devices (W 24 um each). The two devices whose gates take the in-phase carrier drain into `s`, and the two that take the antiphase carrier drain into `sd`. A replica of the cross pair, with its gates on the tank and its drains on the centre tap, holds `sd` at the potential of `s`, so the quad's halves see equal drain voltages and switching alone sets the split. The carrier switches the whole 3 mA tail from one side to the other, so the pair receives the tail current times a square wave at the carrier frequency. The quad gates are AC-coupled through 16 um MIMs and biased through res_high_po. A cascoded tail of three W 100 um, L 0.5 um devices, 30 times the bias reference, feeds the quad.

Each tank carries a fixed MIM pair, a 2-bit band bank and a 5-bit binary fine bank. A band unit is a MIM from each tank node to an nfet_01v8 switch (W 20 um) whose drain and source are held at vss by res_high_po. The LSB is one unit with 8.17 um MIMs, and the MSB is two units with 8.17 x 8.45 um MIMs, so the MSB step is about 2.1 LSB steps. A fine unit is three MIMs: a 2.1 um square from each tank node to the switch's drain and source, and a 2 um square across the switch, so the step is a ratio of MIMs. Bit k has 2^k units that share one switch of 2 um per unit, and every MIM is its own instance.

The bias block sinks ibias into a W/L 8 diode and mirrors it through a pfet_01v8 mirror on vdd into a low-voltage cascode reference (`vtail`) and a ladder that sets `vcasc`, `vquad` and `vbuf`. Each line reaches the dividers and buffers through a res_high_po and MIM filter. The CML buffers are AC-coupled nfet_01v8 pairs (W 40 um) with about 200 ohm res_high_po loads and a 2 mA cascoded tail, sized so that the pair switches the whole tail at the least tank swing.

The layout (`layout/dividers.tcl`) places the kit's Magic device generators and draws straight metal. Each core's fine bank is a 3 x 13 array of units with bit 0 at its centre, every other bit mirrored about the centre in both directions, and dummy units at both ends. The band bank places its LSB unit between the two MSB units, with dummies outside. The Q core is the mirror image of the I core. Both carrier lines reach both quads with equal length, layers and via counts, and they swap once, symmetrically, in the gap between the cores. The tank ports leave on met5 at the top edge towards the coils.

![Layout of the dividers cell](doc/layout.png)

The picture shows `build/layout/dividers.gds` of this commit, drawn by `scripts/plot_layout.py`.

The design starts from the published divider described in *Double-balanced injection-locked divider for dual-phase generation with tunable phase difference* (Sections II and III), built in 0.18 um CMOS with varactor tuning, one shared switching pair and an on-chip balun divider. This design changes it for SKY130 as follows.

| change | reason |
|---|---|
| each divider owns its switching quad | the two dividers are identical cells and the Q polarity is a wire swap, at the price of the dumped half of each tail |
| the dumped half drains into a replica of the cross pair | a dump into the supply leaves the quad's halves at unequal drain voltages, and channel-length modulation then sets the split instead of switching |
| MIM banks with nfet_01v8 switches instead of varactors | a digital code does not pick up supply ripple the way a varactor's control voltage does |
| fine unit of three MIMs with a shared switch per bit | the kit's Magic generator draws no MIM below 2 um, and the ratio of two small MIMs gives a 2 fF step |
| band search at start-up | the MIM and MOS corners move f0 by about 12% between ss and ff, more than twice the lock range |
| res_high_po and MIM filtered bias, AC-coupled quad gates | the quad's switching ratio stays independent of the carrier's DC level and the supply ripple |
| differential carrier from outside, no balun divider | the receiver's synthesizer delivers a differential carrier |

The phase-domain model (`model/ilfd_adler.va`) describes each divider by the strong-injection form of Adler's equation, dtheta/dt = dw - (w0/2Q) K sin(theta)/(1 + K cos(theta)), with theta held on a 1 F node because OpenVAF integrates only through `ddt`, and the output at half the injection phase. The `model` bench (`benches/model.py`) fits it at each corner from 20 transistor runs of the extracted circuit, four at a time: a band search, five fine-code pairs at 4.88 GHz that each free-run for 30 ns before the carrier starts, and seven bisection steps on each side of the lock range. It takes f0 at each code, the lock range on each side and K from the locked to free-running tank swings, then compares the model with the transistors at the five pairs. The fitted K is 0.39 to 0.44, below the 2/pi of ideal switching. `doc/datasheet.rst` holds the model's curves, the lock range against carrier and code, the band plan, the phase-noise estimate and what this kit changed in the published divider.

Every bench selects the band as a receiver's coarse calibration would. With the carrier off and both fine codes at 16, one transient steps through the four band codes (10 ns start, then 8 ns a code), and the band whose free-running frequency lies nearest half the carrier is kept. The search stops the run, rather than pick a band, when a window has too few crossings or too little swing. The measured transient follows with the carrier on.

## Records

Free-running frequency of each band code with both fine codes at 16, carrier off (GHz), and the band each channel selects, from the band searches of the lock bench in the sign-off run above (extracted dividers):

| corner | band 0 | band 1 | band 2 | band 3 | 4.80 GHz | 4.88 GHz | 4.96 GHz |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2.574 | 2.475 | 2.380 | 2.301 | band 2, -0.85% | band 1, +1.42% | band 1, -0.22% |
| ss_m40C_1v71 | 2.435 | 2.338 | 2.245 | 2.169 | band 0, +1.45% | band 0, -0.21% | band 0, -1.82% |
| ff_85C_1v89 | 2.723 | 2.622 | 2.524 | 2.443 | band 3, +1.81% | band 3, +0.14% | band 3, -1.47% |

The steps are 4.0%, 4.0% and 3.4% of f0. One band moves by 11.8% from ss to ff on the extracted core, and the channels add 3.3%, so the four bands must cover about 15%. Two binary bits cannot make three equal steps, so a channel in the middle of a 4.0% step is left 2.0% off, and the fine range is sized for that.

Other records, each from the run named:

| quantity | value | run |
|---|---|---|
| tank wiring capacitance that extraction adds, per node | 129.3 fF on ti_p and tq_p, 137.3 fF on ti_n and tq_n, against an estimate of 30 fF on the schematic. About 50 fF per node is MIM fringe that extraction counts as wiring. | `signoff extract signoff/dividers.toml dividers` |
| carrier wiring capacitance | 54.1 fF on carrier_p, 54.4 fF on carrier_n | the same extraction |
| fine range, code 0 to 31, free-running in the band the 4.88 GHz search picks | 3.21% of f0 at tt (2.5242 to 2.4446 GHz), 3.84% at ss, 2.50% at ff. The range follows the MIM corner, because near lock the coil pins the tank capacitance. | `make lockrange CORNER=...` (the model bench), extracted dividers |
| one-sided lock range, fine codes 16, above and below the free-running frequency | +4.13% and -4.94% of f0 at tt (4.711 to 5.160 GHz), +4.25% and -5.29% at ss, +4.12% and -4.64% at ff, each edge to 0.1% of the carrier by seven bisection steps. This is below the plan's 5.0% budget. The band offset plus the fine detuning of code 0 or 31 still stays at least 0.72% inside it on all three channels (least at ss, 4.96 GHz, code 31), the own row `lock_margin`, and every edge-channel row is met. | the model bench of the sign-off run, extracted dividers |
| power-up from a 1 ns supply ramp, 1.5 us | locked in quadrature at 1.5 us at tt and ss (error 0.003 and 0.006 deg). Supply current at 0.5, 1.0 and 1.5 us: 3.63, 10.00 and 10.50 mA at tt, 1.58, 8.90 and 10.19 mA at ss. 13 min 24 s wall for both corners side by side. | `make powerup` (the `powerup` bench through `signoff sim`), extracted dividers |
| bias filter corners, AC with every gate they feed | vtail 0.54 to 0.79 MHz, vcasc, vquad and vbuf lower; 32.9 dB or more at 40 MHz | `filters` bench of the sign-off run |
| where the mismatch error comes from, 30 samples at tt | The LO error is 1.16 deg at 3 sigma. The buffers add 1.12 deg of it (LO error less tank error). At the tanks the error is 0.63 deg and follows the free-running mismatch of the dividers (3 sigma 0.064% of f0) at -9.7 deg per % with a correlation of -0.99, so the quads and cross pairs leave about 0.08 deg. | `tank_error_deg`, `error_deg` and `free_running_mismatch_pct` of the mismatch samples in the sign-off run |
| CPU time of each bench at tt, extracted | quadrature 37 s, lock 176 s (five carrier frequencies), tuning 207 s (three channels), supply 98 s, filters 4 s, model 10.0 CPU minutes in 3 min 55 s wall (20 runs of 80 ns, four at a time, about 30 s each); one 50 ns whole-circuit run takes about 18 s | `signoff sim signoff/ditphase.toml BENCH --corner tt_27C_1v80 --samples 0` |
| whole sign-off run | `ditphase`: spec 741 s and faults 282 s on 8 cores, with `make powerup` running beside it. `dividers`: DRC 7 s, LVS 3 s, extraction 3 s, core bench 28 s, fault 4 s | `make signoff` |
| CI wall time | 16 min 9 s (105 CPU minutes), exit 0, 187 project tests passed, last sign-off lines SIGNOFF PASS for `ditphase` and SIGNOFF PASS for `dividers`; the figures equal those of the local sign-off run above | `bash .ci/run` on a clean clone of commit 911c6b3 with an empty HOME |

Crossings, run once by `make crossings` on the extracted dividers, with every row of the quadrature and tuning benches that holds at every corner:

| crossing | quadrature error | tuning pairs at 4.88 GHz | least LO swing | largest imbalance | band offset at 4.88 GHz | least tail margin | lock at every pair, 4.80 to 4.96 GHz |
|---|---|---|---|---|---|---|---|
| ss, 85 C, 1.71 V, high passives | -0.001 deg | 52.2 and 127.8 deg | 483 mV | 0.27 dB | -0.43% | 84 mV | yes |
| ff, -40 C, 1.89 V, low passives | -0.006 deg | 66.7 and 113.3 deg | 369 mV | 0.20 dB | +0.59% | 166 mV | yes |
| ff, 85 C, 1.71 V, low passives | -0.004 deg | 67.1 and 112.9 deg | 358 mV | 0.35 dB | +0.12% | 121 mV | yes |
| ss, -40 C, 1.71 V, low passives | -0.001 deg | 67.5 and 112.5 deg | 360 mV | 0.25 dB | +0.46% | 119 mV | yes |
| ff, 85 C, 1.89 V, high passives | -0.001 deg | 53.4 and 126.6 deg | 481 mV | 0.51 dB | -0.36% | 153 mV | yes |
| tt, 27 C, 1.80 V, high passives | -0.003 deg | 53.6 and 126.4 deg | 480 mV | 0.30 dB | -0.28% | 128 mV | yes |
| tt, 27 C, 1.80 V, low passives | -0.002 deg | 67.3 and 112.7 deg | 367 mV | 0.21 dB | +0.31% | 153 mV | yes |

Every one of those rows is met at every crossing. The passives decide the band frequencies and the tuning reach, as on the first cut. The first crossings run, on the schematic with a narrower quad, lost lock at ss, 85 C and 1.71 V on the 4.80 GHz channel (`doc/failures.rst`).

`doc/failures.rst` keeps the design failures met so far, and `doc/design_review.rst` the review findings with the runs that cover them. `signoff/pending` is empty: every row of the specification is built and met at every corner.
