lna_driver
==========

lna_driver is the output stage, a cascoded differential common-source pair. Node Y of each half is coupled through C4 to the gate of Ms, which is biased from VB4 through a gate resistor. Each Ms is cascoded by a device with its gate on VCAS, and the cascode drains drive the centre-tapped primary of the output balun in lna_coils, whose secondary gives the single-ended output. The block also decouples VB4 and VCAS. The ports vdd, out and ref reach no device in the block, because the balun needs no tuning capacitors. They stay in the port list so that the top is unchanged.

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
   * - yp, yn
     - input
     - node Y from lna_stage1, coupled to the Ms gates
     - 0.975 V, set by lna_stage1
   * - dp, dn
     - output
     - cascode drains, to the balun primary in lna_coils
     - 1.186 V, VDD through the balun primary
   * - vb4
     - input
     - Ms gate bias from lna_bias, decoupled here
     - 0.685 V
   * - vcas
     - input
     - cascode gate bias from lna_bias, decoupled here
     - 0.915 V
   * - vdd
     - supply
     - reaches no device
     - 1.198 V on the die
   * - vss
     - ground
     - Ms sources and the decoupling
     - 0 V
   * - out
     - none
     - RFOUT on the die, reaches no device
     -
   * - ref
     - none
     - RFGND on the die, reaches no device
     -

Devices
-------

Each row names the device of both halves, except the decoupling. The values and currents are the design figures of circuits/lna_driver.sp.

.. list-table::
   :header-rows: 1
   :widths: 14 13 20 21 32

   * - Name
     - Device
     - Size
     - Value or current
     - Reason
   * - xc4p, xc4n
     - cap_cmim
     - 30 by 30 um
     - 1.35 pF
     - about 10 times the gate load
   * - xrbp, xrbn
     - rppd
     - 1 / 38 um
     - 9.8 kohm, 8.8 kohm at bcs and -40 C
     - gate bias from VB4
   * - xcdec
     - cap_cmim
     - 30 by 30 um
     - 1.35 pF
     - VB4 to VSS
   * - xmsp, xmsn
     - sg13_lv_nmos
     - 100 / 0.13 um, 20 fingers
     - 4.6 mA at tt, 35 mS
     - 5 um fingers against the 2.5 um finger of the replica, so that the pair and its cascodes fit one row. The width is sized on the wider finger's current, about 15% higher at the same gate voltage
   * - xmcp, xmcn
     - sg13_lv_nmos
     - 300 / 0.13 um, 60 fingers
     - VGS 0.57 V at tt, Ms at VDS 0.34 V
     - hold VDS of Ms near VCAS less their own VGS at every supply and remove the Miller multiple of Cgd. Three times the width of Ms keeps Ms 66 mV out of triode at fast_cold
   * - xcdcas
     - cap_cmim
     - 30 by 30 um
     - 1.35 pF
     - VCAS to VSS at the cascode gates

Operating point
---------------

At tt with the picked code 8, IREP open and all three blocks extracted (an operating point of the sparams deck that ``signoff run`` wrote at commit bccb99c):

.. list-table::
   :header-rows: 1

   * - Device
     - Current
     - gm
   * - Ms
     - 4.60 mA
     - 35.3 mS
   * - Ms cascode
     - 4.60 mA
     - 50.1 mS

Layout
------

.. image:: layout_lna_driver.png
   :alt: Layout of lna_driver

The picture is drawn by ``make layout-pictures`` (layout/render.py on the GDS that ``make layout`` writes) and was committed at 3b6a2d3, whose layout/lna_driver.tcl is that of this release.

lna_driver is drawn by layout/lna_driver.tcl (``make layout``), 91 by 90 um. One diffusion row holds both halves. Each unit is eight gates of one half, Ms, six cascode fingers and Ms, and the units of the two halves alternate along the row. The n half is the p half mirrored about the middle of the row and moved one unit along it, so the two halves see the same wiring. The coupling capacitors C4, the gate resistors and the VB4 and VCAS decoupling sit around the row as MIM units of 30 um.

The wiring that the extraction adds to the RF nets is given below (``python3 layout/wiring.py build/extracted/lna_driver_merged.spice``, commit bccb99c). Node m is the node between Ms and its cascode.

.. list-table::
   :header-rows: 1

   * - Net
     - Added capacitance
     - Largest part
   * - mp, mn
     - 47 fF
     - 24 fF to the cascode drain of the same half
   * - dp, dn
     - 40 fF
     - 24 fF to node m of the same half
   * - gp, gn
     - 34 fF
     - 28 fF to vss
   * - yp, yn
     - 6 fF
     - 4 fF to vss
   * - vcas
     - 55 fF
     - 35 fF to vss

The wiring from each gate to vss damps the common-mode loop through the VSS bond wire and the pair, which oscillates on the schematic without it (design notes, Common-mode oscillation of the schematic amplifier at 11 GHz). circuits/lna_wires.sp carries it, with the rest of this wiring, into every simulation of the schematic.

Studies
-------

``make study`` and ``signoff sim`` below mean what the introduction of the design notes (doc/design_notes.rst) gives.

Driver gm from the kit's device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make study`` (gmid.sp) steps the gate of a 10 um sg13_lv_nmos at L = 0.13 um and VDS = 0.6 V: 8.1 uA/um at gm/Id 13.7 (0.50 V), 25.7 uA/um at 9.7 (0.60 V), 40.2 uA/um at 8.2 (0.65 V) and 58.9 uA/um at 7.1 (0.70 V). Ms ran near 49 uA/um in release 0.1, where gm/Id is about 7.5, so 3.9 mA gave 29 mS. The cascoded Ms of this release carries 4.60 mA at 35.3 mS with VDS 0.342 V at tt and code 8 (an operating-point deck on the extracted blocks at commit 8c688ac).

Cascoded driver
~~~~~~~~~~~~~~~

With the Ms drains on the balun's centre tap, VDS of Ms followed the supply, and at tt and code 8 a supply of 1.08 V in place of 1.2 V cost 0.23 dB from node Y to the driver drains and 0.29 dB in stage 1 (ac runs of study copies of the sparams deck that ``signoff sim`` wrote at commit aa1f05a). The gain then fell 1.06 dB from tt to slow_hot after trim, against the fall goal of 1 dB. Retuning Lk from 2.4 to 4.0 nH and the balun primary from 2.6 to 4.2 nH a half in the same study copies moved that fall only between 0.97 and 1.18 dB, because it is a flat loss of gain and not a shift of the band.

Each Ms now has a 300 um cascode whose gate is on VCAS. The cascode holds VDS of Ms near VCAS less its own VGS at every supply, and it removes the Miller multiple of Cgd, so the neutralizing devices are gone. The cascodes draw no DC from VCAS, which gets a 1.35 pF decoupling capacitor at their gates. The balun primary was retuned to centre the response on 6.5 GHz against the cascode drains. The figures below are from ``signoff sim`` of each bench on all three extracted blocks, before at commit aa1f05a and after at commit e8ad887, whose circuits are those of this release.

.. list-table::
   :header-rows: 1

   * - Figure
     - Neutralized pair, balun 3.4 nH
     - Cascoded pair, balun 2.1 nH
     - Cascoded pair, balun 2.4 nH
   * - S21 at 6.5 GHz, tt / slow_cold / slow_hot / fast_cold
     - 15.11 / 14.41 / 14.05 / 15.57 dB
     - 16.77 / 16.40 / 16.53 / 16.11 dB
     - 17.95 / 17.65 / 17.62 / 17.40 dB
   * - Fall and rise against tt
     - 1.06 / 0.46 dB
     - 0.66 / 0 dB
     - 0.56 / 0 dB
   * - S21 least, worst corner
     - 12.15 dB
     - 12.10 dB
     - 12.62 dB
   * - NF greatest and spread at tt
     - 3.39 / 0.65 dB
     - 3.42 / 0.67 dB
     - 3.44 / 0.69 dB
   * - Supply rejection at tt, least of 10 samples
     - 32.40 dB
     - 33.25 dB
     - 33.08 dB
   * - Rollett K least, B1f least
     - 282, 0.096
     - 131, 0.072
     - 126, 0.069
   * - Input 1 dB compression at tt
     - -16.29 dBm
     - not run
     - -17.72 dBm
   * - Power at tt
     - 17.82 mW
     - not run
     - 18.21 mW

The cascode costs 1.4 dB of compression point, because Ms now sees 0.34 V of VDS in place of VDD, and 0.05 dB of noise figure. Only 2.1 and 2.4 nH were tried for the balun, so 2.4 nH is not shown to be the best value.
