sampler held samples of a -1 dbfs sine near nyquist, driven as the top level drives it
vdd vdd 0 {vdd}

* trk 2 cycles high in a 14-cycle conversion, cal low, both through the top level's buffers
vtrkpre trkpre 0 pulse(0 {vdd} 20n 0.1n 0.1n 71.33n 500n)
xtrkbuf trk trkpre vdd 0 sg13g2_buf_2
vcalpre calpre 0 0
xcalbuf cal calpre vdd 0 sg13g2_buf_2

* 968.75 khz, 31 cycles in 64 conversions, through 1 kohm
vsrc src 0 sin(0.25 0.1337 968.75k)
rsrc src vin 1k

* the dac held at mid-range behind its load
vdacsrc dacsrc 0 0.25
rdac dacsrc vdac 2.5k

xdut vdd 0 vin vdac vs trk cal sampler

* preamp input and the top level's wire loads
cpre vs 0 0.3p
cw_vs vs 0 30f
cw_vin vin 0 20f
cw_vdac vdac 0 30f
cw_trk trk 0 10f
cw_cal cal 0 10f

* With both switches open the operating point at ss_cold finds no level for the held node, so it starts
* at mid-range. The first two conversions are not read.
.ic v(vs)=0.25

.control
save vdd vs trk
tran 1n 33.1u
let vmid = v(vdd)[0] / 2
let amplitude = 0.1337
let omega = 2 * pi * 968.75k
let count = 64

* held samples 3 ns after each hold edge, after two conversions to charge the boot capacitors
let hold_time = vector(count)
let held = vector(count)
let valid = 1
let k = 0
while k < count
  let edge = k + 3
  let hold = 0
  meas tran hold when v(trk)=$&vmid fall=$&edge
  if hold le 0
    let valid = 0
  end
  let read = hold + 3n
  meas tran held_k find v(vs) at=$&read
  let hold_time[k] = hold
  let held[k] = held_k
  let k = k + 1
end

* The hold edges are 500 ns apart, so the 64 input phases are equally spaced over the circle
* (31 and 64 have no common factor) and sine, cosine, offset and harmonics are orthogonal.
let phase = omega * hold_time
let fund_sin = 2 * mean(held * sin(phase))
let fund_cos = 2 * mean(held * cos(phase))
let residual = held - mean(held) - fund_sin * sin(phase) - fund_cos * cos(phase)
let signal_rms = sqrt((fund_sin * fund_sin + fund_cos * fund_cos) / 2)
let error_rms = sqrt(mean(residual * residual))
let period_error_ps = 1e12 * vecmax(abs(hold_time[1,63] - hold_time[0,62] - 500n))

* second and third harmonics against the input's phase
let h2_sin = 2 * mean(residual * sin(2 * phase))
let h2_cos = 2 * mean(residual * cos(2 * phase))
let h3_sin = 2 * mean(residual * sin(3 * phase))
let h3_cos = 2 * mean(residual * cos(3 * phase))
let hd2_dbc = 20 * log10(sqrt(h2_sin * h2_sin + h2_cos * h2_cos) / (sqrt(2) * signal_rms))
let hd3_dbc = 20 * log10(sqrt(h3_sin * h3_sin + h3_cos * h3_cos) / (sqrt(2) * signal_rms))
let sndr_h23_db = 20 * log10(signal_rms / sqrt((h2_sin^2 + h2_cos^2 + h3_sin^2 + h3_cos^2) / 2))

* held = vin + square x^2 + cube x^3 - (lag_linear x + lag_square x^2) dvin/dt, x = vin - 0.25
* the harmonics in phase with the input are taken as static and those in quadrature as a tracking lag
let square_per_v = -2 * h2_cos / amplitude^2
let cube_per_v2 = -4 * h3_sin / amplitude^3
let lag_linear_ps_per_v = -1e12 * 2 * h2_sin / (amplitude^2 * omega)
let lag_square_ps_per_v2 = 1e12 * 4 * h3_cos / (amplitude^3 * omega)

if valid
  let sndr_db = 20 * log10(signal_rms / error_rms)
  print sndr_db sndr_h23_db hd2_dbc hd3_dbc period_error_ps
  print square_per_v cube_per_v2 lag_linear_ps_per_v lag_square_ps_per_v2
else
  echo "error: a hold edge was not found"
end
.endc
.end
