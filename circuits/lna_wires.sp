* unawideband estimated wire loads

* The schematic of a block carries no wiring, so every deck simulates it with
* the loads below, which benches/wired.py adds into a copy of the block in
* build/wired. An extracted block replaces that copy, loads and all.
* The drawn blocks' loads are their own extraction (Magic, capacitance only,
* layout of commit c55576c), rounded to 1 fF: capacitance to a rail stays on
* that rail, couplings of 2 fF or more between signal nets stay couplings,
* and smaller couplings go half to VSS at each end.

.subckt lna_stage1_wires ap an sp sn xp xn yp yn rp rn gp gn rfin_p rfin_n
+ vb1 vb3 vcas vdd vdd3 vss

* input nodes, M3 gates
cap ap vss 17f
can an vss 15f
capn ap an 3f
crfin_p rfin_p vss 4f
crfin_n rfin_n vss 4f
cgp gp vss 6f
cgn gn vss 6f

* M1 sources, cascode nodes, outputs
csp sp vss 9f
csn sn vss 8f
cspn sp sn 6f
cspx sp xp 21f ; source and drain straps of M1 run side by side
csnx sn xn 18f
cxp xp vss 7f
cxn xn vss 7f
cxp3 xp vdd3 3f
cxn3 xn vdd3 4f
cxap xp ap 3f
cxan xn an 4f
cxpn xp xn 4f
cxpy xp yp 15f ; source and drain straps of M2
cxny xn yn 18f
cyp yp vss 8f
cyn yn vss 6f
cypn yp yn 5f
crp rp vss 6f
crn rn vss 7f
crpn rp rn 2f

* bias and supply nodes
cvb1 vb1 vss 28f
cvb3 vb3 vss 15f
cvb3_3 vb3 vdd3 13f
cvb3_d vb3 vdd 3f
cvcas vcas vss 32f
cvcas_3 vcas vdd3 5f
cvcasx vcas xp 3f
cvcas3 vcas vb3 2f
.ends lna_stage1_wires

.subckt lna_driver_wires yp yn gp gn mp mn dp dn vb4 vcas vss

* Ms gates, with the bottom plates of C4
cgp gp vss 29f
cgn gn vss 29f
cgpy gp yp 2f
cgny gn yn 2f
cgpc gp vcas 2f
cgnc gn vcas 2f
cyp yp vss 4f
cyn yn vss 4f

* Ms drains under the cascodes, and the outputs
cmp mp vss 11f
cmn mn vss 11f
cmpn mp mn 10f
cdpm dp mp 24f ; drain and source straps of the cascode run side by side
cdnm dn mn 24f
cdp dp vss 9f
cdn dn vss 9f
cdpc dp vcas 6f
cdnc dn vcas 6f

* bias nodes
cvb4 vb4 vss 22f
cvcas vcas vss 37f
.ends lna_driver_wires

* Every bias net of 25 fF or more, to VDD where the extraction puts 10 fF or
* more there, and the rest, couplings included, to VSS, rounded to 5 fF.
.subckt lna_bias_wires pref ctat vnc itrim core vbp prefc vb1 vb4 pcore ntrim
+ midp vcas rtop vpc midv kick vb3 nmd pcas p1d ncd rnc n2d rb s1 rpc xrep irep
+ vdd vss

* gate lines of the PMOS rows
cpref pref vss 130f
cpref_d pref vdd 330f
cctat ctat vss 115f
cctat_d ctat vdd 245f
cvbp vbp vss 125f
cvbp_d vbp vdd 80f
cprefc prefc vss 60f
cprefc_d prefc vdd 120f
cpcore pcore vss 70f
cpcore_d pcore vdd 60f
cvpc vpc vss 45f
cvpc_d vpc vdd 40f
ckick kick vss 35f
ckick_d kick vdd 30f

* NMOS gate lines and the trimmed current
cvnc vnc vss 300f
citrim itrim vss 270f
ccore core vss 225f
cntrim ntrim vss 125f

* outputs
cvb1 vb1 vss 115f
cvb1_d vb1 vdd 25f
cvb4 vb4 vss 110f
cvb4_d vb4 vdd 25f
cvcas vcas vss 55f
cvcas_d vcas vdd 45f
cvb3 vb3 vss 60f
cirep irep vss 30f

* mirror nodes and resistor chains
cmidp midp vss 100f
crtop rtop vss 80f
cmidv midv vss 70f
cnmd nmd vss 55f
cpcas pcas vss 45f
cp1d p1d vss 45f
cncd ncd vss 50f
crnc rnc vss 45f
cn2d n2d vss 45f
crb rb vss 40f
cs1 s1 vss 40f
crpc rpc vss 35f
cxrep xrep vss 50f
.ends lna_bias_wires

* lna_trim is not drawn yet. Its loads are estimated from its planned
* floorplan: 32 unit sources of 8 um in one common-centroid array with its
* switches and drivers beside it, about 0.1 fF a micrometre of Metal1 or
* Metal2, on VDD where the wire runs over the n-well.
.subckt lna_trim_wires vbp itrim fix cell3 cell2 cell1 cell0 low3 low2 low1
+ low0 high3 high2 high1 high0 vdd vss

* gate line over the array, and the summed output
cvbp vbp vdd 25f
citrim itrim vdd 15f

* unit groups, spread over the array
cfix fix vdd 15f
ccell3 cell3 vdd 8f
ccell2 cell2 vdd 5f
ccell1 cell1 vdd 3f
ccell0 cell0 vdd 2f

* switch gates
clow3 low3 vss 2f
clow2 low2 vss 2f
clow1 low1 vss 2f
clow0 low0 vss 2f
chigh3 high3 vss 2f
chigh2 high2 vss 2f
chigh1 high1 vss 2f
chigh0 high0 vss 2f
.ends lna_trim_wires
