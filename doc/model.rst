Behavioural model
=================

model/unawideband.va is a Verilog-A model of the whole amplifier, package included, for system simulation and for the records that are too long to run on transistors. It is the amplifier's differential half circuit written out as equations, once for each half, with every element named after the circuit quantity that it stands for. `make model` compiles it with OpenVAF to build/model/unawideband.osdi, which ngspice loads with `osdi` in its start-up file or `pre_osdi` in a control block.

.. code-block:: spice

   .model lna_model unawideband gm1=27.6m c_gs1=98.6f
   nlna rfin_p rfin_n rfout rfgnd vdd vss lna_model

The pins are those of the macro, less TRIM[3:0] and IREP. The trim is held in the parameters, which the model bench takes at the code that the procedure picks, so one model card stands for one corner and one trim code. The defaults are the card of tt at code 8.

Equations
---------

Each half holds the following, with V and I small-signal quantities about the operating point. The n half is the mirror image of the p half, and the load coils and the balun halves are coupled across the halves.

Input network
   The RFIN bond wire (l_bond_rfin, r_bond_rfin) reaches the pad (c_pad_rfin plus c_rfin of the stage's own wiring). The DC block c_in leads to node A, which carries c_a and the gate loss g_a. The transformer's primary runs from A to VB1 and its secondary from S to VSS, V = r I + l dI/dt + M dI'/dt for each winding, with M = k_in sqrt(l_pri l_sec). k_in is negative because a rise at A pulls S down. The feedback of M1's source current through the secondary sets the input conductance and with it Sdd11.

Gain path
   M1 carries I(X, S) = id_m1 tanh(gm1 Vgs / id_m1) - gm1 tau_m1 dVgs/dt - gmb1 V(S) + gds1 V(X, S), with c_gs1, c_gd1 and c_ds1 about it. M3 adds gm3 V(G3) at node X, its gate reached from A through c_b. The cascode M2 carries I(Y, X) = -gm2 (V(X) - tau_m2 dV(X)/dt) + gds2 V(Y, X). Node X holds c_x and g_x, node Y holds c_y and the driver's c_yd, and the load coil (l_load, r_load, k_load) runs from Y to node R, which holds RL (r_l) to VDD and c_r. The driver's gate sits behind c_4 with c_g and g_g. Ms carries id_ms tanh(gm_s V(G) / id_ms) - gm_s tau_s dV(G)/dt into node M (c_m, g_m), and its cascode carries I(D, M) = -gm_c (V(M) - tau_c dV(M)/dt) + gds_c V(D, M) to node D (c_d, g_d). The delays tau stand for the phase of each transconductance at 6.5 GHz (non-quasi-static charge and gate resistance). With them the stages' poles are those of nodes X, Y, M and D against their capacitances, and the zero is that of c_gd1 across M1.

Output match
   Each primary half of the balun runs from D to VDD (l_half, r_half, coupled to the other half by k_halves and to the secondary by k_balun), and the secondary (l_out, r_out) from the output pad to the RFGND pad. The RFOUT and RFGND bond wires and pads follow.

Noise
   M1's channel noise is a voltage source in series with its gate, vn_m1 = sqrt(Sid) / gm1, which is the input-referred source of the amplifier's main noise contributor and gives exactly the drain current noise that M1 itself makes. The channel noise of M2, M3, Ms and Mc is a current (in_m2 and so on, sqrt(Sid) of each device), and every loss resistance and conductance has its thermal noise at the simulator's temperature.

Compression
   The tanh terms limit the swing of M1 and Ms to their bias currents.

Supply path
   RL of the two halves returns to the VDD pin. rl_mismatch sets the fractional difference between them (0 by default), which turns a ripple on VDD into a differential signal at node Y. The model holds no other supply term, so its supply rejection is an estimate and is not compared with the transistors.

Parameters
----------

The model bench (model/bench.py, the `model` bench of signoff/unawideband.toml) takes every parameter from block runs at the corner and with the trim code that the procedure picks there. It never reads the top-level S21 that it is compared with.

1. benches/model/operating_point.sp runs the trim sweep and pick on the whole amplifier and writes the operating point: the voltage of every node of lna_stage1 and lna_driver, and the current, gm and channel noise of copies of M1, M2, M3, Ms and Mc that follow the nets of the extracted devices.
2. benches/model/stage1.sp and driver.sp hold each block alone, its extracted netlist from signoff, with an ideal source on every signal node, outer and inner (X and the M3 gate of stage 1, the gate and the cascode node of the driver), at its operating voltage. They drive one node at a time and write the currents. model/parameters.py forms the node admittance matrix at 6.5 GHz and its differential half, and reads each parameter from one or two of its entries. For example gm1 is -Re Y(S, A), c_gs1 is -Im Y(A, S) / w, and tau_m1 follows from the part of Im Y(S, A) that c_gs1 does not explain.
3. benches/model/coils.sp holds the lumped coils and the package with one end of every winding grounded. The open-circuit impedances at 6.5 GHz give each winding's inductance, its loss resistance there and the couplings, signed as each winding's current flows in from its node.

The parameters at tt with code 8 (``signoff sim signoff/unawideband.toml model --corner tt`` at commit db6b0d6, all three drawn blocks extracted):

.. list-table::
   :header-rows: 1

   * - Part
     - Parameters
   * - Package
     - l_bond 1.00 nH, r_bond 4.08 ohm, c_pad 35 fF on each of RFIN, RFOUT and RFGND
   * - Input
     - c_in 751 fF, c_rfin 3.3 fF, c_a 25.5 fF, g_a 0.085 mS
   * - Transformer
     - l_pri 2.60 nH, r_pri 10.6 ohm, l_sec 0.849 nH, r_sec 3.47 ohm, k_in -0.700
   * - M1
     - gm1 27.6 mS, gmb1 3.36 mS, gds1 2.39 mS, tau_m1 0.78 ps, c_gs1 98.6 fF, c_gd1 56.1 fF, c_ds1 19.5 fF, c_s 61.2 fF, id_m1 2.76 mA
   * - M3 and CB
     - gm3 0.77 mS, c_b 20.4 fF, c_g3 18.0 fF, c_gd3 4.1 fF, g_g3 0.16 mS
   * - M2 and node X
     - gm2 27.6 mS, gds2 1.34 mS, tau_m2 0.62 ps, c_ds2 16.4 fF, c_x 154 fF, g_x 0.064 mS
   * - Node Y and load
     - c_y 83.8 fF, l_load 3.00 nH, r_load 12.3 ohm, k_load -0.700, r_l 79.6 ohm, c_r 14.6 fF
   * - Driver input
     - c_4 1.36 pF, c_yd 4.2 fF, c_g 123 fF, c_gds 45.6 fF, g_g 0.30 mS
   * - Ms and Mc
     - gm_s 35.2 mS, tau_s 0.59 ps, id_ms 4.60 mA, g_m 3.03 mS, c_m 336 fF, gm_c 54.6 mS, gds_c 2.64 mS, tau_c 0.71 ps, c_ds_c 23.8 fF, c_d 185 fF, g_d 0.022 mS
   * - Balun
     - l_half 2.40 nH, r_half 9.80 ohm, k_halves -0.700, l_out 8.16 nH, r_out 33.3 ohm, k_balun 0.700
   * - Noise
     - vn_m1 0.69 nV/sqrt(Hz), in_m2 18.6, in_m3 4.1, in_ms 22.0 and in_mc 27.4 pA/sqrt(Hz)

Agreement with the transistors
------------------------------

The bench then runs the model in the same three-port S-parameter deck as the transistors (benches/model/model.sp) and a noise run behind the 100 ohm source at 290 K, and runs the transistors' S-parameters at their own picked code (benches/model/amplifier.sp). It prints gain_error_db, the model's S21 at 6.5 GHz less the transistors', held to 1 dB by the specification's model row, and the model's S21, Sdd11 and noise figure at 6.5 GHz, which the project's rows model_s21, model_sdd11 and model_nf hold to the specification's gain, match and noise limits. ``signoff sim signoff/unawideband.toml model --corner CORNER`` at commit b4cbc11:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Model S21, dB
     - Transistor S21, dB
     - Gain error, dB
     - Model Sdd11, dB
     - Model noise figure, dB
   * - tt
     - 8
     - 17.85
     - 17.95
     - 0.10
     - -17.90
     - 2.96
   * - slow_cold
     - 9
     - 17.54
     - 17.65
     - 0.12
     - -17.00
     - 2.56
   * - slow_hot
     - 10
     - 17.50
     - 17.62
     - 0.12
     - -15.85
     - 3.40
   * - fast_cold
     - 6
     - 17.31
     - 17.40
     - 0.08
     - -22.44
     - 2.57
   * - ss_bcs_hot
     - 4
     - 17.75
     - 17.85
     - 0.10
     - -19.43
     - 3.37

At tt the transistors' noise figure at 6.5 GHz is 2.90 dB (``signoff sim ... noise --corner tt`` at commit b4cbc11), against the model's 2.96 dB.

Every parameter is taken at 6.5 GHz, so the model is exact there to within the admittance entries that it leaves out, and it departs from the transistors towards the band edges. The largest departure is the coils' loss, which the model holds at its 6.5 GHz value while the skin-effect ladder of the lumped coils falls towards lower frequencies. At tt (band.csv of the run at commit db6b0d6):

.. list-table::
   :header-rows: 1

   * - Frequency, GHz
     - Model S21, dB
     - Transistor S21, dB
     - Model Sdd11, dB
     - Transistor Sdd11, dB
   * - 3.1
     - 12.31
     - 13.31
     - -12.04
     - -12.68
   * - 4.5
     - 17.05
     - 17.68
     - -29.30
     - -32.10
   * - 5.9
     - 17.49
     - 17.74
     - -20.31
     - -19.88
   * - 6.6
     - 17.90
     - 17.97
     - -17.56
     - -17.54
   * - 7.3
     - 17.47
     - 17.27
     - -15.39
     - -15.67
   * - 8.0
     - 14.40
     - 14.18
     - -13.49
     - -13.95

The model reads up to 1.0 dB less gain than the transistors at 3.1 GHz and 0.2 dB more at 8 GHz. Records at the band edges carry that offset. A skin-effect section for each winding would remove most of it, but the compiled model with those sections gave figures that moved with its node structure, and they were withdrawn (the design notes, Skin loss in the model).

A first cut of the model without the delays read well below the transistors at 6.5 GHz; the design notes keep that failure (Model gain below the transistors).

Under the planted fault of the input transformer (tests/faults/input_winding.patch, the secondary wound the wrong way), the model follows the circuit. k_in turns to +0.700, the model's Sdd11 at 6.5 GHz rises to +1.28 dB and its noise figure to 6.10 dB, while its S21 stays within 0.11 dB of the transistors' (16.49 against 16.60 dB; ``signoff sim ... model --corner tt`` on a copy of commit b4cbc11 with the patch applied). The model_sdd11 row catches the fault.

Records
-------

The records below run on the model, outside CI, and every figure in them comes from the model with the parameters that the model bench takes from the extracted blocks at the named corner and code. benches/study/model_records.py runs them.

Compression and intercept
~~~~~~~~~~~~~~~~~~~~~~~~~

``make compression`` at commit 1e2211f takes the model card of one ``signoff sim ... model --corner tt`` run (code 8) and drives the model alone in transient from the 100 ohm source into 50 ohm (benches/study/model_tone.sp), with a fixed 1.95 ps step and the tones measured by a DFT over 40 ns after 10 ns. Input power is the source's available power. The third-order intercept comes from two tones 50 MHz apart about each frequency, at -45, -40 and -35 dBm a tone, and the lesser side is given. The whole curve, in 1 dB steps, is in build/records/compression.csv.

.. list-table::
   :header-rows: 1

   * - Frequency, GHz
     - Gain at -40 dBm, dB
     - Input P1dB, dBm
     - Output P1dB, dBm
     - OIP3 at -45, -40 and -35 dBm a tone, dBm
     - IIP3, dBm
   * - 3.1
     - 12.29
     - -21.78
     - -10.49
     - -0.67, -0.68, -0.73
     - -12.99
   * - 6.5
     - 17.84
     - -17.99
     - -1.14
     - 8.91, 8.90, 8.87
     - -8.95
   * - 8.0
     - 14.36
     - -14.88
     - -1.52
     - 8.47, 8.46, 8.45
     - -5.90

The transistors' input P1dB at 6.5 GHz at tt, on the extracted blocks, is -17.72 dBm (``signoff sim ... p1db --corner tt``, the datasheet's table), 0.27 dB above the model's. The p1db bench runs at 6.5 GHz alone, so the band edges have no transistor figure to compare with. At 3.1 GHz the model's small-signal gain is 1.0 dB below the transistors' (the band table above), so its figures there carry that offset. The model compresses only through the tanh terms of M1 and Ms.

Gain of 200 dice
~~~~~~~~~~~~~~~~

``make dice`` at commit 1e2211f runs the model bench with 40 fixed-seed mismatch samples at each of the five corners, once with the trim procedure picking each die's code and once at code 8 (the bench's ``--untrimmed`` option, the model_code8 bench of benches/study/dice.toml). Sample k of a corner is the same draw in both runs: the 31 dice that pick code 8 give the same gain in both. The typical value is tt's 17.85 dB.

.. list-table::
   :header-rows: 1

   * - Dice
     - Mean, dB, code 8 / picked
     - Sigma, dB
     - Least, dB
     - Greatest, dB
     - About typical, dB
   * - tt
     - 17.76 / 17.74
     - 0.330 / 0.303
     - 17.01 / 17.01
     - 18.40 / 18.25
     - -0.84 to +0.55 / -0.84 to +0.40
   * - slow_cold
     - 17.08 / 17.58
     - 0.370 / 0.346
     - 16.29 / 16.94
     - 17.86 / 18.19
     - -1.56 to +0.01 / -0.90 to +0.34
   * - slow_hot
     - 16.92 / 17.52
     - 0.244 / 0.194
     - 16.39 / 17.15
     - 17.40 / 17.87
     - -1.46 to -0.44 / -0.70 to +0.02
   * - fast_cold
     - 18.04 / 17.35
     - 0.401 / 0.398
     - 17.08 / 16.63
     - 18.79 / 18.13
     - -0.76 to +0.94 / -1.21 to +0.28
   * - ss_bcs_hot
     - 18.74 / 17.59
     - 0.178 / 0.248
     - 18.37 / 17.05
     - 19.10 / 18.03
     - +0.52 to +1.26 / -0.80 to +0.18
   * - all 200
     - 17.71 / 17.56
     - 0.735 / 0.329
     - 16.29 / 16.63
     - 19.10 / 18.25
     - -1.56 to +1.26 / -1.21 to +0.40

.. image:: model_dice.png

The trim brings the corner means within 0.5 dB of one another and halves the sigma of the whole population, but it leaves the mismatch part, because the replica that it reads does not see the mismatch of M1 and the driver. 34 dice lie more than 1 dB from typical before trim and 5 after, all five at fast_cold (the least at -1.21 dB). The specification's gain-spread goals hold at the corners, which carry no mismatch, so these five dice are a yield figure and not a missed row. The picked codes lie from 3 to 11, and the greatest gain error of the model against the transistors over the 200 trimmed dice is 0.32 dB (slow_hot, sample 38). doc/dice_plot.py (``make dice-plot``) draws the figure from build/records/dice.csv.
