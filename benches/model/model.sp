* unawideband behavioural model, S-parameters and noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/model_parameters.inc
.include $ROOT/benches/common.sp

* supply
vsupply vdd 0 {vdd}

* three ports on the board, as for the transistors
vport1 port_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 port_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 port_out 0 dc 0 ac 1 portnum 3 z0 50
nmodel port_p port_n port_out 0 vdd 0 lna_model

* the same model behind a 100 ohm source at 290 K into 50 ohm
vsource drive 0 dc 0 ac 1
xsource drive rfin_p rfin_n 0 bench_source cm=0
nnoisy rfin_p rfin_n rfout 0 vdd 0 lna_model
rload rfout 0 50 noisy=0

.control
set wr_vecnames
set wr_singlescale
op
sp lin 50 3.1e9 8e9
wrdata model_sparams.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3

let circuit_temp = @r.xsource.rleg_p[temp]
alter @r.xsource.rleg_p[dtemp] = 16.85 - circuit_temp
alter @r.xsource.rleg_n[dtemp] = 16.85 - circuit_temp
noise v(rfout) vsource lin 50 3.1e9 8e9
setplot previous
wrdata model_noise.dat onoise_spectrum
ac lin 50 3.1e9 8e9
wrdata model_gain.dat v(rfout)
.endc
.end
