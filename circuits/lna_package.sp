* unawideband pads and bond wires

* bond wire, 1 nH with Q = 10 at 6.5 GHz
* 0.1 ohm is 1 mm of 18 um gold wire. The loss ladder lna_skin is in
* lna_coils.sp, which every deck includes with this file.
.subckt lna_bondwire board die
lwire board mid {1n*skin_core(1n, 0.1)}
xloss mid die lna_skin l=1n rdc=0.1
.ends lna_bondwire

* pads on the die, bond wires to the board
* Ports ending in _die are the macro side; the rest are board nets.
.subckt lna_package rfin_p rfin_n rfout rfgnd vdd vss trim3 trim2 trim1 trim0 irep
+ rfin_p_die rfin_n_die rfout_die rfgnd_die vdd_die vss_die
+ trim3_die trim2_die trim1_die trim0_die irep_die

* RF and supply bond wires
xwire_rfin_p rfin_p rfin_p_die lna_bondwire
xwire_rfin_n rfin_n rfin_n_die lna_bondwire
xwire_rfout rfout rfout_die lna_bondwire
xwire_rfgnd rfgnd rfgnd_die lna_bondwire
xwire_vdd vdd vdd_die lna_bondwire
xwire_vss vss vss_die lna_bondwire

* trim and test pins
xwire_trim3 trim3 trim3_die lna_bondwire
xwire_trim2 trim2 trim2_die lna_bondwire
xwire_trim1 trim1 trim1_die lna_bondwire
xwire_trim0 trim0 trim0_die lna_bondwire
xwire_irep irep irep_die lna_bondwire

* pad capacitance to the substrate
cpad_rfin_p rfin_p_die vss_die 35f
cpad_rfin_n rfin_n_die vss_die 35f
cpad_rfout rfout_die vss_die 35f
cpad_rfgnd rfgnd_die vss_die 35f
cpad_vdd vdd_die vss_die 35f
cpad_trim3 trim3_die vss_die 35f
cpad_trim2 trim2_die vss_die 35f
cpad_trim1 trim1_die vss_die 35f
cpad_trim0 trim0_die vss_die 35f
cpad_irep irep_die vss_die 35f
.ends lna_package
