dac and bias margins to saturation with vdac held at 0.44 v, all bits on and all off
vdd vdd 0 {vdd}
.include benches/fixtures.spice
xibias ibias 0 ibias_reference
vpd pd 0 0
vboost boost 0 0
vwake wake 0 0
vcode code 0 0
vhold vdac 0 0.44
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
* diode-connected devices are saturated by their connection and are not listed
* (in weak inversion at 125 C the model's vdss lies above their vgs)
set sources = ( xs0a.xa.xm xs1a.xa.xm xs2a.xa.xa.xm xs3a.xa.xa.xa.xm xs4a.xa.xa.xa.xa.xm xs5a.xa.xa.xa.xa.xa.xm xs6a.xa.xa.xa.xa.xa.xm xms7 xms8 xms9 xms10 xms11 xmsp )
set cascodes = ( xmc0 xmc1 xmc2 xmc3 xmc4 xmc5 xmc6 xmc7 xmc8 xmc9 xmc10 xmc11 xmcp )
set bias_nmos = ( xmref xmbp xmcpsink xmtailsink xmbpc xmcpc xmtailc )
let lowest = 1e6
let x_max_v = 0
foreach level 0 1
  op
  if $level = 1
    let supply = v(vdd)
    alter vcode dc = $&supply
    op
  end
  foreach dev $sources $cascodes
    let margin = 1000 * (abs(@n.xdac.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.xdac.{$dev}.nsg13_lv_pmos[vdss]))
    if $&margin < $&lowest
      let lowest = margin
      set lowest_device = xdac.$dev
    end
  end
  foreach dev $bias_nmos
    let margin = 1000 * (@n.xbias.{$dev}.nsg13_lv_nmos[vds] - @n.xbias.{$dev}.nsg13_lv_nmos[vdss])
    if $&margin < $&lowest
      let lowest = margin
      set lowest_device = xbias.$dev
    end
  end
  foreach node x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 xp
    let x = v(xdac.$node)
    if $&x > $&x_max_v
      let x_max_v = x
    end
  end
end
setplot const
echo "lowest margin at $lowest_device"
let margin_min_mv = lowest
print margin_min_mv x_max_v
.endc
.end
