* unawideband first stage

.subckt lna_stage1 rfin_p rfin_n ap an sp sn rp rn yp yn vb1 vcas vb3 vdd3
+ vdd vss

* input dc blocks
xcin_p rfin_p ap cap_cmim w=22.3u l=22.3u ; 0.75 pF, its reactance sets the match at both band edges
xcin_n rfin_n an cap_cmim w=22.3u l=22.3u ; 0.75 pF, its reactance sets the match at both band edges

* input devices, gates on node A, sources on the transformer secondaries
xm1p xp ap sp vss sg13_lv_nmos w=120u l=0.13u ng=24
+ as=24.7p ad=22.8p ps=139.88u pd=129.12u ; 2.8 mA, 28 mS, about 16 mS of input conductance at n = 1.75
xm1n xn an sn vss sg13_lv_nmos w=120u l=0.13u ng=24
+ as=24.7p ad=22.8p ps=139.88u pd=129.12u ; 2.8 mA, 28 mS, about 16 mS of input conductance at n = 1.75

* cascodes
xm2p yp vcas xp vss sg13_lv_nmos w=100u l=0.13u ng=20
+ as=20.9p ad=19p ps=118.36u pd=107.6u ; 2.7 mA, wide for a low VGS so node X clears M1's VDSAT at slow_hot
xm2n yn vcas xn vss sg13_lv_nmos w=100u l=0.13u ng=20
+ as=20.9p ad=19p ps=118.36u pd=107.6u ; 2.7 mA, wide for a low VGS so node X clears M1's VDSAT at slow_hot

* noise-cancelling devices, sources on the filtered node VDD3
* M3 is kept small. Its channel noise reaches node X undegenerated while its
* path cancels only gm3 k Rs / n of M1's noise, so every larger M3 raised the
* noise figure. A smaller one would need a CB no larger than its gate wiring.
xm3p xp gp vdd3 vdd3 sg13_lv_pmos w=10u l=0.13u ng=2
+ as=3.8p ad=1.9p ps=21.52u pd=10.76u ; 60 uA, gm3 0.7 mS, two 5 um fingers
xm3n xn gn vdd3 vdd3 sg13_lv_pmos w=10u l=0.13u ng=2
+ as=3.8p ad=1.9p ps=21.52u pd=10.76u ; 60 uA, gm3 0.7 mS, two 5 um fingers

* couple node A to the M3 gates
xcbp ap gp cap_cmim w=3.6u l=3.6u ; 20 fF, 2.8 Cgs3 with its overlap
xcbn an gn cap_cmim w=3.6u l=3.6u ; 20 fF, 2.8 Cgs3 with its overlap

* bias the M3 gates from VB3
xrb3p gp vb3 vss rppd w=1u l=24u b=0 ; 6.2 kohm, above 5 kohm at bcs
xrb3n gn vb3 vss rppd w=1u l=24u b=0 ; 6.2 kohm, above 5 kohm at bcs

* load resistors, two equal segments a half
xrlp1 vdd rp vss rppd w=5u l=2.8u b=0 ; 160 ohm, 80 ohm with xrlp2, 0.22 V at 2.7 mA
xrlp2 vdd rp vss rppd w=5u l=2.8u b=0 ; 160 ohm
xrln1 vdd rn vss rppd w=5u l=2.8u b=0 ; 160 ohm, 80 ohm with xrln2, 0.22 V at 2.7 mA
xrln2 vdd rn vss rppd w=5u l=2.8u b=0 ; 160 ohm

* filter VDD3 against supply ripple
xrf3 vdd vdd3 vss rppd w=10u l=0.88u b=0 ; 30 ohm, pole near 265 MHz
* Each 5 pF group is four 28.82 um units, since a MIM may be 30 um a side at
* most. The unit size keeps the value of one 57.7 um capacitor, edge included,
* within 0.02%.
xcf3a_1 vdd3 vss cap_cmim w=28.82u l=28.82u ; 5 pF of 20 pF
xcf3a_2 vdd3 vss cap_cmim w=28.82u l=28.82u
xcf3a_3 vdd3 vss cap_cmim w=28.82u l=28.82u
xcf3a_4 vdd3 vss cap_cmim w=28.82u l=28.82u
xcf3b_1 vdd3 vss cap_cmim w=28.82u l=28.82u ; 5 pF of 20 pF
xcf3b_2 vdd3 vss cap_cmim w=28.82u l=28.82u
xcf3b_3 vdd3 vss cap_cmim w=28.82u l=28.82u
xcf3b_4 vdd3 vss cap_cmim w=28.82u l=28.82u
xcf3c_1 vdd3 vss cap_cmim w=28.82u l=28.82u ; 5 pF of 20 pF
xcf3c_2 vdd3 vss cap_cmim w=28.82u l=28.82u
xcf3c_3 vdd3 vss cap_cmim w=28.82u l=28.82u
xcf3c_4 vdd3 vss cap_cmim w=28.82u l=28.82u
xcf3d_1 vdd3 vss cap_cmim w=28.82u l=28.82u ; 5 pF of 20 pF
xcf3d_2 vdd3 vss cap_cmim w=28.82u l=28.82u
xcf3d_3 vdd3 vss cap_cmim w=28.82u l=28.82u
xcf3d_4 vdd3 vss cap_cmim w=28.82u l=28.82u

* decouple the bias nodes to the rails of their sources
* Each 2.4 pF capacitor is four 19.97 um units, which keep the value of one
* 40 um capacitor within 0.03%.
xcd1a_1 vb1 vss cap_cmim w=19.97u l=19.97u ; 2.4 pF, input common mode
xcd1a_2 vb1 vss cap_cmim w=19.97u l=19.97u
xcd1a_3 vb1 vss cap_cmim w=19.97u l=19.97u
xcd1a_4 vb1 vss cap_cmim w=19.97u l=19.97u
xcd1b_1 vb1 vss cap_cmim w=19.97u l=19.97u ; 2.4 pF, input common mode
xcd1b_2 vb1 vss cap_cmim w=19.97u l=19.97u
xcd1b_3 vb1 vss cap_cmim w=19.97u l=19.97u
xcd1b_4 vb1 vss cap_cmim w=19.97u l=19.97u
xcdcas_1 vcas vss cap_cmim w=19.97u l=19.97u ; 2.4 pF
xcdcas_2 vcas vss cap_cmim w=19.97u l=19.97u
xcdcas_3 vcas vss cap_cmim w=19.97u l=19.97u
xcdcas_4 vcas vss cap_cmim w=19.97u l=19.97u
xcd3_1 vb3 vdd3 cap_cmim w=19.97u l=19.97u ; 2.4 pF, referred to the M3 sources
xcd3_2 vb3 vdd3 cap_cmim w=19.97u l=19.97u
xcd3_3 vb3 vdd3 cap_cmim w=19.97u l=19.97u
xcd3_4 vb3 vdd3 cap_cmim w=19.97u l=19.97u
.ends lna_stage1
