Design notes
============

These notes record how the first-cut circuits of release 0.1 were sized, the design failures met on the way with their cause and fix, and the runs that show the technique. Figures name the run that made them. ``signoff sim`` means ``signoff sim signoff/unawideband.toml BENCH --corner CORNER``, and ``make study`` runs benches/study/run.py at the typical corner. Unless a figure says otherwise, both were run at commit 564f771, whose circuits are those of this release. The figures under Design failures come from runs made while sizing, on the circuit as it stood then, and those runs are not kept as studies.

Operating point
---------------

At tt with code 8 and IREP open (``make study``, operating_point.sp):

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current
     - gm
   * - M1
     - 120 um / 0.13 um, 24 fingers
     - 3.24 mA
     - 30.8 mS
   * - M2
     - 100 um / 0.13 um, 20 fingers
     - 2.90 mA
     - 26.5 mS
   * - M3
     - 60 um / 0.13 um PMOS, 12 fingers
     - 0.33 mA
     - 4.3 mS
   * - Ms
     - 80 um / 0.13 um, 32 fingers
     - 3.89 mA
     - 29.3 mS

The supply current is 14.6 mA, of which the bias and the DAC draw about 0.4 mA.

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

``make study`` (cancellation.sp) runs the noise bench twice. The second run holds both M3 gates to VDD3 with 100 pF, which removes the path through CB and leaves M3's bias and noise in place.

.. list-table::
   :header-rows: 1

   * - Case
     - NF at 3.1 GHz
     - NF at 5.5 GHz
     - NF at 8 GHz
     - Spread
   * - with the M3 path
     - 3.35 dB
     - 2.83 dB
     - 3.33 dB
     - 0.53 dB
   * - M3 gates held to VDD3
     - 3.68 dB
     - 3.16 dB
     - 3.62 dB
     - 0.52 dB

M3 is smaller than the plan's 0.4 to 0.5 gm1. At gm3 = 0.41 gm1 (1.3 mA, 160 um) M3's own channel noise was 27% of the output noise at 8 GHz while M1's, already partly cancelled, was 4%, and the noise figure reached 5.3 dB. Hand-run sweeps of M3's width and current during sizing, with ideal bias voltages, gave the lowest noise figure with M3 nearly off. At 0.3 mA, gm3 is 0.14 gm1, and M3 still lowers the noise figure by 0.3 dB against the same device with its sensing path removed, because its current adds to M1's signal at node X. With CB at 340 fF the same comparison gave 0.6 to 0.9 dB, and CB was cut to 120 fF to keep it within 2 to 3 Cgs3. In the same sweeps, longer M3 channels (0.2 and 0.3 um) did not help, since the extra capacitance at node X raises M2's noise at 8 GHz.

Input conductance against the first-order formula
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make study`` (rezin.sp and rezin.py) takes the conductance of one half at node A from the current through the input DC block, and compares it with Re(Yin) = (k/n)(1 + k/n) gm1 / (1 + j w gm1 Ls (1 - k^2)) at the operating gm1 of 30.8 mS, k = 0.7, n = 1.75 and Ls = 1.14 nH.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Simulated
     - Formula
   * - 3.1 GHz
     - 16.84 mS (59.4 ohm)
     - 15.37 mS (65.1 ohm)
   * - 5.2 GHz
     - 17.29 mS (57.8 ohm)
     - 12.83 mS (77.9 ohm)
   * - 8.0 GHz
     - 16.52 mS (60.5 ohm)
     - 9.51 mS (105.2 ohm)

The formula holds at the bottom of the band. Above it the simulated conductance stays flat while the formula falls, because M3's path, the loss of Lp and the gate resistance of M1 add conductance that the formula leaves out.

Driver gm from the kit's device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make study`` (gmid.sp) steps the gate of a 10 um sg13_lv_nmos at L = 0.13 um and VDS = 0.6 V: 8.1 uA/um at gm/Id 13.7 (0.50 V), 25.7 uA/um at 9.7 (0.60 V), 40.2 uA/um at 8.2 (0.65 V) and 58.9 uA/um at 7.1 (0.70 V). Ms runs near 49 uA/um, where gm/Id is about 7.5, so 3.9 mA gives 29 mS.

Supply filter of M3
~~~~~~~~~~~~~~~~~~~~

``make study`` (supply_filter.sp) runs the psrr bench over the same 10 mismatch seeds as signoff at tt, once as built and once with VDD3 tied to VDD through 1 mohm. The least supply rejection is 35.81 dB filtered and 34.51 dB tied. With M3 at 0.3 mA the filter buys 1.3 dB, far less than the plan expected for a 1.3 mA M3.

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

Design failures
---------------

Stage 1 gain fell across the band
   With Lk = 3.5 nH and RL = 111 ohm, the gain from node A to node Y fell from 6.3 at 4 GHz to 3.2 at 8 GHz, and S21 was 6.9 dB at 8 GHz. Node Y carried 230 fF. About 125 fF of it was the driver's input, mostly the Miller multiple of the 30 fF gate-drain overlap of each Ms. Cross-coupled 31 fF capacitors now cancel that overlap. Stage 1 peaks near 4 GHz on a larger Lk and the balun peaks the driver near 8 GHz, so the two stages are staggered.

Noise figure above 5 dB at 8 GHz
   The first cut read 5.3 dB at 8 GHz and a spread of 1.1 dB at tt. M3 (27%) and M2 (21%) dominated the output noise at 8 GHz. M3 was cut to 0.3 mA, M1 narrowed to 120 um to shrink node X, and M2 carries the current that M3 gave up. The noise figure is now 3.35 dB greatest with a 0.53 dB spread.

Input match at -8.8 dB
   With n = 1.6 and a 3 pF DC block, Sdd11 reached -8.8 dB at 8 GHz. n = 1.75 and a 1 pF block, whose reactance is now part of the match, gave -12.2 dB, and -11.5 dB once CB was cut to 120 fF.

Common-mode oscillation at 4.3 GHz
   With the source's common mode shorted (cmstab bench, source_cm = 1) the first cut oscillated at 4.3 GHz with 1.5 V peak to peak at node Y. The loop runs through the VSS bond wire, M1, node Y and the Ms pair, as the second review predicted. A plain 20 pF bank from VDD to VSS at the driver stopped it, but it let the ripple current return through the VSS bond wire and lowered supply rejection at tt from 35.0 dB to 26.5 dB. With 20 ohm in series with each 5 pF capacitor the rejection reached only 22.4 dB at fast_cold, where node Y still showed a common-mode resonance near 4.1 GHz at 20 times the ripple. The load coils of the two halves are now one coupled pair, so the common mode sees l (1 - k) and node Y's common-mode resonance is gone. Supply rejection is at least 32.9 dB at every corner, and both source cases read no ripple.

M1 in triode at slow_hot
   With the bias first sized, M1 had 9 mV of VDS - VDSAT at slow_hot. VCAS there sits one saturation voltage of its PMOS source below VDD, so node X could not rise. M2 was widened to 100 um to lower its VGS, and the resistor that sets the X level in the VCAS replica was raised to 6.5 kohm. The least headroom is now 66.7 mV at slow_hot.

Bias mirror errors
   NMOS mirrors of l = 1 um put the PMOS reference 19% high and the VB3 sink 10% high, because the output current of sg13_lv rises 15 to 35% between 0.3 and 1.0 V of drain voltage at these densities. The mirrors are now l = 2 um and cascoded from the core diode. The Ms and M1 replicas sit at other drain voltages than the devices they bias, which put Ms 16% high and M1 9% low, so their replica currents were scaled by hand.

CB above the review's range
   CB was first 340 fF, chosen for the noise figure, which is 7.5 times M3's 45 fF of gate capacitance and well outside the 2 to 3 Cgs3 that the review set for the input match. It is now 120 fF (2.8 Cgs3 with the 25 fF gate-source overlap). The noise figure rose by 0.09 dB and Sdd11 by 0.7 dB at tt.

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
     - 0.14 gm1
     - M3's own noise outweighs what it cancels on this kit
   * - RL
     - 100 to 120 ohm
     - 80 ohm
     - M2 carries 2.9 mA, and the drop must fit slow_hot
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
