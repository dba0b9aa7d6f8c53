* unawideband bias restart from a held-off core
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
.param code = 8
.param release_us = 2
.param typical_current = 14.7m

* flat board supply, source and load
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
vsource drive 0 dc 0
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
rload rfout 0 50
vtypical typical 0 {typical_current}

* clamp on the core diode node
* The clamp is a kit device outside the macro. Its gate is driven through
* 10 kohm, so the release edge is a real RC edge and not a step.
vclamp clampdrive 0 pwl(0 {vdd} {release_us*1u} {vdd} {release_us*1u + 20n} 0)
rclamp clampdrive clampgate 10k
xclamp xdut.xbias.core clampgate xdut.vss_die xdut.vss_die sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
option method=gear reltol=1e-4

* hold the core off from the operating point, then release it
save v(vdd) i(vsupply) v(typical) v(clampgate) @n.xdut.xbias.xmstart.nsg13_lv_pmos[ids]
tran 10n 24u 0 20n
let isupply = -i(vsupply)
let istartup = abs(@n.xdut.xbias.xmstart.nsg13_lv_pmos[ids])
meas tran release when v(clampgate)=0.3 fall=1
meas tran held avg isupply from=1u to=1.9u
meas tran final avg isupply from=23u to=24u
meas tran leftover avg istartup from=23u to=24u
meas tran peak max istartup from=0 to=24u
let typical_level = v(typical)[0]
echo "held-off supply current $&held A, settled $&final A, typical $&typical_level A"
echo "start-up branch peak $&peak A, settled $&leftover A"

* time from the release to the supply current staying within 2% of its final value
if final > 0.5 * typical_level
  if leftover < 1u
    let outside = abs(isupply - final) - 0.02 * final
    meas tran last_edge when outside=0 cross=last
    let restart_us = (last_edge - release) * 1e6
    echo "restart_us = $&restart_us"
  else
    echo "restart_us is not printed: the start-up branch still draws current"
  end
else
  echo "restart_us is not printed: the core has not restarted"
end
.endc
.end
