* replica current at every trim code
.include corner.inc
.include amplifier.inc
.param code = 8

* amplifier with a tester holding IREP at 0.3 V
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
vsource drive 0 dc 0
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
rload rfout 0 50
vtester irep 0 0.3

.control
set num_threads=1

* print IREP and the M1 current at each code
echo "code  irep_ua  m1_ma"
foreach value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $value
  reset
  op
  let irep = i(vtester) * 1e6
  let m1 = @n.xdut.xstage1.xm1p.nsg13_lv_nmos[ids] * 1e3
  echo "$value  $&irep  $&m1"
end
.endc
.end
