* unawideband lumped coils

* winding loss
* Every winding is its coupled inductance in series with lna_skin: the DC
* resistance of its conductor and a two-section ladder whose resistance grows
* as the square root of frequency from 2 to 20 GHz (corners 1.3 and 12 GHz,
* the second section 1.8 times the first). The ladder is scaled so that Q is
* 10 at 6.5 GHz and the winding's inductance there is its nominal value.
* The ladder holds part of that inductance, so the coupled part is
* skin_core times the nominal value and every coupling is divided by it.
* 4.08407e10 is 2 pi 6.5 GHz, and 1.36988 and 0.94617 are the ladder's
* resistance and reactance at 6.5 GHz for a first section of 1 ohm.
.func skin_r1(l, rdc) {(0.1*4.08407e10*l - rdc)/1.36988}
.func skin_core(l, rdc) {1 - 0.94617*skin_r1(l, rdc)/(4.08407e10*l)}

* on-chip windings in TopMetal2, 11 mohm/sq, 10 um wide, about 1 mm a nH
.param coil_rdc = 1.1e9

.subckt lna_skin a b l=1n rdc=0.1
rdc a m1 {rdc}
rsec1 m1 m2 {skin_r1(l, rdc)}
lsec1 m1 m2 {skin_r1(l, rdc)/8.16814e9}
rsec2 m2 b {1.8*skin_r1(l, rdc)}
lsec2 m2 b {1.8*skin_r1(l, rdc)/7.53982e10}
.ends lna_skin

* input transformer, n:1, one half
* The secondary is wound so that a rise at the gate end of the primary
* pulls the source end of the secondary down.
.subckt lna_input_transformer gate cm source gnd lp=3.5n n=1.75
lpri gate p_mid {lp*skin_core(lp, lp*coil_rdc)}
xpri p_mid cm lna_skin l={lp} rdc={lp*coil_rdc}
lsec gnd s_mid {lp/(n*n)*skin_core(lp, lp*coil_rdc)}
xsec s_mid source lna_skin l={lp/(n*n)} rdc={lp/(n*n)*coil_rdc}
kin lpri lsec {0.7/skin_core(lp, lp*coil_rdc)}
.ends lna_input_transformer

* output balun, centre-tapped primary, 1:1
* lsec equals the whole primary, 2 lhalf (1 + 0.7), for a 1:1 ratio.
.subckt lna_balun dp dn ct out ref lhalf=3.4n lsec=11.56n
lpri_p dp p_mid {lhalf*skin_core(lhalf, lhalf*coil_rdc)}
xpri_p p_mid ct lna_skin l={lhalf} rdc={lhalf*coil_rdc}
lpri_n ct n_mid {lhalf*skin_core(lhalf, lhalf*coil_rdc)}
xpri_n n_mid dn lna_skin l={lhalf} rdc={lhalf*coil_rdc}
lsec out s_mid {lsec*skin_core(lsec, lsec*coil_rdc)}
xsec s_mid ref lna_skin l={lsec} rdc={lsec*coil_rdc}
kpp lpri_p lpri_n {0.7/skin_core(lhalf, lhalf*coil_rdc)}
kps_p lpri_p lsec {0.7/skin_core(lhalf, lhalf*coil_rdc)}
kps_n lpri_n lsec {0.7/skin_core(lhalf, lhalf*coil_rdc)}
.ends lna_balun

* stage 1 load coils, one winding a half on a shared core
* The windings are coupled so that the differential current sees
* l (1 + k) and the common-mode current only l (1 - k). This keeps the
* common-mode load of node Y low, which otherwise resonates near 4 GHz in a
* loop through the VSS bond wire and the driver pair.
.subckt lna_load_pair rp yp rn yn l=4.4n
lload_p rp p_mid {l*skin_core(l, l*coil_rdc)}
xload_p p_mid yp lna_skin l={l} rdc={l*coil_rdc}
lload_n yn n_mid {l*skin_core(l, l*coil_rdc)}
xload_n n_mid rn lna_skin l={l} rdc={l*coil_rdc}
kload lload_p lload_n {0.7/skin_core(l, l*coil_rdc)}
.ends lna_load_pair

* every coil of the amplifier
.subckt lna_coils ap an sp sn vb1 rp rn yp yn dp dn out ref vdd vss

* input transformers, 1.75:1 in turns and 3.06:1 in inductance
xin_p ap vb1 sp vss lna_input_transformer lp=2.6n n=1.75
xin_n an vb1 sn vss lna_input_transformer lp=2.6n n=1.75

* stage 1 load coils, 5.1 nH a half for the differential signal
xlk rp yp rn yn lna_load_pair l=3.0n

* output balun, tuned by the drain and pad capacitance alone
* No MIM capacitor tunes the primary or the secondary, because a MIM share
* on a tuned node moves the gain with the MIM corner, which the trim cannot
* see. lhalf centres the response at 6.5 GHz against the drains of the
* extracted cascoded driver. At 2.1 nH it peaked near 7 GHz and left S21 at
* 3.1 GHz 0.5 dB lower at fast_cold.
xbalun dp dn vdd out ref lna_balun lhalf=2.4n lsec=8.16n
.ends lna_coils
