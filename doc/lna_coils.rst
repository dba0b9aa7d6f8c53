lna_coils and lna_package
=========================

lna_coils holds every coil of the amplifier, and lna_package the pads and bond wires. Both are lumped models outside the drawn core, and every bench includes them.

The input transformer of each half has its primary from node A to VB1 and its secondary from VSS to the source of M1. The secondary is wound so that a rise at the gate end of the primary pulls the source end of the secondary down. The stage 1 load coils are one coupled pair, from rp to yp and from yn to rn, so that the differential current sees l (1 + k) and the common-mode current only l (1 - k). This keeps the common-mode load of node Y low, which otherwise resonates near 4 GHz in a loop through the VSS bond wire and the driver pair. The output balun has a primary between dp and dn with its centre tap on VDD, and a secondary from out to ref. No capacitor tunes it.

Every winding is its coupled inductance in series with lna_skin, which holds the DC resistance of the conductor and a two-section ladder whose resistance grows with frequency. The ladder holds part of the winding's inductance, so the coupled part and every coupling factor are corrected to keep the nominal inductance and coupling at 6.5 GHz. The ladder's two sections sit at 1.3 and 12 GHz, the second 1.8 times the first, and they are scaled so that every element has Q = 10 at 6.5 GHz. tests/test_lumped.py holds that Q within 1% and every coupling within 1% of 0.7.

lna_package puts a bond wire on each of the eleven pins of the macro and a pad capacitor to the die-side VSS on each pin but VSS. Its ports that end in _die are the macro side, and the rest are board nets.

Pins
----

lna_coils:

.. list-table::
   :header-rows: 1
   :widths: 14 10 52 24

   * - Pin
     - Direction
     - Function
     - DC level at tt
   * - ap, an
     - inout
     - gate end of each transformer primary, node A
     - VB1, through the primary
   * - vb1
     - input
     - cold end of both primaries, from lna_bias
     -
   * - sp, sn
     - inout
     - source end of each secondary, to M1's source
     - VSS, through the secondary
   * - rp, rn
     - inout
     - supply end of each load coil, at RL
     -
   * - yp, yn
     - inout
     - node Y end of each load coil
     -
   * - dp, dn
     - inout
     - ends of the balun primary, at the driver's cascode drains
     - VDD, through the balun primary
   * - out
     - output
     - hot end of the balun secondary, RFOUT on the die
     -
   * - ref
     - ground
     - cold end of the balun secondary, RFGND on the die
     -
   * - vdd
     - supply
     - centre tap of the balun primary
     - 1.2 V
   * - vss
     - ground
     - cold end of both secondaries
     - 0 V

lna_package (each board pin with its die-side pin):

.. list-table::
   :header-rows: 1
   :widths: 30 10 36 24

   * - Pin
     - Direction
     - Function
     - DC level at tt
   * - rfin_p, rfin_n, rfin_p_die, rfin_n_die
     - input
     - RF input
     -
   * - rfout, rfout_die
     - output
     - RF output
     -
   * - rfgnd, rfgnd_die
     - ground
     - cold end of the balun secondary
     -
   * - vdd, vdd_die
     - supply
     - supply
     - 1.2 V at the board
   * - vss, vss_die
     - ground
     - core ground, and the reference of every pad capacitor on the die
     - 0 V at the board
   * - trim3 to trim0, trim3_die to trim0_die
     - input
     - trim code
     - 0 or VDD
   * - irep, irep_die
     - output
     - IREP
     - 0.3 V when the tester holds it

Devices
-------

The values are those of circuits/lna_coils.sp and circuits/lna_package.sp. The DC resistance of every on-chip winding is coil_rdc, 1.1 ohm per nH, for a TopMetal2 winding of 11 mohm/sq and 10 um width, about 1 mm a nH.

.. list-table::
   :header-rows: 1
   :widths: 16 20 26 38

   * - Name
     - Device
     - Value
     - Reason
   * - xin_p, xin_n
     - lna_input_transformer
     - Lp 2.6 nH, n = 1.75, k = 0.7
     - 1.75:1 in turns and 3.06:1 in inductance
   * - xlk
     - lna_load_pair
     - 3.0 nH a half, k = 0.7
     - 5.1 nH a half for the differential signal
   * - xbalun
     - lna_balun
     - primary 2.4 nH a half, secondary 8.16 nH, k = 0.7
     - the secondary equals the whole primary, 2 lhalf (1 + 0.7). A MIM share on a tuned node would move the gain with the MIM corner, which the trim cannot see, so the drain and pad capacitance alone tune it. lhalf centres the response at 6.5 GHz against the extracted cascoded driver, and at 2.1 nH it peaked near 7 GHz and left S21 at 3.1 GHz 0.5 dB lower at fast_cold
   * - xwire_rfin_p to xwire_irep
     - lna_bondwire
     - 1 nH, 0.1 ohm
     - one on each of the eleven pins, 1 mm of 18 um gold wire
   * - cpad_rfin_p to cpad_irep
     - capacitor
     - 35 fF
     - pad capacitance to the substrate, on every pin but VSS

Operating point
---------------

The coils carry the DC currents of the devices on their nets. Each secondary carries the current of M1, each load coil that of M2, and each half of the balun primary that of one Ms, as the Operating point sections of the lna_stage1 and lna_driver pages (doc/lna_stage1.rst, doc/lna_driver.rst) give them. The VDD and VSS bond wires carry the supply current of the Operating point section of the design notes (doc/design_notes.rst).

Layout
------

The coils and the package are not drawn. They are lumped models outside the drawn core.

Studies
-------

No study concerns the coils or the package alone. The balun's primary was retuned with the cascoded driver (Cascoded driver, on the lna_driver page), the coupled load pair replaced two separate coils after the first cut oscillated (Common-mode oscillation at 4.3 GHz, among the design failures of the design notes), and the input transformer's conductance is compared with the first-order formula on the lna_stage1 page.
