bias wake from power-down with the boost, full-scale settling and power-down current
vdd vdd 0 {vdd}
vlogic logic 0 {vdd}
.include benches/fixtures.spice
xibias ibias 0 ibias_reference
xbias vdd 0 ibias pd boost wake vbp vcp vbt bias
xdac vdd 0 vbp vcp vdac b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n dac
xload vdac 0 cap_cmim w=18.2u l=18.2u

* every bit on, drivers on their own supply so that vdd carries bias and dac alone
xinv0 b0_n logic logic 0 sg13g2_inv_1
xbuf0 b0 b0_n logic 0 sg13g2_inv_1
xinv1 b1_n logic logic 0 sg13g2_inv_1
xbuf1 b1 b1_n logic 0 sg13g2_inv_1
xinv2 b2_n logic logic 0 sg13g2_inv_1
xbuf2 b2 b2_n logic 0 sg13g2_inv_1
xinv3 b3_n logic logic 0 sg13g2_inv_1
xbuf3 b3 b3_n logic 0 sg13g2_inv_1
xinv4 b4_n logic logic 0 sg13g2_inv_1
xbuf4 b4 b4_n logic 0 sg13g2_inv_1
xinv5 b5_n logic logic 0 sg13g2_inv_1
xbuf5 b5 b5_n logic 0 sg13g2_inv_1
xinv6 b6_n logic logic 0 sg13g2_inv_1
xbuf6 b6 b6_n logic 0 sg13g2_inv_1
xinv7 b7_n logic logic 0 sg13g2_inv_1
xbuf7 b7 b7_n logic 0 sg13g2_inv_1
xinv8 b8_n logic logic 0 sg13g2_inv_1
xbuf8 b8 b8_n logic 0 sg13g2_inv_1
xinv9 b9_n logic logic 0 sg13g2_inv_1
xbuf9 b9 b9_n logic 0 sg13g2_inv_1
xinv10 b10_n logic logic 0 sg13g2_inv_1
xbuf10 b10 b10_n logic 0 sg13g2_inv_1
xinv11 b11_n logic logic 0 sg13g2_inv_1
xbuf11 b11 b11_n logic 0 sg13g2_inv_1

* power-down falls at 1 us, boost held for 0.21 us
vpd_in pd_in 0 pwl(0 0 999.9n 0 1000n {vdd})
vboost_in boost_in 0 pwl(0 {vdd} 999.9n {vdd} 1000n 0 1209.9n 0 1210n {vdd})
xpd pd pd_in logic 0 sg13g2_inv_1
xboost boost boost_in logic 0 sg13g2_inv_1

.control
save v(vdac) v(vbp) v(pd) v(vdd) i(vdd)
tran 0.1n 4u 0 2n
meas tran supply avg v(vdd) from=0 to=0.9u
let threshold = supply / 2
meas tran t_wake when v(pd)=threshold fall=1
meas tran idd_pd avg i(vdd) from=0.5u to=0.95u
meas tran idd_on avg i(vdd) from=3.5u to=4u
meas tran fullscale_final avg v(vdac) from=3.8u to=4u
meas tran vbp_final avg v(vbp) from=3.8u to=4u
let fs_error = abs(v(vdac) / fullscale_final - 1)
let vbp_error = abs(v(vbp) / vbp_final - 1)
meas tran fs_last when fs_error=2e-4 cross=last from=1u to=3.8u
meas tran vbp_last when vbp_error=2e-4 cross=last from=1u to=3.8u
meas tran fs_at_half find fs_error at=1.5u
let vbp_settle_ns = 1e9 * (fs_last - t_wake)
let vbp_node_settle_ns = 1e9 * (vbp_last - t_wake)
let fullscale_error_pct_05us = 100 * fs_at_half
let pd_current_ua = -1e6 * idd_pd
let power_uw = -1e6 * idd_on * supply
print vbp_settle_ns vbp_node_settle_ns fullscale_error_pct_05us pd_current_ua power_uw
.endc
.end
