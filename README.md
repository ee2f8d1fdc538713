# ditphase

ditphase is a quadrature LO generator IP for a 2.4 GHz low-IF receiver in SKY130. Two double-balanced divide-by-2 injection-locked LC dividers take a differential carrier of 4.80 to 4.96 GHz and deliver two LO pairs at half that frequency, 90 degrees apart. The Q divider receives the carrier with its polarity swapped, so the two lock in quadrature. Each divider's tail is a switching quad that steers the whole tail current with the carrier, so switching sets the injection ratio and not device size. Detuning the two tanks in opposite directions with the 5-bit fine codes trims the angle. Each divider may lock in either of two states, so the phase difference is defined modulo 180 degrees and the receiver's baseband resolves the sign.

```
carrier_p/n ──┬──────────────► ilfd I ── coil I ── cml_buffer I ──► lo_i_p/n ─► mixer quad I
 (50 ohm)     └──(swapped)───► ilfd Q ── coil Q ── cml_buffer Q ──► lo_q_p/n ─► mixer quad Q
ibias ─► bias ── vtail, vcasc, vquad ─► both ilfd      vbuf ─► both buffers
band1, band0 ─► both ilfd      fine_i4..0 ─► ilfd I      fine_q4..0 ─► ilfd Q
```

## Results

RESULTS_TABLE

## Commands

You need ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command, whose last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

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

DESIGN_TEXT

## Records

RECORDS
