# ditphase

ditphase is a quadrature LO generator IP for a 2.4 GHz low-IF receiver in SKY130. Two double-balanced divide-by-2 injection-locked LC dividers take a differential carrier of 4.80 to 4.96 GHz and deliver two LO pairs at half that frequency, 90 degrees apart. The Q divider receives the carrier with its polarity swapped, so the two lock in quadrature. Each divider's tail is a switching quad that steers the whole tail current with the carrier, so switching sets the injection ratio and not device size. Detuning the two tanks in opposite directions with the 5-bit fine codes trims the angle. Each divider may lock in either of two states, so the phase difference is defined modulo 180 degrees and the receiver's baseband resolves the sign.

```
carrier_p/n ──┬──────────────► ilfd I ── coil I ── cml_buffer I ──► lo_i_p/n ─► mixer quad I
 (50 ohm)     └──(swapped)───► ilfd Q ── coil Q ── cml_buffer Q ──► lo_q_p/n ─► mixer quad Q
ibias, vmix ─► bias ── vtail, vcasc, vquad ─► both ilfd    vbuf, vgate ─► both buffers
band1, band0 ─► both ilfd      fine_i4..0 ─► ilfd I      fine_q4..0 ─► ilfd Q
```

Each buffer drives the gates of its mixer quad through coupling MIMs, onto a gate bias that follows the mixer switches' threshold above the mixer's common mode (`vmix`), so the LO switches the receiver's own passive mixer at every corner.

## Results

Both divider cores are drawn in Magic, so every figure below simulates the extracted `dividers` cell (capacitance only) with the bias block, the buffers, the top level and the coil pair from their schematics, junction areas and estimated wire loads outside the drawn core. Every bench drives the receiver's own mixer quads (one 50 ohm RF source for both, 1 kohm and 0.5 pF IF loads, mixer common mode 0.5 V) and runs with the coils coupled by +0.1% unless a row says otherwise. The figures come from one `signoff run signoff/ditphase.toml` on this commit, whose last line is SIGNOFF OPEN: every row is met at every corner except the own row `tuning_gain_match`, which `signoff/pending` lists as out of reach with its three attempts (`doc/attempts`). The model row compares the model, fitted at each corner, with the same extracted transistors. The worst value over the three corners is shown, with the corner where it occurs.

| figure | limit | worst | corner | source |
|---|---|---|---|---|
| lock at 4.80, 4.88 and 4.96 GHz, drift over the last 20 ns | under 1 deg | 0.084 deg | ss_m40C_1v71, 4.80 GHz | extracted |
| untrimmed quadrature error, equal fine codes, 4.88 GHz | within 3 deg | -0.533 deg | tt_27C_1v80 | extracted |
| untrimmed quadrature error, mean plus and minus 3 sigma, 30 samples | within 6 deg | +0.38 deg (-1.28 deg) | tt_27C_1v80 | extracted, mismatch |
| phase difference at the pair that lowers it, (0, 31) or (31, 0) | at most 75 deg | 67.8 deg | ff_85C_1v89 | extracted |
| phase difference at the pair that raises it | at least 105 deg | 111.5 deg | ff_85C_1v89 | extracted |
| drift at the tuning pairs | under 1 deg | 0.088 deg | ss_m40C_1v71 | extracted |
| phase-difference ripple, 20 mV peak at 40 MHz on vdd, largest of three pairs | at most 2 deg | 0.076 deg | ff_85C_1v89 | extracted |
| least LO swing at the mixer gates across codes | at least 250 mV | 782 mV | ff_85C_1v89 | extracted |
| I to Q swing imbalance across codes | within 1 dB | 0.50 dB | tt_27C_1v80 | extracted |
| supply current while locked | at most 14 mA | 11.91 mA | tt_27C_1v80 | extracted |
| model against transistors, phase difference at five fine-code pairs | within 4 deg | 0.84 deg | ss_m40C_1v71 | model against extracted |
| stretch: lock at 4.70 and 5.06 GHz | under 1 deg | 0.082 deg | ss_m40C_1v71, 5.06 GHz | extracted |
| stretch: untrimmed quadrature error | within 1.5 deg | -0.533 deg | tt_27C_1v80 | extracted |

The project holds its own rows for the budgets of the plan and the cases of its reviews, in the same run. The rows marked new came with the receiver's mixer and the coil pair; the last column names the bench of the run that gives each figure:

| own row | limit | worst | corner | bench |
|---|---|---|---|---|
| bias settled, supply current over the first and last 20 ns | within 1% | 0.08% | tt_27C_1v80 | quadrature |
| chosen band against half the carrier, 4.88 GHz | within 1.9% | 1.43% | tt_27C_1v80 | quadrature |
| locked tank swing, peak differential | at least 500 mV | 725 mV | tt_27C_1v80 | quadrature |
| LO swing in the lowest band, carrier off | at least 250 mV | 720 mV | ff_85C_1v89 | quadrature |
| supply ripple at the trimmed pair (0, 31) | at most 2 deg | 0.075 deg | ff_85C_1v89 | supply |
| supply ripple at the trimmed pair (31, 0) | at most 2 deg | 0.076 deg | ff_85C_1v89 | supply |
| lock at every tuning pair | locked | locked | tt_27C_1v80 | tuning |
| lock under ripple | locked | locked | tt_27C_1v80 | supply |
| LO swing at the tuning pairs, 4.80 and 4.96 GHz | at least 250 mV | 746 mV | ff_85C_1v89, 4.80 GHz | tuning |
| I to Q swing imbalance at the tuning pairs, 4.80 and 4.96 GHz | within 1 dB | 0.45 dB | ff_85C_1v89, 4.96 GHz | tuning |
| lock at the tuning pairs, 4.80 and 4.96 GHz | locked | locked | tt_27C_1v80, 4.80 GHz | tuning |
| DC share of each tail that reaches the cross pair | 45 to 55% | 52.0% | ss_m40C_1v71 | quadrature |
| quad drain potential, pair side against dump side | at most 50 mV | 32.1 mV | tt_27C_1v80 | quadrature |
| least Vds above vdsat of every tail mirror and cascode | at least 50 mV | 94.6 mV | ss_m40C_1v71 | quadrature |
| ibias pin below vdd | at least 0.4 V | 0.82 V | ss_m40C_1v71 | quadrature |
| room inside the lock range at fine codes 0 and 31 on the three channels, from the model's fit | at least 0.7% | 0.72% | ss_m40C_1v71 | model |
| highest bias filter corner, AC with every gate it feeds | at most 1 MHz | 0.82 MHz | ff_85C_1v89 | filters |
| least bias filter loss at 40 MHz | at least 30 dB | 32.9 dB | ff_85C_1v89 | filters |
| conversion gain of each quad against its twin in the ideal-LO pair, equal codes (new) | within 1 dB | 0.45 dB | ff_85C_1v89 | quadrature |
| the same at vmix 0.4 and 0.6 V (new) | within 1 dB | 0.51 dB | ff_85C_1v89, vmix 0.4 V | quadrature |
| I to Q conversion-gain match, equal codes (new) | within 0.1 dB | 0.006 dB | tt_27C_1v80 | quadrature |
| conversion gain against the twin at the tuning pairs (new) | within 1 dB | 0.67 dB | ss_m40C_1v71 | tuning |
| I to Q conversion-gain match at the tuning pairs (new, open: out of reach) | within 0.1 dB | 0.339 dB, missed | ss_m40C_1v71 | tuning |
| image rejection at equal codes, coils at -0.1% and +0.1% (new) | at least 40 dB | 45.8 dB | tt_27C_1v80, coils at +0.1% | quadrature |
| mean gate level, last IF period against the one before (new) | within 5 mV | 0.38 mV | tt_27C_1v80 | quadrature |
| untrimmed quadrature error, coils at -0.1% and +0.1% (new) | within 3 deg | -0.533 deg | tt_27C_1v80, coils at +0.1% | quadrature |
| pair that lowers the difference, coils at -0.1% and +0.1% (new) | at most 75 deg | 68.5 deg | ff_85C_1v89, coils at -0.1% | tuning |
| pair that raises the difference, coils at -0.1% and +0.1% (new) | at least 105 deg | 111.5 deg | ff_85C_1v89, coils at +0.1% | tuning |

The I to Q gain match at the extreme tuning pairs is a property of the receiver's mixer rather than of the LO: two 50% quads on one RF node load each other unevenly away from quadrature, and the ideal-LO reference pair driven at the same 54.6 and 124.6 degrees differs by 0.309 dB (`signoff sim signoff/ditphase.toml quadrature --corner ss_m40C_1v71 --at ref_angle_deg=54.57,124.57`). At equal codes the match is 0.006 dB or better.

The planted faults of `signoff/ditphase.toml` are caught in the same run: the Q core taking the carrier unswapped (schematic and layout) fails the quadrature row at 90 degrees, and the quad's coupling MIMs entered as 6 um instead of 16 um shrink the lock range that the model's fit measures, so the lock margin falls to 0.16% to 0.66% against 0.7%.

The drawn core is signed off on its own by `signoff run signoff/dividers.toml`, whose last line is SIGNOFF PASS on this commit:

| check | result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS against the xschem netlist | 282 devices and 23 ports match |
| extraction | 2341 fF of wiring capacitance in all |
| core quadrature error (the dividers with their coils coupled by +0.1%, the bias block and buffer loads, 4.88 GHz) | -0.493 deg worst, within 3 deg at every corner |
| planted layout fault (carriers drawn straight across the gap) | caught by LVS |
| area | 41,167 um² |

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
| `make coupling` | The quadrature bench at tt with the coils coupled by -1%, -0.3%, -0.1%, 0, 0.1%, 0.3% and 1%, through `signoff sim`, printing the error, image rejection and gain match of each (outside CI). |
| `make netlists` | Netlists of the leaf blocks from xschem into `build/netlists/`. |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V with digital ripple |
| carrier_p, carrier_n | input | 300 mV peak per side behind 50 ohm, AC-coupled and unterminated on chip |
| ibias | input | 100 uA sunk into a diode-connected nfet_01v8, 0.82 V or more below vdd |
| band1, band0 | input | static, 0 or vdd, same code for both dividers |
| fine_i4 to fine_i0, fine_q4 to fine_q0 | input | static, 0 or vdd, one 5-bit code per divider |
| vmix | input | the mixer's common mode, the DC level of its RF and IF nodes, 0.4 to 0.6 V; it sinks 100 uA |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | output | mixer gate nodes, AC-coupled from the CML buffers and biased on `vgate`; each pair drives a passive mixer quad of four nfet_01v8 gates, W 16 um, L 0.15 um |

## Design

Each divider (`ilfd`) is a cross-coupled nfet_01v8 pair (W 40 um) on a centre-tapped coil with a Q of 8 at 2.44 GHz, which makes 5.0 nH with its lead. The two coils stand side by side above the core, 902 um apart for a coupling of 0.1%, and their model (`spice/coil.spice`) holds that coupling, each coil's capacitance to substrate and the leads' inductance, resistance and capacitance, with the values of the datasheet. The pair's common source `s` is fed by a switching quad of four nfet_01v8 devices (W 24 um each). The two devices whose gates take the in-phase carrier drain into `s`, and the two that take the antiphase carrier drain into `sd`. A replica of the cross pair, with its gates on the tank and its drains on the centre tap, holds `sd` at the potential of `s`, so the quad's halves see equal drain voltages and switching alone sets the split. The carrier switches the whole 3 mA tail from one side to the other, so the pair receives the tail current times a square wave at the carrier frequency. The quad gates are AC-coupled through 16 um MIMs and biased through res_high_po. A cascoded tail of three W 100 um, L 0.5 um devices, 30 times the bias reference, feeds the quad.

Each tank carries a fixed MIM pair, a 2-bit band bank and a 5-bit binary fine bank. A band unit is a MIM from each tank node to an nfet_01v8 switch (W 20 um) whose drain and source are held at vss by res_high_po. The LSB is one unit with 8.17 um MIMs, and the MSB is two units with 8.17 x 8.45 um MIMs, so the MSB step is about 2.1 LSB steps. A fine unit is three MIMs: a 2.1 um square from each tank node to the switch's drain and source, and a 2 um square across the switch, so the step is a ratio of MIMs. Bit k has 2^k units that share one switch of 2 um per unit, and every MIM is its own instance.

The bias block sinks ibias into a W/L 8 diode and mirrors it through a pfet_01v8 mirror on vdd into a low-voltage cascode reference (`vtail`), a ladder that sets `vcasc` and `vquad`, a density replica of the buffer pair on a res_high_po that sets `vbuf` (1.25 V at tt), and a replica of one mixer switch finger (nfet_01v8, W 8 um, L 0.15 um) at 100 uA with its source on `vmix`, which sets `vgate`. Each line reaches the dividers and buffers through a res_high_po and MIM filter. The CML buffers are AC-coupled nfet_01v8 pairs (W 40 um) with 400 ohm res_high_po loads and a 2.5 mA tail mirror without a cascode, so that the drains can fall to about 0.8 V, and a 2.4 um MIM from each gate to the opposite drain cancels the pair's Miller load on the tank. Each drain reaches its mixer gate through a 0.5 pF MIM, and a 5.3 kohm res_high_po biases the gate from `vgate`, one threshold above the mixer's common mode.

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

The phase-domain model (`model/ilfd_adler.va`) describes each divider by the strong-injection form of Adler's equation, dtheta/dt = dw - (w0/2Q) K sin(theta)/(1 + K cos(theta)), with theta held on a 1 F node because OpenVAF integrates only through `ddt`, and the output at half the injection phase. The `model` bench (`benches/model.py`) fits it at each corner from 20 transistor runs of the extracted circuit, four at a time: a band search, five fine-code pairs at 4.88 GHz that each free-run for 30 ns before the carrier starts, and seven bisection steps on each side of the lock range. It takes f0 at each code and the lock range on each side, and K from the transistors' phase difference at the pair (8, 24), then compares the model with the transistors at the five pairs, with the coils uncoupled. K is 0.30 to 0.46, below the 2/pi of ideal switching. The locked to free-running swing ratio gives K values that run the other way over the corners, so it is printed (`k_swing`) but no longer fixes the law's shape. `doc/datasheet.rst` holds the model's curves, the lock range against carrier and code, the band plan, the phase-noise estimate and what this kit changed in the published divider.

Every bench selects the band as a receiver's coarse calibration would. With the carrier off and both fine codes at 16, one transient steps through the four band codes (10 ns start, then 8 ns a code), and the band whose free-running frequency lies nearest half the carrier is kept. The search stops the run, rather than pick a band, when a window has too few crossings or too little swing. The measured transient follows with the carrier on.

## Records

Free-running frequency of each band code with both fine codes at 16, carrier off (GHz), and the band each channel selects, from the band searches of the lock bench in the sign-off run above (extracted dividers):

| corner | band 0 | band 1 | band 2 | band 3 | 4.80 GHz | 4.88 GHz | 4.96 GHz |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2.574 | 2.475 | 2.380 | 2.301 | band 2, -0.85% | band 1, +1.43% | band 1, -0.22% |
| ss_m40C_1v71 | 2.449 | 2.351 | 2.257 | 2.179 | band 0, +2.03% | band 0, +0.36% | band 0, -1.25% |
| ff_85C_1v89 | 2.707 | 2.607 | 2.511 | 2.431 | band 3, +1.29% | band 3, -0.38% | band 2, +1.26% |

The steps are 4.0%, 4.0% and 3.4% of f0, and the typical corner sits within 0.02% of the bands before the receiver change, because the core's fixed MIMs were cut to make room for the coils' and leads' own capacitance. That capacitance does not follow the MIM corner, so one band now moves by 10.5% from ss to ff (11.8% before). The 4.80 GHz channel at ss sits 2.03% above band 0, past the 1.9% that the `band_offset` row holds at 4.88 GHz, which the lock margin at that channel absorbs (0.72%, the least of all channels and codes). Two binary bits cannot make three equal steps, so a channel in the middle of a step is left about 2% off, and the fine range is sized for that.

Other records, each from the run named:

| quantity | value | run |
|---|---|---|
| tank wiring capacitance that extraction adds, per node | 126.0 fF on ti_p and tq_p, 134.0 fF on ti_n and tq_n. About 50 fF per node is MIM fringe that extraction counts as wiring. | `signoff run signoff/dividers.toml` (its extracted netlist) |
| carrier wiring capacitance | 54.1 fF on carrier_p, 54.4 fF on carrier_n | the same extraction |
| fine range, code 0 to 31, free-running in the band the 4.88 GHz search picks | 3.20% of f0 at tt, 3.83% at ss, 2.48% at ff. The range follows the MIM corner, because near lock the coil pins the tank capacitance. | the model bench of the sign-off run, extracted dividers |
| one-sided lock range, fine codes 16, above and below the free-running frequency | +4.43% and -5.08% of f0 at tt, +4.45% and -5.33% at ss, +4.28% and -4.76% at ff, each edge to 0.1% of the carrier by seven bisection steps, with the coils uncoupled. This is below the plan's 5.0% budget above f0. The band offset plus the fine detuning of code 0 or 31 stays at least 0.72% inside it on all three channels (least at ss, 4.80 GHz, code 31), the own row `lock_margin`. | the model bench of the sign-off run, extracted dividers |
| power-up from a 1 ns supply ramp, 1.5 us | locked in quadrature at 1.5 us at tt and ss (error +0.53 and +0.41 deg with the coils at +0.1%). Supply current at 0.5, 1.0 and 1.5 us: 4.04, 10.66 and 11.68 mA at tt, 2.15, 9.55 and 11.37 mA at ss, so at 1.5 us the current at tt is still 1.9% below the 11.9 mA of the operating point. About 16 minutes wall for both corners side by side, beside the other runs of this change. | `make powerup` (the `powerup` bench through `signoff sim`), extracted dividers |
| bias filter corners, AC with every gate they feed | vtail 0.54 to 0.82 MHz, vcasc, vquad and vbuf lower; 32.9 dB or more at 40 MHz. `vgate` is left out: the reference's modulation reaches it through the buffers' coupling MIMs, and it feeds no mirror gate. | `filters` bench of the sign-off run |
| where the mismatch error comes from, 30 samples at tt | The LO error is -0.45 deg on average (the coils' +0.1% coupling) and 0.83 deg at 3 sigma. The buffers add 0.60 deg at 3 sigma (LO error less tank error). At the tanks the error is 0.52 deg at 3 sigma and follows the free-running mismatch of the dividers (3 sigma 0.044% of f0) at -11.7 deg per % with a correlation of -0.99. | `tank_error_deg`, `error_deg` and `free_running_mismatch_pct` of the mismatch samples in the sign-off run |
| CPU time of the sign-off run | 199 CPU minutes for both configurations on 8 cores (`make signoff`, with `make powerup` running beside it), of which the two power-up runs take part. The model bench makes 20 runs of 80 ns, four at a time. | `make signoff` |
| whole sign-off run | `ditphase`: spec 1277 s and faults 529 s on 8 cores, with `make powerup` running beside it. `dividers`: DRC 7 s, LVS 3 s, extraction 3 s, core bench 46 s, fault 4 s | `make signoff` |
| CI wall time | 23 min 41 s (167 CPU minutes), exit 0, 234 project tests passed and 1 listed miss (xfail), last sign-off lines SIGNOFF OPEN for `ditphase` (only `tuning_gain_match` open, out of reach) and SIGNOFF PASS for `dividers`; spec 918 s and faults 372 s for `ditphase` | `bash .ci/run` on a clean clone with an empty HOME |

Quadrature error against the coupling of the two coils at tt, equal fine codes, 4.88 GHz, from one `make coupling` run (the quadrature bench through `signoff sim`, extracted dividers, band 1 in every run):

| coupling | quadrature error | image rejection | I to Q gain match |
|---|---|---|---|
| -1% | +5.34 deg | 25.7 dB | -0.068 dB |
| -0.3% | +1.59 deg | 36.2 dB | -0.021 dB |
| -0.1% | +0.53 deg | 45.8 dB | -0.007 dB |
| 0 | -0.002 deg | 92.0 dB | -0.000 dB |
| +0.1% | -0.53 deg | 45.8 dB | +0.006 dB |
| +0.3% | -1.60 deg | 36.2 dB | +0.020 dB |
| +1% | -5.35 deg | 25.7 dB | +0.068 dB |

The error follows the coupling at about -5.3 degrees per percent in either sign, and the limiting buffers keep the tanks' loss split out of the gain match. At the datasheet's 0.1% the image rejection is 45.8 dB; at 0.3% it falls below the 40 dB row.

Crossings, run once by `make crossings` on the extracted dividers after this change, with every row of the quadrature and tuning benches that holds at every corner (coils at +0.1%; the gain figure is the largest of each quad over its twin, equal codes and tuning pairs):

| crossing | quadrature error | tuning pairs at 4.88 GHz | least LO swing | largest imbalance | band offset at 4.88 GHz | least tail margin | gain over the twin | least image rejection | lock at every pair, 4.80 to 4.96 GHz |
|---|---|---|---|---|---|---|---|---|---|
| ss, 85 C, 1.71 V, high passives | -0.42 deg | 52.8 and 126.4 deg | 892 mV | 0.49 dB | +0.16% | 84 mV | +0.82 dB | 48.8 dB | yes |
| ff, -40 C, 1.89 V, low passives | -0.34 deg | 67.8 and 111.5 deg | 764 mV | 0.29 dB | +0.01% | 166 mV | +0.72 dB | 48.7 dB | yes |
| ff, 85 C, 1.71 V, low passives | -0.34 deg | 67.5 and 111.8 deg | 729 mV | 0.46 dB | -0.41% | 121 mV | +0.59 dB | 50.2 dB | yes |
| ss, -40 C, 1.71 V, low passives | -0.39 deg | 67.7 and 111.5 deg | 735 mV | 0.32 dB | -0.10% | 119 mV | +0.20 dB | 47.8 dB | yes |
| ff, 85 C, 1.89 V, high passives | -0.39 deg | 54.2 and 125.1 deg | 918 mV | 0.75 dB | +0.23% | 153 mV | +1.12 dB at the tuning pairs, missed | 49.2 dB | yes |
| tt, 27 C, 1.80 V, high passives | -0.41 deg | 54.5 and 124.7 deg | 925 mV | 0.48 dB | +0.30% | 128 mV | +0.94 dB | 48.3 dB | yes |
| tt, 27 C, 1.80 V, low passives | -0.36 deg | 67.8 and 111.5 deg | 739 mV | 0.40 dB | -0.20% | 146 mV | +0.46 dB | 48.8 dB | yes |

Every one of those rows is met at every crossing but two. The I to Q gain match at the tuning pairs is open at every crossing, as at the corners (0.13 to 0.40 dB). At ff, 85 C, 1.89 V with high passives the quads gain 1.12 dB over their twins at the tuning pairs, past the 1 dB own row `tuning_mixer_gain`: the high-resistance buffer loads raise the LO at the gates to 918 mV, against 782 mV at ff with low passives. That case is listed in `signoff/pending` (see `doc/failures.rst`). The passives decide the band frequencies and the tuning reach, as on the first cut. The first crossings run, on the schematic with a narrower quad, lost lock at ss, 85 C and 1.71 V on the 4.80 GHz channel (`doc/failures.rst`).

`doc/failures.rst` keeps the design failures met so far, `doc/attempts` the three attempts at the open row, and `doc/design_review.rst` the review findings with the runs that cover them. `signoff/pending` holds one row, `tuning_gain_match`, out of reach with its best figure; every other row of the specification and of the project is built and met at every corner. One project test is a listed miss (`xfail`): `test_band_search_fails_without_tank_kick`, because the tanks now start without their differential kick (`doc/failures.rst`).
