bias wake from power-down with the wake replica and filter bypass, full-scale error and settling, bias power and power-down current
vdd vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vlogic logic 0 {vdd}
.include benches/fixtures.spice
xibias ibias 0 ibias_reference
xbias vdd_bias 0 ibias pd boost wake vbp vcp vbt bias
xdac vdd 0 vbp vcp vdac b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n dac
xload vdac 0 cap_cmim w=18.2u l=18.2u

* bit drivers on their own supply, so that vdd and vdd_bias carry the dac and the bias alone
vcode code 0 {vdd}
xinv0 b0_n code logic 0 sg13g2_inv_1
xbuf0 b0 b0_n logic 0 sg13g2_inv_1
xinv1 b1_n code logic 0 sg13g2_inv_1
xbuf1 b1 b1_n logic 0 sg13g2_inv_1
xinv2 b2_n code logic 0 sg13g2_inv_1
xbuf2 b2 b2_n logic 0 sg13g2_inv_1
xinv3 b3_n code logic 0 sg13g2_inv_1
xbuf3 b3 b3_n logic 0 sg13g2_inv_1
xinv4 b4_n code logic 0 sg13g2_inv_1
xbuf4 b4 b4_n logic 0 sg13g2_inv_1
xinv5 b5_n code logic 0 sg13g2_inv_1
xbuf5 b5 b5_n logic 0 sg13g2_inv_1
xinv6 b6_n code logic 0 sg13g2_inv_1
xbuf6 b6 b6_n logic 0 sg13g2_inv_1
xinv7 b7_n code logic 0 sg13g2_inv_1
xbuf7 b7 b7_n logic 0 sg13g2_inv_1
xinv8 b8_n code logic 0 sg13g2_inv_1
xbuf8 b8 b8_n logic 0 sg13g2_inv_1
xinv9 b9_n code logic 0 sg13g2_inv_1
xbuf9 b9 b9_n logic 0 sg13g2_inv_1
xinv10 b10_n code logic 0 sg13g2_inv_1
xbuf10 b10 b10_n logic 0 sg13g2_inv_1
xinv11 b11_n code logic 0 sg13g2_inv_1
xbuf11 b11 b11_n logic 0 sg13g2_inv_1

* power-down released at 1 us, boost for 6 cycles and wake for the 14-cycle count after it
* the dc values are the settled state that the operating points use
vpd_in pd_in 0 dc {vdd} pwl(0 0 999.9n 0 1000n {vdd})
vboost_in boost_in 0 dc {vdd} pwl(0 {vdd} 999.9n {vdd} 1000n 0 1214.2n 0 1214.3n {vdd})
vwake_in wake_in 0 dc {vdd} pwl(0 {vdd} 999.9n {vdd} 1000n 0 1499.9n 0 1500n {vdd})
xpd pd pd_in logic 0 sg13g2_inv_1
xboost boost boost_in logic 0 sg13g2_inv_1
xwake wake wake_in logic 0 sg13g2_inv_1

.control
* settled pedestal and full scale
alter vcode dc = 0
op
let vdac_ped = v(vdac)
set vdac_ped = $&vdac_ped
let supply = v(vdd)
alter vcode dc = $&supply
op
let vdac_all = v(vdac)
set vdac_all = $&vdac_all
let bias_power_uw = -1e6 * i(vbias_supply) * v(vdd)
set bias_power_uw = $&bias_power_uw

save v(vdac) v(vbp) v(pd) v(vdd) i(vdd) i(vbias_supply)
tran 0.1n 6u 0 2n
let full_scale = $vdac_all - $vdac_ped
let fs_error = abs(v(vdac) - $vdac_all) / full_scale
meas tran supply avg v(vdd) from=0 to=0.9u
let threshold = supply / 2
meas tran t_wake when v(pd)=threshold fall=1
meas tran idd_pd avg i(vdd) from=0.5u to=0.95u
meas tran ibias_pd avg i(vbias_supply) from=0.5u to=0.95u
meas tran fs_worst_after max fs_error from=1.5u to=6u
let fs_error_pct_05us = 100 * fs_worst_after
let pd_current_ua = -1e6 * (idd_pd + ibias_pd)
set fs_error_pct_05us = $&fs_error_pct_05us
set pd_current_ua = $&pd_current_ua

* settling time, the first point of a 20 ns grid after which the error stays under 0.02%
let t_check = 1u
let settled = 0
repeat 250
  if settled = 0
    meas tran error_tail max fs_error from=$&t_check to=6u
    if error_tail < 2e-4
      let settled = 1
      let fs_settle_ns = 1e9 * (t_check - t_wake)
      set fs_settle_ns = $&fs_settle_ns
    end
  end
  let t_check = t_check + 20n
end

setplot const
let fs_error_pct_05us = $fs_error_pct_05us
let pd_current_ua = $pd_current_ua
let bias_power_uw = $bias_power_uw
print fs_error_pct_05us pd_current_ua bias_power_uw
if $?fs_settle_ns
  let fs_settle_ns = $fs_settle_ns
  print fs_settle_ns
else
  echo "full scale not settled to 0.02% within 5 us of the wake"
end
.endc
.end
