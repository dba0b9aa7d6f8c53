unawideband datasheet
=====================

unawideband is a differential low-noise amplifier hard macro for the receive path of an ultra-wideband ranging radio. It covers 3.1 to 8 GHz, takes a 100 ohm differential input from an off-chip balun and drives a single-ended 50 ohm output. It is built on IHP SG13G2 with sg13_lv MOS, rppd resistors and cap_cmim capacitors, and runs from 1.08 to 1.32 V at -40 to 85 C on a supply that it shares with the radio's digital baseband.

The first stage is a cascode whose input device sees the source through an n:1 transformer (transformer-feedback matching), with a small PMOS that senses the input node. A cascoded differential common-source pair drives a 1:1 output balun, which the device capacitance alone tunes. A constant-gm bias with a VSG/R temperature term sets every current, and a 4-bit current DAC on the TRIM pins scales it, so that one code picked at the production tester brings each die's gain to the typical die's.

lna_stage1, lna_driver and lna_bias are drawn, DRC clean and LVS matched, and every figure below comes from their extracted netlists, except the table on schematic transistors, which says so. lna_trim is still simulated as a schematic, with wire loads estimated from its floorplan. The coils and bond wires are lumped models outside the drawn core.

Block diagram
-------------

::

               pads, bond wires (lna_package)
    RFIN_P --+-- 0.75 pF -- A_p --+-- Lp -- VB1 (decoupled)
             |                    +-- gate M1_p    source M1_p -- Ls -- VSS     Lp:Ls turns 1.75:1, k = 0.7
             |                    +-- CB -- gate M3_p (PMOS, source on VDD3)
             |       X_p: drain M1, drain M3, source M2 (gate VCAS)
             |       Y_p: drain M2 -- Lk -- RL -- VDD                           Lk coupled to Lk_n
             |
             |       Y_p -- C4 -- Ms_p -- cascode (VCAS) --+                          +-- RFOUT
             |                                             +-- balun primary, CT on VDD +
             |       Y_n -- C4 -- Ms_n -- cascode (VCAS) --+                          +-- RFGND
    RFIN_N --+  mirror image

    TRIM[3:0] -- lna_trim -- lna_bias (constant-gm core + VSG/R, start-up) -- VB1 VCAS VB3 VB4, IREP

.. list-table::
   :header-rows: 1

   * - Block
     - Content
     - Form
     - Page
   * - lna_stage1
     - input DC blocks, M1, M2, M3, CB, Rb3 and RL of both halves, the VDD3 filter, decoupling of VB1, VCAS and VB3
     - drawn
     - lna_stage1.rst
   * - lna_driver
     - Ms pair with cascodes on VCAS, C4, gate bias resistors, decoupling of VB4 and VCAS
     - drawn
     - lna_driver.rst
   * - lna_bias
     - cascoded constant-gm core with a VSG/R term, start-up, cascoded mirrors of the trimmed current, replicas, IREP
     - drawn
     - lna_bias.rst
   * - lna_trim
     - 4-bit binary current DAC, (17 + code)/25 of the master current, with its switch drivers
     - schematic
     - lna_trim.rst
   * - lna_coils, lna_package
     - input transformers, coupled load coils, output balun; 35 fF pads and 1 nH bond wires on every pin
     - lumped models
     - lna_coils.rst

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Level
   * - RFIN_P, RFIN_N
     - input
     - RF input, 100 ohm differential
     - DC-blocked on the die, so any balun can drive it; no DC is needed or drawn
   * - RFOUT
     - output
     - RF output into 50 ohm, referred to RFGND
     - DC at RFGND through the balun secondary
   * - RFGND
     - ground
     - cold end of the balun secondary, kept off VSS so that the load current does not cross the VSS bond wire
     - board ground
   * - VDD
     - supply
     - supply of the whole macro
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - core ground
     - board ground
   * - TRIM[3:0]
     - input
     - trim code, binary, code 8 nominal
     - 0 V or VDD; must be driven
   * - IREP
     - output
     - replica of the trimmed master current, for the production tester
     - sourced into a tester that holds it at 0.3 V; leave it open in use

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -40 to 85 C, 27 C typical
   * - Source
     - 100 ohm differential at 290 K for the noise figure
   * - Load
     - 50 ohm from RFOUT to RFGND, noiseless for the noise figure
   * - Trim
     - the code that the production procedure picks at the die's supply and temperature

The figures hold at the corners of the specification (tt at 1.2 V and 27 C; slow_cold, ss MOS with wcs passives at 1.08 V and -40 C; slow_hot, the same at 85 C; fast_cold, ff MOS with bcs passives at 1.32 V and -40 C), at a fifth corner ss_bcs_hot (ss MOS with bcs resistors and capacitors, 1.08 V, 85 C), and at the crossings of benches/study/crossings.toml, which pair the MOS corners with the passive corners at both temperature ends (ss_bcs_cold, ss_bcs_hot, ff_wcs_cold, ff_wcs_hot and ff_low_hot). The lumped coils and bond wires carry the DC resistance of their conductors and a skin-effect loss set for Q = 10 at 6.5 GHz; the lna_coils page gives their values.

Electrical characteristics
--------------------------

Least, typical and greatest over the corners and the crossings, on the extracted blocks after trim. The corner figures are from ``signoff run signoff/unawideband.toml`` at commit bf3b87b, and the crossing figures from ``make crossings`` at the same commit, both with each bench at the code that the procedure picked in its own session. The table is written by ``python3 doc/results.py`` from the run's values.csv and the record's crossings.csv. Typical is tt (its worst value where a row has several runs there), and rows that the specification holds at typical alone have one value. A limit marked project is the project's own row, and one marked stretch gates nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Typical
     - Greatest
     - Limit
     - Over
   * - S21, least from 3.1 to 8 GHz, dB
     - 12.46
     - 13.31
     - 14.15
     - at least 10
     - 5 corners and 5 crossing runs
   * - S21 at 6.5 GHz, dB
     - 17.40
     - 17.95
     - 18.24
     - at least 10
     - 5 corners and 5 crossing runs
   * - Sdd11, greatest from 3.1 to 8 GHz, dB
     - -13.80
     - -12.68
     - -10.67
     - at most -7
     - 5 corners and 5 crossing runs
   * - Noise figure, greatest from 3.1 to 8 GHz, dB
     - 2.90
     - 3.44
     - 3.95
     - at most 5
     - 5 corners and 5 crossing runs
   * - Noise figure spread across the band, dB
     - 
     - 0.69
     - 
     - at most 0.8
     - tt
   * - Supply rejection, least from 3.1 to 8 GHz, dB
     - 31.54
     - 33.05
     - 35.25
     - at least 30
     - 5 corners, 10 mismatch samples each
   * - Power after start-up, mW
     - 
     - 18.21
     - 
     - at most 24
     - tt
   * - Rollett K, least from 1 to 20 GHz
     - 116
     - 139
     - 182
     - at least 1
     - 5 corners
   * - B1f, least from 1 to 20 GHz
     - 0.069
     - 0.077
     - 0.086
     - at least 0
     - 5 corners and 5 crossing runs
   * - Start-up after a 1 us or 100 us supply ramp, us
     - 0.21
     - 0.70
     - 5.96
     - at most 10
     - 5 corners and 5 crossing runs
   * - Restart from a held-off core, us
     - 0.59
     - 1.27
     - 1.27
     - project, at most 10
     - 5 corners
   * - Input 1 dB compression at 6.5 GHz, extracted blocks, dBm
     - 
     - -17.72
     - 
     - stretch, at least -20
     - tt
   * - Ripple after a supply kick, mV
     - 0.000
     - 0.000
     - 0.000
     - project, at most 1
     - 5 corners
   * - Ripple after both kicks, three source common modes, mV
     - 0.000
     - 0.000
     - 0.000
     - project, at most 1
     - 5 corners
   * - Ring-down of the drain common mode after a differential kick, two source common modes
     - 0.0001
     - 0.0025
     - 0.0039
     - project, at most 0.1
     - 5 corners
   * - Headroom of the signal devices, mV
     - 57.3
     - 83.5
     - 110.4
     - project, at least 50
     - 5 corners and 5 crossing runs
   * - Headroom of the bias and DAC devices, mV
     - -41.3
     - 121.0
     - 121.0
     - project, at least 50
     - 5 corners
   * - Trim code picked
     - 4
     - 8
     - 13
     - project, at least 1, at most 14
     - 5 corners and 5 crossing runs
   * - Trim table against a fresh typical run, %
     - 
     - -0.28
     - 
     - project, at least -0.5, at most 0.5
     - tt
   * - Model S21 at 6.5 GHz less the transistors', dB
     - 0.08
     - 0.10
     - 0.12
     - at most 1
     - 5 corners
   * - Model S21 at 6.5 GHz, dB
     - 17.31
     - 17.85
     - 17.85
     - project, at least 10
     - 5 corners
   * - Model Sdd11 at 6.5 GHz, dB
     - -22.44
     - -17.90
     - -15.85
     - project, at most -7
     - 5 corners
   * - Model noise figure at 6.5 GHz, dB
     - 2.56
     - 2.96
     - 3.40
     - project, at most 5
     - 5 corners

Every row of the specification holds at every corner. The project's bias headroom row misses on the VCAS source xmsrc2 at slow_cold, slow_hot and ss_bcs_hot and stands in signoff/pending with the three attempts recorded on the lna_bias page (Headroom of the VCAS source). M1 and the signal devices keep their headroom at every corner. The rows on headroom, ripple, ring-down, restart, trim and the model's own figures are the project's, and the model gain error row is the specification's.

On schematic transistors
------------------------

The specification words its compression stretch row on schematic transistors at typical, so signoff/schematic.toml runs the whole amplifier at tt with every block from its schematic and the estimated wire loads of circuits/lna_wires.sp. The figures below are from ``signoff run signoff/schematic.toml`` at commit bf3b87b, written by ``python3 doc/results.py --schematic``. The compression figure of the table above is the same bench on the extracted blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Typical
     - Greatest
     - Limit
     - Over
   * - Ring-down of the drain common mode after a differential kick
     - 
     - 0.0021
     - 
     - project, at most 0.1
     - tt
   * - Input 1 dB compression at 6.5 GHz, schematic transistors, dBm
     - 
     - -17.95
     - 
     - stretch, at least -20
     - tt

Gain spread and trim
--------------------

The gain at 6.5 GHz before trim (code 8) and after the procedure picks each die's code, from ``make spread`` at commit 7a1db53 (the gain_code and sparams benches at every corner and crossing, and at tt over ten fixed-seed mismatch samples, each sample the same draw in both benches). The specification's goals allow 1 dB below and above typical.

.. list-table::
   :header-rows: 1

   * - Runs
     - Before trim, spread about tt
     - After trim, spread about tt
   * - Five corners
     - 1.78 dB (-0.84 to +0.94 dB)
     - 0.56 dB (-0.56 to +0.00 dB)
   * - Five crossings
     - 3.35 dB (-2.01 to +1.34 dB)
     - 0.52 dB (-0.24 to +0.28 dB)
   * - Ten mismatch samples at tt
     - 0.90 dB (-0.53 to +0.37 dB)
     - 1.04 dB (-0.72 to +0.32 dB)

.. image:: gain_spread.png

The trim removes the process and passive terms that the replica current sees. Under mismatch alone it cannot help, because IREP follows M1's current only within 4.6% (one sigma, the mismatch record of the design notes), more than the 4% trim step, so three of the ten samples step to code 7 and lose about 0.4 dB. Every sample stays within 1 dB of typical. On the behavioural model, 200 dice drawn from the corners and mismatch keep a sigma of 0.33 dB after trim, against 0.74 dB before, and five of them, all at fast_cold, end more than 1 dB below typical (the model page, Gain of 200 dice).

Curves
------

.. image:: gain_match.png

.. image:: noise_figure.png

S21 and Sdd11, and the noise figure, at every corner with the picked code, drawn by doc/plots.py (``make plots``) from ``signoff sim`` runs of the sparams and noise benches at commit 3b6a2d3, whose circuits are those of this release.

Production trim
---------------

The tester holds IREP at 0.3 V, steps TRIM[3:0] through codes 0 to 15 and reads the current at each. trim/procedure.py then gives the code:

.. code-block:: python

   from trim.procedure import parse_readings, pick_code, read_table, target_current

   currents = parse_readings(readings)            # (code, amperes) pairs, in any order
   target = target_current(temperature, supply, read_table())
   code, note = pick_code(currents, target)

The target is the typical die's IREP at code 8 at the same supply and temperature, interpolated in trim/targets.csv, which ``make trim-table`` writes from typical-process runs of trim/reference.sp:

.. list-table::
   :header-rows: 1

   * - Temperature, C
     - 1.08 V, uA
     - 1.2 V, uA
     - 1.32 V, uA
   * - -40
     - 25.16
     - 25.45
     - 25.70
   * - 27
     - 28.88
     - 29.16
     - 29.41
   * - 85
     - 33.09
     - 33.39
     - 33.64

The code whose reading lies nearest the target is used, the lower code on a tie. A target outside the readings is reported in ``note`` and the nearest end code used. Readings that are missing, duplicated, not numeric, not monotonic in code, or below half the target raise ``TrimError``, because they mean a dead core or a broken DAC, and no code is given. Every corner bench of the sign-off runs the same procedure through trim/pick.py before its analysis. The code must then be driven on TRIM[3:0] in use, and IREP left open.

Behavioural model
-----------------

model/unawideband.va models the whole macro for system simulation, with parameters taken from the extracted blocks at each corner and picked code. The model rows of the table above give how far its S21 at 6.5 GHz lies from the transistors' and its own S21, Sdd11 and noise figure there. The model page (model.rst) gives its equations, its parameters and its records.

Open items
----------

signoff/pending lists what is not met, and CI prints it:

- The bias headroom row (figures in the table above).
- lna_trim is simulated as a schematic with estimated wire loads and is not drawn yet.
- lna_core, the four blocks drawn as one with its LEF, and the comparator and logic of the on-chip trim search belong to later releases.

Measurement conventions
-----------------------

S-parameters come from a three-port ``.sp`` run and are converted to mixed mode with scikit-rf. The noise figure is the total output noise over 4 k T0 (100 ohm) ``|Hdd|^2``, with both source resistors noisy at 290 K and the load noiseless. Supply rejection is the gain from the differential voltage at the board side of the RFIN bond wires over the gain from a ripple on the die's VDD node, each measured to RFOUT. The ripple is a current injected on that node and referred to the voltage that it makes there. Headroom is VDS - VDSAT read from copies of each device that follow its nets, because the extracted netlists hide the devices' own operating points. The start-up and restart benches print their settle time only when the settled supply current is above half the typical current, within 10% of the operating point's, and the start-up device draws under 1 uA. The ring-down is the peak-to-peak common mode of the driver drains 25 to 30 ns after a 10 mV, 40 ps differential kick from the source, over the same 1.5 to 4 ns after it, with no tone and TRIM tied to the board rails. A tied TRIM pin puts its pad on board ground through its bond wire, which makes the common-mode loop through the VSS bond wire and the driver pair its least damped, so the other benches' 1 kohm TRIM drive would hide it. The compression point is read from 6.5 GHz tones at -40 dBm and from -22 to -13 dBm of available power in 1 dB steps, each measured over the last 20 periods of a 60 ns run and refused if its amplitude still moves 0.01 dB in the last 5 ns. Each figure is printed as ``name = value``, and a post script that cannot read its result files exits non-zero without printing a figure.
