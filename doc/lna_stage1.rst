lna_stage1
==========

lna_stage1 is the first stage, a cascode in each half of the differential input. The RF input reaches node A through a DC block. M1 has its gate on node A and its source on the secondary of the input transformer in lna_coils, whose primary runs from node A to VB1, so the source is matched by transformer feedback and the gate is biased through the primary. M2 is the cascode, with its gate on VCAS and its drain on node Y, which carries the load coil and RL to VDD. M3 is a small PMOS whose drain joins node X between M1 and M2. Its gate is driven from node A through CB and biased from VB3 through Rb3, and its source sits on VDD3, which a resistor and a MIM bank filter from VDD. The block also decouples VB1, VCAS and VB3.

Pins
----

The DC levels are those of the operating point that the model bench writes at tt with code 8 (``signoff sim signoff/unawideband.toml model --corner tt`` at commit a1cf34e, all three drawn blocks extracted).

.. list-table::
   :header-rows: 1
   :widths: 16 10 50 24

   * - Pin
     - Direction
     - Function
     - DC level at tt
   * - rfin_p, rfin_n
     - input
     - RF input from the pads
     - 0 V, from the board through the bond wires
   * - ap, an
     - inout
     - node A, to the M1 gate, CB and the gate end of the transformer primary
     - 0.612 V, VB1 through the primary
   * - sp, sn
     - inout
     - M1 sources, to the transformer secondaries
     - 2.6 mV, VSS through the secondary
   * - rp, rn
     - inout
     - RL, to the supply end of the load coils
     - 0.984 V
   * - yp, yn
     - output
     - node Y, the M2 drains, to the load coils and lna_driver
     - 0.975 V
   * - vb1
     - input
     - M1 bias from lna_bias, decoupled here
     - 0.612 V
   * - vcas
     - input
     - M2 gate bias from lna_bias, decoupled here
     - 0.915 V
   * - vb3
     - input
     - M3 gate bias from lna_bias, decoupled to VDD3
     - 0.683 V
   * - vdd3
     - output
     - filtered supply of the M3 sources, also the source of the M3 replica in lna_bias
     - 1.194 V
   * - vdd
     - supply
     - die supply
     - 1.198 V on the die
   * - vss
     - ground
     - core ground
     - 0 V

Devices
-------

Each row names the device of both halves, except the VDD3 filter and the decoupling, which the halves share. The values and currents are the design figures of circuits/lna_stage1.sp.

.. list-table::
   :header-rows: 1
   :widths: 18 13 20 17 32

   * - Name
     - Device
     - Size
     - Value or current
     - Reason
   * - xcin_p, xcin_n
     - cap_cmim
     - 22.3 by 22.3 um
     - 0.75 pF
     - its reactance sets the match at both band edges
   * - xm1p, xm1n
     - sg13_lv_nmos
     - 120 / 0.13 um, 24 fingers
     - 2.8 mA, 28 mS
     - about 16 mS of input conductance at n = 1.75
   * - xm2p, xm2n
     - sg13_lv_nmos
     - 100 / 0.13 um, 20 fingers
     - 2.7 mA
     - wide for a low VGS, so that node X clears M1's VDSAT at slow_hot
   * - xm3p, xm3n
     - sg13_lv_pmos
     - 10 / 0.13 um, 2 fingers
     - 60 uA, gm3 0.7 mS
     - small, because every larger M3 raised the noise figure, while a smaller one would need a CB no larger than its gate wiring
   * - xcbp, xcbn
     - cap_cmim
     - 3.6 by 3.6 um
     - 20 fF
     - 2.8 Cgs3 with its overlap
   * - xrb3p, xrb3n
     - rppd
     - 1 / 24 um
     - 6.2 kohm
     - above 5 kohm at bcs
   * - xrlp1, xrlp2, xrln1, xrln2
     - rppd
     - 5 / 2.8 um each
     - 160 ohm each, 80 ohm a half
     - 0.22 V at 2.7 mA
   * - xrf3
     - rppd
     - 10 / 0.88 um
     - 30 ohm
     - a pole near 265 MHz with the VDD3 bank
   * - xcf3a_1 to xcf3d_4
     - cap_cmim
     - 16 units of 28.82 by 28.82 um
     - 20 pF, in four groups of 5 pF
     - VDD3 bank. A MIM is at most 30 um a side, and four units keep the value of one 57.7 um capacitor within 0.02%
   * - xcd1a_1 to xcd1b_4
     - cap_cmim
     - 8 units of 19.97 by 19.97 um
     - two of 2.4 pF
     - VB1 to VSS, the input common mode. Four units keep the value of one 40 um capacitor within 0.03%
   * - xcdcas_1 to xcdcas_4
     - cap_cmim
     - 4 units of 19.97 by 19.97 um
     - 2.4 pF
     - VCAS to VSS
   * - xcd3_1 to xcd3_4
     - cap_cmim
     - 4 units of 19.97 by 19.97 um
     - 2.4 pF
     - VB3 to VDD3, referred to the M3 sources

Operating point
---------------

At tt with the picked code 8, IREP open and all three blocks extracted (an operating point of the sparams deck that ``signoff run`` wrote at commit bccb99c):

.. list-table::
   :header-rows: 1

   * - Device
     - Current
     - gm
   * - M1
     - 2.76 mA
     - 27.6 mS
   * - M2
     - 2.69 mA
     - 25.1 mS
   * - M3
     - 0.061 mA
     - 0.77 mS

VDS - VDSAT of M1 at every corner and crossing is the xm1p row of the Headroom table on the lna_bias page (doc/lna_bias.rst).

Layout
------

.. image:: layout_lna_stage1.png
   :alt: Layout of lna_stage1

The picture is drawn by ``make layout-pictures`` (layout/render.py on the GDS that ``make layout`` writes) and was committed at 3b6a2d3, whose layout/lna_stage1.tcl is that of this release.

lna_stage1 is drawn by layout/lna_stage1.tcl (``make layout``), 244 by 161 um. M1, M3 and M2 sit in three rows above one another, each split into units of fingers of both halves that alternate from one end of the row to the other, with a tied-off dummy at each end. M1 has twelve units of four fingers, M2 ten units and M3 six units of one finger. The sources of M1 and the drains of M2 leave their fingers in Metal1 combs for 2.2 um buses beside the rows, which carry the 4.2 mA that a half draws at the worst crossing within 2 mA/um, and the two halves' buses run as equal pairs. Node X of each half joins the three rows on one track. The input DC blocks sit on either side of the transistor rows, CB beside the M3 row and RL above the rows as four 2.8 um segments with the halves alternating. The 20 pF VDD3 bank runs across the top of the block and the bias decoupling stands in two columns at its sides, all as MIM units of at most 30 um. A substrate tie ring surrounds the transistors.

The first draw put two-finger units 0.48 um apart with full Metal2 on every strip, which gave each node X 122 fF of wiring. Units of four fingers 1.2 um apart, with Metal2 only where a strip meets its bus, give 58 fF.

The wiring that the extraction adds to the RF nets is given below, from build/extracted/lna_stage1_merged.spice (``python3 layout/wiring.py build/extracted/lna_stage1_merged.spice``, commit aa1f05a, whose lna_stage1 is that of this release). The capacitance of the devices themselves is not counted.

.. list-table::
   :header-rows: 1

   * - Net
     - Added capacitance
     - Largest part
   * - ap, an
     - 26 fF, 25 fF
     - 14 fF to vss
   * - sp, sn
     - 37 fF, 34 fF
     - 21 fF to xp
   * - xp, xn
     - 59 fF, 58 fF
     - 21 fF to sp
   * - yp, yn
     - 29 fF, 30 fF
     - 18 fF to xn
   * - gp, gn (M3 gates)
     - 8 fF, 9 fF
     - 5 fF to vss
   * - rp, rn
     - 9 fF, 11 fF
     - 7 fF to vss

Studies
-------

``make study`` and ``signoff sim`` below mean what the introduction of the design notes (doc/design_notes.rst) gives.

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
