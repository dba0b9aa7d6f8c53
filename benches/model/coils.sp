* lumped coils and bond wires for the model
.include $SIGNOFF_HEADER
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp

* coils with one end of every winding on ground
* Nodes 1 to 9 see the input transformer from node A and node S, the load
* coils from node Y with their RL ends grounded, and the balun from the
* driver drains and from its output.
vnode1 ap 0 dc 0 ac 0
vnode2 an 0 dc 0 ac 0
vnode3 sp 0 dc 0 ac 0
vnode4 sn 0 dc 0 ac 0
vnode5 yp 0 dc 0 ac 0
vnode6 yn 0 dc 0 ac 0
vnode7 dp 0 dc 0 ac 0
vnode8 dn 0 dc 0 ac 0
vnode9 out 0 dc 0 ac 0
xcoils ap an sp sn 0 0 0 yp yn dp dn out 0 0 0 lna_coils

* package from the board pins and the die pads
vnode10 rfin_p 0 dc 0 ac 0
vnode11 rfin_p_die 0 dc 0 ac 0
vnode12 rfout 0 dc 0 ac 0
vnode13 rfout_die 0 dc 0 ac 0
vnode14 rfgnd 0 dc 0 ac 0
vnode15 rfgnd_die 0 dc 0 ac 0
xpackage rfin_p 0 rfout rfgnd 0 0 0 0 0 0 0
+ rfin_p_die rfin_n_die rfout_die rfgnd_die 0 0
+ trim3_die trim2_die trim1_die trim0_die irep_die lna_package

.control
set wr_vecnames
set wr_singlescale
* drive one node at a time, the others held
foreach node 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter @vnode{$node}[acmag] = 1
  ac lin 3 3.1e9 9.9e9
  wrdata coils_{$node}.dat i(vnode1) i(vnode2) i(vnode3) i(vnode4) i(vnode5) i(vnode6) i(vnode7) i(vnode8) i(vnode9) i(vnode10) i(vnode11) i(vnode12) i(vnode13) i(vnode14) i(vnode15)
  alter @vnode{$node}[acmag] = 0
end
.endc
.end
