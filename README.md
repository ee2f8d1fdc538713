# ditphase

ditphase is a quadrature LO generator IP for a 2.4 GHz low-IF receiver in SKY130. Two double-balanced divide-by-2 injection-locked LC dividers take a differential carrier of 4.80 to 4.96 GHz and deliver two LO pairs at half that frequency, 90 degrees apart. The Q divider receives the carrier with its polarity swapped, so the two lock in quadrature. Each divider's tail is a switching quad that steers the whole tail current with the carrier, so switching sets the injection ratio and not device size. Detuning the two tanks in opposite directions with the 5-bit fine codes trims the angle. Each divider may lock in either of two states, so the phase difference is defined modulo 180 degrees and the receiver's baseband resolves the sign.

```
carrier_p/n ──┬──────────────► ilfd I ── coil I ── cml_buffer I ──► lo_i_p/n ─► mixer quad I
 (50 ohm)     └──(swapped)───► ilfd Q ── coil Q ── cml_buffer Q ──► lo_q_p/n ─► mixer quad Q
ibias, vmix, pd ─► bias ── vtail, vcasc, vquad ─► both ilfd    vbuf, vgate ─► both buffers
band1, band0 ─► both ilfd      fine_i4..0 ─► ilfd I      fine_q4..0 ─► ilfd Q
```

Each buffer drives the gates of its mixer quad through coupling MIMs, onto a gate bias that follows the mixer switches' threshold above the mixer's common mode (`vmix`), so the LO switches the receiver's own passive mixer at every corner.

## Results

Both divider cores are drawn in Magic, so every figure below simulates the extracted `dividers` cell (capacitance only) with the bias block, the buffers, the top level and the coil pair from their schematics, junction areas and estimated wire loads outside the drawn core. Every bench drives the receiver's own mixer quads (one 50 ohm RF source for both, 1 kohm and 0.5 pF IF loads, mixer common mode 0.5 V) and runs with the coils' windings coupled by +0.097% (the closed circuits of the datasheet's coils and leads) unless a row says otherwise. The figures come from one `signoff run signoff/ditphase.toml` on this commit, whose last line is SIGNOFF OPEN: every row is met at every corner except two own rows that `signoff/pending` lists, `tuning_gain_match` (out of reach, four attempts) and `ripple_sidebands` (missed after four recorded attempts). The model row compares the model, fitted at each corner, with the same extracted transistors. The worst value over the three corners is shown, with the corner where it occurs.

| figure | limit | worst | corner | source |
|---|---|---|---|---|
| lock at 4.80, 4.88 and 4.96 GHz, drift over the last 20 ns | under 1 deg | 0.132 deg | ss_m40C_1v71, 4.80 GHz | extracted |
| untrimmed quadrature error, equal fine codes, 4.88 GHz | within 3 deg | -0.488 deg | tt_27C_1v80 | extracted |
| untrimmed quadrature error, mean plus and minus 3 sigma, 30 samples | within 6 deg | +0.51 deg (-1.37 deg) | tt_27C_1v80 | extracted, mismatch |
| phase difference at the pair that lowers it, (0, 31) or (31, 0) | at most 75 deg | 68.1 deg | ff_85C_1v89 | extracted |
| phase difference at the pair that raises it | at least 105 deg | 111.3 deg | ff_85C_1v89 | extracted |
| drift at the tuning pairs | under 1 deg | 0.132 deg | ss_m40C_1v71 | extracted |
| phase-difference ripple, 20 mV peak at 40 MHz on vdd, largest of three pairs | at most 2 deg | 0.065 deg | ff_85C_1v89 | extracted |
| least LO swing at the mixer gates across codes | at least 250 mV | 546 mV | ff_85C_1v89 | extracted |
| I to Q swing imbalance across codes | within 1 dB | 0.33 dB | tt_27C_1v80 | extracted |
| supply current while locked | at most 14 mA | 11.69 mA | tt_27C_1v80 | extracted |
| model against transistors, phase difference at five fine-code pairs | within 4 deg | 0.84 deg | ss_m40C_1v71 | model against extracted |
| stretch: lock at 4.70 and 5.06 GHz | under 1 deg | 0.131 deg | ss_m40C_1v71, 5.06 GHz | extracted |
| stretch: untrimmed quadrature error | within 1.5 deg | -0.488 deg | tt_27C_1v80 | extracted |

The project holds its own rows for the budgets of the plan and the cases of its reviews, in the same run. The rows marked new came with this release; the last column names the bench of the run that gives each figure. The power-down current and the wake-up come from the new `wake` bench, one 0.6 us transient a corner that starts from the power-down operating point (3.8 CPU minutes a corner run alone, 16.8 CPU minutes for the three corners in the sign-off run, where they share the cores). Its planted fault is caught by the filter bench in seconds. `gate_settled` now holds the gate level against the operating point's, which the same record already carries, so it adds no run.

| own row | limit | worst | corner | bench |
|---|---|---|---|---|
| bias settled, supply current over the first and last 20 ns | within 1% | 0.03% | tt_27C_1v80 | quadrature |
| chosen band against half the carrier, 4.88 GHz | within 1.9% | 1.40% | tt_27C_1v80 | quadrature |
| locked tank swing, peak differential | at least 500 mV | 711 mV | tt_27C_1v80 | quadrature |
| LO swing in the lowest band, carrier off | at least 250 mV | 495 mV | ff_85C_1v89 | quadrature |
| supply ripple at the trimmed pair (0, 31) | at most 2 deg | 0.065 deg | ff_85C_1v89 | supply |
| supply ripple at the trimmed pair (31, 0) | at most 2 deg | 0.063 deg | ff_85C_1v89 | supply |
| lock at every tuning pair | locked | locked | tt_27C_1v80 | tuning |
| lock under ripple | locked | locked | tt_27C_1v80 | supply |
| LO swing at the tuning pairs, 4.80 and 4.96 GHz | at least 250 mV | 524 mV | ff_85C_1v89, 4.80 GHz | tuning |
| I to Q swing imbalance at the tuning pairs, 4.80 and 4.96 GHz | within 1 dB | 0.47 dB | ss_m40C_1v71, 4.80 GHz | tuning |
| lock at the tuning pairs, 4.80 and 4.96 GHz | locked | locked | tt_27C_1v80, 4.80 GHz | tuning |
| DC share of each tail that reaches the cross pair | 45 to 55% | 51.8% | ss_m40C_1v71 | quadrature |
| quad drain potential, pair side against dump side | at most 50 mV | 31.0 mV | tt_27C_1v80 | quadrature |
| least Vds above vdsat of every tail mirror and cascode | at least 50 mV | 78.9 mV | ff_85C_1v89 | quadrature |
| least Vds above vdsat of the buffer pair over the last 20 ns, from the transient | at least 0 mV | 168.2 mV | ss_m40C_1v71 | quadrature |
| ibias pin below vdd | at least 0.4 V | 0.81 V | ss_m40C_1v71 | quadrature |
| room inside the lock range at fine codes 0 and 31 on the three channels, from the model's fit | at least 0.7% | 1.27% | ss_m40C_1v71 | model |
| highest bias filter corner, AC with every gate it feeds | at most 1 MHz | 0.82 MHz | ff_85C_1v89 | filters |
| least bias filter loss at 40 MHz | at least 30 dB | 32.9 dB | ff_85C_1v89 | filters |
| conversion gain of each quad against its twin in the ideal-LO pair, equal codes | within 1 dB | -0.25 dB | ss_m40C_1v71 | quadrature |
| the same at vmix 0.4 and 0.6 V | within 1 dB | -0.29 dB | ss_m40C_1v71, vmix 0.6 V | quadrature |
| I to Q conversion-gain match, equal codes | within 0.1 dB | 0.007 dB | ss_m40C_1v71 | quadrature |
| conversion gain against the twin at the tuning pairs | within 1 dB | -0.25 dB | ss_m40C_1v71 | tuning |
| I to Q conversion-gain match at the tuning pairs (open: out of reach) | within 0.1 dB | 0.138 dB, missed | ss_m40C_1v71 | tuning |
| image rejection at equal codes, coils at -0.097% and +0.097% | at least 40 dB | 46.0 dB | tt_27C_1v80, coils at -0.097% | quadrature |
| mean gate level over the last IF period against its settled level, the operating point's (new definition) | within 5 mV | -0.10 mV | ss_m40C_1v71 | quadrature |
| current into vdd and ibias with pd high, from the transient before pd falls (new) | at most 10 uA | 0.13 uA | ff_85C_1v89 | wake |
| wake-up: pd falling to both outputs locked in quadrature and the gate level and every bias line within 5 mV of settled, vmix behind 500 ohm and 10 pF (new) | at most 1 us | 0.37 us | ss_m40C_1v71 | wake |
| sidebands of I + jQ at the wanted IF plus and minus 40 MHz, 20 mV peak at 40 MHz on vdd, worst of three pairs (open) | at most -60 dBc | -53.2 dBc, missed (-57.6 at tt, -66.4 at ff) | ss_m40C_1v71 | supply |
| the same estimator on the ideal-LO twin, the estimator's floor | at most -80 dBc | -124.7 dBc | ss_m40C_1v71 | supply |
| untrimmed quadrature error, coils at -0.097% and +0.097% | within 3 deg | -0.488 deg | tt_27C_1v80, coils at +0.097% | quadrature |
| pair that lowers the difference, coils at -0.097% and +0.097% | at most 75 deg | 68.7 deg | ff_85C_1v89, coils at -0.097% | tuning |
| pair that raises the difference, coils at -0.097% and +0.097% | at least 105 deg | 111.3 deg | ff_85C_1v89, coils at +0.097% | tuning |

The I to Q gain match at the extreme tuning pairs follows how long the I and Q switches conduct together on their shared RF node. With the ideal-LO reference pair driven at the same 54.6 and 124.6 degrees the match is 0.309 dB, and a lower gate bias shrinks it (0.051 dB with the gates 0.25 V lower, on the previous LO) while the quads then convert about 1.5 dB over their twins, past `mixer_gain`. The two own rows conflict, and neither is eased. The LO of the previous release brought it from 0.339 to 0.162 dB at ss, and this release's bias reads 0.138 dB (`doc/attempts`). At equal codes the match is 0.007 dB or better.

The ripple sidebands fell from -44.8 dBc to -54.3 dBc at ss in the previous release and read -53.2 dBc with this release's bias, so they still miss -60 dBc at tt and ss. `make ripple-split` (below) splits the ripple's paths with diagnostic decks: the buffers' loads carry the supply onto the drains, the coupling MIMs pass part of it to the mixer gates, and the dividers' tank common mode reaches the buffer inputs. `doc/failures.rst` and `doc/attempts` give the four designs run, two of which (a pfet-pair buffer and a 3.5 mA tail) broke other rows.

The planted faults of `signoff/ditphase.toml` are caught in the same run: the Q core taking the carrier unswapped (schematic and layout) fails the quadrature row at 90 degrees, the quad's coupling MIMs entered as 6 um instead of 16 um shrink the lock range that the model's fit measures, so the lock margin falls to 0.12% to 0.66% against 0.7%, and the pfet of the vquad bypass gate driven from the one-shot's enable instead of its inverse stays on across the vquad filter while the circuit runs, so the filter keeps about 4 dB of loss at 40 MHz against 30 dB.

The drawn core is signed off on its own by `signoff run signoff/dividers.toml`, whose last line is SIGNOFF PASS on this commit:

| check | result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS against the xschem netlist | 282 devices and 23 ports match |
| extraction | 2341 fF of wiring capacitance in all |
| core quadrature error (the dividers with their coils coupled by +0.097%, the bias block and buffer loads, 4.88 GHz) | -0.478 deg worst, within 3 deg at every corner |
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
| `make crossings` | The quadrature, tuning, wake-up and filter benches at the corner crossings, on the extracted dividers (outside CI). |
| `make powerup` | The `powerup` bench through `signoff sim`: a 2 us run from a 1 us supply ramp with `pd` low at tt and ss, timing lock and the settling of the gate level and bias lines (outside CI). |
| `make settle` | The `settle` bench through `signoff sim`: the quadrature bench run for 400 ns at the three corners, holding the mixer gate level against the operating point that `gate_settled` takes as settled, and the bias lines' drift (outside CI). |
| `make wake-pulse` | The `wake` bench through `signoff sim` at ss and ff, started with `pd` low and woken after a 5 ns pd pulse (outside CI). |
| `make lockrange` | The `model` bench through `signoff sim` at one corner (`CORNER=...`): band, fine range, one-sided lock range by bisection on the carrier, the model's fit and its agreement (outside CI). |
| `make datasheet` | The tank noise bench and the phase-noise estimate at each corner, then the datasheet's curves from the model fits of the last `make signoff` (outside CI). |
| `make coupling` | The quadrature bench at tt with the coils coupled by -1%, -0.3%, -0.097%, 0, 0.097%, 0.3% and 1%, through `signoff sim`, printing the error, image rejection and gain match of each (outside CI). |
| `make ripple-split` | The supply ripple's sidebands at the three corners with each block's supply, vgate, vbuf or vtail made ideal in turn by the diagnostic decks in `benches/diagnostics/`, then the buffer candidates that were tried, through `signoff sim` (outside CI; about 40 CPU minutes). |
| `make netlists` | Netlists of the leaf blocks from xschem into `build/netlists/`. |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V with digital ripple |
| carrier_p, carrier_n | input | 300 mV peak per side behind 50 ohm, AC-coupled and unterminated on chip |
| ibias | input | 100 uA sunk into a diode-connected nfet_01v8, 0.81 V or more below vdd; with `pd` high the reference is open and the pin rises to vdd |
| band1, band0 | input | static, 0 or vdd, same code for both dividers |
| fine_i4 to fine_i0, fine_q4 to fine_q0 | input | static, 0 or vdd, one 5-bit code per divider |
| pd | input | static, 0 or vdd, power-down when high |
| vmix | input | the mixer's common mode, the DC level of its RF and IF nodes, 0.4 to 0.6 V; it sinks the gate-bias replica's current, 89 to 98 uA |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | output | mixer gate nodes, AC-coupled from the CML buffers and biased on `vgate`; each pair drives a passive mixer quad of four nfet_01v8 gates, W 16 um, L 0.15 um |

## Design

Each divider (`ilfd`) is a cross-coupled nfet_01v8 pair (W 40 um) on a centre-tapped coil with a Q of 8 at 2.44 GHz, which makes 5.0 nH with its lead. The two coils stand side by side above the core, 902 um apart, with their leads rising from the tank ports and running out at 45 degrees, and both coils' ends crossed so that each winds against its own lead. The closed circuits then couple by 0.090%, and their model (`spice/coil.spice`) holds that coupling as 0.097% between the windings, each coil's capacitance to substrate and the leads' inductance, resistance and capacitance, with the values of the datasheet. The pair's common source `s` is fed by a switching quad of four nfet_01v8 devices (W 24 um each). The two devices whose gates take the in-phase carrier drain into `s`, and the two that take the antiphase carrier drain into `sd`. A replica of the cross pair, with its gates on the tank and its drains on the centre tap, holds `sd` at the potential of `s`, so the quad's halves see equal drain voltages and switching alone sets the split. The carrier switches the whole 3 mA tail from one side to the other, so the pair receives the tail current times a square wave at the carrier frequency. The quad gates are AC-coupled through 16 um MIMs and biased through res_high_po. A cascoded tail of three W 100 um, L 0.5 um devices, 30 times the bias reference, feeds the quad.

Each tank carries a fixed MIM pair, a 2-bit band bank and a 5-bit binary fine bank. A band unit is a MIM from each tank node to an nfet_01v8 switch (W 20 um) whose drain and source are held at vss by res_high_po. The LSB is one unit with 8.17 um MIMs, and the MSB is two units with 8.17 x 8.45 um MIMs, so the MSB step is about 2.1 LSB steps. A fine unit is three MIMs: a 2.1 um square from each tank node to the switch's drain and source, and a 2 um square across the switch, so the step is a ratio of MIMs. Bit k has 2^k units that share one switch of 2 um per unit, and every MIM is its own instance.

The bias block sinks ibias into a W/L 8 diode and mirrors it through a pfet_01v8 mirror on vdd into a low-voltage cascode reference (`vtail`), a ladder that sets `vcasc` and `vquad`, a density replica of the buffer pair on a res_high_po that sets `vbuf` (about 1.16 V at tt), and a replica of one mixer switch finger (nfet_01v8, W 8 um, L 0.15 um) fed 100 uA with its source on `vmix`, which sets `vgate`. vtail, vcasc, vquad and vbuf reach the dividers and buffers through a res_high_po and MIM filter (time constants of 200 to 600 ns). vgate feeds no mirror gate, so the replica drives it directly into about 19 pF of MIM, which holds it at about 170 ohm at 40 MHz. The tail reference's cascode device takes its gate from a diode of its own, and the ladder is three identical branches (75 uA), so that both come up quickly at wake.

The `pd` input powers the block down: four nfets pull the filtered lines to vss, a pfet turns the mirror off at its gates, an nfet at the joined sources of the ibias diode and its mirror opens the reference, and an nfet ties vgate to vmix. When `pd` falls, a one-shot (a 200 um res_high_po into two 30 um MIMs, then a NOR gate with `pd`) closes an lvt transmission gate across each filter resistor for about 390 to 540 ns, so every line charges from its diode node. Nothing else in the block switches, and none of it draws current while running. The CML buffers are AC-coupled nfet_01v8 pairs (W 40 um) with 370 ohm res_high_po loads and a 2.5 mA tail mirror without a cascode, and a 2.4 um MIM from each gate to the opposite drain cancels the pair's Miller load on the tank. Each drain reaches its mixer gate through a 0.5 pF MIM, and a 0.67 kohm res_high_po biases the gate from `vgate`, one threshold above the mixer's common mode. The low gate resistor puts the gates' high-pass near 400 MHz, so that less of the drains' supply ripple reaches the mixer, at the price of a smaller LO (555 to 718 mV at the gates).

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

The phase-domain model (`model/ilfd_adler.va`) describes each divider by the strong-injection form of Adler's equation, dtheta/dt = dw - (w0/2Q) K sin(theta)/(1 + K cos(theta)), with theta held on a 1 F node because OpenVAF integrates only through `ddt`, and the output at half the injection phase. The `model` bench (`benches/model.py`) fits it at each corner from 20 transistor runs of the extracted circuit, four at a time: a band search, five fine-code pairs at 4.88 GHz that each free-run for 30 ns before the carrier starts, and seven bisection steps on each side of the lock range. It takes f0 at each code and the lock range on each side, and K from the transistors' phase difference at the pair (8, 24), then compares the model with the transistors at the five pairs, with the coils uncoupled. K is 0.28 to 0.45, below the 2/pi of ideal switching. The locked to free-running swing ratio gives K values that run the other way over the corners, so it is printed (`k_swing`) but no longer fixes the law's shape. `doc/datasheet.rst` holds the model's curves, the lock range against carrier and code, the band plan, the phase-noise estimate and what this kit changed in the published divider.

Every bench selects the band as a receiver's coarse calibration would. With the carrier off and both fine codes at 16, one transient steps through the four band codes (10 ns start, then 8 ns a code), and the band whose free-running frequency lies nearest half the carrier is kept. The search stops the run, rather than pick a band, when a window has too few crossings or too little swing. The measured transient follows with the carrier on.

## Records

Free-running frequency of each band code with both fine codes at 16, carrier off (GHz), and the band each channel selects, from the band searches of the lock bench in the sign-off run above (extracted dividers):

| corner | band 0 | band 1 | band 2 | band 3 | 4.80 GHz | 4.88 GHz | 4.96 GHz |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2.573 | 2.474 | 2.379 | 2.300 | band 2, -0.89% | band 1, +1.39% | band 1, -0.25% |
| ss_m40C_1v71 | 2.447 | 2.349 | 2.255 | 2.178 | band 0, +1.96% | band 0, +0.29% | band 0, -1.33% |
| ff_85C_1v89 | 2.707 | 2.607 | 2.511 | 2.431 | band 3, +1.28% | band 3, -0.38% | band 2, +1.25% |

The steps are 4.0%, 4.0% and 3.4% of f0, within 0.1% of the bands before this change: the buffers' inputs did not change. The coils' and leads' own capacitance does not follow the MIM corner, so one band moves by 10.6% from ss to ff. The 4.80 GHz channel at ss sits 1.96% above band 0, past the 1.9% that the `band_offset` row holds at 4.88 GHz, which the lock margin at that channel absorbs (1.26%, the least of all channels and codes). Two binary bits cannot make three equal steps, so a channel in the middle of a step is left about 2% off, and the fine range is sized for that.

Other records, each from the run named:

| quantity | value | run |
|---|---|---|
| tank wiring capacitance that extraction adds, per node | 126.0 fF on ti_p and tq_p, 134.0 fF on ti_n and tq_n. About 50 fF per node is MIM fringe that extraction counts as wiring. | `signoff run signoff/dividers.toml` (its extracted netlist) |
| carrier wiring capacitance | 54.1 fF on carrier_p, 54.4 fF on carrier_n | the same extraction |
| fine range, code 0 to 31, free-running in the band the 4.88 GHz search picks | 3.20% of f0 at tt, 3.83% at ss, 2.48% at ff. The range follows the MIM corner, because near lock the coil pins the tank capacitance. | the model bench of the sign-off run, extracted dividers |
| one-sided lock range, fine codes 16, above and below the free-running frequency | +4.46% and -5.05% of f0 at tt, +4.58% and -5.37% at ss, +4.28% and -4.75% at ff, each edge to 0.1% of the carrier by seven bisection steps, with the coils uncoupled. This is below the plan's 5.0% budget above f0. The band offset plus the fine detuning of code 0 or 31 stays at least 1.26% inside it on all three channels (least at ss, 4.80 GHz, Q at code 0), the own row `lock_margin`. | the model bench of the sign-off run, extracted dividers |
| power-up from a 1 us supply ramp with `pd` low, 2 us | both outputs locked within 1 degree of their final phase at 0.98 us at tt and 1.14 us at ss after the ramp starts, the gate level within 5 mV of settled at 0.98 and 1.13 us, every bias line at 1.06 and 1.27 us (vquad at tt, vtail at ss). Supply current at 1.0, 1.5 and 2.0 us: 10.57, 11.55 and 11.59 mA at tt, 4.22, 11.04 and 11.27 mA at ss. About 13 minutes wall for both corners side by side. | `make powerup` (the `powerup` bench through `signoff sim`), extracted dividers |
| settled gate level, 400 ns from the operating point | the gate level over the last IF period of the benches' window (43 to 50 ns) lies -0.08, -0.09 and -0.06 mV from the operating point's at tt, ss and ff, and +0.016, +0.028 and +0.009 mV at 400 ns, which is why `gate_settled` takes the operating point as settled. Between the window and 400 ns the supply current falls by 0.57, 0.59 and 0.48% and the bias lines move by 1.7 mV at most (vquad at tt), with vtail within 0.66 mV since it has four times the MIM (1.13% and 1.34 mV with one). | `make settle` (the `settle` bench through `signoff sim`), extracted dividers |
| wake-up after a 5 ns pd pulse, started with `pd` low | the one-shot rearms, and the wake-up from the pulse's falling edge is 0.22 us at ss (vtail last) and 0.20 us at ff (vquad last) | `make wake-pulse` (the `wake` bench through `signoff sim` with `pd_pulse=1`, `pd_width=5n`), extracted dividers |
| bias filter corners, AC with every gate they feed | vtail 0.47 to 0.68 MHz, vcasc 0.52 to 0.82 MHz, vquad 0.26 to 0.39 MHz and vbuf 0.32 to 0.47 MHz (time constants of 195 to 610 ns); 32.9 dB or more at 40 MHz. `vgate` has no filter: it feeds no mirror gate, and its replica drives it into about 19 pF. | `filters` bench of the sign-off run |
| where the mismatch error comes from, 30 samples at tt | The LO error is -0.51 deg on average (the coils' +0.097% coupling) and 0.80 deg at 3 sigma. The buffers add 0.77 deg at 3 sigma (LO error less tank error). At the tanks the error is 0.62 deg at 3 sigma and follows the free-running mismatch of the dividers (3 sigma 0.057% of f0) at -10.8 deg per % with a correlation of -0.99. | `tank_error_deg`, `error_deg` and `free_running_mismatch_pct` of the mismatch samples in the sign-off run |
| CPU time of the sign-off run | Not measured on its own for this release. The bench runs of `ditphase` that signoff times (every bench but the model bench's command) took 126 CPU minutes in the first clean-clone CI run of this change, the wake-up bench 16.8 of them; the model bench makes 20 runs of 80 ns a corner, four at a time, about 9.5 minutes wall a corner. The new `gate_settled` reads the quadrature record, so it adds no run. | the CI run below |
| whole sign-off run | `ditphase`: spec 1096 s and faults 750 s on 8 cores, the faults' time set by the model bench of `coupling_mim_6um` (749 s; `bypass_pfet_on_en` takes 5 s). `dividers`: spec 49 s, fault 4 s | the CI run below |
| CI wall time | 33 min 31 s (200 CPU minutes by `/usr/bin/time`), exit 0, 269 project tests passed and 1 listed miss (xfail), last sign-off lines SIGNOFF OPEN for `ditphase` (only `tuning_gain_match`, out of reach, and `ripple_sidebands` open) and SIGNOFF PASS for `dividers`. This is 3.5 minutes over the 30 minute aim: the wake-up bench added about 2 minutes to the spec stage, and the planted faults' stage, which runs the model bench again, took 750 s against 430 s in the previous release, which has not been explained. | `bash .ci/run` on a clean clone of this change with an empty HOME |

Quadrature error against the coupling of the two coils' windings at tt, equal fine codes, 4.88 GHz, from one `make coupling` run on this commit (the quadrature bench through `signoff sim`, extracted dividers, band 1 in every run):

| coupling | quadrature error | image rejection | I to Q gain match |
|---|---|---|---|
| -1% | +4.99 deg | 25.8 dB | -0.045 dB |
| -0.3% | +1.50 deg | 36.2 dB | -0.014 dB |
| -0.097% | +0.48 deg | 46.0 dB | -0.004 dB |
| 0 | -0.001 deg | 100.0 dB | -0.000 dB |
| +0.097% | -0.48 deg | 46.1 dB | +0.004 dB |
| +0.3% | -1.50 deg | 36.3 dB | +0.014 dB |
| +1% | -5.00 deg | 25.8 dB | +0.045 dB |

The error follows the coupling at about -5.0 degrees per percent in either sign, and the limiting buffers keep the tanks' loss split out of the gain match. At the 0.097% that the datasheet's coils and leads give, the image rejection is 46.0 dB. At 0.3% it falls below the 40 dB row, which is where leads routed up and then across without crossed ends would put it (0.24% by the coupling script). The make target exits 0 although signoff's rows miss at 1%, because those couplings are meant to fail the rows.

The supply ripple's paths, from `make ripple-split` on the design before this change (the buffer's 5.3 kohm gate resistors and filtered vgate), 20 mV peak at 40 MHz on vdd, fine codes (16, 16), 4.88 GHz, extracted dividers. Each case replaces the named blocks' supply by a clean copy at the corner's DC level, or a bias line at the buffers by an ideal copy of its operating point, in the diagnostic decks only. The sidebands are the larger of the two, and the gate figure is the 40 MHz ripple on the mixer gates' common mode:

| case | sideband at tt | gate ripple at tt | sideband at ss | gate ripple at ss |
|---|---|---|---|---|
| as built | -46.4 dBc | 9.12 mV | -45.8 dBc | 9.33 mV |
| buffers on a clean supply | -59.7 dBc | 1.84 mV | -53.6 dBc | 1.76 mV |
| bias block on a clean supply | -46.4 dBc | 9.13 mV | -45.7 dBc | 9.34 mV |
| dividers and coils on a clean supply | -45.2 dBc | 10.49 mV | -42.8 dBc | 10.65 mV |
| vgate ideal at the buffers | -46.3 dBc | 9.18 mV | -45.4 dBc | 10.03 mV |
| vtail ideal at the buffers | -45.8 dBc | 10.21 mV | -44.6 dBc | 10.57 mV |
| buffers clean, vtail ideal | -64.0 dBc | 0.90 mV | -55.6 dBc | 0.84 mV |
| buffers, dividers and coils clean | -84.3 dBc | 0.47 mV | -88.1 dBc | 0.44 mV |
| every block clean | -83.9 dBc | 0.46 mV | -92.3 dBc | 0.43 mV |

The buffers' loads are the main path, and the dividers' tank common mode, which reaches the buffer inputs through their input MIMs, is the second: neither alone gets under -60 dBc at ss. The ideal-LO twin reads -124 to -142 dBc on the same records. The candidates that followed are in `doc/attempts`.

Crossings, run once by `make crossings` on the extracted dividers on this release, with every row of the quadrature, tuning, wake-up and filter benches that holds at every corner (coils at +0.097%; the gain figure is each quad over its twin at the tuning pairs, whose worst is shown). With high passives the one-shot outlasted the 0.6 us wake-up run, and the run's length measure of it found nothing, which voided those three wake-up runs; the deck now prints `oneshot_open` instead, and the wake-up and power-down figures of those three crossings come from `signoff sim build/crossings/crossings.toml wake` with the mended deck:

| crossing | quadrature error | tuning pairs at 4.88 GHz | least LO swing | largest imbalance | band offset at 4.88 GHz | least tail margin | least buffer pair margin | gain over the twin | least image rejection | lock at every pair, 4.80 to 4.96 GHz | wake-up | power-down current |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 85 C, 1.71 V, high passives | -0.41 deg | 53.7 and 125.4 deg | 618 mV | 0.87 dB | +0.09% | 93 mV | 80 mV | -0.30 dB | 47.7 dB | yes | 0.35 us | 0.014 uA |
| ff, -40 C, 1.89 V, low passives | -0.31 deg | 68.2 and 111.2 deg | 553 mV | 0.24 dB | +0.02% | 125 mV | 600 mV | +0.43 dB | 48.9 dB | yes | 0.26 us | 0.016 uA |
| ff, 85 C, 1.71 V, low passives | -0.29 deg | 67.9 and 111.5 deg | 501 mV | 0.36 dB | -0.41% | 66 mV | 399 mV | -0.30 dB | 50.1 dB | yes | 0.26 us | 0.097 uA |
| ss, -40 C, 1.71 V, low passives | -0.34 deg | 68.1 and 111.2 deg | 522 mV | 0.31 dB | -0.11% | 93 mV | 453 mV | -0.55 dB | 48.0 dB | yes | 0.32 us | 0.016 uA |
| ff, 85 C, 1.89 V, high passives | -0.37 deg | 54.9 and 124.4 deg | 639 mV | 0.77 dB | +0.18% | 141 mV | 230 mV | +0.60 dB | 48.7 dB | yes | 0.31 us | 0.13 uA |
| tt, 27 C, 1.80 V, high passives | -0.39 deg | 55.4 and 123.8 deg | 647 mV | 0.57 dB | +0.24% | 131 mV | 192 mV | +0.39 dB | 47.7 dB | yes | 0.33 us | 0.015 uA |
| tt, 27 C, 1.80 V, low passives | -0.31 deg | 68.2 and 111.2 deg | 524 mV | 0.29 dB | -0.21% | 85 mV | 487 mV | -0.33 dB | 49.0 dB | yes | 0.26 us | 0.015 uA |

Every one of those rows is met at every crossing but the I to Q gain match at the tuning pairs, which is open there as at the corners (-0.02 to 0.14 dB). The filter corners stay at 0.91 MHz or below, with 32.4 dB or more at 40 MHz. The crossings run no supply bench, so the sidebands there are not recorded. The passives decide the band frequencies and the tuning reach, as on the first cut. The first crossings run, on the schematic with a narrower quad, lost lock at ss, 85 C and 1.71 V on the 4.80 GHz channel (`doc/failures.rst`).

`doc/failures.rst` keeps the design failures met so far, `doc/attempts` the attempts at the open rows, and `doc/design_review.rst` the review findings with the runs that cover them. `signoff/pending` holds two open rows with their best figures, `tuning_gain_match` (out of reach) and `ripple_sidebands` (missed after four recorded attempts), the sidebands on the edge channels as an own row not built yet, and the `bias` and `cml_buffer` cells, whose locked limits wait for their layouts. Every other row of the specification and of the project is built and met at every corner. One project test is a listed miss (`xfail`): `test_band_search_fails_without_tank_kick`, because the tanks now start without their differential kick (`doc/failures.rst`).
