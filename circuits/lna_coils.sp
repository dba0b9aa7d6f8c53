* unawideband lumped coils

* Every winding carries its loss as a series resistance of wL/Q at 6.5 GHz
* with Q = 10, so the loss term is l * 4.0841e9 ohm/H.

* input transformer, n:1, one half
* The secondary is wound so that a rise at the gate end of the primary
* pulls the source end of the secondary down.
.subckt lna_input_transformer gate cm source gnd lp=3.5n n=1.75
lpri gate p_mid {lp}
rpri p_mid cm {lp*4.0841e9}
lsec gnd s_mid {lp/(n*n)}
rsec s_mid source {lp/(n*n)*4.0841e9}
kin lpri lsec 0.7
.ends lna_input_transformer

* output balun, centre-tapped primary, 1:1
.subckt lna_balun dp dn ct out ref lhalf=2.6n lsec=8.84n
* lsec equals the whole primary, 2 lhalf (1 + 0.7), for a 1:1 ratio
lpri_p dp p_mid {lhalf}
rpri_p p_mid ct {lhalf*4.0841e9}
lpri_n ct n_mid {lhalf}
rpri_n n_mid dn {lhalf*4.0841e9}
lsec out s_mid {lsec}
rsec s_mid ref {lsec*4.0841e9}
kpp lpri_p lpri_n 0.7
kps_p lpri_p lsec 0.7
kps_n lpri_n lsec 0.7
.ends lna_balun

* stage 1 load coils, one winding a half on a shared core
* The windings are coupled so that the differential current sees
* l (1 + k) and the common-mode current only l (1 - k). This keeps the
* common-mode load of node Y low, which otherwise resonates near 4 GHz in a
* loop through the VSS bond wire and the driver pair.
.subckt lna_load_pair rp yp rn yn l=4.4n
lload_p rp p_mid {l}
rload_p p_mid yp {l*4.0841e9}
lload_n yn n_mid {l}
rload_n n_mid rn {l*4.0841e9}
kload lload_p lload_n 0.7
.ends lna_load_pair

* every coil of the amplifier
.subckt lna_coils ap an sp sn vb1 rp rn yp yn dp dn out ref vdd vss

* input transformers
xin_p ap vb1 sp vss lna_input_transformer lp=3.5n n=1.75
xin_n an vb1 sn vss lna_input_transformer lp=3.5n n=1.75

* stage 1 load coils, 7.5 nH a half for the differential signal
xlk rp yp rn yn lna_load_pair l=4.4n

* output balun
xbalun dp dn vdd out ref lna_balun lhalf=2.6n lsec=8.84n
.ends lna_coils
