# unawideband

unawideband is a differential low-noise amplifier hard macro for the receive path of an ultra-wideband ranging radio. It covers 3.1 to 8 GHz, takes a 100 ohm differential input from an off-chip balun and drives a single-ended 50 ohm output. It is built on IHP SG13G2 with sg13_lv MOS, rppd resistors and cap_cmim capacitors, and runs from 1.08 to 1.32 V at -40 to 85 C, on a supply shared with the radio's digital baseband.

The first stage is a cascode whose input device sees the source through an n:1 transformer (transformer-feedback matching), with a small PMOS that senses the input node. A cascoded differential common-source pair drives a 1:1 output balun, which is tuned by device capacitance alone. A constant-gm bias with a VSG/R temperature term sets every current, and a 4-bit current DAC on the TRIM pins scales it. A production tester reads the trimmed master current on IREP at every code and picks the code with trim/procedure.py.

```
 RFIN_P/N --pads, 1 nH-- DC block -- A --[lna_stage1: M1/M2 cascode, M3, RL]-- Y --[lna_driver: C4, Ms + cascode]--+
                         Lp:Ls 1.75:1 transformer (lna_coils)         Lk load coils (lna_coils)                         |
 RFOUT/RFGND <-------------------------------------------- 1:1 balun, centre tap on VDD (lna_coils) <-----------------+
 TRIM[3:0] -- lna_trim (4-bit DAC) -- lna_bias (constant-gm core, start-up) -- VB1 VCAS VB3 VB4, IREP
```

In this release lna_stage1, lna_driver and lna_bias are drawn in Magic, DRC clean and LVS matched, and every bench of the amplifier's configuration simulates them from their extracted netlists. lna_trim is still a schematic, simulated with wire loads estimated from its floorplan, and the coils and bond wires are lumped models outside the drawn core. signoff/schematic.toml runs the whole amplifier on schematic transistors, each block with the estimated wire loads of circuits/lna_wires.sp, for the rows that the specification words on the schematic.

## Headline results

Worst value over the five sign-off corners after trim, from `signoff run` of signoff/unawideband.toml (extracted blocks) and signoff/schematic.toml (schematic transistors) at commit bf3b87b. The datasheet has every figure with its least, typical and greatest value.

| Figure | Value | Limit | Netlist, corners |
|---|---|---|---|
| S21, least from 3.1 to 8 GHz | 12.62 dB | at least 10 dB | extracted, 5 corners |
| Sdd11, greatest from 3.1 to 8 GHz | -10.67 dB | at most -7 dB | extracted, 5 corners |
| Noise figure, greatest from 3.1 to 8 GHz | 3.95 dB | at most 5 dB | extracted, 5 corners |
| Noise figure spread across the band | 0.69 dB | at most 0.8 dB | extracted, tt |
| Supply rejection, least | 31.54 dB | at least 30 dB | extracted, 5 corners, 10 mismatch samples each |
| Power after start-up | 18.21 mW | at most 24 mW | extracted, tt |
| Input 1 dB compression at 6.5 GHz | -17.95 dBm | stretch, at least -20 dBm | schematic, tt |

The datasheet (doc/datasheet.rst) is the user guide: block diagram, pins and levels, operating conditions, the electrical characteristics over the corners and crossings, the gain spread before and after trim, the production trim procedure and the measurement conventions. Each block has a page in doc/ (lna_stage1.rst, lna_driver.rst, lna_bias.rst, lna_trim.rst and lna_coils.rst) with its pins, devices, operating point, layout and studies. doc/model.rst describes the Verilog-A model, doc/design_notes.rst holds the records that span the blocks and the design history, and doc/design_review.rst the review findings and the tests that cover them.

M3, the PMOS that senses the input node, costs noise rather than saving it at this kit's 0.13 um devices. Its path cancels only gm3 k Rs / n of M1's channel noise at node X while its own noise reaches node X undegenerated, so it is kept at the smallest size that still draws, and the lna_stage1 page compares it with the same stage without M3.

What is not met stands in signoff/pending, one row each with its best figure, and CI prints that list.

## Where the results are

| Result | Where |
|---|---|
| Electrical characteristics, least, typical and greatest over the corners and crossings after trim | doc/datasheet.rst, Electrical characteristics |
| The amplifier on schematic transistors | doc/datasheet.rst, On schematic transistors |
| Gain at 6.5 GHz before and after trim, over corners, crossings and mismatch | doc/datasheet.rst, Gain spread and trim |
| S21, Sdd11 and noise figure against frequency at every corner | doc/datasheet.rst, Curves |
| Behavioural model against the transistors, and its records | doc/model.rst |
| Sizes, operating points and layouts of the blocks | the block pages in doc/ |

## Using the project

You need the tools of this machine and the Python packages of requirements.txt, which .ci/run installs.

| Tool | Version |
|---|---|
| ngspice | 45 |
| Magic | 8.3.629 |
| KLayout | 0.30.8, and the klayout Python module 0.30.12 |
| Netgen | 1.5.321 |
| OpenVAF | OpenVAF-reloaded, whose `--version` prints no number |
| signoff | 1.6c |
| Python | 3.11.7, with numpy 2.4.6, scipy 1.17.1, scikit-rf 2.3.0, matplotlib 3.11.2 and pytest 9.2.0 |
| IHP SG13G2 PDK | under `$PDK_ROOT` |

`signoff` is the project's sign-off command and a required tool. It runs every bench at every corner, holds each figure to the specification's limits, checks DRC, LVS and the extracted blocks, plants the faults listed in the configurations, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs every bench at the typical corner and prints the results table |
| `make test` | what CI runs: the pytest suite, the wired schematics, the layouts, the merged extracted netlists, the model, then `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make wired` | writes each block's schematic with its estimated wire loads into build/wired/, which every deck includes |
| `make layout` | draws lna_stage1, lna_driver and lna_bias with Magic into build/gds/ |
| `make merged` | extracts the drawn blocks and merges their parallel fingers for simulation (build/extracted/) |
| `make model` | compiles the Verilog-A model with OpenVAF into build/model/unawideband.osdi |
| `make layout-pictures` | redraws the layout pictures in doc/ from the GDS |
| `make trim-table` | regenerates trim/targets.csv from typical-process runs |
| `make crossings`, `make decomposition`, `make mismatch` | the records of doc/design_notes.rst, outside CI |
| `make spread`, `make spread-plot` | the gain spread record of the datasheet and its plot, outside CI |
| `make compression`, `make dice`, `make dice-plot` | the records of the behavioural model in doc/model.rst, and the dice plot, outside CI |
| `make study` | the design studies of the block pages in doc/ |
| `make plots` | redraws the PNG plots in doc/ |
| `make clean` | removes build/ |

To run one bench at one corner while you work, use `signoff sim signoff/unawideband.toml sparams --corner slow_hot`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits/ | the hand-written SPICE subcircuits, one block a file, and the estimated wire loads of each block in lna_wires.sp |
| layout/ | the Magic scripts of the drawn blocks, the GDS post-processing, the finger merge and the layout pictures |
| benches/ | the ngspice decks that signoff runs, benches/benches.toml and benches/cells.toml, the generator of the wired schematics, and benches/study/ for the design studies and records |
| measure/ | the measurement package that each bench runs as its post script |
| model/ | the Verilog-A model, its parameter extraction and the model bench, whose decks are in benches/model/ |
| trim/ | the production trim procedure, its target table and the table's generator |
| tests/ | pytest tests, with the decks they run in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits (copies, never edited) and the pending list |
| doc/ | one page a block, design notes, design review, plots and their generators |
