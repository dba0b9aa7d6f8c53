* operating point of the signal devices
.include corner.inc
.include amplifier.inc
.param code = 8

* amplifier as in the noise bench, IREP open
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
vsource drive 0 dc 0
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
rload rfout 0 50

.control
set num_threads=1

* print current and gm of one half, then the supply
op
echo "device  current_ma  gm_ms  vds_minus_vdsat_mv"
foreach device xstage1.xm1p.nsg13_lv_nmos xstage1.xm2p.nsg13_lv_nmos xstage1.xm3p.nsg13_lv_pmos xdriver.xmsp.nsg13_lv_nmos
  let current = abs(@n.xdut.{$device}[ids]) * 1e3
  let gm = @n.xdut.{$device}[gm] * 1e3
  let margin = (abs(@n.xdut.{$device}[vds]) - abs(@n.xdut.{$device}[vdss])) * 1e3
  echo "device $device  $&current  $&gm  $&margin"
end
let supply_current = -i(vsupply) * 1e3
echo "supply_ma $&supply_current"
.endc
.end
