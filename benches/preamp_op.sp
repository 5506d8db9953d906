preamp gain, pole, input capacitance, supply current and saturation margins at inputs from 0.06 to 0.44 V

vdd vdd 0 {vdd}

* bias from the reference current
.include benches/fixtures.spice
xibias ibias 0 ibias_reference
vpd pd 0 0
vboost boost 0 0
vwake wake 0 0
xbias vdd 0 ibias pd boost wake vbp vcp vbt bias

* preamp on its own supply, so its current reads apart
vddp vddp 0 {vdd}
ven en 0 {vdd}
vcm cm 0 0.25
vp inp cm dc 0 ac 0.5
vn inn cm dc 0 ac -0.5
xdut vddp 0 inp inn vbt en outp outn preamp

* latch load, held in reset as it is while the preamp settles
vlen len 0 0
xload vdd 0 outp outn len q q_n latch
xq qi q vdd 0 sg13g2_inv_1
xqn qni q_n vdd 0 sg13g2_inv_1

.control
set tags = ( _006 _0078 _010 _025 _040 _044 )
let gain_min = 1e3
let margin_min = 1e3
let bw_min = 1e12
let i = 1
foreach vc 0.06 0.078 0.1 0.25 0.4 0.44
  set tag = $tags[$&i]
  alter vcm dc=$vc
  op

  * saturation margins of every device meant to be saturated
  * The diodes are saturated by construction, and the tail switch and XMx are switches.
  * These read device parameters, so the bench runs with --schematic.
  let m_tail = v(vddp) - v(xdut.tail) - @n.xdut.xmtail.nsg13_lv_pmos[vdss]
  let m_1 = v(xdut.cs) - v(outn) - @n.xdut.xm1.nsg13_lv_pmos[vdss]
  let m_2 = v(xdut.cs) - v(outp) - @n.xdut.xm2.nsg13_lv_pmos[vdss]
  let m_s1 = v(outn) - @n.xdut.xms1.nsg13_lv_nmos[vdss]
  let m_s2 = v(outp) - @n.xdut.xms2.nsg13_lv_nmos[vdss]
  let m_leg = v(vddp) - v(xdut.na) - @n.xdut.xmleg.nsg13_lv_pmos[vdss]
  let m_tn = v(xdut.vtl) - @n.xdut.xmtn.nsg13_lv_nmos[vdss]
  let m_lb = v(vddp) - v(xdut.nb) - @n.xdut.xmlb.nsg13_lv_pmos[vdss]
  let m = 1000*min(min(min(m_tail, m_1), min(m_2, m_s1)), min(min(m_s2, m_leg), min(m_tn, m_lb)))
  let idd = -i(vddp)*1e6
  let level = v(outp)
  set m_now = "$&m"
  echo "margin_mv$tag = $&m"
  echo "out_v$tag = $&level"
  echo "idd_ua$tag = $&idd"
  destroy all

  ac dec 20 1e3 1e10
  let gl = mag(v(outp,outn))
  let g0 = gl[0]
  let g3 = g0/sqrt(2)
  meas ac bw_hz when gl=g3 fall=1
  let bw_mhz = bw_hz/1e6
  let cin = abs(imag(i(vp)))/(2*pi*frequency*0.5)
  meas ac cin_farad find cin at=1e6
  let cin_ff = cin_farad*1e15
  echo "gain$tag = $&g0"
  echo "bw_mhz$tag = $&bw_mhz"
  echo "cin_ff$tag = $&cin_ff"
  set g_now = "$&g0"
  set bw_now = "$&bw_mhz"
  destroy all
  setplot const
  let g = $g_now
  let bw = $bw_now
  let m = $m_now
  let gain_min = min(gain_min, g)
  let margin_min = min(margin_min, m)
  let bw_min = min(bw_min, bw)
  let i = i + 1
end
let margin_min_mv = margin_min
let bw_min_mhz = bw_min
print gain_min margin_min_mv bw_min_mhz
.endc
.end
