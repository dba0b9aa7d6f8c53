* lna_driver node admittances at its operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/operating_point.inc

* bias, supply and output pins at their operating voltages
vvb4 vb4 0 {vb4}
vvcas vcas 0 {vcas}
vvdd vdd 0 {vdd_die}
vvss vss 0 {vss_die}
vout out 0 {out}
vref ref 0 {ref}

* a source on every signal node, outer and inner, at its operating voltage
vnode1 yp 0 dc {yp} ac 0
vnode2 yn 0 dc {yn} ac 0
vnode3 xdriver.gp 0 dc {gsp} ac 0
vnode4 xdriver.gn 0 dc {gsn} ac 0
vnode5 xdriver.mp 0 dc {msp} ac 0
vnode6 xdriver.mn 0 dc {msn} ac 0
vnode7 dp 0 dc {dp} ac 0
vnode8 dn 0 dc {dn} ac 0
xdriver yp yn dp dn vb4 vcas vdd vss out ref lna_driver

.control
set wr_vecnames
set wr_singlescale
* drive one node at a time, the others held
foreach node 1 2 3 4 5 6 7 8
  alter @vnode{$node}[acmag] = 1
  ac lin 3 3.1e9 9.9e9
  wrdata driver_{$node}.dat i(vnode1) i(vnode2) i(vnode3) i(vnode4) i(vnode5) i(vnode6) i(vnode7) i(vnode8)
  alter @vnode{$node}[acmag] = 0
end
.endc
.end
