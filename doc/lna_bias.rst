lna_bias
========

The bias block makes one master current and copies it, scaled by the trim DAC, to every replica. The core is a constant-gm cell (xmp1, xmp2, xmn1, xmn2, RB) whose two output devices are cascoded by xmp1c and xmn2c. Their gates, vpc and vnc, each come from a diode over a resistor that the core feeds, so that a cascoded device keeps a drain voltage that grows with its own saturation voltage. A PMOS diode in weak inversion (xmdp) sits parallel to 39 kohm (xrv) and is fed with eight core currents. The master diode xmpm takes nine core currents through xmnm and gets a copy of xmdp back through xmpc, which leaves the core current plus VSG/R, 4.8 uA and 11.7 uA at tt. The weak-inversion VSG falls with temperature while the constant-gm current rises, and these weights hold gm1 within 5% from -40 to 85 C.

Each DAC unit copies one of the fourteen units of xmpm at L = 4 um. The trimmed current enters a cascoded NMOS mirror whose outputs feed the PMOS reference of VB1, VB4 and IREP, the VB3 replica, a separate weak-inversion reference for the VCAS source xmsrc2, and the IREP cascode gate. The start-up devices inject into the core diode and into vnc until xmsense, a copy of the master current, overcomes the pull-down xmpull. On the 1 us ramp of the startup bench at commit e883a9f the start-up branch peaks at 5.5 uA at tt (4.6 to 7.0 uA over the four corners), and it draws under 10 pA once running.

Each bias voltage of the signal path is the gate of a replica: VB1 of a copy of M1 over a source resistor, VB3 of a copy of M3 on VDD3, VB4 of a copy of Ms, and VCAS of a copy of M2 over a resistor that sets the level of node X. IREP is a cascoded copy of the trimmed current for the production tester.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 52 26

   * - Pin
     - Direction
     - Function
     - DC level at tt
   * - vdd
     - supply
     - die supply
     - 1.2 V
   * - vdd3
     - input
     - filtered supply from lna_stage1, source of the M3 replica
     -
   * - vss
     - ground
     - core ground
     - 0 V
   * - vbp
     - output
     - gate of the master diode xmpm, to the units of lna_trim
     -
   * - itrim
     - input
     - trimmed current from lna_trim
     -
   * - vb1
     - output
     - M1 bias, from the M1 replica
     -
   * - vcas
     - output
     - gate bias of M2 and of the driver cascodes, from the M2 replica
     -
   * - vb3
     - output
     - M3 gate bias, from the M3 replica
     -
   * - vb4
     - output
     - Ms gate bias, from the Ms replica
     -
   * - irep
     - output
     - IREP, a copy of the trimmed current
     - 0.3 V when the tester holds it, open in use

Devices
-------

The rows follow the groups of circuits/lna_bias.sp, and the values and currents are its design figures at tt. The resistor chains are described under Layout.

.. list-table::
   :header-rows: 1
   :widths: 16 13 21 18 32

   * - Name
     - Device
     - Size
     - Value or current
     - Reason
   * - xmp1
     - sg13_lv_pmos
     - 40 / 4 um, 10 fingers
     - 4.8 uA
     - core, long for a low output conductance
   * - xmp1c
     - sg13_lv_pmos
     - 40 / 1 um, 10 fingers
     -
     - cascode, holds the xmp1 drain against VDD
   * - xmp2
     - sg13_lv_pmos
     - 40 / 4 um, 10 fingers
     -
     - core diode, matches xmp1
   * - xmn1
     - sg13_lv_nmos
     - 8 / 4 um, 2 fingers
     -
     - core diode, two unit fingers
   * - xmn2
     - sg13_lv_nmos
     - 32 / 4 um, 8 fingers
     -
     - core, four times xmn1
   * - xmn2c
     - sg13_lv_nmos
     - 128 / 1 um, 8 fingers
     -
     - cascode, wide so that xmn2 keeps its drain voltage at slow_hot
   * - xrb1 to xrb3
     - rppd
     - 3 segments of 1 / 18.485 um
     - 14.6 kohm
     - sets the core current
   * - xmstart
     - sg13_lv_pmos
     - 1 / 2 um
     - 5.5 uA peak on the 1 us ramp, under 1 nA once running
     - start-up, injects into the core diode
   * - xmstartc
     - sg13_lv_pmos
     - 1 / 2 um
     -
     - start-up, lifts the NMOS cascode gate, which the core feeds itself
   * - xmsense
     - sg13_lv_pmos
     - 24 / 4 um, 3 fingers
     - 3.5 uA when saturated
     - three master units. It copies the master current, because a copy of the core current let go while the cascode gates were still low
   * - xmpull
     - sg13_lv_nmos
     - 0.15 / 20 um
     - 0.7 to 2.1 uA over the corners
     - a third to two thirds of what xmsense can give
   * - xmnc
     - sg13_lv_nmos
     - 64 / 4 um, 16 fingers
     - 38 uA
     - eight core currents, so that xmdp never starves at -40 C
   * - xmncc
     - sg13_lv_nmos
     - 256 / 1 um, 16 fingers
     -
     - cascode of xmnc, ctat follows VDD
   * - xmdp
     - sg13_lv_pmos
     - 160 / 4 um, 40 fingers
     -
     - weak inversion, so that its VSG falls with temperature
   * - xrv1 to xrv8
     - rppd
     - 8 segments of 1 / 18.515 um
     - 39 kohm, 11.7 uA of VSG/R
     - sets the VSG/R current
   * - xmnm
     - sg13_lv_nmos
     - 72 / 4 um, 18 fingers
     - 42 uA
     - nine core currents into the master diode
   * - xmnmc
     - sg13_lv_nmos
     - 288 / 1 um, 18 fingers
     -
     - cascode of xmnm, vbp follows VDD
   * - xmpc
     - sg13_lv_pmos
     - 160 / 4 um, 40 fingers
     - 26 uA
     - copies xmdp back into the master diode
   * - xmpm
     - sg13_lv_pmos
     - 112 / 4 um, 14 fingers
     - 16.4 uA
     - master diode, fourteen units for the DAC to copy
   * - xmfnc
     - sg13_lv_pmos
     - 16 / 4 um, 4 fingers
     - 2 uA
     - feeds vnc, four tenths of the core
   * - xmvnc
     - sg13_lv_nmos
     - 0.4 / 1 um
     -
     - narrow, so that vnc sits near 0.48 V
   * - xrnc1 to xrnc5
     - rppd
     - 5 segments of 1 / 19.785 um
     - 26 kohm
     - under xmvnc
   * - xmfpc
     - sg13_lv_nmos
     - 4 / 4 um
     - 2.5 uA
     - feeds vpc, half the core
   * - xmlpc
     - sg13_lv_nmos
     - 0.15 / 20 um
     - 0.9 uA
     - keeps vpc alive when the core current is low, and flows with the core off
   * - xmvpc
     - sg13_lv_pmos
     - 40 / 1 um, 10 fingers
     -
     - vpc near 0.74 V below VDD
   * - xrpc1 to xrpc20
     - rppd
     - 20 segments of 1 / 18.745 um
     - 99 kohm
     - over xmvpc
   * - xmtrimc
     - sg13_lv_nmos
     - 512 / 1 um, 32 fingers
     -
     - twice the output cascodes, so that ntrim matches their sources
   * - xmtrim
     - sg13_lv_nmos
     - 64 / 4 um, 16 fingers
     - 29.5 uA at code 8
     - diode of the trimmed current, sixteen units
   * - xmsinkp, xmsinkcp
     - sg13_lv_nmos
     - 64 / 4 um and 256 / 1 um, 16 fingers each
     -
     - copy itrim to the PMOS reference, cascoded
   * - xmsinkv, xmsinkcv
     - sg13_lv_nmos
     - 16 / 4 um and 64 / 1 um, 4 fingers each
     - 7.4 uA
     - VCAS reference, cascoded
   * - xmsink3
     - sg13_lv_nmos
     - 44 / 4 um, 11 fingers
     - 23 uA
     - eleven units, M3 at 0.36 mA. There is no room for a cascode under vb3
   * - xmsinkg
     - sg13_lv_nmos
     - 16 / 4 um, 4 fingers
     - 7.9 uA
     - IREP cascode gate
   * - xmpref
     - sg13_lv_pmos
     - 96 / 2 um, 16 fingers
     - 29.5 uA
     - PMOS reference, sixteen units
   * - xmprefc
     - sg13_lv_pmos
     - 128 / 1 um, 32 fingers
     - 7.4 uA
     - reference of the VCAS source, in weak inversion like it
   * - xmsrc1
     - sg13_lv_pmos
     - 396 / 2 um, 66 fingers
     - 123 uA
     - VB1 source, 66 units for M1 at 2.7 mA
   * - xmsrc4
     - sg13_lv_pmos
     - 384 / 2 um, 64 fingers
     - 119 uA
     - VB4 source, 64 units for Ms at 4.4 mA
   * - xmsrc2
     - sg13_lv_pmos
     - 256 / 1 um, 64 fingers
     - 14.8 uA
     - VCAS source in weak inversion, under 0.12 V of VDS at the low-supply corners
   * - xm1rep
     - sg13_lv_nmos
     - 5 / 0.13 um
     -
     - M1 replica, 1/24 of M1
   * - xrs1
     - rppd
     - 2 / 0.6 um
     - 112 ohm
     - sets the replica current to 1/22 of M1
   * - xm3rep
     - sg13_lv_pmos
     - 5 / 0.13 um
     -
     - M3 replica on VDD3, 1/12 of M3
   * - xm4rep
     - sg13_lv_nmos
     - 2.5 / 0.13 um
     -
     - Ms replica, 1/32 of Ms
   * - xm2rep
     - sg13_lv_nmos
     - 0.5 / 0.13 um
     - 14.8 uA
     - M2 replica at M2's density
   * - xrx1 to xrx3
     - rppd
     - 3 segments of 1 / 19.82 um
     - 15.6 kohm
     - sets node X for M1 at fast_cold, which leaves xmsrc2 short at 1.08 V and 85 C
   * - xmpcas
     - sg13_lv_pmos
     - 4.5 / 4 um
     -
     - IREP cascode gate diode, strong inversion, one VDSAT below the IREP source
   * - xmsrcr
     - sg13_lv_pmos
     - 96 / 2 um, 16 fingers
     - 29.2 uA
     - IREP source, sixteen units
   * - xmcasr
     - sg13_lv_pmos
     - 64 / 0.5 um, 16 fingers
     -
     - IREP cascode, holds rtop against the pin voltage

Operating point
---------------

At tt with the picked code 8, IREP open and all three blocks extracted (an operating point of the sparams deck that ``signoff run`` wrote at commit bccb99c), the bias and the DAC draw about 0.4 mA of the supply current. The 1.20 V, 27 C row of the Typical die table below gives IREP, M1's current and gm1 of the typical die, and the tt column of the Headroom table gives VDS - VDSAT of every device that must stay saturated.

Layout
------

.. image:: layout_lna_bias.png
   :alt: Layout of lna_bias

The picture is drawn by ``make layout-pictures`` (layout/render.py on the GDS that ``make layout`` writes) and was committed at 3b6a2d3, whose layout/lna_bias.tcl is that of this release.

lna_bias is drawn by layout/lna_bias.tcl (``make layout``) in four rows of fingers, 525 by 110 um. Each finger is its own generator cell, abutted to its neighbours so that they share source and drain strips, with its gate contact below the diffusion. Every strip and every run of gates drops on Metal2 to a Metal3 track of its net in a channel under its row. A net that reaches more than one channel, and every port, rises on Metal4 at the right edge, where the ports are labelled. The inner nets are labelled on their first track. Each row carries a well or substrate tie along its top, joined on Metal1 to the source strips of its rail, and a substrate ring surrounds the block and meets VSS at the foot of its riser.

.. list-table::
   :header-rows: 1

   * - Row, bottom to top
     - Content
   * - 1
     - trim mirrors, the NMOS replicas and xmvnc, then xm3rep in its own VDD3 well, then the VCAS source with its reference, xmp1c, xmvpc, xmcasr, xmpcas, the start-up devices and xmsense
   * - 2
     - core pair, xmnc, xmnm, xmfpc, the two pull-downs, the NMOS cascodes and the resistors
   * - 3
     - xmdp and xmpc, then xmp1, xmp2 and xmfnc, on one diffusion
   * - 4
     - source mirrors, then the master units xmpm

The source mirrors (xmpref, xmsrc1, xmsrc4 and xmsrcr) share one diffusion of 162 fingers of 6/2 um under the pref gate line, with a tied-off finger at each end. Their drain strips follow a pattern that is mirrored about the middle of the row, so every mirror has its centroid there. The master units continue the row on the vbp gate line, with their own end fingers. xmn2 is split into two halves of four fingers on either side of the two fingers of xmn1, with a tied-off finger at each end, so both centroids lie in the middle. xmdp and xmpc alternate in groups of four fingers (ctat, vbp, vbp, ctat), and the trim sinks and the VCAS source with its reference follow mirrored patterns of their own.

Each resistor that sets a current is a chain of equal vertical segments of 1 um width. A segment is shorter than its share of the old length, so that the heads added at every joint keep the value.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Value
     - Segments
     - Segment length
   * - xrb
     - 14.6 kohm
     - 3
     - 18.485 um
   * - xrv
     - 39 kohm
     - 8
     - 18.515 um
   * - xrnc
     - 26 kohm
     - 5
     - 19.785 um
   * - xrpc
     - 99 kohm
     - 20
     - 18.745 um
   * - xrx
     - 15.6 kohm
     - 3
     - 19.82 um

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The block holds no RF node. Its outputs reach the gates of the signal devices only through the decoupling of lna_stage1 and lna_driver, so their added capacitance is given below, from build/extracted/lna_bias.spice (``signoff extract signoff/lna_bias.toml lna_bias``, commit 9527348). The block carries 3.78 pF of wiring in all.

.. list-table::
   :header-rows: 1

   * - Net
     - Added capacitance
     - Largest part
   * - vb1
     - 239 fF
     - 75 fF to pref
   * - vcas
     - 140 fF
     - 46 fF to vdd
   * - vb3
     - 113 fF
     - 47 fF to midp
   * - vb4
     - 234 fF
     - 61 fF to vb1
   * - vbp
     - 292 fF
     - 82 fF to vdd
   * - itrim
     - 355 fF
     - 184 fF to vss
   * - irep
     - 53 fF
     - 35 fF to rtop

Simulating the drawn block
~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts every finger as its own device, 628 in all. With that netlist (``signoff run signoff/lna_bias.toml``, commit 3bd4262) the operating point of the trim sweep fails at slow_cold for 13 of the 16 codes, and the transient fallback reads the supply at zero, so no code is picked and the startup bench prints no figure there. The same netlist with the fingers of each device merged into one instance (``make merged``, which runs layout/merge_fingers.py on the extracted netlist) keeps every net, size and capacitor and converges at every code. The same script folds the floating resistor bodies of the extraction into their resistors' ends (see False operating point of the drawn bias at slow_hot, among the design failures of the design notes). The startup row then takes 164 s at the four corners against 1112 s. You use it by pointing the block's ``extracted`` key at build/extracted/lna_bias_merged.spice.

The start-up times below are in us for the 1 us and the 100 us ramp. They come from ``signoff sim signoff/lna_bias.toml startup`` on the schematic before the layout (commit aac0e4a) and after it (commit 9527348, with ``--schematic``), and from ``signoff run`` on Magic's netlist (commit 3bd4262) and on the merged netlist (a study copy of signoff/lna_bias.toml with the ``extracted`` key, commit 9527348).

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic before
     - Schematic after
     - Magic's netlist
     - Merged netlist
   * - tt
     - 0.541, 4.04
     - 0.520, 4.04
     - 0.464, 3.94
     - 0.483, 3.94
   * - slow_cold
     - 0.502, 5.30
     - 0.498, 5.22
     - no value
     - 0.519, 5.16
   * - slow_hot
     - 0.971, 5.70
     - 0.951, 5.70
     - 1.007, 5.64
     - 1.008, 5.64
   * - fast_cold
     - 0.190, 4.08
     - 0.191, 4.08
     - 0.271, 3.94
     - 0.266, 3.96

At slow_cold the trim code falls from 10 to 9 once xmtrimc has the 16 um fingers of its drawing, because IREP rises 0.9% there (0.3% at tt) and crosses the middle between two codes. The amplifier at tt with the drawn bias (``signoff sim`` of a study copy of signoff/unawideband.toml that gives lna_bias its layout and the merged netlist, commit 9527348) gives the figures below, against the schematic before the layout.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic before
     - Drawn bias
   * - S21, least from 3.1 to 8 GHz
     - 13.38 dB
     - 13.40 dB
   * - S21 at 6.5 GHz
     - 15.34 dB
     - 15.36 dB
   * - Sdd11, greatest
     - -13.13 dB
     - -13.11 dB
   * - Headroom of the signal devices
     - 83.7 mV
     - 84.0 mV
   * - Headroom of the bias devices
     - 121 mV
     - 121 mV
   * - M1 current
     - 2.719 mA
     - 2.728 mA
   * - IREP at code 8
     - 29.16 uA
     - 29.25 uA
   * - Power
     - 17.70 mW
     - 17.75 mW
   * - Restart
     - 1.24 us
     - 1.22 us
   * - Trim table error
     - 0%
     - -0.29%

Studies
-------

``make study`` and ``signoff sim`` below mean what the introduction of the design notes (doc/design_notes.rst) gives.

Typical die
~~~~~~~~~~~

``python3 benches/study/bias_study.py sweep`` at tt with code 8, IREP held at 0.3 V for its reading and open for the rest. The figures before are from a copy of commit 65af199 with the study files added (``--every-device``), and the figures after from commit e883a9f.

.. list-table::
   :header-rows: 1

   * - Supply, temperature
     - IREP, uA
     - I(M1), mA
     - gm1, mS
     - S21 at 6.5 GHz, dB
   * - 1.08 V, 27 C
     - 26.37 / 28.88
     - 2.517 / 2.621
     - 26.16 / 26.59
     - 17.41 / 17.89
   * - 1.20 V, 27 C
     - 27.93 / 29.16
     - 2.797 / 2.692
     - 28.05 / 27.10
     - 18.42 / 18.63
   * - 1.32 V, 27 C
     - 29.28 / 29.41
     - 3.022 / 2.753
     - 29.50 / 27.53
     - 19.33 / 19.32
   * - 1.20 V, -40 C
     - 21.29 / 25.45
     - 2.018 / 2.316
     - 23.99 / 25.99
     - 17.32 / 18.46
   * - 1.20 V, 85 C
     - 35.13 / 33.39
     - 3.605 / 3.153
     - 30.61 / 27.82
     - 18.74 / 18.48

Each cell gives the value before and after. Over temperature gm1 now stays within -4.1% and +2.7% of its 27 C value and the gain within -0.17 and -0.15 dB. Over supply IREP moves -1.0% and +0.9%, but the gain still moves -0.74 and +0.69 dB, against 0.25 dB. The amplifier itself causes most of it. With every bias voltage held by an ideal source at its 1.2 V value, a study copy of commit 65af199 gave 17.78, 18.42 and 19.02 dB, and with only the balun centre tap also held at 1.2 V it gave 18.23, 18.40 and 18.55 dB. The drain voltage of the Ms pair is therefore worth about 0.45 dB each way, and a bias whose currents do not move leaves the gain outside its supply budget. The cascoded driver of this release removes that share (Cascoded driver on the lna_driver page, and the gain terms record of the design notes).

Trim at the corners
~~~~~~~~~~~~~~~~~~~

``python3 benches/study/bias_study.py trim`` reads IREP at every code with the pin held at 0.3 V, picks the code nearest the typical die's IREP at code 8 at the same supply and temperature, and runs the amplifier at that code. The last column repeats the run with the capacitors typical (``--typical-capacitors``), which removes the MIM term of stage 1 and the driver. Before is the copy of 65af199, after is commit e883a9f (trim studies at ff9c8a4 and 3ebd97d, whose circuits are the same).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - IREP at code 8 over target
     - S21 at 6.5 GHz, dB
     - Typical at the same supply and temperature, dB
     - Difference, dB
     - Difference with typical capacitors, dB
   * - slow_cold
     - 13 / 10
     - 0.837 / 0.941
     - 17.67 / 19.37
     - 16.17 / 17.70
     - +1.51 / +1.67
     - +0.34 / +0.41
   * - slow_hot
     - 13 / 10
     - 0.846 / 0.917
     - 19.00 / 18.85
     - 17.82 / 17.75
     - +1.18 / +1.09
     - +0.01 / -0.08
   * - fast_cold
     - 4 / 6
     - 1.184 / 1.068
     - 17.14 / 17.87
     - 18.34 / 19.18
     - -1.20 / -1.31
     - -0.04 / -0.09
   * - ss_bcs_cold
     - 5 / 4
     - 1.115 / 1.207
     - 15.34 / 16.98
     - 16.17 / 17.70
     - -0.83 / -0.72
     - +0.24 / +0.43
   * - ss_bcs_hot
     - 5 / 4
     - 1.140 / 1.204
     - 16.88 / 16.85
     - 17.82 / 17.75
     - -0.94 / -0.90
     - +0.13 / +0.18
   * - ff_wcs_cold
     - 11 / 13
     - 0.894 / 0.830
     - 19.71 / 20.50
     - 18.34 / 19.18
     - +1.37 / +1.31
     - +0.09 / -0.03
   * - ff_wcs_hot
     - 11 / 13
     - 0.885 / 0.837
     - 20.73 / 20.47
     - 19.56 / 19.16
     - +1.17 / +1.32
     - -0.09 / +0.03
   * - ff_low_hot
     - 7 / 9
     - 1.025 / 0.954
     - 17.78 / 17.74
     - 17.82 / 17.75
     - -0.04 / -0.01
     - -0.04 / -0.01

The picked codes stay within 4 to 13. The ff_wcs crossings leave one code of range, because both the constant-gm current and VSG/R fall with the wcs resistor and the ff devices. The capacitor corner sets most of the difference. With typical capacitors the trim leaves -0.09 to +0.43 dB. The two ss cases at -40 C (+0.41 dB at slow_cold, +0.43 dB at ss_bcs_cold) lie above the 0.15 dB that the budget gives to process after trim.

Headroom
~~~~~~~~

VDS - VDSAT in mV from the same trim runs, at the picked code, IREP held at 0.3 V for the bias devices and open for the signal devices.

==========  ====  =========  ========  =========  ===========  ==========  ===========  ==========  ==========
Device      tt    slow_cold  slow_hot  fast_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot  ff_low_hot
==========  ====  =========  ========  =========  ===========  ==========  ===========  ==========  ==========
xmp1        181   130        150       232        117          148         259          251         186
xmp1c       449   409        287       594        399          245         589          501         309
xmn2        123   109        147       95         116          159         87           129         127
xmn2c       343   268        111       593        239          58          621          466         213
xmnc        121   109        145       93         115          156         86           127         124
xmncc       361   301        124       614        270          67          644          474         218
xmnm        121   108        146       93         115          157         86           128         125
xmnmc       366   267        145       602        238          93          630          512         258
xmpc        296   403        287       302        411          295         295          177         181
xmfnc       580   473        362       798        444          306         827          721         460
xmfpc       304   263        139       457        255          97          448          364         181
xmtrim      133   124        130       116        145          134         97           62          62
xmsinkp     136   98         167       101        120          203         80           150         159
xmsinkcp    354   264        124       599        244          84          618          480         232
xmsinkv     140   101        172       103        122          209         82           153         164
xmsinkcv    468   355        260       689        335          221         709          615         366
xmsink3     520   343        333       701        347          333         695          695         468
xmsinkg     297   200        84        521        203          80          516          402         184
xmsrc1      438   278        250       623        281          248         619          596         362
xmsrc4      365   212        170       557        213          165         554          520         285
xmsrc2      204   55         -20       438        92           9           394          309         108
xmsrcr      149   123        158       139        121          158         142          178         160
xmcasr      472   434        294       659        436          292         655          515         294
xmfix       466   344        316       627        323          284         647          624         402
xmfixc      132   134        98        157        140          106         151          113         89
xmcell3     476   354        327       641        338          299         657          635         413
xmcell2     482   360        333       639        335          297         660          638         419
xmcell1     485   358        332       643        342          304         666          645         423
xmcell0     489   364        339       651        344          308         668          648         426
xm1p        72    79         84        52         54           61          80           95          58
==========  ====  =========  ========  =========  ===========  ==========  ===========  ==========  ==========

The devices of the table that must stay saturated, and that the sparams bench can add to headroom_mv, are xbias.xmp1, xmp1c, xmn2, xmn2c, xmnc, xmncc, xmnm, xmnmc, xmpc, xmfnc, xmfpc, xmtrim, xmsinkp, xmsinkcp, xmsinkv, xmsinkcv, xmsink3, xmsinkg, xmsrc1, xmsrc4, xmsrc2, xmsrcr and xmcasr, and xtrim.xmfix, xmfixc and xmcell0 to xmcell3. The diodes, the replicas, the diode-side cascode xmtrimc, the start-up devices and the DAC switches are left out.

Every bias device keeps 58 mV or more, except the VCAS source xmsrc2 at slow_hot (-20 mV) and ss_bcs_hot (9 mV). At those corners VCAS must be X plus VGS2 above ground and one weak-inversion VDSAT plus 50 mV below a 1.078 V rail, while M1 needs its own 50 mV under X. The two together are about 35 mV short at slow_hot, and only a lower VGS2, that is a wider M2, closes it. The VCAS level is set so that M1 keeps at least 52 mV everywhere. At code 8, as the corner benches run until the trim is in them, ``bias_study.py code8`` gives xmsrc2 1 mV at slow_hot and -36 mV at ss_bcs_hot, and xmsinkg 33 mV at ss_bcs_hot, where the untrimmed current is 20% high.

The same study on the copy of 65af199 gave these bias devices, at its own picked codes:

==========  ====  =========  ========  =========  ===========  ==========  ===========  ==========  ==========
Device      tt    slow_cold  slow_hot  fast_cold  ss_bcs_cold  ss_bcs_hot  ff_wcs_cold  ff_wcs_hot  ff_low_hot
==========  ====  =========  ========  =========  ===========  ==========  ===========  ==========  ==========
xmp1        545   477        344       749        439          274         787          656         400
xmn2        426   361        222       643        324          154         680          544         291
xmtrim      -40   -73        -63       -26        -43          -15         -52          -41         -22
xmsinkp     -27   -70        -58       -9         -39          -9          -37          -18         -5
xmsinkcp    445   387        240       662        363          195         685          541         303
xmsink3     -30   -71        -61       -12        -41          -12         -40          -22         -9
xmsinkc3    395   315        180       607        294          139         628          503         269
xmsinkg     -71   -72        -167      196        -50          -160        166          -90         -134
xmsrc1      431   299        227       629        304          231         624          565         345
xmsrc4      359   236        147       565        240          149         561          488         269
xmsrc2      -19   -34        -130      272        5            -115        195          -49         -92
xmsrcr      395   316        271       374        304          270         395          496         342
xmcasr      195   227        138       404        240          140         381          150         73
xmfix       447   357        291       613        332          251         639          578         359
xmfixc      50    50         -17       101        68           1           89           21          5
xm1p        218   157        115       173        132          111         228          311         169
==========  ====  =========  ========  =========  ===========  ==========  ===========  ==========  ==========

Its DAC cells kept 263 mV or more.

Headroom of the VCAS source
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias_headroom row misses on xmsrc2 alone, at slow_cold, slow_hot and ss_bcs_hot (the datasheet's electrical characteristics). At slow_hot it has -41.3 mV of VDS - VDSAT, on the schematic as on the extracted blocks, and the next bias device, xmsinkg, keeps 83.6 mV (schematic run below). The budget is one weak-inversion VDSAT plus 50 mV under the 1.078 V die rail, VGS2 at M2's density, and VDSAT1 plus 50 mV for M1, and at ss, 1.08 V, 85 C it is about 50 mV short. The attempts below ran ``signoff sim ... sparams --corner tt,slow_hot,fast_cold --schematic`` and ``noise --corner tt --schematic`` on study copies of commit 65214c8 that change only what the first column says. Headroom is the least VDS - VDSAT of the signal devices, bias headroom that of the bias and DAC devices.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Bias headroom, slow_hot
     - Headroom, fast_cold
     - S21 at 6.5 GHz, tt
     - S21 least, worst of the three
     - NF greatest, tt
   * - as built
     - -41.3 mV
     - 57.3 mV
     - 18.17 dB
     - 12.03 dB
     - 3.37 dB
   * - node X lowered, xrx segments 17.5 um
     - -21.1 mV
     - 39.0 mV
     - 18.13 dB
     - 11.97 dB
     - not run
   * - M2 150 um, its replica 0.75 um
     - -6.4 mV
     - 54.8 mV
     - 16.66 dB
     - 12.25 dB
     - 3.38 dB
   * - 650 ohm from VDD3 to each node X, M2's replica 1.0 um
     - 23.3 mV
     - 80.7 mV
     - 17.16 dB
     - 10.49 dB
     - 3.83 dB

Lowering node X trades the VCAS source against M1, which then misses the headroom row at fast_cold. A wider M2 lowers VGS2 but adds its capacitance to node X and costs 1.5 dB of gain at 6.5 GHz. A bleeder that takes half of M1's current past M2 lowers VGS2 most, but its noise and the lower M2 current cost 0.46 dB of noise figure and 1.6 dB of S21 at the fast_cold band edge, and it still leaves 27 mV to find. None of the three closes the row without losing another, so the row stays in signoff/pending with the figure as built.

Start-up and restart
~~~~~~~~~~~~~~~~~~~~

The ramp times are ``signoff sim signoff/unawideband.toml startup`` at the four corners and ``signoff sim benches/study/crossings.toml startup`` at the crossings. The restart times come from benches/study/bias_restart.sp, which holds the core diode at ground with a kit NMOS outside the macro, releases it through 10 kohm at 2 us, and prints restart_us, the time from the release to the supply current staying within 2% of its final value. It was run under a study configuration with the four corners and one with the crossings. The times are in us, before (copy of 65af199) and after (commit e883a9f).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 us ramp
     - 100 us ramp
     - Restart
   * - tt
     - 0.097 / 0.535
     - 7.56 / 4.04
     - 0.131 / 1.244
   * - slow_cold
     - 0.124 / 0.503
     - 8.16 / 5.04
     - 0.190 / 0.916
   * - slow_hot
     - 0.175 / 0.998
     - 7.86 / 5.02
     - 0.200 / 1.158
   * - fast_cold
     - 0.112 / 0.194
     - 7.32 / 4.06
     - 0.153 / 1.029
   * - ss_bcs_cold
     - 0.101 / 0.489
     - 8.22 / 5.30
     - 0.170 / 0.768
   * - ss_bcs_hot
     - 0.140 / 0.946
     - 7.92 / 5.72
     - 0.185 / 0.537
   * - ff_wcs_cold
     - 0.127 / 0.259
     - 7.34 / 4.08
     - 0.193 / 1.203
   * - ff_wcs_hot
     - 0.108 / 0.738
     - 6.94 / 3.44
     - 0.138 / 1.504
   * - ff_low_hot
     - 0.098 / 0.976
     - 7.46 / 3.80
     - 0.177 / 1.108

The 100 us ramp now settles sooner, because the supply current no longer follows VDD once the bias runs. The restart and the 1 us ramp take longer than before and stay well inside 10 us.

With tests/faults/startup_off.patch applied, the startup row misses at slow_cold (no start) and fast_cold (17.0 us on the 1 us ramp), and the restart deck reads 10.7 us at tt and no restart at slow_cold and fast_cold. Only slow_hot restarts in time (4.9 us), from leakage and from xmstartc, which still lifts vnc.

At tt and commit e883a9f the power after start-up is 17.65 mW, and the least supply rejection over the 10 seeds of ``make study`` (supply_filter.sp, VDD3 filtered) is 35.16 dB.
