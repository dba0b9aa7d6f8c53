* unawideband output driver

.subckt lna_driver yp yn dp dn vb4 vdd vss out ref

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
* Each capacitor matches the 30 fF overlap of one device. Without them the
* Miller load at node Y is about 100 fF a side, which pulls the stage 1
* resonance below the band.
xcnp dp gn cap_cmim w=4.5u l=4.5u ; 31 fF, equals Cgd of Ms
xcnn dn gp cap_cmim w=4.5u l=4.5u ; 31 fF, equals Cgd of Ms

* tune the balun primary
* The tuning capacitor is split, and its middle node returns to vss through
* about 30 ohm, which damps common-mode ringing of the primary against the
* VSS bond wire.
xctp dp mid cap_cmim w=6u l=6u ; 55 fF, with the drain capacitance peaks the driver near 8 GHz
xctn dn mid cap_cmim w=6u l=6u ; 55 fF, with the drain capacitance peaks the driver near 8 GHz
xrcm mid vss vss rppd w=8u l=0.7u b=0 ; 31 ohm, least ring over the corners

* tune the balun secondary
xcs out ref cap_cmim w=6u l=6u ; 55 fF, flattens the output bond wires

* decouple the supply next to the driver
* The driver's common-mode current must return on the die. Through the VSS
* bond wire it moves the sources of M1 and closes a loop that oscillates near
* 4.3 GHz when the source shorts the input common mode. Each capacitor has
* 20 ohm in series, so that the bank damps that loop and does not resonate
* with the bond wires near 3 GHz, where a plain 20 pF bank lowered the supply
* rejection by about 15 dB.
xcsup1 vdd sup1 cap_cmim w=57.7u l=57.7u ; 5 pF of 20 pF
xrsup1 sup1 vss vss rppd w=10u l=0.5u b=0 ; 20 ohm, 5 ohm for the bank
xcsup2 vdd sup2 cap_cmim w=57.7u l=57.7u ; 5 pF of 20 pF
xrsup2 sup2 vss vss rppd w=10u l=0.5u b=0 ; 20 ohm
xcsup3 vdd sup3 cap_cmim w=57.7u l=57.7u ; 5 pF of 20 pF
xrsup3 sup3 vss vss rppd w=10u l=0.5u b=0 ; 20 ohm
xcsup4 vdd sup4 cap_cmim w=57.7u l=57.7u ; 5 pF of 20 pF
xrsup4 sup4 vss vss rppd w=10u l=0.5u b=0 ; 20 ohm
.ends lna_driver
