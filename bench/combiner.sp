* pa_combiner at 2.4 GHz for each enable pattern

* output bond wire, as in the package
.subckt bondwire pad board
lwire pad mid 1n
rwire mid board 0.5
.ends

* A disabled stage has both NMOS on, about 2.5 ohm from each output to its ground.
.subckt stage_off out_p out_n
ron_p out_p 0 2.5
ron_n out_n 0 2.5
cout out_p out_n {pa_stage_cout}
.ends

* four stages on
vdrive1p_k4 p1_k4 0 dc 0 ac 0.5
vdrive1n_k4 n1_k4 0 dc 0 ac 0.5 180
cout1_k4 p1_k4 n1_k4 {pa_stage_cout}
vdrive2p_k4 p2_k4 0 dc 0 ac 0.5
vdrive2n_k4 n2_k4 0 dc 0 ac 0.5 180
cout2_k4 p2_k4 n2_k4 {pa_stage_cout}
vdrive3p_k4 p3_k4 0 dc 0 ac 0.5
vdrive3n_k4 n3_k4 0 dc 0 ac 0.5 180
cout3_k4 p3_k4 n3_k4 {pa_stage_cout}
vdrive4p_k4 p4_k4 0 dc 0 ac 0.5
vdrive4n_k4 n4_k4 0 dc 0 ac 0.5 180
cout4_k4 p4_k4 n4_k4 {pa_stage_cout}
xcombiner_k4 p1_k4 n1_k4 p2_k4 n2_k4 p3_k4 n3_k4 p4_k4 n4_k4 out_k4 gnd_k4 pa_combiner
xwire_out_k4 out_k4 load_k4 bondwire
xwire_gnd_k4 gnd_k4 0 bondwire
rload_k4 load_k4 0 50

* stages 1 to 3 on
vdrive1p_k3 p1_k3 0 dc 0 ac 0.5
vdrive1n_k3 n1_k3 0 dc 0 ac 0.5 180
cout1_k3 p1_k3 n1_k3 {pa_stage_cout}
vdrive2p_k3 p2_k3 0 dc 0 ac 0.5
vdrive2n_k3 n2_k3 0 dc 0 ac 0.5 180
cout2_k3 p2_k3 n2_k3 {pa_stage_cout}
vdrive3p_k3 p3_k3 0 dc 0 ac 0.5
vdrive3n_k3 n3_k3 0 dc 0 ac 0.5 180
cout3_k3 p3_k3 n3_k3 {pa_stage_cout}
xoff4_k3 p4_k3 n4_k3 stage_off
xcombiner_k3 p1_k3 n1_k3 p2_k3 n2_k3 p3_k3 n3_k3 p4_k3 n4_k3 out_k3 gnd_k3 pa_combiner
xwire_out_k3 out_k3 load_k3 bondwire
xwire_gnd_k3 gnd_k3 0 bondwire
rload_k3 load_k3 0 50

* stages 1 and 2 on
vdrive1p_k2 p1_k2 0 dc 0 ac 0.5
vdrive1n_k2 n1_k2 0 dc 0 ac 0.5 180
cout1_k2 p1_k2 n1_k2 {pa_stage_cout}
vdrive2p_k2 p2_k2 0 dc 0 ac 0.5
vdrive2n_k2 n2_k2 0 dc 0 ac 0.5 180
cout2_k2 p2_k2 n2_k2 {pa_stage_cout}
xoff3_k2 p3_k2 n3_k2 stage_off
xoff4_k2 p4_k2 n4_k2 stage_off
xcombiner_k2 p1_k2 n1_k2 p2_k2 n2_k2 p3_k2 n3_k2 p4_k2 n4_k2 out_k2 gnd_k2 pa_combiner
xwire_out_k2 out_k2 load_k2 bondwire
xwire_gnd_k2 gnd_k2 0 bondwire
rload_k2 load_k2 0 50

* stage 1 alone
vdrive1p_k1 p1_k1 0 dc 0 ac 0.5
vdrive1n_k1 n1_k1 0 dc 0 ac 0.5 180
cout1_k1 p1_k1 n1_k1 {pa_stage_cout}
xoff2_k1 p2_k1 n2_k1 stage_off
xoff3_k1 p3_k1 n3_k1 stage_off
xoff4_k1 p4_k1 n4_k1 stage_off
xcombiner_k1 p1_k1 n1_k1 p2_k1 n2_k1 p3_k1 n3_k1 p4_k1 n4_k1 out_k1 gnd_k1 pa_combiner
xwire_out_k1 out_k1 load_k1 bondwire
xwire_gnd_k1 gnd_k1 0 bondwire
rload_k1 load_k1 0 50

.control
set num_threads=1
ac lin 1 2.4g 2.4g

* Each side's source gives half the differential voltage, so the differential
* current is half the difference of the two source currents.
let ph_max_deg = 0

* four stages on
let z = 1/(((-vdrive1p_k4#branch) - (-vdrive1n_k4#branch))/2)
let z1_k4_ohm = mag(z)
let ph1_k4_deg = 180/pi*cph(z)
print z1_k4_ohm ph1_k4_deg
if abs(ph1_k4_deg) > ph_max_deg
  let ph_max_deg = abs(ph1_k4_deg)
end
let z = 1/(((-vdrive2p_k4#branch) - (-vdrive2n_k4#branch))/2)
let z2_k4_ohm = mag(z)
let ph2_k4_deg = 180/pi*cph(z)
print z2_k4_ohm ph2_k4_deg
if abs(ph2_k4_deg) > ph_max_deg
  let ph_max_deg = abs(ph2_k4_deg)
end
let z = 1/(((-vdrive3p_k4#branch) - (-vdrive3n_k4#branch))/2)
let z3_k4_ohm = mag(z)
let ph3_k4_deg = 180/pi*cph(z)
print z3_k4_ohm ph3_k4_deg
if abs(ph3_k4_deg) > ph_max_deg
  let ph_max_deg = abs(ph3_k4_deg)
end
let z = 1/(((-vdrive4p_k4#branch) - (-vdrive4n_k4#branch))/2)
let z4_k4_ohm = mag(z)
let ph4_k4_deg = 180/pi*cph(z)
print z4_k4_ohm ph4_k4_deg
if abs(ph4_k4_deg) > ph_max_deg
  let ph_max_deg = abs(ph4_k4_deg)
end
let p_in = real(v(p1_k4)*conj(-vdrive1p_k4#branch) + v(n1_k4)*conj(-vdrive1n_k4#branch))/2 + real(v(p2_k4)*conj(-vdrive2p_k4#branch) + v(n2_k4)*conj(-vdrive2n_k4#branch))/2 + real(v(p3_k4)*conj(-vdrive3p_k4#branch) + v(n3_k4)*conj(-vdrive3n_k4#branch))/2 + real(v(p4_k4)*conj(-vdrive4p_k4#branch) + v(n4_k4)*conj(-vdrive4n_k4#branch))/2
let p_out = mag(v(load_k4))^2/100
let loss_k4_db = 10*log10(real(p_in)/real(p_out))
print loss_k4_db

* stages 1 to 3 on
let z = 1/(((-vdrive1p_k3#branch) - (-vdrive1n_k3#branch))/2)
let z1_k3_ohm = mag(z)
let ph1_k3_deg = 180/pi*cph(z)
print z1_k3_ohm ph1_k3_deg
if abs(ph1_k3_deg) > ph_max_deg
  let ph_max_deg = abs(ph1_k3_deg)
end
let z = 1/(((-vdrive2p_k3#branch) - (-vdrive2n_k3#branch))/2)
let z2_k3_ohm = mag(z)
let ph2_k3_deg = 180/pi*cph(z)
print z2_k3_ohm ph2_k3_deg
if abs(ph2_k3_deg) > ph_max_deg
  let ph_max_deg = abs(ph2_k3_deg)
end
let z = 1/(((-vdrive3p_k3#branch) - (-vdrive3n_k3#branch))/2)
let z3_k3_ohm = mag(z)
let ph3_k3_deg = 180/pi*cph(z)
print z3_k3_ohm ph3_k3_deg
if abs(ph3_k3_deg) > ph_max_deg
  let ph_max_deg = abs(ph3_k3_deg)
end
let p_in = real(v(p1_k3)*conj(-vdrive1p_k3#branch) + v(n1_k3)*conj(-vdrive1n_k3#branch))/2 + real(v(p2_k3)*conj(-vdrive2p_k3#branch) + v(n2_k3)*conj(-vdrive2n_k3#branch))/2 + real(v(p3_k3)*conj(-vdrive3p_k3#branch) + v(n3_k3)*conj(-vdrive3n_k3#branch))/2
let p_out = mag(v(load_k3))^2/100
let loss_k3_db = 10*log10(real(p_in)/real(p_out))
print loss_k3_db

* stages 1 and 2 on
let z = 1/(((-vdrive1p_k2#branch) - (-vdrive1n_k2#branch))/2)
let z1_k2_ohm = mag(z)
let ph1_k2_deg = 180/pi*cph(z)
print z1_k2_ohm ph1_k2_deg
if abs(ph1_k2_deg) > ph_max_deg
  let ph_max_deg = abs(ph1_k2_deg)
end
let z = 1/(((-vdrive2p_k2#branch) - (-vdrive2n_k2#branch))/2)
let z2_k2_ohm = mag(z)
let ph2_k2_deg = 180/pi*cph(z)
print z2_k2_ohm ph2_k2_deg
if abs(ph2_k2_deg) > ph_max_deg
  let ph_max_deg = abs(ph2_k2_deg)
end
let p_in = real(v(p1_k2)*conj(-vdrive1p_k2#branch) + v(n1_k2)*conj(-vdrive1n_k2#branch))/2 + real(v(p2_k2)*conj(-vdrive2p_k2#branch) + v(n2_k2)*conj(-vdrive2n_k2#branch))/2
let p_out = mag(v(load_k2))^2/100
let loss_k2_db = 10*log10(real(p_in)/real(p_out))
print loss_k2_db

* stage 1 alone
let z = 1/(((-vdrive1p_k1#branch) - (-vdrive1n_k1#branch))/2)
let z1_k1_ohm = mag(z)
let ph1_k1_deg = 180/pi*cph(z)
print z1_k1_ohm ph1_k1_deg
if abs(ph1_k1_deg) > ph_max_deg
  let ph_max_deg = abs(ph1_k1_deg)
end
let p_in = real(v(p1_k1)*conj(-vdrive1p_k1#branch) + v(n1_k1)*conj(-vdrive1n_k1#branch))/2
let p_out = mag(v(load_k1))^2/100
let loss_k1_db = 10*log10(real(p_in)/real(p_out))
print loss_k1_db

* spread of the four-stage load
let z_k4_min_ohm = z1_k4_ohm
let z_k4_max_ohm = z1_k4_ohm
foreach stage 2 3 4
  let z_stage = z$stage_k4_ohm
  if z_stage < z_k4_min_ohm
    let z_k4_min_ohm = z_stage
  end
  if z_stage > z_k4_max_ohm
    let z_k4_max_ohm = z_stage
  end
end
print z_k4_min_ohm z_k4_max_ohm ph_max_deg
.endc
.end
