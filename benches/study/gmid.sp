* sg13_lv_nmos gm/Id at L = 0.13 um
.include typical.inc
.param vgs = 0.6

* one 10 um device at VDS = 0.6 V
vds drain 0 0.6
vgs gate 0 {vgs}
xdevice drain gate 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
+ as=2.28p ad=1.14p ps=14.56u pd=7.28u

.control
set num_threads=1

* step the gate and print current density and gm/Id from the model
echo "vgs_v  density_ua_per_um  gm_over_id_per_v"
foreach gate 0.50 0.55 0.60 0.65 0.70 0.75 0.80
  alterparam vgs = $gate
  reset
  op
  let density = @n.xdevice.nsg13_lv_nmos[ids] * 1e5
  let ratio = @n.xdevice.nsg13_lv_nmos[gm] / @n.xdevice.nsg13_lv_nmos[ids]
  echo "$gate  $&density  $&ratio"
end
.endc
.end
