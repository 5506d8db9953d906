bit-10 trial through the dac and preamp, error at the latch edge against the guard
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

* trial after bit 11 was kept: code 0x8a6 (bit 11 and its guard) steps to 0xc53 (bits 11, 10 and guard 10)
* at 100 ns, the rising step that an under-settled dac would turn into a wrong keep
vcode0 code0 0 pwl(0 {0*vdd} 100n {0*vdd} 100.1n {1*vdd})
xdrvn0 b0_n code0 vdd 0 sg13g2_inv_1
xdrv0 b0 b0_n vdd 0 sg13g2_inv_1
vcode1 code1 0 {1*vdd}
xdrvn1 b1_n code1 vdd 0 sg13g2_inv_1
xdrv1 b1 b1_n vdd 0 sg13g2_inv_1
vcode2 code2 0 pwl(0 {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
xdrvn2 b2_n code2 vdd 0 sg13g2_inv_1
xdrv2 b2 b2_n vdd 0 sg13g2_inv_1
vcode3 code3 0 {0*vdd}
xdrvn3 b3_n code3 vdd 0 sg13g2_inv_1
xdrv3 b3 b3_n vdd 0 sg13g2_inv_1
vcode4 code4 0 pwl(0 {0*vdd} 100n {0*vdd} 100.1n {1*vdd})
xdrvn4 b4_n code4 vdd 0 sg13g2_inv_1
xdrv4 b4 b4_n vdd 0 sg13g2_inv_1
vcode5 code5 0 pwl(0 {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
xdrvn5 b5_n code5 vdd 0 sg13g2_inv_1
xdrv5 b5 b5_n vdd 0 sg13g2_inv_1
vcode6 code6 0 pwl(0 {0*vdd} 100n {0*vdd} 100.1n {1*vdd})
xdrvn6 b6_n code6 vdd 0 sg13g2_inv_1
xdrv6 b6 b6_n vdd 0 sg13g2_inv_1
vcode7 code7 0 pwl(0 {1*vdd} 100n {1*vdd} 100.1n {0*vdd})
xdrvn7 b7_n code7 vdd 0 sg13g2_inv_1
xdrv7 b7 b7_n vdd 0 sg13g2_inv_1
vcode8 code8 0 {0*vdd}
xdrvn8 b8_n code8 vdd 0 sg13g2_inv_1
xdrv8 b8 b8_n vdd 0 sg13g2_inv_1
vcode9 code9 0 {0*vdd}
xdrvn9 b9_n code9 vdd 0 sg13g2_inv_1
xdrv9 b9 b9_n vdd 0 sg13g2_inv_1
vcode10 code10 0 pwl(0 {0*vdd} 100n {0*vdd} 100.1n {1*vdd})
xdrvn10 b10_n code10 vdd 0 sg13g2_inv_1
xdrv10 b10 b10_n vdd 0 sg13g2_inv_1
vcode11 code11 0 {1*vdd}
xdrvn11 b11_n code11 vdd 0 sg13g2_inv_1
xdrv11 b11 b11_n vdd 0 sg13g2_inv_1

.control
save vdac outp outn vs
* first pass finds the new trial's final level, second pass holds vs 10 lsb above it
alterparam vtarget = 0.3
reset
tran 0.1n 400n
meas tran vdac_final find v(vdac) at=390n
let vnew = vdac_final + 10*0.3/1024
set held = "$&vnew"
alterparam vtarget = $&vnew
reset
tran 0.1n 400n
let lsb = 0.3/1024
let vnew = $held
meas tran vdac_end find v(vdac) at=390n
meas tran vdac_latch find v(vdac) at=117.9n
let vod = v(outp) - v(outn)
meas tran vod_end find vod at=390n
meas tran vod_latch find vod at=117.9n
let gain = vod_end / (vnew - vdac_end)
let dac_error_lsb = (vdac_latch - vdac_end) / lsb
let preamp_error_lsb = (vod_latch - vod_end) / gain / lsb
let guard_lsb = 44.5
let margin_lsb = guard_lsb - abs(preamp_error_lsb)
print gain dac_error_lsb preamp_error_lsb guard_lsb margin_lsb
.endc
.end
