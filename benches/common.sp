* unawideband bench parts

* give every node a path to ground
* The extracted bias has long resistor chains, and dynamic gmin stepping
* through their singular matrices can land the trim sweep on an unstable
* solution, 1 to 2 uA off in IREP, which a transient leaves within 300 ns.
* 1 Tohm to ground on every node, 1 pA at 1 V, steers it to the stable one.
.options rshunt=1e12

* 100 ohm differential source from the voltage on drive
* cm = 0: two 50 ohm legs to gnd (common mode sees 25 ohm)
* cm = 1: balun with its centre tap grounded (common mode shorted)
* cm = 2: floating 100 ohm source (common mode open)
* A noise run must hold rleg_p and rleg_n at T0 = 290 K with dtemp.
.subckt bench_source drive p n gnd cm=0
.if (cm == 0)
ep emf_p gnd drive gnd 0.5
en emf_n gnd drive gnd -0.5
rleg_p emf_p p 50
rleg_n emf_n n 50
.elseif (cm == 1)
rsource drive primary 100
ep sense_p gnd primary gnd 0.5
en sense_n gnd primary gnd -0.5
vsense_p sense_p p 0
vsense_n sense_n n 0
* return the secondary currents to the primary, as an ideal transformer does
fp primary gnd vsense_p 0.5
fn primary gnd vsense_n -0.5
.else
ed emf_p n drive gnd 1
rsource emf_p p 100
.endif
.ends bench_source

* trim code on the TRIM pins, through 1 kohm unless a bench gives another drive
.subckt bench_trim trim3 trim2 trim1 trim0 code=8 level=1.2 drive=1k
vbit3 bit3 0 {level*floor(code/8)}
vbit2 bit2 0 {level*(floor(code/4) - 2*floor(code/8))}
vbit1 bit1 0 {level*(floor(code/2) - 2*floor(code/4))}
vbit0 bit0 0 {level*(code - 2*floor(code/2))}
rdrive3 bit3 trim3 {drive}
rdrive2 bit2 trim2 {drive}
rdrive1 bit1 trim1 {drive}
rdrive0 bit0 trim0 {drive}
.ends bench_trim

* copy of a device at the terminal voltages of the one it reads
* Extraction renames the devices of a drawn block, so the benches read the
* saturation margin and current of a device from a copy of the same size
* whose terminals follow the original's nets. The copy loads no net. Its
* junctions are left out, since only its DC operating point is read.
.subckt probe_nmos drain gate source bulk w=1u l=0.13u ng=1
edrain copy_drain 0 drain 0 1
egate copy_gate 0 gate 0 1
esource copy_source 0 source 0 1
ebulk copy_bulk 0 bulk 0 1
xcopy copy_drain copy_gate copy_source copy_bulk sg13_lv_nmos w={w} l={l} ng={ng}
.ends probe_nmos

.subckt probe_pmos drain gate source bulk w=1u l=0.13u ng=1
edrain copy_drain 0 drain 0 1
egate copy_gate 0 gate 0 1
esource copy_source 0 source 0 1
ebulk copy_bulk 0 bulk 0 1
xcopy copy_drain copy_gate copy_source copy_bulk sg13_lv_pmos w={w} l={l} ng={ng}
.ends probe_pmos
