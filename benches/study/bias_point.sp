* unawideband bias point, trim pick, headroom and gain
.include amplifier.inc
.param code = 8
.param target = 0
.param pin_r = 1
.include corner.inc

* amplifier with S-parameter ports and a tester on IREP
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
vport1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 rfout 0 dc 0 ac 1 portnum 3 z0 50
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
rpin irep tester {pin_r}
vtester tester 0 0.3
vtarget goal 0 {target}

* An operating point of the self-biased core can land in its zero state, so
* the core diode is given a starting value. The currents match the start-up
* transient at tt.
.nodeset v(xdut.xbias.core)=0.4

.control
set num_threads=1
option reltol=1e-4

* read IREP at every code with the tester holding the pin at 0.3 V
* The loop counters are made before the first analysis, so that they live
* in the constant plot and survive each new operating point.
let picked = 8
let best_error = 1
let count = 0
while count < 16
  alterparam code = $&count
  reset
  op
  let reading = i(vtester) * 1e6
  echo "reading $&count $&reading"
  if v(goal) > 0
    let error = abs(i(vtester) - v(goal))
    if error < best_error
      let best_error = error
      let picked = count
    end
  end
  let count = count + 1
end
echo "picked $&picked"

* headroom of the bias devices at the picked code, IREP still held
alterparam code = $&picked
reset
op
foreach device xbias.xmp1.nsg13_lv_pmos xbias.xmp1c.nsg13_lv_pmos xbias.xmn2.nsg13_lv_nmos xbias.xmn2c.nsg13_lv_nmos xbias.xmnc.nsg13_lv_nmos xbias.xmncc.nsg13_lv_nmos xbias.xmnm.nsg13_lv_nmos xbias.xmnmc.nsg13_lv_nmos xbias.xmpc.nsg13_lv_pmos xbias.xmfnc.nsg13_lv_pmos xbias.xmfpc.nsg13_lv_nmos xbias.xmtrim.nsg13_lv_nmos xbias.xmsinkp.nsg13_lv_nmos xbias.xmsinkcp.nsg13_lv_nmos xbias.xmsinkv.nsg13_lv_nmos xbias.xmsinkcv.nsg13_lv_nmos xbias.xmsink3.nsg13_lv_nmos xbias.xmsinkg.nsg13_lv_nmos xbias.xmsrc1.nsg13_lv_pmos xbias.xmsrc4.nsg13_lv_pmos xbias.xmsrc2.nsg13_lv_pmos xbias.xmsrcr.nsg13_lv_pmos xbias.xmcasr.nsg13_lv_pmos xtrim.xmfix.nsg13_lv_pmos xtrim.xmfixc.nsg13_lv_pmos xtrim.xmcell3.nsg13_lv_pmos xtrim.xmcell2.nsg13_lv_pmos xtrim.xmcell1.nsg13_lv_pmos xtrim.xmcell0.nsg13_lv_pmos
  let margin = (abs(@n.xdut.{$device}[vds]) - abs(@n.xdut.{$device}[vdss])) * 1e3
  echo "headroom $device $&margin"
end

* signal devices, currents and gain with IREP open
alterparam pin_r = 1e15
reset
op
foreach device xstage1.xm1p.nsg13_lv_nmos xstage1.xm2p.nsg13_lv_nmos xstage1.xm3p.nsg13_lv_pmos xdriver.xmsp.nsg13_lv_nmos
  let margin = (abs(@n.xdut.{$device}[vds]) - abs(@n.xdut.{$device}[vdss])) * 1e3
  echo "headroom $device $&margin"
end
let m1 = @n.xdut.xstage1.xm1p.nsg13_lv_nmos[ids] * 1e3
let gm1 = @n.xdut.xstage1.xm1p.nsg13_lv_nmos[gm] * 1e3
let ms = @n.xdut.xdriver.xmsp.nsg13_lv_nmos[ids] * 1e3
let supply = -i(vsupply) * 1e3
echo "current $&m1 $&gm1 $&ms $&supply"
sp lin 3 6e9 7e9
let sds21 = db((s_3_1 - s_3_2) / sqrt(2))
let gain = sds21[1]
echo "gain $&gain"
.endc
.end
