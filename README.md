# unawideband

unawideband is a differential low-noise amplifier hard macro for the receive path of an ultra-wideband ranging radio. It covers 3.1 to 8 GHz, takes a 100 ohm differential input from an off-chip balun and drives a single-ended 50 ohm output. It is built on IHP SG13G2 with sg13_lv MOS, rppd resistors and cap_cmim capacitors, and runs from 1.08 to 1.32 V at -40 to 85 C, on a supply shared with the radio's digital baseband.

The first stage is a cascode whose input device sees the source through an n:1 transformer (transformer-feedback matching), with a PMOS that senses the input node and cancels part of the input device's channel noise. A neutralized differential common-source pair drives a 1:1 output balun. A constant-gm bias, scaled by a 4-bit current DAC on the TRIM pins, sets every current. All coils are lumped models outside the drawn core.

This is release 0.1: every block is a transistor schematic, simulated with estimated wire loads. Nothing is drawn yet.

## Block diagram

```
            pads, bond wires (lna_package)
 RFIN_P ──┬── 1 pF ── A_p ──┬── Lp ── VB1 (decoupled)
          │                 ├── gate M1_p    source M1_p ── Ls ── VSS      Lp:Ls = 1.75:1, k = 0.7
          │                 └── CB ── gate M3_p (PMOS, source on VDD3)
          │       X_p: drain M1, drain M3, source M2 (gate VCAS)
          │       Y_p: drain M2 ── Lk ── RL ── VDD                           Lk coupled to Lk_n
          │
          │       Y_p ── C4 ── Ms_p ──┐                          ┌── RFOUT
          │                           ├── balun primary, CT on VDD ┤
          │       Y_n ── C4 ── Ms_n ──┘   (neutralized pair)      └── RFGND
 RFIN_N ──┘  mirror image

 TRIM[3:0] ── lna_trim ── lna_bias (constant-gm core, start-up) ── VB1 VCAS VB3 VB4, IREP
```

| Block | File | Content |
|---|---|---|
| `lna_stage1` | circuits/lna_stage1.sp | input DC blocks, M1, M2, M3, CB, Rb3 and RL of both halves, the VDD3 filter, decoupling of VB1, VCAS and VB3 |
| `lna_driver` | circuits/lna_driver.sp | Ms pair with neutralizing capacitors, C4, gate bias resistors, balun tuning, damped supply decoupling |
| `lna_bias` | circuits/lna_bias.sp | constant-gm core, start-up, mirrors of the trimmed current, replica to IREP |
| `lna_trim` | circuits/lna_trim.sp | 4-bit binary current DAC, (17 + code)/25 of the master current, with its switch drivers |
| `lna_coils` | circuits/lna_coils.sp | input transformers, coupled load coils, output balun (Q = 10 at 6.5 GHz, k = 0.7) |
| `lna_package` | circuits/lna_package.sp | 35 fF pads and 1 nH (Q = 10) bond wires on every pin |
| `lna` | circuits/lna.sp | the top, with estimated wire loads on the nets of undrawn blocks |

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN_P, RFIN_N | input | RF input, 100 ohm differential, DC-blocked on the die |
| RFOUT | output | RF output into 50 ohm, referred to RFGND |
| RFGND | ground | cold end of the balun secondary |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | core ground |
| TRIM[3:0] | input | trim code, 0 and VDD levels, code 8 is nominal; must be driven |
| IREP | output | replica of the trimmed master current, sourced into a tester holding 0.3 V; leave it open in use |

## Results at typical

Every figure below is from the schematic at the tt corner (1.2 V, 27 C) with trim code 8, made by `make typical` at commit 564f771. The limits are the specification's.

| Figure | Value | Limit |
|---|---|---|
| S21, least from 3.1 to 8 GHz | 16.32 dB | at least 10 dB |
| S21 at 6.5 GHz | 17.99 dB | at least 10 dB |
| Sdd11, greatest from 3.1 to 8 GHz | -11.47 dB | at most -7 dB (stretch -10 dB) |
| Noise figure, greatest from 3.1 to 8 GHz | 3.35 dB | at most 5 dB |
| Noise figure spread | 0.53 dB | at most 0.8 dB |
| Supply rejection, least of 10 mismatch samples | 35.81 dB | at least 30 dB |
| Power after start-up | 17.57 mW | at most 24 mW |
| Rollett K, least from 1 to 20 GHz | 1898 | at least 1 |
| B1f, least from 1 to 20 GHz | 0.146 | at least 0 |
| Start-up, 1 us and 100 us ramps | 0.11 us, 7.88 us | at most 10 us |
| Input 1 dB compression at 6.5 GHz | -18.14 dBm | stretch, at least -20 dBm |
| Least VDS - VDSAT of the signal devices | 157 mV | project row, at least 50 mV |
| Ripple after a supply kick, any source balun | 0.000 mV | project rows, at most 1 mV |

![S21 and Sdd11 at the four corners](doc/gain_match.png)

![Noise figure at the four corners](doc/noise_figure.png)

The plots are drawn by doc/plots.py (`make plots`) from `signoff sim` runs of the sparams and noise benches at commit 564f771.

At the other corners every binding row is met on the schematic, and the gain at 6.5 GHz falls to 16.19 dB at slow_cold, 1.80 dB below typical. That spread is open until the trim procedure exists, and stands in signoff/pending with the other open items. doc/design_notes.rst has the corner figures and the design history, and doc/design_review.rst the review findings and the tests that cover them.

## Using the project

You need the tools of this machine: ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, and `signoff`.

`signoff` is the project's sign-off command and a required tool. It runs every bench at every corner, holds each figure to the specification's limits, plants the faults listed in signoff/unawideband.toml, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which is the case for this release.

| Command | What it does |
|---|---|
| `make` | runs every bench at the typical corner and prints the results table |
| `make test` | what CI runs: the pytest suite, then `signoff run signoff/unawideband.toml`, then prints signoff/pending |
| `make study` | runs the design studies of doc/design_notes.rst at the typical corner |
| `make plots` | redraws the PNG plots in doc/ |
| `make clean` | removes build/ |

To run one bench at one corner while you work, use `signoff sim signoff/unawideband.toml sparams --corner slow_hot`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | the hand-written SPICE subcircuits, one block a file |
| benches/ | the ngspice decks that signoff runs, and benches/study/ for the design studies |
| measure/ | the measurement package that each bench runs as its post script: mixed-mode conversion, noise figure, supply rejection, Rollett K and B1f, compression point, start-up guard |
| tests/ | pytest tests of the measurement package, with the decks they run in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits (a copy, never edited) and the pending list |
| doc/ | design notes, design review, plots and their generator |

## Measurement conventions

S-parameters come from a three-port `.sp` run and are converted to mixed mode with scikit-rf. The noise figure is the total output noise over 4 k T0 (100 ohm) |Hdd|^2, with both source resistors noisy at 290 K and the load noiseless. Supply rejection is the gain from the differential voltage at the RFIN pins over the gain from a ripple injected at the die side of the VDD bond wire, each measured to RFOUT. The start-up bench prints its settle time only when the settled supply current is above half the typical current, within 10% of the operating point's, and the start-up device draws under 1 uA. Each figure is printed as `name = value`, and a post script that cannot read its result files exits non-zero without printing a figure.
