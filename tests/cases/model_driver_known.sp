* linear driver half circuits with known elements

* p half
c4p yp gp 1.2p
cydp yp 0 7f
cgp gp 0 140f
rgp gp 0 4k
cgdsp gp mp 40f
gmsp mp 0 gp 0 32m
rmp mp 0 250
cmp mp 0 260f
gmcp dp mp 0 mp 48m
rdsp dp mp 400
cdsp dp mp 27f
cdp dp 0 170f
rdp dp 0 20k

* n half
c4n yn gn 1.2p
cydn yn 0 7f
cgn gn 0 140f
rgn gn 0 4k
cgdsn gn mn 40f
gmsn mn 0 gn 0 32m
rmn mn 0 250
cmn mn 0 260f
gmcn dn mn 0 mn 48m
rdsn dn mn 400
cdsn dn mn 27f
cdn dn 0 170f
rdn dn 0 20k

* bridge between the drains
* The half circuit must see it doubled at D, 20 fF on top of the 170 fF.
cbridge dp dn 10f

* a source on every node, as in the driver fixture
vnode1 yp 0 dc 0 ac 0
vnode2 yn 0 dc 0 ac 0
vnode3 gp 0 dc 0 ac 0
vnode4 gn 0 dc 0 ac 0
vnode5 mp 0 dc 0 ac 0
vnode6 mn 0 dc 0 ac 0
vnode7 dp 0 dc 0 ac 0
vnode8 dn 0 dc 0 ac 0

.control
set num_threads=1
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
