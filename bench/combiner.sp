* Aegen combiner alone: primary impedances and loss at 2.4 GHz per enable pattern
* Each active primary is driven by a balanced unit AC voltage. An off stage
* stands in as its 160 um primary short (about 3 ohm across) and its two NMOS
* idling at vbn with no drain voltage (about 6 ohm each side), and every stage as its
* 0.89 pF of drain capacitance: the schematic's 0.66 pF and the 0.23 pF that the
* primary MIM was trimmed by to re-centre the extracted stage's primary. The
* extracted drain capacitance itself was not measured on its own. The output
* has the package's bond wires and 50 ohm.

* 4 on
cst1_k4 p1_k4 n1_k4 0.89p
vp1_k4 p1_k4 0 dc 0 ac 0.5
vn1_k4 n1_k4 0 dc 0 ac 0.5 180
cst2_k4 p2_k4 n2_k4 0.89p
vp2_k4 p2_k4 0 dc 0 ac 0.5
vn2_k4 n2_k4 0 dc 0 ac 0.5 180
cst3_k4 p3_k4 n3_k4 0.89p
vp3_k4 p3_k4 0 dc 0 ac 0.5
vn3_k4 n3_k4 0 dc 0 ac 0.5 180
cst4_k4 p4_k4 n4_k4 0.89p
vp4_k4 p4_k4 0 dc 0 ac 0.5
vn4_k4 n4_k4 0 dc 0 ac 0.5 180
xc_k4 p1_k4 n1_k4 p2_k4 n2_k4 p3_k4 n3_k4 p4_k4 n4_k4 out_k4 gnd_k4 pa_combiner
lout_k4 out_k4 wo_k4 1n
rwout_k4 wo_k4 load_k4 0.5
rload_k4 load_k4 0 50
lgnd_k4 gnd_k4 wg_k4 1n
rwgnd_k4 wg_k4 0 0.5

* 3 on
cst1_k3 p1_k3 n1_k3 0.89p
vp1_k3 p1_k3 0 dc 0 ac 0.5
vn1_k3 n1_k3 0 dc 0 ac 0.5 180
cst2_k3 p2_k3 n2_k3 0.89p
vp2_k3 p2_k3 0 dc 0 ac 0.5
vn2_k3 n2_k3 0 dc 0 ac 0.5 180
cst3_k3 p3_k3 n3_k3 0.89p
vp3_k3 p3_k3 0 dc 0 ac 0.5
vn3_k3 n3_k3 0 dc 0 ac 0.5 180
cst4_k3 p4_k3 n4_k3 0.89p
ron4p_k3 p4_k3 0 6
ron4n_k3 n4_k3 0 6
rshort4_k3 p4_k3 n4_k3 3
xc_k3 p1_k3 n1_k3 p2_k3 n2_k3 p3_k3 n3_k3 p4_k3 n4_k3 out_k3 gnd_k3 pa_combiner
lout_k3 out_k3 wo_k3 1n
rwout_k3 wo_k3 load_k3 0.5
rload_k3 load_k3 0 50
lgnd_k3 gnd_k3 wg_k3 1n
rwgnd_k3 wg_k3 0 0.5

* 2 on
cst1_k2 p1_k2 n1_k2 0.89p
vp1_k2 p1_k2 0 dc 0 ac 0.5
vn1_k2 n1_k2 0 dc 0 ac 0.5 180
cst2_k2 p2_k2 n2_k2 0.89p
vp2_k2 p2_k2 0 dc 0 ac 0.5
vn2_k2 n2_k2 0 dc 0 ac 0.5 180
cst3_k2 p3_k2 n3_k2 0.89p
ron3p_k2 p3_k2 0 6
ron3n_k2 n3_k2 0 6
rshort3_k2 p3_k2 n3_k2 3
cst4_k2 p4_k2 n4_k2 0.89p
ron4p_k2 p4_k2 0 6
ron4n_k2 n4_k2 0 6
rshort4_k2 p4_k2 n4_k2 3
xc_k2 p1_k2 n1_k2 p2_k2 n2_k2 p3_k2 n3_k2 p4_k2 n4_k2 out_k2 gnd_k2 pa_combiner
lout_k2 out_k2 wo_k2 1n
rwout_k2 wo_k2 load_k2 0.5
rload_k2 load_k2 0 50
lgnd_k2 gnd_k2 wg_k2 1n
rwgnd_k2 wg_k2 0 0.5

* 1 on
cst1_k1 p1_k1 n1_k1 0.89p
vp1_k1 p1_k1 0 dc 0 ac 0.5
vn1_k1 n1_k1 0 dc 0 ac 0.5 180
cst2_k1 p2_k1 n2_k1 0.89p
ron2p_k1 p2_k1 0 6
ron2n_k1 n2_k1 0 6
rshort2_k1 p2_k1 n2_k1 3
cst3_k1 p3_k1 n3_k1 0.89p
ron3p_k1 p3_k1 0 6
ron3n_k1 n3_k1 0 6
rshort3_k1 p3_k1 n3_k1 3
cst4_k1 p4_k1 n4_k1 0.89p
ron4p_k1 p4_k1 0 6
ron4n_k1 n4_k1 0 6
rshort4_k1 p4_k1 n4_k1 3
xc_k1 p1_k1 n1_k1 p2_k1 n2_k1 p3_k1 n3_k1 p4_k1 n4_k1 out_k1 gnd_k1 pa_combiner
lout_k1 out_k1 wo_k1 1n
rwout_k1 wo_k1 load_k1 0.5
rload_k1 load_k1 0 50
lgnd_k1 gnd_k1 wg_k1 1n
rwgnd_k1 wg_k1 0 0.5

.control
set num_threads=1
ac lin 1 2.4g 2.4g
let i1_k4 = -i(vp1_k4)
let z1_k4_ohm = mag(1/i1_k4)
let ph1_k4_deg = 180/pi*ph(1/i1_k4)
print z1_k4_ohm ph1_k4_deg
let i2_k4 = -i(vp2_k4)
let z2_k4_ohm = mag(1/i2_k4)
let ph2_k4_deg = 180/pi*ph(1/i2_k4)
print z2_k4_ohm ph2_k4_deg
let i3_k4 = -i(vp3_k4)
let z3_k4_ohm = mag(1/i3_k4)
let ph3_k4_deg = 180/pi*ph(1/i3_k4)
print z3_k4_ohm ph3_k4_deg
let i4_k4 = -i(vp4_k4)
let z4_k4_ohm = mag(1/i4_k4)
let ph4_k4_deg = 180/pi*ph(1/i4_k4)
print z4_k4_ohm ph4_k4_deg
let pin_k4 = 0.5*(real(i1_k4) + real(i2_k4) + real(i3_k4) + real(i4_k4))
let pload_k4 = mag(v(load_k4))^2/100
let loss_k4_db = 10*log10(pin_k4/pload_k4)
print loss_k4_db
let i1_k3 = -i(vp1_k3)
let z1_k3_ohm = mag(1/i1_k3)
let ph1_k3_deg = 180/pi*ph(1/i1_k3)
print z1_k3_ohm ph1_k3_deg
let i2_k3 = -i(vp2_k3)
let z2_k3_ohm = mag(1/i2_k3)
let ph2_k3_deg = 180/pi*ph(1/i2_k3)
print z2_k3_ohm ph2_k3_deg
let i3_k3 = -i(vp3_k3)
let z3_k3_ohm = mag(1/i3_k3)
let ph3_k3_deg = 180/pi*ph(1/i3_k3)
print z3_k3_ohm ph3_k3_deg
let pin_k3 = 0.5*(real(i1_k3) + real(i2_k3) + real(i3_k3))
let pload_k3 = mag(v(load_k3))^2/100
let loss_k3_db = 10*log10(pin_k3/pload_k3)
print loss_k3_db
let i1_k2 = -i(vp1_k2)
let z1_k2_ohm = mag(1/i1_k2)
let ph1_k2_deg = 180/pi*ph(1/i1_k2)
print z1_k2_ohm ph1_k2_deg
let i2_k2 = -i(vp2_k2)
let z2_k2_ohm = mag(1/i2_k2)
let ph2_k2_deg = 180/pi*ph(1/i2_k2)
print z2_k2_ohm ph2_k2_deg
let pin_k2 = 0.5*(real(i1_k2) + real(i2_k2))
let pload_k2 = mag(v(load_k2))^2/100
let loss_k2_db = 10*log10(pin_k2/pload_k2)
print loss_k2_db
let i1_k1 = -i(vp1_k1)
let z1_k1_ohm = mag(1/i1_k1)
let ph1_k1_deg = 180/pi*ph(1/i1_k1)
print z1_k1_ohm ph1_k1_deg
let pin_k1 = 0.5*(real(i1_k1))
let pload_k1 = mag(v(load_k1))^2/100
let loss_k1_db = 10*log10(pin_k1/pload_k1)
print loss_k1_db
.endc
.end
