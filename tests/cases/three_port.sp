* resistive three-port with unequal paths from both inputs

* RFIN_P reaches RFOUT through 100 ohm and RFIN_N through 300 ohm
.subckt network rfin_p rfin_n rfout
rpath_p rfin_p rfout 100
rpath_n rfin_n rfout 300
rshunt_p rfin_p 0 100
rshunt_out rfout 0 100
.ends network
