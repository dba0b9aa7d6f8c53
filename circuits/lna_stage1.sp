* unawideband first stage

.subckt lna_stage1 rfin_p rfin_n ap an sp sn rp rn yp yn vb1 vcas vb3 vdd3
+ vdd vss

* input dc blocks
xcin_p rfin_p ap cap_cmim w=26u l=26u ; 1 pF, its reactance is part of the input match
xcin_n rfin_n an cap_cmim w=26u l=26u ; 1 pF, its reactance is part of the input match

* input devices, gates on node A, sources on the transformer secondaries
xm1p xp ap sp vss sg13_lv_nmos w=120u l=0.13u ng=24
+ as=24.7p ad=22.8p ps=139.88u pd=129.12u ; 3.2 mA, 31 mS, about 17 mS of input conductance at n = 1.75
xm1n xn an sn vss sg13_lv_nmos w=120u l=0.13u ng=24
+ as=24.7p ad=22.8p ps=139.88u pd=129.12u ; 3.2 mA, 31 mS, about 17 mS of input conductance at n = 1.75

* cascodes
xm2p yp vcas xp vss sg13_lv_nmos w=100u l=0.13u ng=20
+ as=20.9p ad=19p ps=118.36u pd=107.6u ; 2.9 mA, wide for a low VGS so node X clears M1's VDSAT at slow_hot
xm2n yn vcas xn vss sg13_lv_nmos w=100u l=0.13u ng=20
+ as=20.9p ad=19p ps=118.36u pd=107.6u ; 2.9 mA, wide for a low VGS so node X clears M1's VDSAT at slow_hot

* noise-cancelling devices, sources on the filtered node VDD3
xm3p xp gp vdd3 vdd3 sg13_lv_pmos w=60u l=0.13u ng=12
+ as=13.3p ad=11.4p ps=75.32u pd=64.56u ; 0.3 mA, gm3 4 mS, its own noise sets the size
xm3n xn gn vdd3 vdd3 sg13_lv_pmos w=60u l=0.13u ng=12
+ as=13.3p ad=11.4p ps=75.32u pd=64.56u ; 0.3 mA, gm3 4 mS, its own noise sets the size

* couple node A to the M3 gates
xcbp ap gp cap_cmim w=8.9u l=8.9u ; 120 fF, 2.8 Cgs3 with its 25 fF overlap
xcbn an gn cap_cmim w=8.9u l=8.9u ; 120 fF, 2.8 Cgs3 with its 25 fF overlap

* bias the M3 gates from VB3
xrb3p gp vb3 vss rppd w=1u l=24u b=0 ; 6.2 kohm, above 5 kohm at bcs
xrb3n gn vb3 vss rppd w=1u l=24u b=0 ; 6.2 kohm, above 5 kohm at bcs

* load resistors, in series with the load coils
xrlp vdd rp vss rppd w=10u l=2.8u b=0 ; 80 ohm, 0.23 V drop at 2.9 mA
xrln vdd rn vss rppd w=10u l=2.8u b=0 ; 80 ohm, 0.23 V drop at 2.9 mA

* filter VDD3 against supply ripple
xrf3 vdd vdd3 vss rppd w=10u l=0.88u b=0 ; 30 ohm, pole near 265 MHz
xcf3a vdd3 vss cap_cmim w=57.7u l=57.7u ; 5 pF of 20 pF
xcf3b vdd3 vss cap_cmim w=57.7u l=57.7u ; 5 pF of 20 pF
xcf3c vdd3 vss cap_cmim w=57.7u l=57.7u ; 5 pF of 20 pF
xcf3d vdd3 vss cap_cmim w=57.7u l=57.7u ; 5 pF of 20 pF

* decouple the bias nodes to the rails of their sources
xcd1a vb1 vss cap_cmim w=40u l=40u ; 2.4 pF, input common mode
xcd1b vb1 vss cap_cmim w=40u l=40u ; 2.4 pF, input common mode
xcdcas vcas vss cap_cmim w=40u l=40u ; 2.4 pF
xcd3 vb3 vdd3 cap_cmim w=40u l=40u ; 2.4 pF, referred to the M3 sources
.ends lna_stage1
