Design notes
============

These notes hold the records of unawideband that span more than one block, the design failures met on the way with their cause and fix, the simulator traps and the departures from the plan. Each block has a page of its own in doc/ with its pins, devices, operating point, layout and the studies that concern it alone:

- the lna_stage1 page (doc/lna_stage1.rst), the first stage
- the lna_driver page (doc/lna_driver.rst), the output driver
- the lna_bias page (doc/lna_bias.rst), the bias, with its studies over supply, temperature and trim, its headroom and its start-up
- the lna_trim page (doc/lna_trim.rst), the trim DAC
- the lna_coils page (doc/lna_coils.rst), the lumped coils and the package

Every figure, here and on the block pages, names the run that made it. ``signoff sim`` means ``signoff sim signoff/unawideband.toml BENCH --corner CORNER``, and ``make study`` runs benches/study/run.py, whose studies run at the typical corner unless they say otherwise. The figures of the whole amplifier over the corners and crossings are in the datasheet (doc/datasheet.rst) and are not repeated here. Sections that describe a study made before the blocks were drawn say so, and their figures come from the schematic of the commit they name.

Operating point
---------------

At tt with the picked code 8, IREP open and all three blocks extracted (an operating point of the sparams deck that ``signoff run`` wrote at commit bccb99c), the supply current is 15.2 mA. The currents and gm of M1, M2 and M3 in the same operating point are on the lna_stage1 page, those of Ms and its cascode on the lna_driver page, and the share of the bias and the DAC on the lna_bias page.

Release 0.1 on the schematic
----------------------------

Release 0.1 met every binding row at the four corners at code 8 on the schematic (commit 564f771), except the gain spread, which fell 1.80 dB from tt (17.99 dB at 6.5 GHz) to slow_cold. The design review traced that to supply, temperature and the MIM corner, none of which a trim made once at the tester can remove. The bias, the driver and the trim of release 0.2 answer it, and the decomposition record below gives what is left of each term.

The settle time on the 100 us ramp is set by the ramp itself. The supply current follows VDD until the bias runs, so it enters the 2% band only once VDD is within about 1% of its final value.

Records on the drawn blocks
---------------------------

The three records below ran on all three blocks extracted, at commit b4cbc11, whose circuits and benches are those of bccb99c, with ``make decomposition``, ``make crossings`` and ``make mismatch`` (benches/study/records.py). Each bench runs the trim sweep and pick in its own session.

Gain terms
~~~~~~~~~~

The gain at 6.5 GHz with one term moved at a time from tt, first at code 8 and then at the code that the procedure picks there (benches/study/terms.toml, whose gain_code bench skips the pick). The supply and temperature rows run at tt with ``--at``.

.. list-table::
   :header-rows: 1

   * - Term
     - Run
     - Code 8
     - Picked code
     - Code
   * - typical
     - tt, 1.2 V, 27 C
     - 17.95 dB
     - 17.95 dB
     - 8
   * - supply
     - tt vdd 1.08
     - -0.22 dB
     - -0.22 dB
     - 8
   * - supply
     - tt vdd 1.32
     - +0.15 dB
     - +0.15 dB
     - 8
   * - temperature
     - tt temp -40.0
     - -0.31 dB
     - -0.31 dB
     - 8
   * - temperature
     - tt temp 85.0
     - +0.04 dB
     - +0.04 dB
     - 8
   * - MOS
     - mos ss
     - +0.65 dB
     - +0.31 dB
     - 7
   * - MOS
     - mos ff
     - -0.53 dB
     - -0.17 dB
     - 9
   * - rppd
     - res wcs
     - -1.07 dB
     - -0.02 dB
     - 11
   * - rppd
     - res bcs
     - +1.11 dB
     - -0.00 dB
     - 5
   * - MIM
     - cap wcs
     - -0.02 dB
     - -0.02 dB
     - 8
   * - MIM
     - cap bcs
     - +0.01 dB
     - +0.01 dB
     - 8

The trim removes the rppd term and half of the MOS term, and the MIM term is gone, because no tuned node holds a MIM share. The supply term (-0.22 and +0.15 dB) is inside its 0.25 dB share since the driver was cascoded. The temperature term at -40 C (-0.31 dB) and the MOS term after trim at ss (+0.31 dB) lie above their shares of 0.25 and 0.15 dB, but they have opposite signs at slow_cold, and the gain goals hold at every corner (the datasheet's gain spread table).

Crossings
~~~~~~~~~

The shortest bench of each block (sparams for lna_stage1 and lna_driver, noise for the noise figure, startup for lna_bias) at the crossings of benches/study/crossings.toml, at the picked code. The settle time is that of the 1 us ramp. This table was run again with ``make crossings`` at commit bf3b87b, where lna_trim carries its estimated wire loads. Only the settle times moved, the most at ff_wcs_cold, from 0.08 to 0.23 us.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - S21 least, dB
     - S21 at 6.5 GHz, dB
     - Sdd11 greatest, dB
     - NF greatest, dB
     - Headroom, mV
     - B1f least
     - Settle, us
   * - ss_bcs_cold
     - 4
     - 12.46
     - 17.78
     - -11.00
     - 3.02
     - 61.6
     - 0.069
     - 0.62
   * - ss_bcs_hot
     - 4
     - 12.71
     - 17.85
     - -10.67
     - 3.95
     - 69.2
     - 0.081
     - 1.06
   * - ff_wcs_cold
     - 13
     - 13.64
     - 17.80
     - -13.49
     - 2.90
     - 90.4
     - 0.070
     - 0.23
   * - ff_wcs_hot
     - 13
     - 14.15
     - 18.24
     - -12.35
     - 3.69
     - 110.4
     - 0.081
     - 0.79
   * - ff_low_hot
     - 9
     - 13.41
     - 17.72
     - -12.58
     - 3.83
     - 71.2
     - 0.086
     - 1.06

Every binding row holds at every crossing. The gain at 6.5 GHz lies between 17.72 and 18.24 dB, within 0.29 dB above and 0.23 dB below tt. ss_bcs_hot has the least Sdd11 and the greatest noise figure of the crossings, and it is the one where the bias headroom row also misses (-14.7 mV), so it is the fifth corner of signoff/unawideband.toml, with its own supply-rejection row.

Mismatch at tt
~~~~~~~~~~~~~~

Ten fixed-seed mismatch samples of the sparams bench at tt, each trimmed on its own draw (``signoff sim ... sparams --corner tt --samples 10``). The last row is M1's current in mA over IREP in mA, times 1000, and its sigma is relative.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Sigma
   * - S21 at 6.5 GHz, dB
     - 17.231
     - 18.269
     - 0.308
   * - Sdd11 greatest, dB
     - -13.513
     - -12.276
     - 0.360
   * - Rollett K least
     - 76.583
     - 151.011
     - 21.128
   * - B1f least
     - 0.075
     - 0.078
     - 0.001
   * - Trim code
     - 7.000
     - 8.000
     - 0.483
   * - M1 current over IREP
     - 85.19
     - 100.19
     - 4.59 %

K under mismatch falls from the symmetric 139 to 77 at the least, and B1f stays at 0.075 or more, so B1f is the stability margin that the review asked to quote. IREP tracks M1's current within 4.6% (one sigma), more than the 4% trim step, so the mismatch between the replica and M1 sets most of the gain spread after trim (0.31 dB sigma).

Design failures
---------------

Stage 1 gain fell across the band
   With Lk = 3.5 nH and RL = 111 ohm, the gain from node A to node Y fell from 6.3 at 4 GHz to 3.2 at 8 GHz, and S21 was 6.9 dB at 8 GHz. Node Y carried 230 fF. About 125 fF of it was the driver's input, mostly the Miller multiple of the 30 fF gate-drain overlap of each Ms. Cross-coupled 31 fF capacitors cancelled that overlap, and the cascoded driver of this release removes it. Stage 1 peaks near 4 GHz on a larger Lk and the balun peaks the driver near 8 GHz, so the two stages are staggered.

Noise figure above 5 dB at 8 GHz
   The first cut read 5.3 dB at 8 GHz and a spread of 1.1 dB at tt. M3 (27%) and M2 (21%) dominated the output noise at 8 GHz. M3 was cut to 0.3 mA, M1 narrowed to 120 um to shrink node X, and M2 took the current that M3 gave up. The noise figure became 3.35 dB greatest with a 0.53 dB spread, on the flat coil loss of that time.

Input match at -8.8 dB
   With n = 1.6 and a 3 pF DC block, Sdd11 reached -8.8 dB at 8 GHz. n = 1.75 and a 1 pF block, whose reactance is now part of the match, gave -12.2 dB, and -11.5 dB once CB was cut to 120 fF.

Common-mode oscillation at 4.3 GHz
   With the source's common mode shorted (cmstab bench, source_cm = 1) the first cut oscillated at 4.3 GHz with 1.5 V peak to peak at node Y. The loop runs through the VSS bond wire, M1, node Y and the Ms pair, as the second review predicted. A plain 20 pF bank from VDD to VSS at the driver stopped it, but it let the ripple current return through the VSS bond wire and lowered supply rejection at tt from 35.0 dB to 26.5 dB. With 20 ohm in series with each 5 pF capacitor the rejection reached only 22.4 dB at fast_cold, where node Y still showed a common-mode resonance near 4.1 GHz at 20 times the ripple. The load coils of the two halves are now one coupled pair, so the common mode sees l (1 - k) and node Y's common-mode resonance is gone. Supply rejection is at least 32.9 dB at every corner, and both source cases read no ripple.

M1 in triode at slow_hot
   With the bias first sized, M1 had 9 mV of VDS - VDSAT at slow_hot. VCAS there sits one saturation voltage of its PMOS source below VDD, so node X could not rise. M2 was widened to 100 um to lower its VGS, and the resistor that sets the X level in the VCAS replica was raised to 6.5 kohm. The least headroom is now 66.7 mV at slow_hot.
   Once the bond wires carried their DC resistance in place of the flat loss, the die rail no longer lost 0.12 V. At the code that the trim rule picks at each corner and crossing (``make study`` at commit 4f5e41c, whose stage1_picked_code.sp applied the rule by hand before the benches trimmed) the least headroom is 99.5 mV, on M1 at ss, bcs, 1.08 V, 85 C and code 5 (``signoff sim benches/study/crossings.toml sparams --corner ss_bcs_hot --at code=5``, commit 4f5e41c).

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

Core held at a low current on the slow ramp
   With the start-up sense device copying the core current, the core sat at about 15% of its current on the 100 us ramp at ss, bcs, 85 C and never left it, and slow_hot settled in 17 us. The cascode gates vnc and vpc are fed by the core, so at a low core current they starve xmn2c and xmp1c, and the sense device let go of the start-up before the core had left that state. xmsense now copies the master current against a stronger pull-down (0.15/20 um), and xmlpc keeps vpc alive when the core current is low. Both hot ss cases settle in under 6 us.

VSG/R share rose with temperature
   The first VSG/R diode ran at about 1 uA/um, where the PMOS VSG rises with temperature, so the VSG/R current alone went 0.90, 1 and 1.10 from -40 to 85 C and could not offset the constant-gm current. xmdp now runs in weak inversion (160 um at 26 uA).

VSG/R diode starved at -40 C
   xmdp carries its feed less VSG/R. With a feed of two core currents the master current fell to 0.78 of its 27 C value at -40 C, and more VSG/R made it worse, because the diode current and its VSG shrank at low temperature. The feed is now eight core currents.

Supply terms broke the trim range
   A current that falls with VDD, taken from the master at the VSG/R node, flattened the typical gain over supply (-0.04 and -0.09 dB with a 130 kohm resistor from that node to VSS, and -0.22 and 0.00 dB with a term anchored near 1 V through a PMOS gated by vnc). Either term subtracts a large current whose size follows the process. In the trim emulation the ff_wcs crossings then needed more than code 15 (IREP 0.78 and 0.79 of target with 169 kohm, 0.63 and 0.68 with the anchored term), and the anchored term put ss_bcs at code 2. A third form steered part of a trimmed current out of the master with an NMOS pair, one gate at VDD less a trimmed current times 75 kohm and the other at a diode plus a trimmed current times 33 kohm. It held the typical die within -0.19 and +0.12 dB over supply, -0.21 and -0.11 dB over temperature and gm1 within 5%, but the ff_wcs crossings again picked code 15 (IREP 0.80 and 0.76 of target). All three were dropped. The cascoded driver then removed the driver's share of the supply term (Cascoded driver, on the lna_driver page).

M3 current up with the new VCAS level
   Lowering X to give the VCAS source room raised M3's VSD, and with the VB3 sink at fifteen units M3 drew 0.47 mA. The noise-figure spread at tt rose to 0.75 dB. The sink was cut to eleven units (M3 0.36 mA, spread 0.73 dB at tt, commit e883a9f).

Trim mirror under the cascodes in triode
   In release 0.1 the mirror devices under the cascodes gated by the core diode had VDS 5 to 73 mV short of VDSAT at every corner, and xmsinkg and xmsrc2 were short too. The cascode gates are now a diode over a resistor, so the lower devices keep 62 mV or more at every corner and crossing.

Resistor chain end shorted through a head
   The first drawn chains ended on VSS at both ends of their first segment. The rppd generator puts Via1 and Metal2 on each head, so a chain end that drops past the bottom head of its own segment on Metal2 joined that head. The heads are now drawn without vias, and the script draws their Metal1 and the vias of the chain ends.

Dogbone fingers broke the Metal1 spacing
   The 0.15 um fingers of xmpull and xmlpc have a dogbone diffusion, and a full-width poly contact lay 0.16 um corner to corner from the heads on Metal1 (M1.b), whose strips were also under the least Metal1 area (M1.d). Their poly contact is drawn at 90% width, each of them is its own diffusion, and narrow fingers get longer Metal1 strips.

False operating point of the drawn bias at slow_hot
   With all three blocks extracted, the trim sweep of the sparams bench at slow_hot read 39.39 uA at code 14 and 38.65 uA at code 15, so the trim procedure stopped on a DAC that was not monotonic and every row of that corner went without a figure (``signoff sim``, commit 1babd34). The trim bench at the same corner read 37.47 uA at code 14. A transient started from that operating point left it within 300 ns for 37.47 uA, so it was an unstable solution, which the operating point found through gmin stepping. The capacitance extraction gives the body of each of the 40 poly resistors as a conductor of its own, tied to ground only by 1e15 ohm. The script layout/merge_fingers.py now splits each body's capacitance half to each end of its resistor, and the same sweep reads 37.47 uA at code 14 and picks code 10 (commit aa1f05a). With the cascoded driver the same kind of solution came back in one mismatch sample of the psrr bench at slow_cold (code 14 read 28.63 uA against 28.65 uA at code 13, ``signoff run`` at commit 587ec33). Source stepping in place of gmin stepping avoided that solution but failed to converge at code 5 of a startup run at slow_hot. Every bench and study that includes benches/common.sp now gives each node 1 Tohm to ground (``.options rshunt=1e12``), which removes the singular matrices of the resistor chains, and reads 37.47 uA at code 14 on the netlist that had failed.

Model gain below the transistors
   The first cut of the Verilog-A model held reciprocal capacitances and real transconductances, and read 0.64 dB below the transistors' S21 at 6.5 GHz at tt (``signoff sim ... model --corner tt`` before commit b4cbc11). The node admittances of the extracted blocks showed why: Y(S, A) and Y(A, S) of M1 differ by 0.87 mS in their imaginary parts, and Y(M, G) of Ms by 0.85 mS, which no reciprocal capacitance gives. A delay of 0.6 to 0.8 ps on each transconductance, with the drain-source capacitances of M1, M2 and the driver's cascode, accounts for both entries of every pair, and the error fell to 0.10 dB (the model page, doc/model.rst).

Skin loss in the model
   The model holds every winding's loss at its 6.5 GHz value, so it reads 1.0 dB low at 3.1 GHz (the band table of the model page). With the lumped coils' resistance and inductance at 3.1 GHz put into its card by hand, its S21 at 3.1 GHz came within 0.09 dB of the transistors'. A skin-effect section for every winding and bond wire, its DC resistance and one section of a resistor across an inductor fitted to the coils' impedance at 3.1, 6.5 and 9.9 GHz, was therefore tried on the working tree after commit 4d3dc83. The compiled model did not hold still. With every section made negligible (1 Mohm across 1e-18 H) its S21 at 6.5 GHz fell from 17.90 to 17.70 dB against the model without sections, and that shift came and went with the number of windings that carried a section. Written with one node that holds the section's current in place of the inductance's node pair, the model moved further. The cause was not found, so the sections were withdrawn, and the model's records carry the band-edge offset that the model page gives.

Common-mode oscillation of the schematic amplifier at 11 GHz
   With every block from its schematic, TRIM tied to the board rails and a 10 mV, 40 ps differential kick, the common mode of the driver drains grew from 5.16 mV to 705 mV peak to peak at 11.2 GHz within 25 ns at tt, with 0.27 V on the die VSS (``signoff run signoff/schematic.toml`` at commit 37d1c0c). The tied pads put 140 fF from the die VSS to board ground through their bond wires, and the 1 kohm TRIM drive of the other benches keeps them off, so with that drive the same schematic rang down to 0.0014. The extracted amplifier rang down at every corner because its wiring damps the loop through the VSS bond wire and the driver pair, chiefly the wiring from each Ms gate to VSS (the lna_driver page's wiring table, of which a lone 30 um MIM extracts 10 fF from its bottom plate). On the bare schematic at tt, 6, 12 and 18 fF on each gate alone gave a ring-down of 26.6, 0.135 and 0.0013 (``signoff sim`` of copies at commit 37d1c0c). The schematics carried no wiring at all. Every deck now takes each schematic block with the estimated loads of circuits/lna_wires.sp, the drawn blocks' own extraction and a floorplan estimate for lna_trim, and the schematic rings down well inside the limit. The ringdown rows hold that on the schematic at tt and on the extracted amplifier at every corner, and the datasheet gives their figures. The nets between the blocks still carry no load until lna_core is drawn.

Simulator traps
---------------

- A resistor's instance ``temp`` gave a noise temperature 300 K too high in ngspice 45, so the benches set ``dtemp`` from the resistor's own temperature after the operating point.
- ``ln`` and ``gt`` are names of ngspice functions and operators, so they cannot name a parameter or a vector.
- A ``wrdata`` file name written as ``$name.dat`` is read as the variable ``name.dat``. Write ``{$name}.dat``.
- After more than one ``.noise`` analysis, ``setplot noise1`` returns the first one. Use ``setplot previous`` after each.

- A vector made with ``let`` after an analysis lives in that analysis's plot and is hidden by the next ``op``. Make loop counters before the first analysis, so that they sit in the constant plot.
- A deck's ``.param`` cannot be read in control-language expressions. bias_restart.sp takes the release time from the clamp gate with ``meas`` instead.
- A ``.param`` in an included corner file is overridden by a later ``.param`` of the same name in the deck. Put the include after the deck's own defaults, as bias_point.sp does.
- An operating point of an extracted netlist with hundreds of parallel fingers can fail where the same circuit with one instance a device converges. lna_bias failed 13 of 16 trim codes at slow_cold, and neither rshunt, pivtol, gminsteps nor reltol helped. A .nodeset on the bias nodes did, and so did merging the fingers.
- A voltage source with ``portnum`` keeps its ``z0`` in series at DC as well. The first model fixtures biased each node through such a port, so the 50 ohm dropped the source of M1 to 64 mV instead of 2.6 mV and node Y by 90 mV. The fixtures now hold every node with an ideal source and drive one node at a time with ``.ac`` (benches/model/).
- An ``sp`` run with fourteen ports on the stage-1 fixture ran for more than 12 CPU minutes without finishing, where fourteen ``.ac`` runs take seconds.
- The first model bench refused any log line with the word error, and the transistor deck's title held "gain error". It now refuses lines that begin with error or fatal, or that report an aborted run, a singular matrix or a time step too small.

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
     - 3.0 nH a half, coupled pair
     - the noise-figure spread on the extracted blocks, and a low common-mode load
   * - Ms
     - about 3 mA, drain on the balun
     - 4.6 mA, cascoded on VCAS
     - the cascode removes the supply term of Ms and its Miller load at node Y
   * - Balun
     - tuned
     - 2.4 nH a primary half, 8.16 nH secondary, no tuning capacitors
     - a MIM share on a tuned node moves the gain with the MIM corner, which the trim cannot see
   * - VCAS source
     - saturated at every corner
     - weak-inversion PMOS, short of saturation at slow_cold, slow_hot and ss_bcs_hot
     - with M2 at its density, VCAS and M1 do not both fit under a 1.08 V rail (Headroom of the VCAS source, on the lna_bias page)
   * - Gain over supply
     - within 0.25 dB from 1.08 to 1.32 V
     - the supply term of the decomposition record
     - stage 1's M2 loses VDS with the supply, and supply terms in the bias broke the trim range
   * - Temperature term
     - a sum of a constant-gm and a VGS/R current
     - nine core currents less a copy of the VSG/R diode, which nets the core current plus VSG/R
     - a VSG/R branch with one gate-source voltage gives its current only as the diode's shortfall
   * - DAC unit
     - 1 uA
     - 1.18 uA at L = 4 um, 8 um a unit
     - copies the master diode's unit
   * - Source mirror row
     - one row under one gate line, tied-off fingers at the ends
     - the source mirrors on the pref line and the master units on a vbp line in the same row, each with its own end fingers
     - the master units have another gate net and 8/4 um fingers against 6/2 um
   * - Current-setting resistors
     - unit segments in one orientation
     - vertical segments, equal within each resistor, 18.485 to 19.82 um
     - the values are kept, and the heads of each joint add 70 ohm

The supply current at tt is above the plan's 13.5 mA and inside the 24 mW limit (power row of the datasheet's electrical characteristics).
