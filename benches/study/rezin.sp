* input conductance of node A against the first-order formula
.include corner.inc
.include amplifier.inc
.param code = 8

* amplifier driven from the differential source
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
vsource drive 0 dc 0 ac 1
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
rload rfout 0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* write gm and gate-source capacitance of M1, overlap included
op
let gm1 = @n.xdut.xstage1.xm1p.nsg13_lv_nmos[gm]
let cgs1 = @n.xdut.xstage1.xm1p.nsg13_lv_nmos[cgs] + @n.xdut.xstage1.xm1p.nsg13_lv_nmos[cgsol]
wrdata gm1.dat gm1 cgs1

* voltages on both sides of the input DC block
ac lin 50 3.1e9 8e9
wrdata node_a.dat v(xdut.rfin_p_die) v(xdut.ap) v(xdut.rfin_n_die) v(xdut.an)
.endc
.end
