sampler held value against a straight line over 30 inputs, and hold droop
vdd vdd 0 {vdd}

* trk 2 cycles high in a 14-cycle conversion
vtrkpre trkpre 0 pulse(0 {vdd} 20n 0.1n 0.1n 71.33n 500n)
xtrkbuf trk trkpre vdd 0 sg13g2_buf_2
vcal cal 0 0

* 30 inputs through 1 kohm, stepped 2 ns before tracking
vsrc src 0 pwl(0 0.1 518n 0.100000 518.1n 0.110345 1018n 0.110345 1018.1n 0.120690
+ 1518n 0.120690 1518.1n 0.131034 2018n 0.131034 2018.1n 0.141379 2518n 0.141379 2518.1n 0.151724
+ 3018n 0.151724 3018.1n 0.162069 3518n 0.162069 3518.1n 0.172414 4018n 0.172414 4018.1n 0.182759
+ 4518n 0.182759 4518.1n 0.193103 5018n 0.193103 5018.1n 0.203448 5518n 0.203448 5518.1n 0.213793
+ 6018n 0.213793 6018.1n 0.224138 6518n 0.224138 6518.1n 0.234483 7018n 0.234483 7018.1n 0.244828
+ 7518n 0.244828 7518.1n 0.255172 8018n 0.255172 8018.1n 0.265517 8518n 0.265517 8518.1n 0.275862
+ 9018n 0.275862 9018.1n 0.286207 9518n 0.286207 9518.1n 0.296552 10018n 0.296552 10018.1n 0.306897
+ 10518n 0.306897 10518.1n 0.317241 11018n 0.317241 11018.1n 0.327586
+ 11518n 0.327586 11518.1n 0.337931 12018n 0.337931 12018.1n 0.348276
+ 12518n 0.348276 12518.1n 0.358621 13018n 0.358621 13018.1n 0.368966
+ 13518n 0.368966 13518.1n 0.379310 14018n 0.379310 14018.1n 0.389655
+ 14518n 0.389655 14518.1n 0.400000)
rsrc src vin 1k
rsrcbare src vinbare 1k
* the dac sits near the sample for most decisions
rdac src vdac 2.5k

xdut vdd 0 vin vdac vs trk cal sampler
xbare vdd 0 vinbare vdac vsbare trk cal sampler

* the preamp loads the held node and turns on one gate delay after the hold edge
.include benches/fixtures.spice
xibias ibias 0 ibias_reference
vpd pd 0 0
vboost boost 0 0
vwake wake 0 0
xbias vdd 0 ibias pd boost wake vbp vcp vbt bias
xen pen trk vdd 0 sg13g2_inv_1
xpre vdd 0 vs vdac vbt pen outp outn preamp
xlatch vdd 0 outp outn 0 q q_n latch

.control
save vdd vs vsbare src trk pen
tran 0.5n 15020n
let vmid = v(vdd)[0] / 2
let lsb = 0.3 / 1024
let count = 30
let input = vector(count)
let held = vector(count)
let heldbare = vector(count)
let droop = vector(count)
let droopbare = vector(count)

* held values 5 ns after each hold edge and before the next tracking
let k = 0
while k < count
  let edge = k + 1
  meas tran hold when v(trk)=$&vmid fall=$&edge
  let early = hold + 5n
  let late = hold + 427n
  meas tran vin_k find v(src) at=$&early
  meas tran vs_early find v(vs) at=$&early
  meas tran vs_late find v(vs) at=$&late
  meas tran bare_early find v(vsbare) at=$&early
  meas tran bare_late find v(vsbare) at=$&late
  let input[k] = vin_k
  let held[k] = vs_early
  let heldbare[k] = bare_early
  let droop[k] = vs_late - vs_early
  let droopbare[k] = bare_late - bare_early
  let k = k + 1
end

* least-squares line through all points
let xm = mean(input)
let ym = mean(held)
let slope = mean((input - xm) * (held - ym)) / mean((input - xm) * (input - xm))
let residual = held - ym - slope * (input - xm)
let lin_dev_lsb = vecmax(abs(residual)) / lsb
let ymbare = mean(heldbare)
let slopebare = mean((input - xm) * (heldbare - ymbare)) / mean((input - xm) * (input - xm))
let residualbare = heldbare - ymbare - slopebare * (input - xm)
let lin_dev_bare_lsb = vecmax(abs(residualbare)) / lsb
let droop_uv = 1e6 * vecmax(abs(droop))
let droop_bare_uv = 1e6 * vecmax(abs(droopbare))
let gain_error_pct = 100 * (slope - 1)
let offset_mv = 1e3 * (ym - xm)

print lin_dev_lsb lin_dev_bare_lsb droop_uv droop_bare_uv gain_error_pct offset_mv
.endc
.end
