* 6 dB pad between 50 ohm, noise
.temp 16.85

vsource drive 0 dc 0 ac 1
rsource drive in 50
rseries_in in middle 16.6667
rseries_out middle rfout 16.6667
rshunt middle 0 66.6667
rload rfout 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(rfout) vsource lin 50 3.1e9 8e9
setplot noise1
wrdata noise.dat onoise_spectrum
ac lin 50 3.1e9 8e9
wrdata gain.dat v(rfout)
.endc
.end
