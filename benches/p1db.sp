* unawideband input compression point
.include $ROOT/build/wired/lna_stage1.sp
.include $ROOT/build/wired/lna_driver.sp
.include $ROOT/build/wired/lna_bias.sp
.include $ROOT/build/wired/lna_trim.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
.param code = 8
.param amplitude = 10m

* supply and trim code
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}

* 6.5 GHz tone from the differential source into a 50 ohm load
vsource drive 0 dc 0 sin(0 {amplitude} 6.5g)
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
.include $ROOT/benches/trim.inc
rload rfout 0 50

.control
set wr_vecnames
set wr_singlescale

* sweep the available power, in dBm, in 1 dB steps through compression
foreach level -40 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13
  let peak = sqrt(0.8 * 10^($level / 10))
  alterparam amplitude = $&peak
  reset
  save v(drive) v(rfout)
  tran 2p 60n 0 4p
  wrdata p1db_{$level}.dat v(drive) v(rfout)
end
.endc
.end
