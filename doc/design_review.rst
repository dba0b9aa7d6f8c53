Design review
=============

The plan of the amplifier was reviewed by reading and hand calculation before the circuits were designed, and a second reading of the plan followed. Release 0.1 was then run again by a review of its own, and the revised architecture was read once more. Each finding below gives its failing case, its severity, the fix or the reason for none, and the test or run that covers it. The figures in the last column of the first two tables are from release 0.1 (``signoff sim`` of every bench at the four corners and ``make study``, both at commit 564f771). The later tables point to the rows and records that hold the current figures.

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
     - ripple_cm row at every corner. The shorted case oscillated at 4.3 GHz in the first cut. The coupled load coils removed the common-mode resonance of node Y, and the damped supply bank that was tried first is no longer in the driver.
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

Review of release 0.1
---------------------

Release 0.1 was run again on clean clones at the four corners, at more process, supply, temperature and passive combinations, and on known-answer networks kept outside the repository. The measurement code matched every independent answer. The faults below came from those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - On a typical die at code 8 the gain at 6.5 GHz moved by 1 to 2 dB with supply and temperature, and by +1.15 and -1.04 dB with the capacitor corner alone. A trim made once at the tester cannot remove any of these terms.
     - high
     - The bias holds gm1 over supply and temperature by itself (RV-4, RV-5). The driver pair is cascoded on VCAS, which removes its supply term and its neutralizing capacitors, and the balun has no tuning MIM capacitors, so the tuned nodes hold device capacitance only.
     - The gain terms record of the design notes (each term moved alone, at code 8 and after trim), and the two gain goals at the five corners after trim.
   * - RV-2
     - The trim rule met the gain row at the four corners only because the MIM corner offset the MOS and resistor corners, and at two crossings no code came within 1 dB.
     - high
     - As RV-1, with the trim procedure in every bench and the worst crossing kept as a fifth corner (ss, bcs, 1.08 V, 85 C).
     - ``make crossings`` (crossing table of the design notes) and the fifth corner in ``signoff run``.
   * - RV-3
     - The VCAS source xmsrc2 was in triode at tt and slow_hot, and M1 kept only 9.7 mV at ss, bcs, 1.08 V, 85 C.
     - high
     - xmsrc2 is one long PMOS in weak inversion with a reference of its own, node X is set by the VCAS replica for M1, and every bias and DAC device that must stay saturated is read by the bias_headroom row.
     - The headroom row at every corner. The bias_headroom row still misses at slow_hot and at the fifth corner on xmsrc2 and stands in signoff/pending with its attempts.
   * - RV-4
     - IREP moved 11.9% and M1's current 25% over 1.08 to 1.32 V, because the core and the source mirrors followed VDD.
     - medium
     - The core's output devices and every trim mirror are cascoded, with cascode gates made as a diode over a resistor.
     - The supply sweep of the lna_bias page (Typical die), and the trim table, whose targets move 1% over the supply range.
   * - RV-5
     - gm1 was 26.6, 30.8 and 33.0 mS at -40, 27 and 85 C.
     - medium
     - The master current is the core current plus VSG/R of a weak-inversion PMOS diode, which holds the short-channel gm1 within 5% from -40 to 85 C.
     - The temperature sweep of the lna_bias page (Typical die).
   * - RV-6
     - M3 cost more noise than it cancelled, and release 0.1 compared it only against itself with its sensing path cut.
     - medium
     - The stage is compared against the same stage with M3 removed and its current given to M2. No size or feed pays, so M3 is 10 um, the least costly size that still draws.
     - The M3 table of the lna_stage1 page (Noise cancellation by M3) and the README's statement of its net effect, which points to that table.
   * - RV-7
     - Rollett K at tt was a symmetry artefact, and no run kicked the odd mode.
     - low
     - B1f and K under mismatch are quoted as the margin. The cmstab bench adds a 1 mA, 100 ps kick between the Y nodes and runs with the source common mode at 25 ohm, shorted and open.
     - The ripple_cm row at every corner, and the mismatch table of the design notes for K.
   * - RV-8
     - Supply rejection divided by the die-side RFIN voltage.
     - medium
     - The signal gain is taken from the board side of the RFIN bond wires.
     - The psrr_min row at every corner.
   * - RV-9
     - The start-up fault was caught only at slow_cold, because the core starts from leakage elsewhere.
     - low
     - The restart bench clamps the core off at full supply, releases it at 2 us and times the settling, held by the restart row at every corner.
     - The faults startup_off_ramp and startup_off_restart of ``signoff run``.
   * - RV-10
     - The compression point was read on 3 dB steps from a run that had not settled.
     - low
     - Levels of -40 dBm and -22 to -13 dBm in 1 dB steps, 60 ns runs, and a post script that refuses a tone that has not settled.
     - The ip1db stretch row at tt, and the unit tests of the settled amplitude.
   * - RV-11
     - The notes and comments gave wrong figures and explanations (the Re(Yin) gap, the Lp:Ls ratio, the xmsrc2, xmp1 and start-up gate figures).
     - low
     - Corrected in the notes and the circuit comments.
     - Reading only.

The style findings of the same review (figures repeated in four places, documents that began with an outline, noun step labels, one post script importing another, plots with literal limits) are fixed by one results table in the README, shared measurement modules (measure/window.py, measure/settling.py, measure/sweep.py), and plots that read limits and figures from signoff's configuration and report.

Review of the revised architecture
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR-1
     - The flat 4.1 ohm loss that gave each bond wire Q = 10 also dropped DC, about 0.12 V across the VDD and VSS wires at 14.6 mA.
     - high
     - Every bond wire and coil carries its conductor's DC resistance and a two-section skin-effect ladder that gives Q = 10 at 6.5 GHz. Headroom is read against the die rail.
     - tests/test_lumped.py holds Q at 6.5 GHz within 1% for every lumped element. The headroom rows at every corner.
   * - AR-2
     - A core at M1's length as the temperature term had already failed, and adds current mismatch that the trim range cannot absorb.
     - high
     - The temperature term is a weighted sum of currents from long devices, one VSG in its branch (RV-5).
     - The temperature sweep of the lna_bias page (Typical die).
   * - AR-3
     - The gain budget spent exactly 1 dB, so the worst crossing landed at -1.04 dB.
     - high
     - The budget is re-split, and the crossings are run as a record with the worst kept as a fifth corner.
     - ``make crossings`` and the fifth corner. The temperature term at -40 C and the MOS term after trim stay above their shares, with opposite signs (gain terms record).
   * - AR-4
     - A dead core reads near-zero IREP at every code, and the trim rule would then run every bench at code 15.
     - medium
     - The trim procedure exits non-zero and writes no code when the readings are not monotonic in code or any reading is below half the target.
     - tests/test_trim.py, and the start-up fault, which fails the benches' sweep.
   * - AR-5
     - The locked supply-rejection row names its four corners, so its samples never ran at the fifth corner.
     - medium
     - A project row, psrr_fifth, with the same 10 samples at the fifth corner.
     - The psrr_fifth row.

Finding on the schematic amplifier
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SA-1
     - Schematic amplifier at tt, TRIM tied to the rails: a 10 mV kick grew to 0.7 V of drain common mode at 11.2 GHz.
     - low
     - Schematics are simulated with estimated wire loads (circuits/lna_wires.sp).
     - The ringdown rows of both configurations.
