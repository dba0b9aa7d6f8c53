* lna_stage1 node admittances at its operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/operating_point.inc

* bias and supply pins at their operating voltages
vvb1 vb1 0 {vb1}
vvcas vcas 0 {vcas}
vvb3 vb3 0 {vb3}
vvdd3 vdd3 0 {vdd3}
vvdd vdd 0 {vdd_die}
vvss vss 0 {vss_die}

* a source on every signal node, outer and inner, at its operating voltage
vnode1 rfin_p 0 dc {rfin} ac 0
vnode2 rfin_n 0 dc {rfin} ac 0
vnode3 ap 0 dc {ap} ac 0
vnode4 an 0 dc {an} ac 0
vnode5 sp 0 dc {sp} ac 0
vnode6 sn 0 dc {sn} ac 0
vnode7 xstage1.xp 0 dc {xp} ac 0
vnode8 xstage1.xn 0 dc {xn} ac 0
vnode9 xstage1.gp 0 dc {gp} ac 0
vnode10 xstage1.gn 0 dc {gn} ac 0
vnode11 yp 0 dc {yp} ac 0
vnode12 yn 0 dc {yn} ac 0
vnode13 rp 0 dc {rp} ac 0
vnode14 rn 0 dc {rn} ac 0
xstage1 rfin_p rfin_n ap an sp sn rp rn yp yn vb1 vcas vb3 vdd3 vdd vss lna_stage1

.control
set wr_vecnames
set wr_singlescale
* drive one node at a time, the others held
foreach node 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter @vnode{$node}[acmag] = 1
  ac lin 3 3.1e9 9.9e9
  wrdata stage1_{$node}.dat i(vnode1) i(vnode2) i(vnode3) i(vnode4) i(vnode5) i(vnode6) i(vnode7) i(vnode8) i(vnode9) i(vnode10) i(vnode11) i(vnode12) i(vnode13) i(vnode14)
  alter @vnode{$node}[acmag] = 0
end
.endc
.end
