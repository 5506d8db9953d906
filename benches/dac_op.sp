dac and bias margins to saturation, all bits on and all off
vdd vdd 0 {vdd}
.include benches/fixtures.spice
xibias ibias 0 ibias_reference
vpd pd 0 0
vboost boost 0 0
vwake wake 0 0
vcode code 0 0
xbias vdd 0 ibias pd boost wake vbp vcp vbt bias
xdac vdd 0 vbp vcp vdac b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n dac
xinv0 b0_n code vdd 0 sg13g2_inv_1
xbuf0 b0 b0_n vdd 0 sg13g2_inv_1
xinv1 b1_n code vdd 0 sg13g2_inv_1
xbuf1 b1 b1_n vdd 0 sg13g2_inv_1
xinv2 b2_n code vdd 0 sg13g2_inv_1
xbuf2 b2 b2_n vdd 0 sg13g2_inv_1
xinv3 b3_n code vdd 0 sg13g2_inv_1
xbuf3 b3 b3_n vdd 0 sg13g2_inv_1
xinv4 b4_n code vdd 0 sg13g2_inv_1
xbuf4 b4 b4_n vdd 0 sg13g2_inv_1
xinv5 b5_n code vdd 0 sg13g2_inv_1
xbuf5 b5 b5_n vdd 0 sg13g2_inv_1
xinv6 b6_n code vdd 0 sg13g2_inv_1
xbuf6 b6 b6_n vdd 0 sg13g2_inv_1
xinv7 b7_n code vdd 0 sg13g2_inv_1
xbuf7 b7 b7_n vdd 0 sg13g2_inv_1
xinv8 b8_n code vdd 0 sg13g2_inv_1
xbuf8 b8 b8_n vdd 0 sg13g2_inv_1
xinv9 b9_n code vdd 0 sg13g2_inv_1
xbuf9 b9 b9_n vdd 0 sg13g2_inv_1
xinv10 b10_n code vdd 0 sg13g2_inv_1
xbuf10 b10 b10_n vdd 0 sg13g2_inv_1
xinv11 b11_n code vdd 0 sg13g2_inv_1
xbuf11 b11 b11_n vdd 0 sg13g2_inv_1

.control
let lowest = 1e6
foreach level 0 1
  if $level = 1
    alter vcode dc = $&supply
  end
  op
  let supply = v(vdd)
  foreach dev n.xdac.xs0a.xa.xm.nsg13_lv_pmos n.xdac.xs1a.xa.xm.nsg13_lv_pmos n.xdac.xs2a.xa.xa.xm.nsg13_lv_pmos n.xdac.xs3a.xa.xa.xa.xm.nsg13_lv_pmos n.xdac.xs4a.xa.xa.xa.xa.xm.nsg13_lv_pmos n.xdac.xs5a.xa.xa.xa.xa.xa.xm.nsg13_lv_pmos n.xdac.xs6a.xa.xa.xa.xa.xa.xm.nsg13_lv_pmos n.xdac.xms7.nsg13_lv_pmos n.xdac.xms8.nsg13_lv_pmos n.xdac.xms9.nsg13_lv_pmos n.xdac.xms10.nsg13_lv_pmos n.xdac.xms11.nsg13_lv_pmos n.xdac.xmsp.nsg13_lv_pmos n.xdac.xmc0.nsg13_lv_pmos n.xdac.xmc1.nsg13_lv_pmos n.xdac.xmc2.nsg13_lv_pmos n.xdac.xmc3.nsg13_lv_pmos n.xdac.xmc4.nsg13_lv_pmos n.xdac.xmc5.nsg13_lv_pmos n.xdac.xmc6.nsg13_lv_pmos n.xdac.xmc7.nsg13_lv_pmos n.xdac.xmc8.nsg13_lv_pmos n.xdac.xmc9.nsg13_lv_pmos n.xdac.xmc10.nsg13_lv_pmos n.xdac.xmc11.nsg13_lv_pmos n.xdac.xmcp.nsg13_lv_pmos n.xbias.xmref.nsg13_lv_nmos n.xbias.xmbp.nsg13_lv_nmos n.xbias.xmdp.nsg13_lv_pmos n.xbias.xmcpd.nsg13_lv_pmos n.xbias.xmcpsink.nsg13_lv_nmos n.xbias.xmtail.nsg13_lv_pmos n.xbias.xmtailsink.nsg13_lv_nmos
    let margin = 1000 * (abs(@{$dev}[vds]) - abs(@{$dev}[vdss]))
    if $&margin < $&lowest
      let lowest = margin
      set lowest_device = $dev
    end
  end
end
let x_on = vector(12)
let x_on[0] = v(xdac.x0)
let x_on[1] = v(xdac.x1)
let x_on[2] = v(xdac.x2)
let x_on[3] = v(xdac.x3)
let x_on[4] = v(xdac.x4)
let x_on[5] = v(xdac.x5)
let x_on[6] = v(xdac.x6)
let x_on[7] = v(xdac.x7)
let x_on[8] = v(xdac.x8)
let x_on[9] = v(xdac.x9)
let x_on[10] = v(xdac.x10)
let x_on[11] = v(xdac.x11)
let x_max_v = vecmax(x_on)
echo "lowest margin at $lowest_device"
let min_margin_mv = lowest
print min_margin_mv x_max_v
.endc
.end
