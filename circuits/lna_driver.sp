* unawideband output driver

.subckt lna_driver yp yn dp dn vb4 vcas vdd vss out ref
* vdd, out and ref reach no device here, because the balun needs no tuning
* capacitors. They stay in the port list so that the top is unchanged.

* couple node Y to the gates
xc4p yp gp cap_cmim w=30u l=30u ; 1.35 pF, about 10 times the gate load
xc4n yn gn cap_cmim w=30u l=30u ; 1.35 pF, about 10 times the gate load

* bias the gates from VB4
xrbp gp vb4 vss rppd w=1u l=38u b=0 ; 9.8 kohm, 8.8 kohm at bcs and -40 C
xrbn gn vb4 vss rppd w=1u l=38u b=0 ; 9.8 kohm, 8.8 kohm at bcs and -40 C
xcdec vb4 vss cap_cmim w=30u l=30u ; 1.35 pF

* driver pair
* Ms uses 5 um fingers against the 2.5 um finger of its replica, so that the
* pair and its cascodes fit one row. The wider finger draws about 15% more
* current at the same gate voltage, and the width is sized on that current.
xmsp mp gp vss vss sg13_lv_nmos w=100u l=0.13u ng=20
+ as=19p ad=19p ps=107.6u pd=107.6u ; 4.6 mA at tt, 35 mS
xmsn mn gn vss vss sg13_lv_nmos w=100u l=0.13u ng=20
+ as=19p ad=19p ps=107.6u pd=107.6u ; 4.6 mA at tt, 35 mS

* cascodes, gates on VCAS
* They hold VDS of Ms near VCAS less their own VGS at every supply, which
* removes the supply term of Ms (its current and drain junction), and they
* take away the Miller multiple of Cgd, so the pair needs no neutralizing
* devices. Three times the width of Ms keeps their VGS low enough for Ms to
* stay 66 mV out of triode at fast_cold.
xmcp dp vcas mp vss sg13_lv_nmos w=300u l=0.13u ng=60
+ as=57p ad=57p ps=322.8u pd=322.8u ; VGS 0.57 V at tt, Ms at VDS 0.34 V
xmcn dn vcas mn vss sg13_lv_nmos w=300u l=0.13u ng=60
+ as=57p ad=57p ps=322.8u pd=322.8u ; VGS 0.57 V at tt, Ms at VDS 0.34 V

* decouple VCAS at the cascode gates
xcdcas vcas vss cap_cmim w=30u l=30u ; 1.35 pF
.ends lna_driver
