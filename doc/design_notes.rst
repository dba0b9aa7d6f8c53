Design notes
============

These notes record how the first-cut circuits of release 0.1 were sized, the design failures met on the way with their cause and fix, and the runs that show the technique. Figures name the run that made them. ``signoff sim`` means ``signoff sim signoff/unawideband.toml BENCH --corner CORNER``, and ``make study`` runs benches/study/run.py, whose studies run at the typical corner unless they say otherwise. Unless a figure says otherwise, both were run at commit 564f771, whose circuits are those of this release. The figures under Design failures come from runs made while sizing, on the circuit as it stood then, and those runs are not kept as studies.

Operating point
---------------

At tt with code 8 and IREP open (``make study``, operating_point.sp, commit 5616940):

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current
     - gm
   * - M1
     - 120 um / 0.13 um, 24 fingers
     - 2.78 mA
     - 27.9 mS
   * - M2
     - 100 um / 0.13 um, 20 fingers
     - 2.72 mA
     - 25.2 mS
   * - M3
     - 10 um / 0.13 um PMOS, 2 fingers
     - 0.06 mA
     - 0.75 mS
   * - Ms
     - 80 um / 0.13 um, 32 fingers
     - 4.19 mA
     - 30.6 mS

The supply current is 14.3 mA, of which the bias and the DAC draw about 0.4 mA.

Corner results
--------------

``signoff sim`` of every bench at commit 564f771, code 8, schematic with estimated wire loads:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - S21 least, dB
     - 16.32
     - 12.77
     - 14.63
     - 16.43
   * - S21 at 6.5 GHz, dB
     - 17.99
     - 16.19
     - 17.52
     - 18.01
   * - Sdd11 greatest, dB
     - -11.47
     - -15.09
     - -12.25
     - -11.82
   * - NF greatest, dB
     - 3.35
     - 3.49
     - 4.11
     - 2.83
   * - NF spread, dB
     - 0.53
     - 0.74
     - 0.69
     - 0.50
   * - Supply rejection, least of 10 samples, dB
     - 35.81
     - 32.98
     - 34.08
     - 35.17
   * - Rollett K least
     - 1898
     - 69.6
     - 50.9
     - 91.7
   * - B1f least
     - 0.146
     - 0.084
     - 0.110
     - 0.158
   * - Headroom, mV
     - 157.3
     - 119.6
     - 66.7
     - 172.1
   * - Power, mW
     - 17.57
     - 8.75
     - 14.75
     - 19.46
   * - Settle, 1 us and 100 us ramps, us
     - 0.11, 7.88
     - 0.16, 8.34
     - 0.21, 8.12
     - 0.13, 7.60

Every binding row holds at every corner on the schematic. The gain at 6.5 GHz falls 1.80 dB from tt to slow_cold, against the specification's 1 dB, and stays open until the trim procedure exists. The bias holds gm near 1/RB, and RB moves with the resistor corner and with temperature. A hand-run sweep of the core devices' length from 2 um down to 0.13 um, with RB reset each time for the typical current, moved M1's gm at slow_cold only from 0.76 to 0.80 of typical and raised it at fast_cold from 1.08 to 1.22, so the core was left as it is.

The settle time on the 100 us ramp is set by the ramp itself. The supply current follows VDD, so it enters the 2% band only once VDD is within about 1% of its final value, 8 us after VDD passes 90%.

Techniques shown by recorded runs
---------------------------------

Noise cancellation by M3
~~~~~~~~~~~~~~~~~~~~~~~~~

M3 is a 10 um PMOS at 60 uA a half, which is far below the plan's 0.4 to 0.5 gm1, because at this kit's 0.13 um devices every M3 costs more noise than it cancels. ``make study`` (cancellation.sp, commit 5616940) runs the noise bench on copies of lna_stage1 in which only M3 changes. CB stays at 2.8 Cgs3 (2 fF per um of M3), and the reference is the same stage with M3, CB and Rb3 removed, so that M2 carries the whole of M1's current.

.. list-table::
   :header-rows: 1

   * - M3
     - I(M2)
     - gm3
     - gm3 k Rs / n
     - NF at 3.1 GHz
     - NF at 8 GHz
     - NF greatest
     - Spread
     - Against removed
   * - removed
     - 2.77 mA
     - 0
     - 0
     - 2.58 dB
     - 2.78 dB
     - 2.78 dB
     - 0.53 dB
     - 0
   * - 5 um
     - 2.75 mA
     - 0.37 mS
     - 0.7%
     - 2.69 dB
     - 2.89 dB
     - 2.89 dB
     - 0.54 dB
     - +0.11 dB
   * - 10 um, as built
     - 2.72 mA
     - 0.75 mS
     - 1.5%
     - 2.75 dB
     - 2.96 dB
     - 2.96 dB
     - 0.55 dB
     - +0.18 dB
   * - 20 um
     - 2.66 mA
     - 1.49 mS
     - 3.0%
     - 2.85 dB
     - 3.10 dB
     - 3.10 dB
     - 0.58 dB
     - +0.32 dB
   * - 40 um
     - 2.55 mA
     - 2.96 mS
     - 5.9%
     - 3.02 dB
     - 3.34 dB
     - 3.34 dB
     - 0.63 dB
     - +0.56 dB
   * - 60 um, release 0.1
     - 2.45 mA
     - 4.42 mS
     - 8.8%
     - 3.16 dB
     - 3.55 dB
     - 3.55 dB
     - 0.67 dB
     - +0.77 dB
   * - 60 um, CB fed from the RFIN pad
     - 2.45 mA
     - 4.42 mS
     -
     - 3.25 dB
     - 3.53 dB
     - 3.53 dB
     - 0.71 dB
     - +0.75 dB
   * - 60 um, CB fed from M1's source
     - 2.45 mA
     - 4.42 mS
     -
     - 3.54 dB
     - 4.04 dB
     - 4.04 dB
     - 0.78 dB
     - +1.26 dB

The net effect of M3 is a loss at every size and feed tried. Its path removes the fraction gm3 k Rs / n of M1's channel noise at node X, and full cancellation needs gm3 = n / (k Rs), about 50 mS, which is more than gm1. M3's own channel noise reaches node X undegenerated, while M1's is reduced by its source coil. In a hand-run breakdown of the output noise at tt on the circuit of commit 65af199, the 60 um M3 made 15 to 16% of it across the band against 6 to 9% for M1. Hand-run sweeps on the circuit of commit 65af199, whose greatest noise figure was 3.57 dB with the 60 um M3, did not change the sign either. M3 at 0.71 and 1.04 mA through an added VB3 sink read 3.90 and 4.16 dB, CB at 200 and 340 fF read 3.52 and 3.49 dB, and a 0.3 um channel read 3.40 dB, against 2.78 dB without M3. Feeding CB from the RFIN pad senses the same ratio of signal to M1 noise as node A, and M1's source carries M1's noise with the sign that adds at node X.

M3 is kept because the specification names the cancelling stage, at the smallest size that still lays out as two 5 um fingers with a CB (20 fF) well above the wiring of its gate net. It costs 0.18 dB of greatest noise figure against the stage without it.

Input conductance against the first-order formula
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make study`` (rezin.sp and rezin.py, commit 5616940) takes the conductance of one half at node A from the current through the input DC block. It compares it with the first-order Re(Yin) = (k/n)(1 + k/n) gm1 / (1 + j w gm1 Ls (1 - k^2)) and with the same network with Cgs1 added between gate and source. The operating gm1 is 27.9 mS and Cgs1, overlap included, is 95.0 fF, with k = 0.7. The turns ratio n is 1.75, so Ls = Lp / n^2 = 1.14 nH and the inductance ratio is 3.06:1.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Simulated
     - Formula
     - Formula with Cgs1
   * - 3.1 GHz
     - 15.17 mS
     - 14.21 mS
     - 15.54 mS
   * - 5.2 GHz
     - 15.96 mS
     - 12.19 mS
     - 15.37 mS
   * - 8.0 GHz
     - 15.89 mS
     - 9.37 mS
     - 14.98 mS

The first-order formula falls across the band while the simulated conductance stays flat. Cgs1 closes 5.6 of the 6.5 mS of that gap at 8 GHz. Its current also flows through the source coil, which adds a conductance that rises with frequency while the gm1 term falls. The 0.9 mS that is left is of the order of the loss conductance of Lp at 8 GHz, about 0.6 mS at Q = 10.

Driver gm from the kit's device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make study`` (gmid.sp) steps the gate of a 10 um sg13_lv_nmos at L = 0.13 um and VDS = 0.6 V: 8.1 uA/um at gm/Id 13.7 (0.50 V), 25.7 uA/um at 9.7 (0.60 V), 40.2 uA/um at 8.2 (0.65 V) and 58.9 uA/um at 7.1 (0.70 V). Ms runs near 49 uA/um, where gm/Id is about 7.5, so 3.9 mA gives 29 mS.

Supply filter of M3
~~~~~~~~~~~~~~~~~~~~

``make study`` (supply_filter.sp, commit 5616940) runs the psrr bench over the same 10 mismatch seeds as signoff at tt, once as built and once with VDD3 tied to VDD through 1 mohm. The least supply rejection is 36.40 dB filtered and 33.92 dB tied, so the filter still buys 2.5 dB with M3 at 60 uA.

MIM corner by capacitor group
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make study`` (stage1_mim.sp, commit 5616940) runs the sparams deck at tt on copies of lna_stage1 and lna_driver in which the W and L of one group of cap_cmim are scaled by sqrt(1.1) or sqrt(0.9). This moves each group's area as the capacitor corner does. The copy also moves the small edge term by 5%, which the corner leaves alone. The whole capacitor corner moves S21 at 6.5 GHz by +1.225 and -1.089 dB from 18.31 dB.

.. list-table::
   :header-rows: 1

   * - Group
     - Content
     - Area +10%
     - Area -10%
   * - xcin
     - stage 1 input DC blocks, 0.75 pF
     - -0.032 dB
     - +0.032 dB
   * - xcb
     - stage 1 CB, 20 fF
     - +0.004 dB
     - -0.005 dB
   * - xcf3, xcd1, xcdcas, xcd3
     - stage 1 VDD3 filter and bias decoupling
     - 0.000 dB
     - 0.000 dB
   * - xc4
     - driver coupling capacitors
     - +0.013 dB
     - -0.015 dB
   * - xcn
     - driver neutralizing capacitors
     - +0.860 dB
     - -0.812 dB
   * - xct
     - balun primary tuning
     - +0.215 dB
     - -0.225 dB
   * - xcs
     - balun secondary tuning
     - +0.119 dB
     - -0.121 dB
   * - xcdec, xcsup
     - driver decoupling
     - 0.000 dB
     - 0.000 dB

Stage 1 moves the gain by 0.03 dB at most. Its tuned nodes A and Y hold no MIM capacitance apart from CB, and the DC blocks mainly set the match. The neutralizing and balun tuning capacitors of the driver make almost all of the corner.

Trim DAC range
~~~~~~~~~~~~~~~

``make study`` (trim_range.sp) with IREP held at 0.3 V:

.. list-table::
   :header-rows: 1

   * - Code
     - DAC output
     - IREP
     - M1
     - Supply
   * - 0
     - 18.00 uA
     - 18.30 uA
     - 2.05 mA
     - 10.05 mA
   * - 8
     - 26.19 uA
     - 26.77 uA
     - 3.24 mA
     - 14.67 mA
   * - 15
     - 33.21 uA
     - 33.94 uA
     - 4.18 mA
     - 18.39 mA

The steps follow (17 + code)/25 within 1.1%. IREP moves 0.6% over a 0 to 0.6 V tester voltage but 6% over 1.08 to 1.32 V, because the core's drain voltages follow VDD. A cascoded core is the likely fix and has not been tried.

Trim code at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~

Until the trim procedure exists, ``make study`` (stage1_picked_code.sp, commit 4f5e41c) applies its rule by hand. It reads IREP with the tester at 0.3 V at codes 0 to 15 and picks the code whose reading is nearest a typical die's at code 8, at the same temperature and supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Picked code
     - M1 current
   * - tt
     - 8
     - 2.78 mA
   * - slow_cold
     - 13
     - 1.80 mA
   * - slow_hot
     - 13
     - 3.16 mA
   * - fast_cold
     - 4
     - 2.15 mA
   * - ss, bcs, 1.08 V, -40 C
     - 5
     - 1.68 mA
   * - ss, bcs, 1.08 V, 85 C
     - 5
     - 3.05 mA
   * - ff, wcs, 1.32 V, -40 C
     - 11
     - 2.35 mA
   * - ff, wcs, 1.32 V, 85 C
     - 11
     - 4.11 mA
   * - ff, 1.08 V, 85 C
     - 7
     - 3.34 mA

Design failures
---------------

Stage 1 gain fell across the band
   With Lk = 3.5 nH and RL = 111 ohm, the gain from node A to node Y fell from 6.3 at 4 GHz to 3.2 at 8 GHz, and S21 was 6.9 dB at 8 GHz. Node Y carried 230 fF. About 125 fF of it was the driver's input, mostly the Miller multiple of the 30 fF gate-drain overlap of each Ms. Cross-coupled 31 fF capacitors now cancel that overlap. Stage 1 peaks near 4 GHz on a larger Lk and the balun peaks the driver near 8 GHz, so the two stages are staggered.

Noise figure above 5 dB at 8 GHz
   The first cut read 5.3 dB at 8 GHz and a spread of 1.1 dB at tt. M3 (27%) and M2 (21%) dominated the output noise at 8 GHz. M3 was cut to 0.3 mA, M1 narrowed to 120 um to shrink node X, and M2 took the current that M3 gave up. The noise figure became 3.35 dB greatest with a 0.53 dB spread, on the flat coil loss of that time.

Input match at -8.8 dB
   With n = 1.6 and a 3 pF DC block, Sdd11 reached -8.8 dB at 8 GHz. n = 1.75 and a 1 pF block, whose reactance is now part of the match, gave -12.2 dB, and -11.5 dB once CB was cut to 120 fF.

Common-mode oscillation at 4.3 GHz
   With the source's common mode shorted (cmstab bench, source_cm = 1) the first cut oscillated at 4.3 GHz with 1.5 V peak to peak at node Y. The loop runs through the VSS bond wire, M1, node Y and the Ms pair, as the second review predicted. A plain 20 pF bank from VDD to VSS at the driver stopped it, but it let the ripple current return through the VSS bond wire and lowered supply rejection at tt from 35.0 dB to 26.5 dB. With 20 ohm in series with each 5 pF capacitor the rejection reached only 22.4 dB at fast_cold, where node Y still showed a common-mode resonance near 4.1 GHz at 20 times the ripple. The load coils of the two halves are now one coupled pair, so the common mode sees l (1 - k) and node Y's common-mode resonance is gone. Supply rejection is at least 32.9 dB at every corner, and both source cases read no ripple.

M1 in triode at slow_hot
   With the bias first sized, M1 had 9 mV of VDS - VDSAT at slow_hot. VCAS there sits one saturation voltage of its PMOS source below VDD, so node X could not rise. M2 was widened to 100 um to lower its VGS, and the resistor that sets the X level in the VCAS replica was raised to 6.5 kohm. The least headroom is now 66.7 mV at slow_hot.
   Once the bond wires carried their DC resistance in place of the flat loss, the die rail no longer lost 0.12 V. At the code that the trim rule picks at each corner and crossing (``make study``, stage1_picked_code.sp) the least headroom is 99.5 mV, on M1 at ss, bcs, 1.08 V, 85 C and code 5 (``signoff sim benches/study/crossings.toml sparams --corner ss_bcs_hot --at code=5``, commit 4f5e41c).

Bias mirror errors
   NMOS mirrors of l = 1 um put the PMOS reference 19% high and the VB3 sink 10% high, because the output current of sg13_lv rises 15 to 35% between 0.3 and 1.0 V of drain voltage at these densities. The mirrors are now l = 2 um and cascoded from the core diode. The Ms and M1 replicas sit at other drain voltages than the devices they bias, which put Ms 16% high and M1 9% low, so their replica currents were scaled by hand.

CB above the review's range
   CB was first 340 fF, chosen for the noise figure, which is 7.5 times M3's 45 fF of gate capacitance and well outside the 2 to 3 Cgs3 that the review set for the input match. It was cut to 120 fF (2.8 Cgs3 with the 25 fF gate-source overlap). The noise figure rose by 0.09 dB and Sdd11 by 0.7 dB at tt.

M3 cost more noise than it cancelled
   The 60 um M3 of release 0.1 reads 3.55 dB greatest noise figure with a 0.67 dB spread, against 2.78 dB and 0.53 dB for the same stage with M3 removed (``make study``, cancellation.sp, commit 5616940). Its path cancels only gm3 k Rs / n of M1's noise, 8.8% at that size, while its own noise reaches node X undegenerated. M3 is now 10 um, which costs 0.18 dB against the stage without it.

Input match lost its 8 GHz margin with the smaller M3
   CB in series with Cgs3 had added about 30 fF at node A, and without it Sdd11 at tt rose from -12.8 to -10.9 dB at 8 GHz, where the input turns inductive against the bond wires. The input DC blocks were cut from 1 pF to 0.75 pF, whose extra reactance holds -12.5 dB at tt and -10.1 dB at ff, wcs, 1.32 V, 85 C with code 11 (``signoff sim``, and ``signoff sim benches/study/crossings.toml sparams --corner ff_wcs_hot --at code=11``, commit 4f5e41c).

Start-up device not fully off
   The start-up device conducted 0.58 uA in normal running because the weak pull-down took all of the 1 uA sense current. A 0.15/60 um pull-down and a larger sense device put its gate within 10 mV of VDD, and it now draws under 0.2 nA.

Start-up from leakage
   With the start-up device's gate tied to VDD the core still starts from leakage: 0.75 us after VDD reaches 90% at tt on the 1 us ramp, and not within the 20 us of the run at slow_cold (``signoff sim`` of the patched copy). The planted fault tests/faults/startup_off.patch is therefore caught at slow_cold.

Start-up post exited as a crash
   With the start-up device off, the startup post script first stopped with a non-zero exit when the supply current never settled, which reads as a failed run rather than a measured dead core. It now reads the run, prints ripple_mv from the stability window, and leaves out settle_us and power_mw with the reason, so the startup row fails on the figure that is missing.

Simulator traps
---------------

- A resistor's instance ``temp`` gave a noise temperature 300 K too high in ngspice 45, so the benches set ``dtemp`` from the resistor's own temperature after the operating point.
- ``ln`` and ``gt`` are names of ngspice functions and operators, so they cannot name a parameter or a vector.
- A ``wrdata`` file name written as ``$name.dat`` is read as the variable ``name.dat``. Write ``{$name}.dat``.
- After more than one ``.noise`` analysis, ``setplot noise1`` returns the first one. Use ``setplot previous`` after each.

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Plan
     - Built
     - Reason
   * - gm3
     - 0.4 to 0.5 gm1
     - 0.03 gm1 (10 um, 60 uA)
     - every M3 size and feed tried raised the noise figure against the stage without M3
   * - RL
     - 100 to 120 ohm
     - 80 ohm, two equal segments a half
     - M2 carries 2.7 mA, and the drop must fit slow_hot
   * - Lk
     - 3 to 4 nH
     - 7.5 nH a half, coupled pair
     - staggered tuning against 230 fF at node Y, and a low common-mode load
   * - Ms
     - about 3 mA
     - 3.9 mA
     - gain at 8 GHz and the compression point
   * - Supply decoupling
     - none named
     - 20 pF with 5 ohm in series, at the driver
     - damps the common-mode loop through the VSS bond wire
   * - Balun
     - tuned
     - 2.6 nH a primary half, 8.84 nH secondary, neutralized pair
     - flat S21 with the RFOUT and RFGND bond wires in place

Supply current at tt is 14.6 mA (17.6 mW from the start-up transient), above the plan's 13.5 mA and inside the 24 mW limit.
