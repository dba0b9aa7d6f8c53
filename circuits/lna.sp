* unawideband top

.subckt lna rfin_p rfin_n rfout rfgnd vdd vss trim3 trim2 trim1 trim0 irep

* pads and bond wires
xpackage rfin_p rfin_n rfout rfgnd vdd vss trim3 trim2 trim1 trim0 irep
+ rfin_p_die rfin_n_die rfout_die rfgnd_die vdd_die vss_die
+ trim3_die trim2_die trim1_die trim0_die irep_die lna_package

* first stage
xstage1 rfin_p_die rfin_n_die ap an sp sn rp rn yp yn vb1 vcas vb3 vdd3
+ vdd_die vss_die lna_stage1

* coils outside the core
xcoils ap an sp sn vb1 rp rn yp yn dp dn rfout_die rfgnd_die vdd_die vss_die
+ lna_coils

* output driver
xdriver yp yn dp dn vb4 vcas vdd_die vss_die rfout_die rfgnd_die lna_driver

* bias and trim
xbias vdd_die vdd3 vss_die vbp itrim vb1 vcas vb3 vb4 irep_die lna_bias
xtrim vdd_die vss_die trim3_die trim2_die trim1_die trim0_die vbp itrim lna_trim

.ends lna
