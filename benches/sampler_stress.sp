sampler device stress, feedthrough and hold droop with the input swung during hold
vdd vdd 0 {vdd}

* track 0.1 V, track 0.4 V, calibrate 0.44 V, calibrate 0.1 V
vtrkpre trkpre 0 pwl(0 0 20n 0 20.1n {vdd} 91.43n {vdd} 91.53n 0
+ 520n 0 520.1n {vdd} 591.43n {vdd} 591.53n 0)
vcalpre calpre 0 pwl(0 0 1020n 0 1020.1n {vdd} 1091.43n {vdd} 1091.53n 0
+ 1520n 0 1520.1n {vdd} 1591.43n {vdd} 1591.53n 0)
xtrkbuf trk trkpre vdd 0 sg13g2_buf_2
xcalbuf cal calpre vdd 0 sg13g2_buf_2

* after each hold edge one source jumps to the far end of the range, the other stays at the sample
vsrc src 0 pwl(0 0.1 95n 0.1 95.1n 0.4 595n 0.4 595.1n 0.1 1000n 0.1 1000.1n 0.44 1500n 0.44 1500.1n 0.1)
rsrc src vin 1k
vdacsrc dacsrc 0 pwl(0 0.1 500n 0.1 500.1n 0.4 1000n 0.4 1000.1n 0.44 1095n 0.44 1095.1n 0.1
+ 1595n 0.1 1595.1n 0.4)
rdac dacsrc vdac 2.5k

xdut vdd 0 vin vdac vs trk cal sampler

.control
save vdd vin vdac vs trk cal xdut.xtrack.onb xdut.xtrack.ond xdut.xtrack.g xdut.xtrack.top xdut.xtrack.bottom xdut.xtrack.gl xdut.xtrack.pg xdut.xtrack.mid xdut.xtrack.well xdut.xcal.onb xdut.xcal.ond xdut.xcal.g xdut.xcal.top xdut.xcal.bottom xdut.xcal.gl xdut.xcal.pg xdut.xcal.mid xdut.xcal.well
tran 0.1n 2020n
let vmid = v(vdd)[0] / 2

* hold edges
meas tran hold1 when v(trk)=$&vmid fall=1
meas tran hold2 when v(trk)=$&vmid fall=2
meas tran hold3 when v(cal)=$&vmid fall=1
meas tran hold4 when v(cal)=$&vmid fall=2

* droop after the far-end jump, and the jump's feedthrough
let edges = vector(4)
let edges[0] = hold1
let edges[1] = hold2
let edges[2] = hold3
let edges[3] = hold4
let before = vector(4)
let early = vector(4)
let late = vector(4)
let k = 0
while k < 4
  let edge = edges[k]
  let t_before = edge + 2n
  let t_early = edge + 5n
  let t_late = edge + 427n
  meas tran vs_before find v(vs) at=$&t_before
  meas tran vs_early find v(vs) at=$&t_early
  meas tran vs_late find v(vs) at=$&t_late
  let before[k] = vs_before
  let early[k] = vs_early
  let late[k] = vs_late
  let k = k + 1
end
let droop = abs(late - early)
let droop_input_uv = 1e6 * max(droop[0], droop[1])
let droop_dac_uv = 1e6 * max(droop[2], droop[3])
let leak_input_na = 1e9 * 2p * droop_input_uv * 1e-6 / 422n
let leak_dac_na = 1e9 * 2p * droop_dac_uv * 1e-6 / 422n
let feedthrough_uv = 1e6 * vecmax(abs(early - before))

* every terminal pair of every device in both switches
let n_vdd = v(vdd)
let n_vss = 0 * v(vdd)
let n_b = v(vs)
let max_stress_v = 0
let k = 0
while k < 2
  let n_a = (1 - k) * v(vin) + k * v(vdac)
  let n_on = (1 - k) * v(trk) + k * v(cal)
  let n_onb = (1 - k) * v(xdut.xtrack.onb) + k * v(xdut.xcal.onb)
  let n_ond = (1 - k) * v(xdut.xtrack.ond) + k * v(xdut.xcal.ond)
  let n_g = (1 - k) * v(xdut.xtrack.g) + k * v(xdut.xcal.g)
  let n_top = (1 - k) * v(xdut.xtrack.top) + k * v(xdut.xcal.top)
  let n_bottom = (1 - k) * v(xdut.xtrack.bottom) + k * v(xdut.xcal.bottom)
  let n_gl = (1 - k) * v(xdut.xtrack.gl) + k * v(xdut.xcal.gl)
  let n_pg = (1 - k) * v(xdut.xtrack.pg) + k * v(xdut.xcal.pg)
  let n_mid = (1 - k) * v(xdut.xtrack.mid) + k * v(xdut.xcal.mid)
  let n_well = (1 - k) * v(xdut.xtrack.well) + k * v(xdut.xcal.well)
  let max_stress_v = max(max_stress_v, vecmax(abs(n_on - n_onb)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_onb - n_vss)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_on - n_vss)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_onb - n_vdd)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_on - n_vdd)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_onb - n_ond)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_ond - n_vss)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_ond - n_vdd)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_b - n_g)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_a - n_b)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_b - n_vss)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_a - n_g)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_g - n_vss)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_a - n_vss)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_top - n_vss)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_g - n_top)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_top - n_vdd)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_g - n_vdd)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_bottom - n_gl)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_bottom - n_vss)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_gl - n_vss)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_g - n_gl)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_gl - n_vdd)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_bottom - n_g)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_a - n_bottom)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_g - n_pg)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_pg - n_top)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_ond - n_pg)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_pg - n_vss)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_on - n_pg)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_pg - n_vdd)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_g - n_mid)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_mid - n_vdd)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_vdd - n_vss)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_mid - n_vss)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_mid - n_onb)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_g - n_well)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_a - n_well)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_b - n_well)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_gl - n_well)))
  let max_stress_v = max(max_stress_v, vecmax(abs(n_well - n_vss)))
  let k = k + 1
end

print max_stress_v droop_input_uv droop_dac_uv leak_input_na leak_dac_na feedthrough_uv
.endc
.end
