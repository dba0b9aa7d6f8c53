Design review
=============

The plan of the amplifier was reviewed by reading and hand calculation before the circuits were designed, and a second reading of the plan followed. Each finding below gives its failing case, its severity, the fix or the reason for none, and the test or run that covers it. The figures in the last column are from ``signoff sim`` runs of every bench at the four corners at commit 564f771 and from ``make study`` at the same commit, unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With noiseless source resistors and only the differential source noise as reference, a matched 3.01 dB pad from RFIN_P to RFOUT reads 4.77 dB, and 6.10 dB at 27 C instead of 290 K.
     - high
     - Both source resistors are noisy and held at 290 K through ``dtemp``, the load is noiseless, and F is the total output noise over 4 k T0 (100 ohm) abs(Hdd)^2.
     - tests/test_proofs.py: the pad reads Sds21 = -6.02 dB and NF = 6.02 dB, a 6 dB pad between equal impedances reads -6.02 dB and 6.02 dB, both from ngspice runs.
   * - DR-2
     - With M3's source on VDD, node Y carries 3.4 to 5.5 times the supply ripple as common mode, and mismatch brings supply rejection to 25 to 30 dB.
     - high
     - The M3 sources and the VB3 reference diode sit on VDD3 (30 ohm of rppd, 20 pF of cap_cmim). Both gains are measured against pin voltages.
     - psrr row, 10 samples at every corner: least 32.98 dB (slow_cold). ``make study``: least of 10 samples at tt is 35.81 dB filtered and 34.51 dB with VDD3 tied to VDD.
   * - DR-3
     - With the 85 C current and RL of 222 ohm at wcs, the stack needs 1.01 to 1.16 V of 1.08 V at slow_hot.
     - high
     - Headroom is budgeted at slow_hot. RL is 80 ohm, Lk carries most of the load, and M2 is sized wide for a low VGS.
     - headroom row at every corner: least 66.7 mV (slow_hot). Gain rows met at slow_hot (S21 least 14.63 dB).
   * - DR-4
     - A dead bias core draws microamperes, so a settle time near zero passes, and a start-up branch that never lets go is hidden.
     - high
     - settle_us and power_mw are printed only when the settled current is above half the typical current, within 10% of the operating point's, and the start-up device draws under 1 uA.
     - Unit tests of the guard, and the planted fault tests/faults/startup_off.patch against the startup row.
   * - DR-5
     - An sg13_lv device at 2 mA and 0.2 V of overdrive gives 14 to 15 mS, not 20 mS, so S21 is about 10.2 dB.
     - high
     - The driver gm is sized from gm/Id runs. Each Ms carries 3.9 mA for 29 mS at tt.
     - ``make study`` gm/Id table (25.7 uA/um at gm/Id 9.7, 58.9 uA/um at 7.1). s21_min row at every corner: least 12.77 dB (slow_cold).
   * - DR-6
     - With the current trimmed to its typical value, stage 1 gain follows RL alone, about 1.5 dB at the crossings.
     - medium
     - Lk carries most of the load (7.5 nH a half, 306 ohm at 6.5 GHz against 80 ohm of RL).
     - Gain goals: rise 0.02 dB met, fall 1.80 dB at slow_cold still open (signoff/pending). The crossing runs are not yet recorded.
   * - DR-7
     - Code 15 gave +21.9% where wcs and ff need +26%, and the replica reading moved by up to four codes.
     - medium
     - The DAC scales by (17 + code)/25 and IREP is a cascoded copy held at 0.3 V.
     - ``make study``: 18.0 uA at code 0 and 33.2 uA at code 15 against 26.2 uA at code 8 (0.687 and 1.268). IREP moves 0.6% over a 0 to 0.6 V tester voltage and 6% over 1.08 to 1.32 V, which is open. The trim procedure tests wait for release 0.3.
   * - DR-8
     - n = 2 with a 200 um M3 gives Sdd11 of -8.4 dB at 8 GHz, and -7.5 dB with capacitors 10% high.
     - medium
     - n = 1.75, CB of 120 fF (2.8 Cgs3 with M3's gate-source overlap), and a 1 pF input DC block that is part of the match.
     - sdd11_max row at every corner: greatest -11.47 dB (tt).
   * - DR-9
     - The Lp loss noise is 6.4 times larger at 3.1 GHz than at 8 GHz, which uses about 0.25 dB of the spread.
     - low
     - The noise budget is kept at 3.1, 5 and 8 GHz.
     - nf_spread row at tt: 0.53 dB.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - ripple_mv came from a 100 us start-up transient with steps of many RF periods, which barely grows or damps a 4 GHz mode.
     - high
     - The startup bench adds a 150 ns window from the operating point with a 10 ps maximum step, trapezoidal integration and a 1 mA, 100 ps kick on the die supply. ripple_mv is read over the last 30 ns.
     - ripple row at every corner: 0.000 mV. The same window in the cmstab bench showed a real 4.3 GHz oscillation, recorded in the design notes.
   * - R2-2
     - Every bench had 50 ohm a leg, while a balun with a grounded centre tap shorts the input common mode and strengthens the loop through the VSS bond wire and the driver pair.
     - high
     - The cmstab bench repeats the window with the source common mode shorted and open, at 100 ohm differential, at every corner.
     - ripple_cm row at every corner: 0.000 mV. The shorted case oscillated at 4.3 GHz in the first cut, which the damped supply decoupling and the coupled load coils fixed.
   * - R2-3
     - The RF pins had no bond wires, so the match and the output were signed off without 1 nH in series with each RF pin.
     - medium
     - lna_package puts a 1 nH, Q = 10 wire on RFIN_P, RFIN_N, RFOUT and RFGND, and every bench includes it. The input match and the balun were sized with the wires in place.
     - sdd11_max and s21_min rows at every corner.
   * - R2-4
     - With RFIN_N only terminated, Sdd11 and the cross terms of the pad proof are zero, so a wrong scale or sign in Sdd11 or in the RFIN_N leg still passes.
     - medium
     - A second proof uses a resistive three-port with unequal paths from both inputs and a known nonzero Sdd11.
     - tests/test_proofs.py on tests/cases/three_port.sp: Sdd11 = -8.806 dB, Sds21 = -22.488 dB and NF = 22.488 dB against hand-calculated values.
