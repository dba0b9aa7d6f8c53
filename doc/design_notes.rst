Design notes
============

These notes hold the design studies of unawideband, the design failures met on the way with their cause and fix, and the records that are too long for CI. Every figure names the run that made it. ``signoff sim`` means ``signoff sim signoff/unawideband.toml BENCH --corner CORNER``, and ``make study`` runs benches/study/run.py, whose studies run at the typical corner unless they say otherwise. The figures of the whole amplifier at every corner are in the README's results table and are not repeated here. Sections that describe a study made before the blocks were drawn say so, and their figures come from the schematic of the commit they name.

Operating point
---------------

At tt with the picked code 8, IREP open and all three blocks extracted (an operating point of the sparams deck that ``signoff run`` wrote at commit bccb99c):

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Current
     - gm
   * - M1
     - 120 um / 0.13 um, 24 fingers
     - 2.76 mA
     - 27.6 mS
   * - M2
     - 100 um / 0.13 um, 20 fingers
     - 2.69 mA
     - 25.1 mS
   * - M3
     - 10 um / 0.13 um PMOS, 2 fingers
     - 0.061 mA
     - 0.77 mS
   * - Ms
     - 100 um / 0.13 um, 20 fingers
     - 4.60 mA
     - 35.3 mS
   * - Ms cascode
     - 300 um / 0.13 um, 60 fingers
     - 4.60 mA
     - 50.1 mS

The supply current is 15.2 mA, of which the bias and the DAC draw about 0.4 mA.

Release 0.1 on the schematic
----------------------------

Release 0.1 met every binding row at the four corners at code 8 on the schematic (commit 564f771), except the gain spread, which fell 1.80 dB from tt (17.99 dB at 6.5 GHz) to slow_cold. The design review traced that to supply, temperature and the MIM corner, none of which a trim made once at the tester can remove. The bias, the driver and the trim of release 0.2 answer it, and the decomposition record below gives what is left of each term.

The settle time on the 100 us ramp is set by the ramp itself. The supply current follows VDD until the bias runs, so it enters the 2% band only once VDD is within about 1% of its final value.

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

Bias over supply and temperature
--------------------------------

The bias block makes one master current and copies it, scaled by the trim DAC, to every replica. The core is a constant-gm cell (xmp1, xmp2, xmn1, xmn2, RB) whose two output devices are cascoded by xmp1c and xmn2c. Their gates, vpc and vnc, each come from a diode over a resistor that the core feeds, so that a cascoded device keeps a drain voltage that grows with its own saturation voltage. A PMOS diode in weak inversion (xmdp) sits parallel to 39 kohm (xrv) and is fed with eight core currents. The master diode xmpm takes nine core currents through xmnm and gets a copy of xmdp back through xmpc, which leaves the core current plus VSG/R, 4.8 uA and 11.7 uA at tt. The weak-inversion VSG falls with temperature while the constant-gm current rises, and these weights hold gm1 within 5% from -40 to 85 C.

Each DAC unit copies one of the fourteen units of xmpm at L = 4 um. The trimmed current enters a cascoded NMOS mirror whose outputs feed the PMOS reference of VB1, VB4 and IREP, the VB3 replica, a separate weak-inversion reference for the VCAS source xmsrc2, and the IREP cascode gate. The start-up devices inject into the core diode and into vnc until xmsense, a copy of the master current, overcomes the pull-down xmpull. On the 1 us ramp of the startup bench at commit e883a9f the start-up branch peaks at 5.5 uA at tt (4.6 to 7.0 uA over the four corners), and it draws under 10 pA once running.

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

Each cell gives the value before and after. Over temperature gm1 now stays within -4.1% and +2.7% of its 27 C value and the gain within -0.17 and -0.15 dB. Over supply IREP moves -1.0% and +0.9%, but the gain still moves -0.74 and +0.69 dB, against 0.25 dB. The amplifier itself causes most of it. With every bias voltage held by an ideal source at its 1.2 V value, a study copy of commit 65af199 gave 17.78, 18.42 and 19.02 dB, and with only the balun centre tap also held at 1.2 V it gave 18.23, 18.40 and 18.55 dB. The drain voltage of the Ms pair is therefore worth about 0.45 dB each way, and a bias whose currents do not move leaves the gain outside its supply budget. The cascoded driver of this release removes that share (Cascoded driver, and the gain terms record).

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

The bias_headroom row misses on xmsrc2 alone, at slow_cold, slow_hot and ss_bcs_hot (README results table). At slow_hot it has -41.3 mV of VDS - VDSAT, on the schematic as on the extracted blocks, and the next bias device, xmsinkg, keeps 83.6 mV (schematic run below). The budget is one weak-inversion VDSAT plus 50 mV under the 1.078 V die rail, VGS2 at M2's density, and VDSAT1 plus 50 mV for M1, and at ss, 1.08 V, 85 C it is about 50 mV short. The attempts below ran ``signoff sim ... sparams --corner tt,slow_hot,fast_cold --schematic`` and ``noise --corner tt --schematic`` on study copies of commit 65214c8 that change only what the first column says. Headroom is the least VDS - VDSAT of the signal devices, bias headroom that of the bias and DAC devices.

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

First stage layout
------------------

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

Driver layout
-------------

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

Bias layout
-----------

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

Magic extracts every finger as its own device, 628 in all. With that netlist (``signoff run signoff/lna_bias.toml``, commit 3bd4262) the operating point of the trim sweep fails at slow_cold for 13 of the 16 codes, and the transient fallback reads the supply at zero, so no code is picked and the startup bench prints no figure there. The same netlist with the fingers of each device merged into one instance (``make merged``, which runs layout/merge_fingers.py on the extracted netlist) keeps every net, size and capacitor and converges at every code. The same script folds the floating resistor bodies of the extraction into their resistors' ends (see the design failures). The startup row then takes 164 s at the four corners against 1112 s. You use it by pointing the block's ``extracted`` key at build/extracted/lna_bias_merged.spice.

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

Records on the drawn blocks
---------------------------

The three records below ran on all three blocks extracted, at commit bccb99c, with ``make decomposition``, ``make crossings`` and ``make mismatch`` (benches/study/records.py). Each bench runs the trim sweep and pick in its own session.

Gain terms
~~~~~~~~~~

The gain at 6.5 GHz with one term moved at a time from tt, first at code 8 and then at the code that the procedure picks there (benches/study/terms.toml, whose gain_code bench skips the pick). The supply and temperature rows run at tt with ``--at``.

.. list-table::
   :header-rows: 1

The trim removes the rppd term and half of the MOS term, and the MIM term is gone, because no tuned node holds a MIM share. The supply term (-0.22 and +0.15 dB) is inside its 0.25 dB share since the driver was cascoded. The temperature term at -40 C (-0.31 dB) and the MOS term after trim at ss (+0.31 dB) lie above their shares of 0.25 and 0.15 dB, but they have opposite signs at slow_cold, and the gain goals hold at every corner (README results table).

Crossings
~~~~~~~~~

The shortest bench of each block (sparams for lna_stage1 and lna_driver, noise for the noise figure, startup for lna_bias) at the crossings of benches/study/crossings.toml, at the picked code. The settle time is that of the 1 us ramp.

.. list-table::
   :header-rows: 1

Every binding row holds at every crossing. The gain at 6.5 GHz lies between 17.72 and 18.24 dB, within 0.29 dB above and 0.23 dB below tt. ss_bcs_hot has the least Sdd11 and the greatest noise figure of the crossings, and it is the one where the bias headroom row also misses (-14.7 mV), so it is the fifth corner of signoff/unawideband.toml, with its own supply-rejection row.

Mismatch at tt
~~~~~~~~~~~~~~

Ten fixed-seed mismatch samples of the sparams bench at tt, each trimmed on its own draw (``signoff sim ... sparams --corner tt --samples 10``). The last row is M1's current in mA over IREP in mA, times 1000, and its sigma is relative.

.. list-table::
   :header-rows: 1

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
   A current that falls with VDD, taken from the master at the VSG/R node, flattened the typical gain over supply (-0.04 and -0.09 dB with a 130 kohm resistor from that node to VSS, and -0.22 and 0.00 dB with a term anchored near 1 V through a PMOS gated by vnc). Either term subtracts a large current whose size follows the process. In the trim emulation the ff_wcs crossings then needed more than code 15 (IREP 0.78 and 0.79 of target with 169 kohm, 0.63 and 0.68 with the anchored term), and the anchored term put ss_bcs at code 2. A third form steered part of a trimmed current out of the master with an NMOS pair, one gate at VDD less a trimmed current times 75 kohm and the other at a diode plus a trimmed current times 33 kohm. It held the typical die within -0.19 and +0.12 dB over supply, -0.21 and -0.11 dB over temperature and gm1 within 5%, but the ff_wcs crossings again picked code 15 (IREP 0.80 and 0.76 of target). All three were dropped. The cascoded driver then removed the driver's share of the supply term (Cascoded driver).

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
     - with M2 at its density, VCAS and M1 do not both fit under a 1.08 V rail (Headroom of the VCAS source)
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

The supply current at tt is above the plan's 13.5 mA and inside the 24 mW limit (power row of the README's results table).
