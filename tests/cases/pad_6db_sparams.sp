* 6 dB pad between 50 ohm ports

vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50

* matched 50 ohm tee for a voltage ratio of 1/2
rseries_in in middle 16.6667
rseries_out middle out 16.6667
rshunt middle 0 66.6667

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp lin 50 3.1e9 8e9
wrdata sparams.dat s_1_1 s_2_1
.endc
.end
