* impedance of every lumped winding at 6.5 GHz
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp

* 1 A into one winding of each copy, every other winding open
* Each copy has a 1 Tohm reference to ground on every port, so that the
* windings it leaves open do not float.
.subckt open_ports ap an sp sn vb1 rp rn yp yn dp dn out ref vdd vss
xcoils ap an sp sn vb1 rp rn yp yn dp dn out ref vdd vss lna_coils
rap ap 0 1t
ran an 0 1t
rsp sp 0 1t
rsn sn 0 1t
rvb1 vb1 0 1t
rrp rp 0 1t
rrn rn 0 1t
ryp yp 0 1t
ryn yn 0 1t
rdp dp 0 1t
rdn dn 0 1t
rout out 0 1t
rref ref 0 1t
rvdd vdd 0 1t
rvss vss 0 1t
.ends open_ports

* input transformer, driven from the primary
xprimary a1 an1 s1 sn1 cm1 rp1 rn1 yp1 yn1 dp1 dn1 out1 ref1 vdd1 0 open_ports
iprimary cm1 a1 dc 0 ac 1

* input transformer, driven from the secondary
xsecondary ap2 an2 s2 sn2 cm2 rp2 rn2 yp2 yn2 dp2 dn2 out2 ref2 vdd2 0 open_ports
isecondary 0 s2 dc 0 ac 1

* load pair, driven from one half
xload ap3 an3 sp3 sn3 cm3 r3 r3n y3 y3n dp3 dn3 out3 ref3 vdd3 0 open_ports
iload y3 r3 dc 0 ac 1

* balun, driven from one primary half
xbalun ap4 an4 sp4 sn4 cm4 rp4 rn4 yp4 yn4 d4 d4n o4 0 ct4 vss4 open_ports
ibalun ct4 d4 dc 0 ac 1

* balun, driven from the secondary
xbalunsec ap5 an5 sp5 sn5 cm5 rp5 rn5 yp5 yn5 dp5 dn5 o5 0 ct5 vss5 open_ports
ibalunsec 0 o5 dc 0 ac 1

* bond wire
xwire w6 0 lna_bondwire
iwire 0 w6 dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 1 6.5e9 6.5e9
let z_primary = v(a1) - v(cm1)
let m_transformer = -v(s1)
let z_secondary = v(s2)
let z_load = v(r3) - v(y3)
let m_load = v(y3n) - v(r3n)
let z_balun = v(d4) - v(ct4)
let m_balun_primary = v(ct4) - v(d4n)
let m_balun_secondary = v(o4)
let z_balun_secondary = v(o5)
let z_wire = v(w6)
wrdata lumped.dat z_primary m_transformer z_secondary z_load m_load z_balun m_balun_primary m_balun_secondary z_balun_secondary z_wire
.endc
.end
