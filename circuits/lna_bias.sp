* unawideband bias

.subckt lna_bias vdd vdd3 vss vbp itrim vb1 vcas vb3 vb4 irep

* constant-gm core
xmp1 core vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=10
+ as=4.4p ad=3.8p ps=28.4u pd=23.8u ; 10.9 uA at tt, ten units for the DAC to copy
xmp2 vbp vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=10
+ as=4.4p ad=3.8p ps=28.4u pd=23.8u ; matches xmp1
xmn1 core core vss vss sg13_lv_nmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long, so gm tracks 1/RB
xmn2 vbp core rb vss sg13_lv_nmos w=8u l=2u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 times xmn1, so gm1 = 1/RB
xrb rb vss vss rppd w=1u l=46u b=0 ; 12 kohm

* start-up
xmstart core kick vdd vdd sg13_lv_pmos w=1u l=1u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tens of uA into xmn1 while the core is off
xmsense kick vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u ; 3 uA, lifts kick once the core runs
xmpull kick vdd vss vss sg13_lv_nmos w=0.15u l=60u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u ; well under 1 uA, holds kick low while the core is off

* trimmed current
* The NMOS mirrors are cascoded from the core diode voltage. At these
* densities the output current rises about 15% per 0.5 V of drain voltage.
xmtrimc itrim core ntrim vss sg13_lv_nmos w=16u l=0.5u ng=8
+ as=3.64p ad=3.04p ps=23.64u pd=19.04u ; cascode, sets the reference drain like the outputs
xmtrim ntrim itrim vss vss sg13_lv_nmos w=16u l=2u ng=8
+ as=3.64p ad=3.04p ps=23.64u pd=19.04u ; 27 uA at code 8, eight units
xmsink3 mid3 itrim vss vss sg13_lv_nmos w=15u l=2u ng=15
+ as=3.04p ad=3.04p ps=22.08u pd=22.08u ; 7.5 units in half-width fingers, M3 at 0.3 mA
xmsinkc3 vb3 core mid3 vss sg13_lv_nmos w=15u l=0.5u ng=15
+ as=3.04p ad=3.04p ps=22.08u pd=22.08u ; cascode
xmsinkp midp itrim vss vss sg13_lv_nmos w=16u l=2u ng=8
+ as=3.64p ad=3.04p ps=23.64u pd=19.04u ; copies itrim to the PMOS reference
xmsinkcp pref core midp vss sg13_lv_nmos w=16u l=0.5u ng=8
+ as=3.64p ad=3.04p ps=23.64u pd=19.04u ; cascode
xmsinkg pcas itrim vss vss sg13_lv_nmos w=4u l=2u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 6.8 uA for the IREP cascode gate

* PMOS reference and sources
xmpref pref pref vdd vdd sg13_lv_pmos w=32u l=1u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 27 uA, eight units, weak inversion for headroom
xmsrc1 vb1 pref vdd vdd sg13_lv_pmos w=132u l=1u ng=33
+ as=25.68p ad=25.68p ps=148.84u pd=148.84u ; 33 units, 112 uA, M1 at 3 mA at its lower drain voltage
xmsrc4 vb4 pref vdd vdd sg13_lv_pmos w=128u l=1u ng=32
+ as=25.84p ad=24.32p ps=148.72u pd=140.16u ; 32 units, 108 uA, Ms at 4 mA with its drain on vdd
xmsrc2 vcas pref vdd vdd sg13_lv_pmos w=72u l=1u ng=18
+ as=14.88p ad=13.68p ps=87.44u pd=78.84u ; 18 units, 61 uA, the M2 share

* M1 replica
xm1rep vb1 vb1 s1 vss sg13_lv_nmos w=5u l=0.13u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 1/24 of M1
xrs1 s1 vss vss rppd w=2u l=0.6u b=0 ; 112 ohm, 24 times the coil loss

* M3 replica
xm3rep vb3 vb3 vdd3 vdd3 sg13_lv_pmos w=5u l=0.13u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 1/12 of M3

* Ms replica
xm4rep vb4 vb4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 1/32 of Ms

* M2 replica over the X level
xm2rep vcas vcas xrep vss sg13_lv_nmos w=1.8u l=0.13u ng=1
+ as=0.612p ad=0.612p ps=4.36u pd=4.36u ; M2 density at 61 uA
xrx xrep vss vss rppd w=1u l=25u b=0 ; 6.5 kohm, keeps M1 out of triode at slow_hot

* IREP cascode gate
xmpcas pcas pcas vdd vdd sg13_lv_pmos w=1u l=4u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong inversion, one vdsat below the IREP source

* IREP
xmsrcr rtop pref vdd vdd sg13_lv_pmos w=32u l=1u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u ; eight units, 28 uA
xmcasr irep pcas rtop vdd sg13_lv_pmos w=32u l=0.5u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u ; cascode, holds rtop against the pin voltage
.ends lna_bias
