trials of bits 3, 4, 5 and 10 through the dac and preamp, error at the latch edge against each guard
vdd vdd 0 {vdd}
.include benches/fixtures.spice
xibias ibias 0 ibias_reference
vpd pd 0 0
vboost boost 0 0
vwake wake 0 0
xbias vdd 0 ibias pd boost wake vbp vcp vbt bias
xdac vdd 0 vbp vcp vdac b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n dac
cw_vdac vdac 0 60f

* the held sample 10 lsb above the new trial's final level
.param vtarget=0.3
vs vs 0 {vtarget}
xpre vdd 0 vs vdac vbt en outp outn preamp
xlatch vdd 0 outp outn 0 q q_n latch
ven en 0 {vdd}

* trial of bit k after bit k+1 was kept, its guard replacing the one of bit k+1, at 20 ns
* This rising step is the one that an under-settled dac and preamp would turn into a wrong keep.
* Bit 11 is kept above bits 3 to 5, so those steps start near mid-range.
.param p0=0 n0=0 p1=0 n1=0 p2=0 n2=0 p3=0 n3=0 p4=0 n4=0 p5=0 n5=0 p6=0 n6=0 p7=0 n7=0 p8=0 n8=0 p9=0 n9=0 p10=0 n10=0 p11=0 n11=0
vcode0 code0 0 pwl(0 {p0*vdd} 20n {p0*vdd} 20.1n {n0*vdd})
xdrvn0 b0_n code0 vdd 0 sg13g2_inv_1
xdrv0 b0 b0_n vdd 0 sg13g2_inv_1
vcode1 code1 0 pwl(0 {p1*vdd} 20n {p1*vdd} 20.1n {n1*vdd})
xdrvn1 b1_n code1 vdd 0 sg13g2_inv_1
xdrv1 b1 b1_n vdd 0 sg13g2_inv_1
vcode2 code2 0 pwl(0 {p2*vdd} 20n {p2*vdd} 20.1n {n2*vdd})
xdrvn2 b2_n code2 vdd 0 sg13g2_inv_1
xdrv2 b2 b2_n vdd 0 sg13g2_inv_1
vcode3 code3 0 pwl(0 {p3*vdd} 20n {p3*vdd} 20.1n {n3*vdd})
xdrvn3 b3_n code3 vdd 0 sg13g2_inv_1
xdrv3 b3 b3_n vdd 0 sg13g2_inv_1
vcode4 code4 0 pwl(0 {p4*vdd} 20n {p4*vdd} 20.1n {n4*vdd})
xdrvn4 b4_n code4 vdd 0 sg13g2_inv_1
xdrv4 b4 b4_n vdd 0 sg13g2_inv_1
vcode5 code5 0 pwl(0 {p5*vdd} 20n {p5*vdd} 20.1n {n5*vdd})
xdrvn5 b5_n code5 vdd 0 sg13g2_inv_1
xdrv5 b5 b5_n vdd 0 sg13g2_inv_1
vcode6 code6 0 pwl(0 {p6*vdd} 20n {p6*vdd} 20.1n {n6*vdd})
xdrvn6 b6_n code6 vdd 0 sg13g2_inv_1
xdrv6 b6 b6_n vdd 0 sg13g2_inv_1
vcode7 code7 0 pwl(0 {p7*vdd} 20n {p7*vdd} 20.1n {n7*vdd})
xdrvn7 b7_n code7 vdd 0 sg13g2_inv_1
xdrv7 b7 b7_n vdd 0 sg13g2_inv_1
vcode8 code8 0 pwl(0 {p8*vdd} 20n {p8*vdd} 20.1n {n8*vdd})
xdrvn8 b8_n code8 vdd 0 sg13g2_inv_1
xdrv8 b8 b8_n vdd 0 sg13g2_inv_1
vcode9 code9 0 pwl(0 {p9*vdd} 20n {p9*vdd} 20.1n {n9*vdd})
xdrvn9 b9_n code9 vdd 0 sg13g2_inv_1
xdrv9 b9 b9_n vdd 0 sg13g2_inv_1
vcode10 code10 0 pwl(0 {p10*vdd} 20n {p10*vdd} 20.1n {n10*vdd})
xdrvn10 b10_n code10 vdd 0 sg13g2_inv_1
xdrv10 b10 b10_n vdd 0 sg13g2_inv_1
vcode11 code11 0 pwl(0 {p11*vdd} 20n {p11*vdd} 20.1n {n11*vdd})
xdrvn11 b11_n code11 vdd 0 sg13g2_inv_1
xdrv11 b11 b11_n vdd 0 sg13g2_inv_1

.control
save vdac outp outn vs
let lsb = 0.3/1024
let i = 1
foreach bit 3 4 5 10
  if $bit eq 3
    alterparam p0 = 0
    alterparam n0 = 0
    alterparam p1 = 0
    alterparam n1 = 0
    alterparam p2 = 0
    alterparam n2 = 0
    alterparam p3 = 0
    alterparam n3 = 1
    alterparam p4 = 1
    alterparam n4 = 1
    alterparam p5 = 0
    alterparam n5 = 0
    alterparam p6 = 0
    alterparam n6 = 0
    alterparam p7 = 0
    alterparam n7 = 0
    alterparam p8 = 0
    alterparam n8 = 0
    alterparam p9 = 0
    alterparam n9 = 0
    alterparam p10 = 0
    alterparam n10 = 0
    alterparam p11 = 1
    alterparam n11 = 1
    let guard_lsb = 0.5
  end
  if $bit eq 4
    alterparam p0 = 0
    alterparam n0 = 0
    alterparam p1 = 1
    alterparam n1 = 0
    alterparam p2 = 0
    alterparam n2 = 0
    alterparam p3 = 0
    alterparam n3 = 0
    alterparam p4 = 0
    alterparam n4 = 1
    alterparam p5 = 1
    alterparam n5 = 1
    alterparam p6 = 0
    alterparam n6 = 0
    alterparam p7 = 0
    alterparam n7 = 0
    alterparam p8 = 0
    alterparam n8 = 0
    alterparam p9 = 0
    alterparam n9 = 0
    alterparam p10 = 0
    alterparam n10 = 0
    alterparam p11 = 1
    alterparam n11 = 1
    let guard_lsb = 0.5
  end
  if $bit eq 5
    alterparam p0 = 0
    alterparam n0 = 0
    alterparam p1 = 0
    alterparam n1 = 1
    alterparam p2 = 1
    alterparam n2 = 0
    alterparam p3 = 0
    alterparam n3 = 0
    alterparam p4 = 0
    alterparam n4 = 0
    alterparam p5 = 0
    alterparam n5 = 1
    alterparam p6 = 1
    alterparam n6 = 1
    alterparam p7 = 0
    alterparam n7 = 0
    alterparam p8 = 0
    alterparam n8 = 0
    alterparam p9 = 0
    alterparam n9 = 0
    alterparam p10 = 0
    alterparam n10 = 0
    alterparam p11 = 1
    alterparam n11 = 1
    let guard_lsb = 1.5
  end
  if $bit eq 10
    alterparam p0 = 0
    alterparam n0 = 1
    alterparam p1 = 1
    alterparam n1 = 1
    alterparam p2 = 1
    alterparam n2 = 0
    alterparam p3 = 0
    alterparam n3 = 0
    alterparam p4 = 0
    alterparam n4 = 1
    alterparam p5 = 1
    alterparam n5 = 0
    alterparam p6 = 0
    alterparam n6 = 1
    alterparam p7 = 1
    alterparam n7 = 0
    alterparam p8 = 0
    alterparam n8 = 0
    alterparam p9 = 0
    alterparam n9 = 0
    alterparam p10 = 0
    alterparam n10 = 1
    alterparam p11 = 1
    alterparam n11 = 1
    let guard_lsb = 44.5
  end
  set guard_now = "$&guard_lsb"

  * first pass finds the new trial's final level, second pass holds vs 10 lsb above it
  alterparam vtarget = 0.3
  reset
  tran 0.1n 130n
  meas tran vdac_final find v(vdac) at=125n
  let vnew = vdac_final + 10*lsb
  set held = "$&vnew"
  destroy all
  setplot const
  alterparam vtarget = $held
  reset
  tran 0.1n 130n
  let vnew = $held
  let lsb = 0.3/1024
  meas tran vdac_end find v(vdac) at=125n
  meas tran vdac_latch find v(vdac) at=37.9n
  let vod = v(outp) - v(outn)
  meas tran vod_end find vod at=125n
  meas tran vod_latch find vod at=37.9n
  let gain = vod_end / (vnew - vdac_end)
  let dac_error = (vdac_latch - vdac_end) / lsb
  let error = (vod_latch - vod_end) / gain / lsb
  let guard = $guard_now
  let margin = guard - abs(error)
  echo "gain_bit$bit = $&gain"
  echo "dac_error_lsb_bit$bit = $&dac_error"
  echo "error_lsb_bit$bit = $&error"
  echo "guard_lsb_bit$bit = $&guard"
  echo "margin_lsb_bit$bit = $&margin"
  set margin_$&i = "$&margin"
  destroy all
  setplot const
  let i = i + 1
end

* every error under its guard when the smallest margin is positive
let m3 = $margin_1
let m4 = $margin_2
let m5 = $margin_3
let m10 = $margin_4
let margin_min_lsb = min(min(m3, m4), min(m5, m10))
let settle_pass = margin_min_lsb gt 0
print margin_min_lsb settle_pass
.endc
.end
