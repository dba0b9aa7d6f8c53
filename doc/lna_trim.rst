lna_trim
========

lna_trim is the 4-bit current DAC that scales the master current of lna_bias. Every unit is a PMOS of 8 / 4 um with its gate on vbp, the gate of the master diode, so each unit copies one unit of that diode. Seventeen fixed units always feed itrim through xmfixc. Four binary cells of 8, 4, 2 and 1 units are each steered by a pair of PMOS switches, to itrim when their TRIM bit is high and to VSS when it is low. xmfixc gives the fixed units the same drain voltage as the switched cells. Each TRIM bit drives two inverters in series, whose outputs are the gates of the two switches. The output is 17 units plus the code in units.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 50 24

   * - Pin
     - Direction
     - Function
     - DC level at tt
   * - vdd
     - supply
     - unit sources and the switch drivers
     - 1.2 V
   * - vss
     - ground
     - sink of the cells that are switched off, switch drivers
     - 0 V
   * - trim3, trim2, trim1, trim0
     - input
     - trim code from the TRIM pins, trim3 the most significant bit
     - 0 or VDD, must be driven
   * - vbp
     - input
     - gate of the master diode in lna_bias
     -
   * - itrim
     - output
     - trimmed current, into lna_bias
     -

Devices
-------

The values and currents are the design figures of circuits/lna_trim.sp.

.. list-table::
   :header-rows: 1
   :widths: 22 13 22 15 28

   * - Name
     - Device
     - Size
     - Value or current
     - Reason
   * - xmfix
     - sg13_lv_pmos
     - 136 / 4 um, 17 fingers
     - 17 units of 1.18 uA
     - fixed units, each the master unit at L = 4 um
   * - xmfixc
     - sg13_lv_pmos
     - 17 / 0.5 um
     -
     - always on, gives the fixed units the switched cells' drain voltage
   * - xmcell3, xmcell2, xmcell1, xmcell0
     - sg13_lv_pmos
     - 64, 32, 16 and 8 / 4 um, 8, 4, 2 and 1 fingers
     - 8, 4, 2 and 1 units
     - binary cells
   * - xmon3 to xmon0
     - sg13_lv_pmos
     - 8, 4, 2 and 1 / 0.5 um
     -
     - steer each cell to itrim, 1 um per unit
   * - xmoff3 to xmoff0
     - sg13_lv_pmos
     - 8, 4, 2 and 1 / 0.5 um
     -
     - steer each cell to VSS, match xmon3 to xmon0
   * - xmdn3 to xmdn0, xmbn3 to xmbn0
     - sg13_lv_nmos
     - 0.5 / 0.13 um
     -
     - switch drivers, static load only
   * - xmdp3 to xmdp0, xmbp3 to xmbp0
     - sg13_lv_pmos
     - 1 / 0.13 um
     -
     - switch drivers, static load only

Operating point
---------------

At code 8, 25 units reach itrim. The DAC output, IREP, M1's current and the supply current at codes 0, 8 and 15 are in the Trim DAC range table below. VDS - VDSAT of xmfix, xmfixc and xmcell0 to xmcell3 at every corner and crossing is in the Headroom table on the lna_bias page (doc/lna_bias.rst).

Layout
------

lna_trim is simulated as a schematic and is not drawn yet. Every bench takes it from circuits/lna_trim.sp with the wire loads that circuits/lna_wires.sp estimates from its planned floorplan (the 32 units in one common-centroid array with the switches beside it, about 0.1 fF a micrometre of wire), also where the other three blocks are extracted, and its layout stands in signoff/pending.

Studies
-------

``make study`` below means what the introduction of the design notes (doc/design_notes.rst) gives.

Trim DAC range
~~~~~~~~~~~~~~~

``make study`` (trim_range.sp) with IREP held at 0.3 V, at commit ff9c8a4:

.. list-table::
   :header-rows: 1

   * - Code
     - DAC output
     - IREP
     - M1
     - Supply
   * - 0
     - 20.06 uA
     - 20.03 uA
     - 1.71 mA
     - 10.19 mA
   * - 8
     - 29.50 uA
     - 29.16 uA
     - 2.69 mA
     - 14.74 mA
   * - 15
     - 37.76 uA
     - 37.21 uA
     - 3.61 mA
     - 18.78 mA

The end codes give 0.680 and 1.280 of the code 8 output, as (17 + code)/25 asks. IREP moves 0.04% over a 0 to 0.6 V tester voltage and 1.8% over 1.08 to 1.32 V. At commit 65af199 it moved 11% over the same supply range (``bias_study.py sweep`` on a copy of that commit).
