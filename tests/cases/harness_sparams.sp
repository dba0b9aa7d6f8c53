* three-port S-parameters of a test network
.include $CASE_NETWORK
.temp 16.85

* ports RFIN_P, RFIN_N and RFOUT, 50 ohm each
vport1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 rfout 0 dc 0 ac 1 portnum 3 z0 50
xnetwork rfin_p rfin_n rfout network

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 191 1e9 20e9
wrdata sparams.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
