* trim DAC range and replica current
.include corner.inc
.include amplifier.inc
.param code = 8
.param supply = 1.2
.param pin = 0.3

* amplifier with a tester holding IREP
vsupply vdd 0 {supply}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={supply}
vsource drive 0 dc 0
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
rload rfout 0 50
vtester irep 0 {pin}

.control
set num_threads=1

* DAC codes at 1.2 V, IREP at 0.3 V
echo "code  itrim_ua  irep_ua  m1_ma  supply_ma"
foreach value 0 4 8 12 15
  alterparam code = $value
  reset
  op
  let itrim = @n.xdut.xbias.xmtrim.nsg13_lv_nmos[ids] * 1e6
  let irep = i(vtester) * 1e6
  let m1 = @n.xdut.xstage1.xm1p.nsg13_lv_nmos[ids] * 1e3
  let supply_current = -i(vsupply) * 1e3
  echo "$value  $&itrim  $&irep  $&m1  $&supply_current"
end

* replica current against supply and tester voltage at code 8
alterparam code = 8
echo "supply_v  pin_v  irep_ua"
foreach level 1.08 1.2 1.32
  foreach held 0 0.3 0.6
    alterparam supply = $level
    alterparam pin = $held
    reset
    op
    let irep = i(vtester) * 1e6
    echo "$level  $held  $&irep"
  end
end
.endc
.end
