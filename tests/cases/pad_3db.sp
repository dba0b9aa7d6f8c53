* 3.01 dB pad from RFIN_P to RFOUT, RFIN_N terminated

* matched 50 ohm tee for a voltage ratio of 1/sqrt(2)
.subckt network rfin_p rfin_n rfout
rseries_in rfin_p middle 8.5786
rseries_out middle rfout 8.5786
rshunt middle 0 141.421
rterminate rfin_n 0 50
.ends network
