* trim sweep and pick

* tester on IREP, holding it at 0.3 V during the sweep and open afterwards
.param tester = 1
vtester tester_pin 0 dc 0.3
rtester irep tester_pin {1m + (1 - tester)*1t}

.control
set wr_vecnames
set wr_singlescale

* read IREP at every code
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $step
  reset
  op
  let trim_code = $step
  let irep_current = i(vtester)
  let supply = v(vdd)
  let temperature = @rtester[temp]
  wrdata trim_{$step}.dat trim_code irep_current supply temperature
end

* pick the code, then release IREP
shell python3 $ROOT/trim/pick.py picked.raw trim_0.dat trim_1.dat trim_2.dat trim_3.dat trim_4.dat trim_5.dat trim_6.dat trim_7.dat trim_8.dat trim_9.dat trim_10.dat trim_11.dat trim_12.dat trim_13.dat trim_14.dat trim_15.dat
load picked.raw
let trimcode = picked
alterparam code = $&trimcode
alterparam tester = 0
reset
.endc
