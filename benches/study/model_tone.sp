* unawideband model, one or two tones into 50 ohm
.include $MODEL_CARD
.include $ROOT/benches/common.sp
.param vdd = 1.2

* supply at tt
vsupply vdd 0 {vdd}

* two tones in series behind the 100 ohm differential source
vtone1 drive between dc 0 sin(0 $AMPLITUDE_1 $FREQUENCY_1)
vtone2 between 0 dc 0 sin(0 $AMPLITUDE_2 $FREQUENCY_2)
xsource drive rfin_p rfin_n 0 bench_source cm=0
nmodel rfin_p rfin_n rfout 0 vdd 0 lna_model
rload rfout 0 50

.control
set wr_vecnames
set wr_singlescale

* run at the default tolerances
* A tighter reltol makes ngspice shorten its steps unevenly, and the
* resampling before the DFT then lifts the floor under the third-order
* products. At the default tolerances every step is the maximum step.
tran $STEP $STOP 0 $STEP
wrdata tone.dat v(drive) v(rfout)
.endc
.end
