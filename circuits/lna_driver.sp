* unawideband output driver

.subckt lna_driver yp yn dp dn vb4 vdd vss out ref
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
xmsp dp gp vss vss sg13_lv_nmos w=80u l=0.13u ng=32
+ as=15.95p ad=15.2p ps=97.76u pd=92.16u ; 4 mA at gm/Id 7.6, 30 mS at tt
xmsn dn gn vss vss sg13_lv_nmos w=80u l=0.13u ng=32
+ as=15.95p ad=15.2p ps=97.76u pd=92.16u ; 4 mA at gm/Id 7.6, 30 mS at tt

* cancel the gate-drain overlap of the pair
* Each neutralizing device is an NMOS of the same length, held off, with its
* source and drain on one drain and its gate on the opposite gate. Both of its
* overlaps sit at the VGD of Ms, so half the width of Ms matches Cgd at every
* MOS corner. A MIM capacitor here moved the gain at 6.5 GHz by 0.85 dB over
* the MIM corner, and without neutralization node Y carries about 100 fF of
* Miller load a side.
xmnp dp gn dp vss sg13_lv_nmos w=40u l=0.13u ng=16
+ as=8.35p ad=7.6p ps=51.68u pd=46.08u ; 30.8 fF of overlap against 30.5 fF Cgd of Ms at tt
xmnn dn gp dn vss sg13_lv_nmos w=40u l=0.13u ng=16
+ as=8.35p ad=7.6p ps=51.68u pd=46.08u ; 30.8 fF of overlap against 30.5 fF Cgd of Ms at tt
.ends lna_driver
