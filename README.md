# unawideband

unawideband is a differential low-noise amplifier hard macro for the receive path of an ultra-wideband ranging radio. It covers 3.1 to 8 GHz, takes a 100 ohm differential input from an off-chip balun and drives a single-ended 50 ohm output. It is built on IHP SG13G2 with sg13_lv MOS, rppd resistors and cap_cmim capacitors, and runs from 1.08 to 1.32 V at -40 to 85 C, on a supply shared with the radio's digital baseband.

The first stage is a cascode whose input device sees the source through an n:1 transformer (transformer-feedback matching), with a small PMOS that senses the input node. A cascoded differential common-source pair drives a 1:1 output balun, which is tuned by device capacitance alone. A constant-gm bias with a VSG/R temperature term sets every current, and a 4-bit current DAC on the TRIM pins scales it. A production tester reads the trimmed master current on IREP at every code and picks the code with trim/procedure.py.

In this release lna_stage1, lna_driver and lna_bias are drawn in Magic, DRC clean and LVS matched, and every bench simulates them from their extracted netlists. lna_trim is still a schematic, and the coils and bond wires are lumped models outside the drawn core.

## Block diagram

```
            pads, bond wires (lna_package)
 RFIN_P ──┬── 0.75 pF ── A_p ──┬── Lp ── VB1 (decoupled)
          │                    ├── gate M1_p    source M1_p ── Ls ── VSS     Lp:Ls turns 1.75:1, k = 0.7
          │                    └── CB ── gate M3_p (PMOS, source on VDD3)
          │       X_p: drain M1, drain M3, source M2 (gate VCAS)
          │       Y_p: drain M2 ── Lk ── RL ── VDD                           Lk coupled to Lk_n
          │
          │       Y_p ── C4 ── Ms_p ── cascode (VCAS) ──┐                          ┌── RFOUT
          │                                             ├── balun primary, CT on VDD ┤
          │       Y_n ── C4 ── Ms_n ── cascode (VCAS) ──┘                          └── RFGND
 RFIN_N ──┘  mirror image

 TRIM[3:0] ── lna_trim ── lna_bias (constant-gm core + VSG/R, start-up) ── VB1 VCAS VB3 VB4, IREP
```

| Block | File | Content | Form |
|---|---|---|---|
| `lna_stage1` | circuits/lna_stage1.sp | input DC blocks, M1, M2, M3, CB, Rb3 and RL of both halves, the VDD3 filter, decoupling of VB1, VCAS and VB3 | drawn, layout/lna_stage1.tcl |
| `lna_driver` | circuits/lna_driver.sp | Ms pair with cascodes on VCAS, C4, gate bias resistors, decoupling of VB4 and VCAS | drawn, layout/lna_driver.tcl |
| `lna_bias` | circuits/lna_bias.sp | cascoded constant-gm core with a VSG/R term, start-up, cascoded mirrors of the trimmed current, replicas, IREP | drawn, layout/lna_bias.tcl |
| `lna_trim` | circuits/lna_trim.sp | 4-bit binary current DAC, (17 + code)/25 of the master current, with its switch drivers | schematic |
| `lna_coils` | circuits/lna_coils.sp | input transformers, coupled load coils, output balun | lumped model |
| `lna_package` | circuits/lna_package.sp | 35 fF pads and 1 nH bond wires on every pin | lumped model |
| `lna` | circuits/lna.sp | the top | netlist |

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN_P, RFIN_N | input | RF input, 100 ohm differential, DC-blocked on the die |
| RFOUT | output | RF output into 50 ohm, referred to RFGND |
| RFGND | ground | cold end of the balun secondary |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | core ground |
| TRIM[3:0] | input | trim code, 0 and VDD levels; must be driven |
| IREP | output | replica of the trimmed master current, sourced into a tester that holds 0.3 V; leave it open in use |

## Conditions

Every bench runs the whole amplifier with its package. The source is 100 ohm differential, the load 50 ohm, both at 290 K for the noise figure. The corners are those of the specification, tt, slow_cold, slow_hot and fast_cold, and a fifth, ss_bcs_hot (ss MOS, bcs passives, 1.08 V, 85 C), which is the worst crossing of the MOS corner against the passives in the crossing record of doc/design_notes.rst. Supply rejection runs 10 fixed-seed mismatch samples at every corner.

Each bench first runs the production trim in its own ngspice session. It holds IREP at 0.3 V, reads it at codes 0 to 15, lets trim/procedure.py pick the code nearest the typical die's IREP at code 8 at the same supply and temperature (the committed table trim/targets.csv, made by `make trim-table`), and then runs its analysis at that code with IREP open.

The lumped elements carry their conductor's DC resistance and a loss that grows with frequency, set for Q = 10 at 6.5 GHz. Each is an ideal inductor in series with a DC resistance and a two-section skin-effect ladder (sections at 1.3 and 12 GHz, the second 1.8 times the first), and tests/test_lumped.py holds Q at 6.5 GHz within 1% and the coupling within 1% of 0.7 for every element.

| Element | Inductance | DC resistance | Basis |
|---|---|---|---|
| Bond wire, every pin | 1 nH | 0.1 ohm | 1 mm of 18 um gold wire |
| Input transformer, each half | Lp 2.6 nH, Ls = Lp / 1.75^2, k = 0.7 | 1.1 ohm per nH | on-chip TopMetal2 winding, 11 mohm/sq, 10 um wide, about 1 mm per nH |
| Load coils, coupled pair | 3.0 nH a half, k = 0.7 | 1.1 ohm per nH | as above |
| Output balun | primary 2.4 nH a half, secondary 8.16 nH, k = 0.7 | 1.1 ohm per nH | as above |

## Results

Every figure below is from `signoff run signoff/unawideband.toml` at commit bccb99c, with lna_stage1, lna_driver and lna_bias extracted and each bench at the trim code that the procedure picked in its own session. The table is written by `python3 doc/results.py` from that run's build/signoff/unawideband/spec/values.csv. Each cell gives the worst value at its corner, and rows that the specification holds at typical have one value. The limits are the specification's, except the rows on headroom, ripple, restart and trim, which are the project's own.

| Figure | tt | slow_cold | slow_hot | fast_cold | ss_bcs_hot | Limit |
|---|---|---|---|---|---|---|
| S21, least from 3.1 to 8 GHz, dB | 13.31 | 12.97 | 13.14 | 12.62 | 12.71 | at least 10 |
| S21 at 6.5 GHz, dB | 17.95 | 17.65 | 17.62 | 17.40 | 17.85 | at least 10 |
| Sdd11, greatest from 3.1 to 8 GHz, dB | -12.68 | -13.80 | -12.83 | -10.84 | -10.67 | at most -7 |
| Noise figure, greatest from 3.1 to 8 GHz, dB | 3.44 | 3.00 | 3.93 | 3.04 | 3.95 | at most 5 |
| Noise figure spread, dB | 0.69 |  |  |  |  | at most 0.8 |
| Supply rejection, least of 10 mismatch samples (psrr_fifth at ss_bcs_hot), dB | 33.08 | 31.88 | 31.55 | 33.47 | 31.88 | at least 30 |
| Power after start-up, mW | 18.21 |  |  |  |  | at most 24 |
| Rollett K, least from 1 to 20 GHz | 139 | 182 | 126 | 171 | 116 | at least 1 |
| B1f, least from 1 to 20 GHz | 0.077 | 0.069 | 0.081 | 0.069 | 0.081 | at least 0 |
| Start-up, 1 us and 100 us ramps, us | 0.58, 0.70 | 0.70, 4.30 | 1.03, 5.96 | 0.20, 0.22 | 1.07, 5.28 | at most 10 |
| Restart from a held-off core, us | 1.27 | 0.86 | 1.22 | 1.02 | 0.60 | at most 10 |
| Input 1 dB compression at 6.5 GHz, dBm | -17.72 |  |  |  |  | stretch, at least -20 |
| Ripple after a supply kick, mV | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | at most 1 |
| Ripple after both kicks, three source common modes, mV | 0.000 | 0.000 | 0.001 | 0.000 | 0.000 | at most 1 |
| Headroom of the signal devices, mV | 83.5 | 86.4 | 89.2 | 57.3 | 69.2 | at least 50 |
| Headroom of the bias and DAC devices, mV | 121.0 | 38.9 | -41.3 | 93.1 | -14.7 | at least 50 |
| Trim code picked | 8 | 9 | 10 | 6 | 4 | at least 1, at most 14 |
| Trim table against a fresh typical run, % | -0.28 |  |  |  |  | at least -0.5, at most 0.5 |

The gain at 6.5 GHz stays within 0.56 dB below tt at every corner and never above it, against the 1 dB of each gain-spread goal. The bias headroom row misses on the VCAS source xmsrc2 at slow_cold, slow_hot and ss_bcs_hot, and stands in signoff/pending with its attempts. The model row waits for the Verilog-A model.

![S21 and Sdd11 at every corner](doc/gain_match.png)

![Noise figure at every corner](doc/noise_figure.png)

![Layout of lna_stage1](doc/layout_lna_stage1.png)

![Layout of lna_driver](doc/layout_lna_driver.png)

![Layout of lna_bias](doc/layout_lna_bias.png)

The plots are drawn by doc/plots.py (`make plots`, run on the circuits of commit 3b6a2d3) from `signoff sim` runs of the sparams and noise benches at every corner of signoff's configuration, with the limits read from it, and the layout pictures by layout/render.py (`make layout-pictures`) from the GDS that `make layout` writes.

M3 costs noise rather than saving it. Its path cancels gm3 k Rs / n of M1's channel noise at node X while its own noise reaches node X undegenerated, so every size and feed tried raised the noise figure against the same stage with M3 removed and its current given to M2. M3 is kept at 10 um, the smallest that still draws with a CB above its gate wiring, and it costs 0.18 dB of greatest noise figure at tt against the stage without it (the M3 table on the lna_stage1 page, doc/lna_stage1.rst).

What is not met stands in signoff/pending, one row each with its best figure, and CI prints that list. Each block has a page in doc/ (lna_stage1.rst, lna_driver.rst, lna_bias.rst, lna_trim.rst and lna_coils.rst) with its pins, devices, operating point, layout and studies. doc/design_notes.rst has the records that span the blocks and the design history, and doc/design_review.rst the review findings and the tests that cover them.

## Using the project

You need the tools of this machine and the Python packages of requirements.txt, which .ci/run installs.

| Tool | Version |
|---|---|
| ngspice | 45 |
| Magic | 8.3.629 |
| KLayout | 0.30.8, and the klayout Python module 0.30.12 |
| Netgen | 1.5.321 |
| signoff | 1.6c |
| Python | 3.11.7, with numpy 2.4.6, scipy 1.17.1, scikit-rf 2.3.0, matplotlib 3.11.2 and pytest 9.2.0 |
| IHP SG13G2 PDK | under `$PDK_ROOT` |

`signoff` is the project's sign-off command and a required tool. It runs every bench at every corner, holds each figure to the specification's limits, checks DRC, LVS and the extracted blocks, plants the faults listed in the configurations, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs every bench at the typical corner and prints the results table |
| `make test` | what CI runs: the pytest suite, the layouts, the merged extracted netlists, then `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | draws lna_stage1, lna_driver and lna_bias with Magic into build/gds/ |
| `make merged` | extracts the drawn blocks and merges their parallel fingers for simulation (build/extracted/) |
| `make layout-pictures` | draws the layout pictures into build/png/ |
| `make trim-table` | regenerates trim/targets.csv from typical-process runs |
| `make crossings`, `make decomposition`, `make mismatch` | the records of doc/design_notes.rst, outside CI |
| `make study` | the design studies of the block pages in doc/ |
| `make plots` | redraws the PNG plots in doc/ |
| `make clean` | removes build/ |

To run one bench at one corner while you work, use `signoff sim signoff/unawideband.toml sparams --corner slow_hot`.

## Production trim

The tester holds IREP at 0.3 V, steps TRIM[3:0] through codes 0 to 15 and reads the current at each. trim/procedure.py then gives the code:

```python
from trim.procedure import parse_readings, pick_code, read_table, target_current

currents = parse_readings(readings)            # (code, amperes) pairs, in any order
target = target_current(temperature, supply, read_table())
code, note = pick_code(currents, target)
```

The target is interpolated in trim/targets.csv at the die's temperature and supply. A target outside the readings is reported in `note` and the nearest end code used. Readings that are missing, duplicated, not numeric, not monotonic in code, or below half the target raise `TrimError`, because they mean a dead core or a broken DAC, and no code is given. The benches run the same procedure through trim/pick.py, which exits non-zero and writes no code in that case.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | the hand-written SPICE subcircuits, one block a file |
| layout/ | the Magic scripts of the drawn blocks, the GDS post-processing, the finger merge and the layout pictures |
| benches/ | the ngspice decks that signoff runs, benches/benches.toml, and benches/study/ for the design studies and records |
| measure/ | the measurement package that each bench runs as its post script |
| trim/ | the production trim procedure, its target table and the table's generator |
| tests/ | pytest tests, with the decks they run in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits (copies, never edited) and the pending list |
| doc/ | one page a block, design notes, design review, plots and their generators |

## Measurement conventions

S-parameters come from a three-port `.sp` run and are converted to mixed mode with scikit-rf. The noise figure is the total output noise over 4 k T0 (100 ohm) |Hdd|^2, with both source resistors noisy at 290 K and the load noiseless. Supply rejection is the gain from the differential voltage at the board side of the RFIN bond wires over the gain from a ripple at the VDD pin, each measured to RFOUT. Headroom is VDS - VDSAT read from copies of each device that follow its nets, because the extracted netlists hide the devices' own operating points. The start-up and restart benches print their settle time only when the settled supply current is above half the typical current, within 10% of the operating point's, and the start-up device draws under 1 uA. Each figure is printed as `name = value`, and a post script that cannot read its result files exits non-zero without printing a figure.
