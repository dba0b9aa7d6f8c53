* unawideband bias

.subckt lna_bias vdd vdd3 vss vbp itrim vb1 vcas vb3 vb4 irep

* constant-gm core
xmp1 p1d pcore vdd vdd sg13_lv_pmos w=40u l=4u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 4.8 uA at tt, long for a low output conductance
xmp1c core vpc p1d vdd sg13_lv_pmos w=40u l=1u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u ; holds the xmp1 drain against VDD
xmp2 pcore pcore vdd vdd sg13_lv_pmos w=40u l=4u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u ; matches xmp1
xmn1 core core vss vss sg13_lv_nmos w=8u l=4u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two unit fingers
xmn2c pcore vnc n2d vss sg13_lv_nmos w=128u l=1u ng=8
+ as=29.12p ad=24.32p ps=163.64u pd=131.04u ; wide, so xmn2 keeps its drain voltage at slow_hot
xmn2 n2d core rb vss sg13_lv_nmos w=32u l=4u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 4 times xmn1
* Each resistor that sets a current is a chain of equal segments. A segment
* is a little shorter than its share of the old length, so that the two
* extra heads of every joint keep the value.
xrb1 rb rb1 vss rppd w=1u l=18.485u b=0 ; 14.6 kohm
xrb2 rb1 rb2 vss rppd w=1u l=18.485u b=0
xrb3 rb2 vss vss rppd w=1u l=18.485u b=0

* start-up
* The sense device copies the master current rather than the core current.
* Started from pcore, it let go while the cascode gates were still low, and
* the core then sat in a low-current state on the 100 us ramp at ss, 85 C.
xmstart core kick vdd vdd sg13_lv_pmos w=1u l=2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 5.5 uA peak on the 1 us ramp at tt, under 1 nA once running
xmstartc vnc kick vdd vdd sg13_lv_pmos w=1u l=2u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; lifts the NMOS cascode gate, which the core feeds itself
xmsense kick vbp vdd vdd sg13_lv_pmos w=24u l=4u ng=3
+ as=5.76p ad=5.76p ps=33.44u pd=33.44u ; three master units, 3.5 uA when saturated
xmpull kick vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.7 to 2.1 uA over the corners, a third to two thirds of what xmsense can give

* VSG/R share
xmncc ctat vnc ncd vss sg13_lv_nmos w=256u l=1u ng=16
+ as=53.44p ad=48.64p ps=294.68u pd=262.08u ; cascode, ctat follows VDD
xmnc ncd core vss vss sg13_lv_nmos w=64u l=4u ng=16
+ as=13.36p ad=12.16p ps=78.68u pd=70.08u ; 38 uA, eight times the core, so xmdp never starves at -40 C
xmdp ctat ctat vdd vdd sg13_lv_pmos w=160u l=4u ng=40
+ as=31.6p ad=30.4p ps=183.8u pd=175.2u ; weak inversion, so its VSG falls with temperature
xrv1 vdd rv1 vss rppd w=1u l=18.515u b=0 ; 39 kohm, 11.7 uA of VSG/R at tt
xrv2 rv1 rv2 vss rppd w=1u l=18.515u b=0
xrv3 rv2 rv3 vss rppd w=1u l=18.515u b=0
xrv4 rv3 rv4 vss rppd w=1u l=18.515u b=0
xrv5 rv4 rv5 vss rppd w=1u l=18.515u b=0
xrv6 rv5 rv6 vss rppd w=1u l=18.515u b=0
xrv7 rv6 rv7 vss rppd w=1u l=18.515u b=0
xrv8 rv7 ctat vss rppd w=1u l=18.515u b=0

* master current
* The master current is nine core currents less the xmdp copy, that is the
* core current plus VSG/R. The weights hold the short-channel gm1 within 5%
* from -40 to 85 C, where a constant-gm current alone moves it 13%.
xmnmc vbp vnc nmd vss sg13_lv_nmos w=288u l=1u ng=18
+ as=59.52p ad=54.72p ps=327.44u pd=294.84u ; cascode, vbp follows VDD
xmnm nmd core vss vss sg13_lv_nmos w=72u l=4u ng=18
+ as=14.88p ad=13.68p ps=87.44u pd=78.84u ; 42 uA, nine times the core
xmpc vbp ctat vdd vdd sg13_lv_pmos w=160u l=4u ng=40
+ as=31.6p ad=30.4p ps=183.8u pd=175.2u ; copies xmdp, 26 uA
xmpm vbp vbp vdd vdd sg13_lv_pmos w=112u l=4u ng=14
+ as=23.68p ad=21.28p ps=133.92u pd=117.32u ; 16.4 uA at tt, fourteen units for the DAC to copy

* cascode gates
* Each gate is a diode over a resistor, fed from the core, so that the
* cascoded device keeps a drain voltage that grows with its own saturation
* voltage. xmlpc keeps vpc alive when the core current is low.
xmfnc vnc pcore vdd vdd sg13_lv_pmos w=16u l=4u ng=4
+ as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 2 uA, four tenths of the core
xmvnc vnc vnc rnc vss sg13_lv_nmos w=0.4u l=1u ng=1
+ as=0.136p ad=0.136p ps=1.48u pd=1.48u ; narrow, so vnc sits near 0.48 V at tt
xrnc1 rnc rnc1 vss rppd w=1u l=19.785u b=0 ; 26 kohm
xrnc2 rnc1 rnc2 vss rppd w=1u l=19.785u b=0
xrnc3 rnc2 rnc3 vss rppd w=1u l=19.785u b=0
xrnc4 rnc3 rnc4 vss rppd w=1u l=19.785u b=0
xrnc5 rnc4 vss vss rppd w=1u l=19.785u b=0
xmfpc vpc core vss vss sg13_lv_nmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2.5 uA, half the core
xmlpc vpc vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.9 uA at tt, flows with the core off
xmvpc vpc vpc rpc vdd sg13_lv_pmos w=40u l=1u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u ; vpc near 0.74 V below VDD at tt
xrpc1 vdd rpc1 vss rppd w=1u l=18.745u b=0 ; 99 kohm
xrpc2 rpc1 rpc2 vss rppd w=1u l=18.745u b=0
xrpc3 rpc2 rpc3 vss rppd w=1u l=18.745u b=0
xrpc4 rpc3 rpc4 vss rppd w=1u l=18.745u b=0
xrpc5 rpc4 rpc5 vss rppd w=1u l=18.745u b=0
xrpc6 rpc5 rpc6 vss rppd w=1u l=18.745u b=0
xrpc7 rpc6 rpc7 vss rppd w=1u l=18.745u b=0
xrpc8 rpc7 rpc8 vss rppd w=1u l=18.745u b=0
xrpc9 rpc8 rpc9 vss rppd w=1u l=18.745u b=0
xrpc10 rpc9 rpc10 vss rppd w=1u l=18.745u b=0
xrpc11 rpc10 rpc11 vss rppd w=1u l=18.745u b=0
xrpc12 rpc11 rpc12 vss rppd w=1u l=18.745u b=0
xrpc13 rpc12 rpc13 vss rppd w=1u l=18.745u b=0
xrpc14 rpc13 rpc14 vss rppd w=1u l=18.745u b=0
xrpc15 rpc14 rpc15 vss rppd w=1u l=18.745u b=0
xrpc16 rpc15 rpc16 vss rppd w=1u l=18.745u b=0
xrpc17 rpc16 rpc17 vss rppd w=1u l=18.745u b=0
xrpc18 rpc17 rpc18 vss rppd w=1u l=18.745u b=0
xrpc19 rpc18 rpc19 vss rppd w=1u l=18.745u b=0
xrpc20 rpc19 rpc vss rppd w=1u l=18.745u b=0

* trimmed current
xmtrimc itrim vnc ntrim vss sg13_lv_nmos w=512u l=1u ng=32
+ as=102.08p ad=97.28p ps=556.76u pd=524.16u ; twice the output cascodes, so ntrim matches their sources
xmtrim ntrim itrim vss vss sg13_lv_nmos w=64u l=4u ng=16
+ as=13.36p ad=12.16p ps=78.68u pd=70.08u ; 29.5 uA at code 8, sixteen units
xmsinkp midp itrim vss vss sg13_lv_nmos w=64u l=4u ng=16
+ as=13.36p ad=12.16p ps=78.68u pd=70.08u ; copies itrim to the PMOS reference
xmsinkcp pref vnc midp vss sg13_lv_nmos w=256u l=1u ng=16
+ as=53.44p ad=48.64p ps=294.68u pd=262.08u ; cascode
xmsinkv midv itrim vss vss sg13_lv_nmos w=16u l=4u ng=4
+ as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 7.4 uA for the VCAS reference
xmsinkcv prefc vnc midv vss sg13_lv_nmos w=64u l=1u ng=4
+ as=16.96p ad=12.16p ps=98.12u pd=65.52u ; cascode
xmsink3 vb3 itrim vss vss sg13_lv_nmos w=44u l=4u ng=11
+ as=8.96p ad=8.96p ps=52.48u pd=52.48u ; 11 units, 23 uA, M3 at 0.36 mA, no room for a cascode under vb3
xmsinkg pcas itrim vss vss sg13_lv_nmos w=16u l=4u ng=4
+ as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 7.9 uA for the IREP cascode gate

* PMOS references
xmpref pref pref vdd vdd sg13_lv_pmos w=96u l=2u ng=16
+ as=20.04p ad=18.24p ps=114.68u pd=102.08u ; 29.5 uA, sixteen units
xmprefc prefc prefc vdd vdd sg13_lv_pmos w=128u l=1u ng=32
+ as=25.52p ad=24.32p ps=148.76u pd=140.16u ; 7.4 uA, weak inversion like the VCAS source

* sources
xmsrc1 vb1 pref vdd vdd sg13_lv_pmos w=396u l=2u ng=66
+ as=77.04p ad=75.24p ps=433.68u pd=421.08u ; 66 units, 123 uA, M1 at 2.7 mA
xmsrc4 vb4 pref vdd vdd sg13_lv_pmos w=384u l=2u ng=64
+ as=74.76p ad=72.96p ps=420.92u pd=408.32u ; 64 units, 119 uA, Ms at 4.4 mA with its drain on vdd
xmsrc2 vcas prefc vdd vdd sg13_lv_pmos w=256u l=1u ng=64
+ as=49.84p ad=48.64p ps=288.92u pd=280.32u ; 14.8 uA in weak inversion, under 0.12 V of VDS at the low-supply corners

* M1 replica
xm1rep vb1 vb1 s1 vss sg13_lv_nmos w=5u l=0.13u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 1/24 of M1
xrs1 s1 vss vss rppd w=2u l=0.6u b=0 ; 112 ohm, sets the replica current to 1/22 of M1

* M3 replica
xm3rep vb3 vb3 vdd3 vdd3 sg13_lv_pmos w=5u l=0.13u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 1/12 of M3

* Ms replica
xm4rep vb4 vb4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 1/32 of Ms

* M2 replica over the X level
xm2rep vcas vcas xrep vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; M2 density at 14.8 uA
xrx1 xrep rx1 vss rppd w=1u l=19.82u b=0 ; 15.6 kohm, sets node X for M1 at fast_cold, which leaves xmsrc2 short at 1.08 V and 85 C
xrx2 rx1 rx2 vss rppd w=1u l=19.82u b=0
xrx3 rx2 vss vss rppd w=1u l=19.82u b=0

* IREP cascode gate
xmpcas pcas pcas vdd vdd sg13_lv_pmos w=4.5u l=4u ng=1
+ as=1.53p ad=1.53p ps=9.68u pd=9.68u ; strong inversion, one VDSAT below the IREP source

* IREP
xmsrcr rtop pref vdd vdd sg13_lv_pmos w=96u l=2u ng=16
+ as=20.04p ad=18.24p ps=114.68u pd=102.08u ; sixteen units, 29.2 uA
xmcasr irep pcas rtop vdd sg13_lv_pmos w=64u l=0.5u ng=16
+ as=13.36p ad=12.16p ps=78.68u pd=70.08u ; cascode, holds rtop against the pin voltage
.ends lna_bias
