* input bond wire and pad of the behavioural model

* 1.2 nH and 3 ohm into 50 fF of pad and 10 fF of C_RFIN
* C_IN is made negligible so that nothing past the pad loads the input.
.model lna_model unawideband l_bond_rfin=1.2n r_bond_rfin=3 c_pad_rfin=50f c_rfin=10f c_in=1e-21

vinput rfin_p 0 dc 0 ac 1
vother rfin_n 0 dc 0 ac 0
vout rfout 0 dc 0
vgnd rfgnd 0 dc 0
vsupply vdd 0 dc 1.2
nmodel rfin_p rfin_n rfout rfgnd vdd 0 lna_model

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 1 6.5e9 6.5e9
let zin = -1 / i(vinput)
wrdata input.dat zin
.endc
.end
