* unawideband trim DAC

.subckt lna_trim vdd vss trim3 trim2 trim1 trim0 vbp itrim

* fixed units
xmfix fix vbp vdd vdd sg13_lv_pmos w=136u l=4u ng=17
+ as=27.04p ad=27.04p ps=150.76u pd=150.76u ; 17 units of 1.18 uA, the master unit at L = 4 um
xmfixc itrim vss fix vdd sg13_lv_pmos w=17u l=0.5u ng=1
+ as=5.78p ad=5.78p ps=34.68u pd=34.68u ; always on, gives the fixed units the switched cells' drain voltage

* switched units
xmcell3 cell3 vbp vdd vdd sg13_lv_pmos w=64u l=4u ng=8
+ as=14.56p ad=12.16p ps=83.64u pd=67.04u ; 8 units
xmcell2 cell2 vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=4
+ as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 4 units
xmcell1 cell1 vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 2 units
xmcell0 cell0 vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 unit

* steer each cell to itrim or to vss
xmon3 itrim low3 cell3 vdd sg13_lv_pmos w=8u l=0.5u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1 um per unit
xmoff3 vss high3 cell3 vdd sg13_lv_pmos w=8u l=0.5u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches xmon3
xmon2 itrim low2 cell2 vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 um per unit
xmoff2 vss high2 cell2 vdd sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xmon2
xmon1 itrim low1 cell1 vdd sg13_lv_pmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 um per unit
xmoff1 vss high1 cell1 vdd sg13_lv_pmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xmon1
xmon0 itrim low0 cell0 vdd sg13_lv_pmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 um per unit
xmoff0 vss high0 cell0 vdd sg13_lv_pmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches xmon0

* switch drivers
xmdn3 low3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static load only
xmdp3 low3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static load only
xmbn3 high3 low3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static load only
xmbp3 high3 low3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static load only
xmdn2 low2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static load only
xmdp2 low2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static load only
xmbn2 high2 low2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static load only
xmbp2 high2 low2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static load only
xmdn1 low1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static load only
xmdp1 low1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static load only
xmbn1 high1 low1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static load only
xmbp1 high1 low1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static load only
xmdn0 low0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static load only
xmdp0 low0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static load only
xmbn0 high0 low0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static load only
xmbp0 high0 low0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static load only
.ends lna_trim
