dac node noise from 1 khz to 50 mhz at vdac near 0.25 v and 0.38 v, bias, sources and load
vdd vdd 0 {vdd}
.include benches/fixtures.spice
xibias ibias 0 ibias_reference
vpd pd 0 0
vboost boost 0 0
vwake wake 0 0
xbias vdd 0 ibias pd boost wake vbp vcp vbt bias
xdac vdd 0 vbp vcp vdac b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n dac
xload vdac 0 cap_cmim w=18.2u l=18.2u

* noise input of the .noise command only, not connected to the converter
vinput input 0 dc 0 ac 1
rinput input 0 1k

* bit drivers
vcode0 code0 0 0
xinv0 b0_n code0 vdd 0 sg13g2_inv_1
xbuf0 b0 b0_n vdd 0 sg13g2_inv_1
vcode1 code1 0 0
xinv1 b1_n code1 vdd 0 sg13g2_inv_1
xbuf1 b1 b1_n vdd 0 sg13g2_inv_1
vcode2 code2 0 0
xinv2 b2_n code2 vdd 0 sg13g2_inv_1
xbuf2 b2 b2_n vdd 0 sg13g2_inv_1
vcode3 code3 0 0
xinv3 b3_n code3 vdd 0 sg13g2_inv_1
xbuf3 b3 b3_n vdd 0 sg13g2_inv_1
vcode4 code4 0 0
xinv4 b4_n code4 vdd 0 sg13g2_inv_1
xbuf4 b4 b4_n vdd 0 sg13g2_inv_1
vcode5 code5 0 0
xinv5 b5_n code5 vdd 0 sg13g2_inv_1
xbuf5 b5 b5_n vdd 0 sg13g2_inv_1
vcode6 code6 0 0
xinv6 b6_n code6 vdd 0 sg13g2_inv_1
xbuf6 b6 b6_n vdd 0 sg13g2_inv_1
vcode7 code7 0 0
xinv7 b7_n code7 vdd 0 sg13g2_inv_1
xbuf7 b7 b7_n vdd 0 sg13g2_inv_1
vcode8 code8 0 0
xinv8 b8_n code8 vdd 0 sg13g2_inv_1
xbuf8 b8 b8_n vdd 0 sg13g2_inv_1
vcode9 code9 0 0
xinv9 b9_n code9 vdd 0 sg13g2_inv_1
xbuf9 b9 b9_n vdd 0 sg13g2_inv_1
vcode10 code10 0 0
xinv10 b10_n code10 vdd 0 sg13g2_inv_1
xbuf10 b10 b10_n vdd 0 sg13g2_inv_1
vcode11 code11 0 0
xinv11 b11_n code11 vdd 0 sg13g2_inv_1
xbuf11 b11 b11_n vdd 0 sg13g2_inv_1

* lone poly resistors against ideal ones of the same value
iprobe 0 probe dc 1u ac 1
xprobe probe 0 0 rppd w=2u l=19.1u b=0
iideal 0 ideal dc 1u ac 1
rideal ideal 0 2500
ihigh 0 high dc 1n ac 1
xhigh high 0 0 rhigh w=0.5u l=73u b=0
ihighideal 0 highideal dc 1n ac 1
rhighideal highideal 0 200k

.control
op
let supply = v(vdd)
set supply = $&supply

* near 0.25 V
alter vcode11 dc = $supply
alter vcode7 dc = $supply
alter vcode5 dc = $supply
alter vcode3 dc = $supply
op
let vdac_025 = v(vdac)
noise v(vdac) vinput dec 20 1k 50meg
let noise_025_uv = 1e6 * onoise_total
set noise_025 = $&noise_025_uv

* near 0.38 V
alter vcode7 dc = 0
alter vcode10 dc = $supply
alter vcode9 dc = $supply
alter vcode0 dc = $supply
op
let vdac_038 = v(vdac)
noise v(vdac) vinput dec 20 1k 50meg
let noise_038_uv = 1e6 * onoise_total
set noise_038 = $&noise_038_uv

* poly resistor thermal noise against an ideal resistor
op
let ratio_low = v(ideal) / v(probe)
let ratio_high = v(highideal) / v(high)
set ratio_low = $&ratio_low
set ratio_high = $&ratio_high
noise v(probe) iprobe lin 2 1meg 2meg
setplot previous
let density = onoise_spectrum[0]
set density_probe = $&density
noise v(ideal) iideal lin 2 1meg 2meg
setplot previous
let density = onoise_spectrum[0]
set density_ideal = $&density
noise v(high) ihigh lin 2 1meg 2meg
setplot previous
let density = onoise_spectrum[0]
set density_high = $&density
noise v(highideal) ihighideal lin 2 1meg 2meg
setplot previous
let density = onoise_spectrum[0]
set density_highideal = $&density

setplot const
let noise_025_uv = $noise_025
let noise_038_uv = $noise_038
let dac_noise_uv = max(noise_025_uv, noise_038_uv)
let rppd_noise_ratio = sqrt(($density_probe / $density_ideal)^2 * $ratio_low)
let rhigh_noise_ratio = sqrt(($density_high / $density_highideal)^2 * $ratio_high)
print noise_025_uv noise_038_uv dac_noise_uv
print rppd_noise_ratio rhigh_noise_ratio
.endc
.end
