# ditphase

ditphase is a quadrature LO generator IP for a 2.4 GHz low-IF receiver in SKY130. Two double-balanced divide-by-2 injection-locked LC dividers take a differential carrier of 4.80 to 4.96 GHz and deliver two LO pairs at half that frequency, 90 degrees apart. The Q divider receives the carrier with its polarity swapped, so the two lock in quadrature. Each divider's tail is a switching quad that steers the whole tail current with the carrier, so switching sets the injection ratio and not device size. Detuning the two tanks in opposite directions with the 5-bit fine codes trims the angle. Each divider may lock in either of two states, so the phase difference is defined modulo 180 degrees and the receiver's baseband resolves the sign.

```
carrier_p/n ──┬──────────────► ilfd I ── coil I ── cml_buffer I ──► lo_i_p/n ─► mixer quad I
 (50 ohm)     └──(swapped)───► ilfd Q ── coil Q ── cml_buffer Q ──► lo_q_p/n ─► mixer quad Q
ibias ─► bias ── vtail, vcasc, vquad ─► both ilfd      vbuf ─► both buffers
band1, band0 ─► both ilfd      fine_i4..0 ─► ilfd I      fine_q4..0 ─► ilfd Q
```

## Results

Every figure below comes from the schematic netlists (xschem leaf blocks, SPICE top level, junction areas and estimated wire loads), simulated by one `signoff run signoff/ditphase.toml` on this commit's circuits (2 min 16 s wall, 14 CPU minutes on 8 cores). No layout is drawn yet, so no figure is extracted, and the model is not built. The worst value over the three corners is shown, with the corner where it occurs.

| figure | limit | worst | corner | source |
|---|---|---|---|---|
| lock at 4.80, 4.88 and 4.96 GHz, drift over the last 20 ns | under 1 deg | 0.021 deg | ss_m40C_1v71, 4.80 GHz | schematic |
| untrimmed quadrature error, equal fine codes, 4.88 GHz | within 3 deg | -0.003 deg | ss_m40C_1v71 | schematic |
| untrimmed quadrature error, mean plus and minus 3 sigma, 30 samples | within 6 deg | +1.88 deg (-1.71 deg) | tt_27C_1v80 | schematic, mismatch |
| phase difference at the pair that lowers it, (0, 31) or (31, 0) | at most 75 deg | 61.1 deg | ff_85C_1v89 | schematic |
| phase difference at the pair that raises it | at least 105 deg | 118.9 deg | ff_85C_1v89 | schematic |
| drift at the tuning pairs | under 1 deg | 0.023 deg | ss_m40C_1v71 | schematic |
| phase-difference ripple, 20 mV peak at 40 MHz on vdd, largest of three pairs | at most 2 deg | 0.027 deg | ss_m40C_1v71 | schematic |
| least LO swing at the mixer gates across codes | at least 250 mV | 352 mV | ff_85C_1v89 | schematic |
| I to Q swing imbalance across codes | within 1 dB | 0.79 dB | tt_27C_1v80 | schematic |
| supply current while locked | at most 14 mA | 10.14 mA | tt_27C_1v80 | schematic |
| model against transistors | within 4 deg | not measured | | model not built |
| stretch: lock at 4.70 and 5.06 GHz | under 1 deg | 0.18 deg | ff_85C_1v89, 4.70 GHz | schematic |
| stretch: untrimmed quadrature error | within 1.5 deg | -0.003 deg | ss_m40C_1v71 | schematic |

The project adds rows of its own for the plan's budgets and review cases: the bias settled within 1% over the window (0.09% worst), the chosen band within 1.9% of half the carrier (+1.33% worst, at tt), a locked tank swing of at least 500 mV (624 mV worst, at ff), an LO swing of at least 250 mV in the lowest band with the carrier off (277 mV worst, at ff), the supply ripple rows at each trimmed pair, and lock at every tuning and ripple pair. Every one is met at every corner. `build/signoff/ditphase/spec/table.md` holds the full table after a run.

![I and Q outputs at the typical corner](doc/lo_tt.png)

The plot shows the last 2 ns of `make lo` (schematic, tt_27C_1v80, 4.88 GHz, fine codes 16 and 16, band 1).

## Commands

You need ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest (matplotlib for the plot of `make lo`), and `signoff`, the project's sign-off command, whose last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make lo` | The whole circuit at 4.88 GHz at the typical corner. It prints the chosen band, lock, phase difference, swings and supply current, and writes `build/lo.png`. |
| `make test` | The project's tests, then `signoff run` on each configuration in `signoff/`, then the pending list. This is the CI test command. |
| `make powerup` | A 1.5 us run from a 1 ns supply ramp at tt and ss (outside CI). |
| `make lockrange` | The one-sided lock range at one corner (`CORNER=...`), by bisection on the carrier frequency (outside CI). |
| `make netlists` | Netlists of the leaf blocks from xschem into `build/netlists/`. |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V with digital ripple |
| carrier_p, carrier_n | input | 300 mV peak per side behind 50 ohm, AC-coupled and unterminated on chip |
| ibias | input | 100 uA sunk into the bias block |
| band1, band0 | input | static, 0 or vdd, same code for both dividers |
| fine_i4 to fine_i0, fine_q4 to fine_q0 | input | static, 0 or vdd, one 5-bit code per divider |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | output | CML pairs, each loading a passive mixer quad of four nfet_01v8 gates, W 16 um, L 0.15 um |

## Design

Each divider (`ilfd`) is a cross-coupled nfet_01v8 pair (W 40 um) on a centre-tapped 5 nH coil with a Q of 8 at 2.44 GHz. The pair's common source is fed by a switching quad of four nfet_01v8 devices (W 15 um each). The two devices whose gates take the in-phase carrier drain into the pair, and the two that take the antiphase carrier drain into the centre tap. The carrier switches the whole 3 mA tail from one side to the other, so the pair receives the tail current times a square wave at the carrier frequency. The quad gates are AC-coupled through 0.5 pF MIMs and biased through res_high_po. A cascoded tail, 30 times the bias reference, feeds the quad.

Each tank carries a fixed MIM pair, a 2-bit band bank and a 5-bit binary fine bank. A bank unit is a MIM from each tank node to an nfet_01v8 switch whose drain and source are held at vss by res_high_po. The band unit uses 8 um MIMs and a 20 um switch, for steps of 3.3 to 3.8% of f0, and the band MSB is two units. The fine unit uses 1.6 um MIMs and a 0.42 um switch, and the 31 units give a fine range of 4.5%. Every unit is its own instance, so mismatch is drawn for each.

The bias block takes the 100 uA reference into a low-voltage cascode mirror. Two res_high_po in the reference branch set the cascode's 0.3 V of headroom and the quad gate bias. Each bias line reaches the dividers and buffers through a res_high_po and MIM filter with a corner near 0.65 MHz, which puts a 40 MHz ripple about 35 dB down (computed from the corner, not simulated alone). The CML buffers are AC-coupled nfet_01v8 pairs (W 20 um) with about 200 ohm res_high_po loads and a 2 mA cascoded tail.

The design starts from the published divider described in *Double-balanced injection-locked divider for dual-phase generation with tunable phase difference* (Sections II and III), built in 0.18 um CMOS with varactor tuning, one shared switching pair and an on-chip balun divider. This design changes it for SKY130 as follows.

| change | reason |
|---|---|
| each divider owns its switching quad | the two dividers are identical cells and the Q polarity is a wire swap, at the price of the dumped half of each tail |
| MIM banks with nfet_01v8 switches instead of varactors | a digital code does not pick up supply ripple the way a varactor's control voltage does |
| band search at start-up | the MIM and MOS corners move f0 by about 13% between ss and ff, more than twice the lock range |
| res_high_po and MIM filtered bias, AC-coupled quad gates | the quad's switching ratio stays independent of the carrier's DC level and the supply ripple |
| differential carrier from outside, no balun divider | the receiver's synthesizer delivers a differential carrier |

Every bench selects the band as a receiver's coarse calibration would. With the carrier off and both fine codes at 16, one transient steps through the four band codes (10 ns start, then 8 ns a code), and the band whose free-running frequency lies nearest half the carrier is kept. The search stops the run, rather than pick a band, when a window has too few crossings or too little swing. The measured transient follows with the carrier on.

## Records

Free-running frequency of each band code with both fine codes at 16, carrier off (GHz), from the band search of the quadrature bench in the same sign-off run (schematic):

| corner | band 0 | band 1 | band 2 | band 3 | band chosen at 4.88 GHz | offset from half the carrier |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2.570 | 2.472 | 2.385 | 2.307 | 1 | +1.33% |
| ss_m40C_1v71 | 2.420 | 2.326 | 2.242 | 2.167 | 0 | -0.83% |
| ff_85C_1v89 | 2.737 | 2.635 | 2.544 | 2.462 | 3 | +0.88% |

Other records, each from the run named:

| quantity | value | run |
|---|---|---|
| fine range at tt, band 1, free-running at code 0 and code 31 | 2.536 and 2.424 GHz, 4.5% of f0 | `make lockrange`, schematic |
| one-sided lock range at tt, band 1, fine codes 16 | +4.98% and -5.10% of the carrier (4.693 to 5.191 GHz) | `make lockrange`, schematic |
| power-up from a 1 ns supply ramp, 1.5 us | locked in quadrature at 1.5 us at tt and ss (error under 0.01 deg). Supply current at 0.5, 1.0 and 1.5 us: 3.89, 9.21 and 9.94 mA at tt, 2.32, 8.77 and 10.00 mA at ss. The locked current from the operating point is 10.14 mA at tt, so the bias is still 2% below its final current at 1.5 us | `make powerup`, schematic |
| CPU time of one 50 ns whole-circuit run at tt | about 6 s | difference of the tuning and quadrature benches, `signoff sim --samples 0` |
| CPU time of each bench at tt | quadrature 14 s, lock 61 s (five carrier frequencies), tuning 27 s, supply 38 s | `signoff sim BENCH --corner tt_27C_1v80 --samples 0` |
| whole sign-off run | 2 min 16 s wall, 14 CPU minutes, 8 cores | `signoff run signoff/ditphase.toml` |
| CI wall time | 3 min 0 s (16 CPU minutes), exit 0, last sign-off line SIGNOFF OPEN | `bash .ci/run` on a clean clone with an empty HOME |

`doc/failures.rst` keeps the design failures met so far, and `doc/design_review.rst` the review findings with the runs that cover them. `signoff/pending` lists what is not built yet.

The circuit is judged on its schematic until the dividers are drawn. The model, the layout, the layout fault, the model-moving circuit fault and the datasheet are not built yet, and the quadrature bench has not yet been run at the corner crossings.
