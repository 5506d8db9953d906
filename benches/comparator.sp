comparator offset through the sampler, bias and dac, including the preamp turn-on kick, at dac codes near 0.1, 0.25 and 0.4 V

.param vc=0.25 dv=0
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 c8=0 c9=0 c10=0 c11=0
vdd vdd 0 {vdd}

* bias from the reference current
.include benches/fixtures.spice
xibias ibias 0 ibias_reference
vpd pd 0 0
vboost boost 0 0
vwake wake 0 0
xbias vdd 0 ibias pd boost wake vbp vcp vbt bias

* dac at a fixed code, its switches driven through stdcells
xdac vdd 0 vbp vcp vdac b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n dac
cw_vdac vdac 0 60f
vcode0 code0 0 {c0*vdd}
xdrvn0 b0_n code0 vdd 0 sg13g2_inv_1
xdrv0 b0 b0_n vdd 0 sg13g2_inv_1
vcode1 code1 0 {c1*vdd}
xdrvn1 b1_n code1 vdd 0 sg13g2_inv_1
xdrv1 b1 b1_n vdd 0 sg13g2_inv_1
vcode2 code2 0 {c2*vdd}
xdrvn2 b2_n code2 vdd 0 sg13g2_inv_1
xdrv2 b2 b2_n vdd 0 sg13g2_inv_1
vcode3 code3 0 {c3*vdd}
xdrvn3 b3_n code3 vdd 0 sg13g2_inv_1
xdrv3 b3 b3_n vdd 0 sg13g2_inv_1
vcode4 code4 0 {c4*vdd}
xdrvn4 b4_n code4 vdd 0 sg13g2_inv_1
xdrv4 b4 b4_n vdd 0 sg13g2_inv_1
vcode5 code5 0 {c5*vdd}
xdrvn5 b5_n code5 vdd 0 sg13g2_inv_1
xdrv5 b5 b5_n vdd 0 sg13g2_inv_1
vcode6 code6 0 {c6*vdd}
xdrvn6 b6_n code6 vdd 0 sg13g2_inv_1
xdrv6 b6 b6_n vdd 0 sg13g2_inv_1
vcode7 code7 0 {c7*vdd}
xdrvn7 b7_n code7 vdd 0 sg13g2_inv_1
xdrv7 b7 b7_n vdd 0 sg13g2_inv_1
vcode8 code8 0 {c8*vdd}
xdrvn8 b8_n code8 vdd 0 sg13g2_inv_1
xdrv8 b8 b8_n vdd 0 sg13g2_inv_1
vcode9 code9 0 {c9*vdd}
xdrvn9 b9_n code9 vdd 0 sg13g2_inv_1
xdrv9 b9 b9_n vdd 0 sg13g2_inv_1
vcode10 code10 0 {c10*vdd}
xdrvn10 b10_n code10 vdd 0 sg13g2_inv_1
xdrv10 b10 b10_n vdd 0 sg13g2_inv_1
vcode11 code11 0 {c11*vdd}
xdrvn11 b11_n code11 vdd 0 sg13g2_inv_1
xdrv11 b11 b11_n vdd 0 sg13g2_inv_1

* input through 1 kohm onto the sampler, tracking from 0.5 ns to the hold edge at 8.5 ns
* The held node starts at the input level, so 8 ns of tracking is enough.
vin src 0 {vc + dv}
rin src vin 1k
vtrk trk0 0 pwl(0 0 0.5n 0 0.6n {vdd} 8.5n {vdd} 8.6n 0)
xtrk trk trk0 vdd 0 sg13g2_buf_2
vcal cal 0 0
xsamp vdd 0 vin vdac vs trk cal sampler
.ic v(vs)={vc + dv}

* preamp on from the hold edge, latch fires 17.9 ns later
xen en trk vdd 0 sg13g2_inv_1
vlen len0 0 pwl(0 0 26.4n 0 26.5n {vdd})
xlen len len0 vdd 0 sg13g2_buf_2
xpre vdd 0 vs vdac vbt en outp outn preamp
xlatch vdd 0 outp outn len q q_n latch
xq qi q vdd 0 sg13g2_inv_1
xqn qni q_n vdd 0 sg13g2_inv_1

* step marks every 50 ps from the latch edge to the end of the run
* A step of 0.1 to 1 ns across the start of regeneration stops the run with 'timestep too small'.
* Each corner of this source is a breakpoint, so no step is longer than 50 ps while the latch decides,
* and the tracking and settling before it run at their own steps. The runs give tran a maximum step
* of 1 ns, because ngspice otherwise caps every step at the 0.1 ns print step.
vstep stepmark 0 pwl(0 0 26.40n 0 26.45n 1 26.50n 0 26.55n 1 26.60n 0 26.65n 1 26.70n 0 26.75n 1
+ 26.80n 0 26.85n 1 26.90n 0 26.95n 1 27.00n 0 27.05n 1 27.10n 0 27.15n 1 27.20n 0 27.25n 1 27.30n 0
+ 27.35n 1 27.40n 0 27.45n 1 27.50n 0 27.55n 1 27.60n 0 27.65n 1 27.70n 0 27.75n 1 27.80n 0 27.85n 1
+ 27.90n 0 27.95n 1 28.00n 0 28.05n 1 28.10n 0 28.15n 1 28.20n 0 28.25n 1 28.30n 0 28.35n 1 28.40n 0
+ 28.45n 1 28.50n 0 28.55n 1 28.60n 0 28.65n 1 28.70n 0 28.75n 1 28.80n 0 28.85n 1 28.90n 0 28.95n 1
+ 29.00n 0 29.05n 1 29.10n 0 29.15n 1 29.20n 0 29.25n 1 29.30n 0 29.35n 1 29.40n 0 29.45n 1 29.50n 0
+ 29.55n 1 29.60n 0 29.65n 1 29.70n 0 29.75n 1 29.80n 0 29.85n 1 29.90n 0 29.95n 1 30.00n 0 30.05n 1
+ 30.10n 0 30.15n 1 30.20n 0 30.25n 1 30.30n 0 30.35n 1 30.40n 0 30.45n 1 30.50n 0)
rstep stepmark 0 1meg

.control
save vs vdac q vdd outp outn
set offsets = ( offset_010_mv offset_025_mv offset_040_mv )
set kicks = ( kick_010_mv kick_025_mv kick_040_mv )
set levels = ( vdac_010_v vdac_025_v vdac_040_v )
set gains = ( gain_010 gain_025 gain_040 )
let misses = 0
let i = 1
foreach vcm 0.1 0.25 0.4
  if $vcm eq 0.1
    alterparam c0 = 0
    alterparam c1 = 0
    alterparam c2 = 1
    alterparam c3 = 0
    alterparam c4 = 0
    alterparam c5 = 0
    alterparam c6 = 1
    alterparam c7 = 0
    alterparam c8 = 1
    alterparam c9 = 0
    alterparam c10 = 0
    alterparam c11 = 0
  end
  if $vcm eq 0.25
    alterparam c0 = 0
    alterparam c1 = 0
    alterparam c2 = 0
    alterparam c3 = 1
    alterparam c4 = 0
    alterparam c5 = 1
    alterparam c6 = 0
    alterparam c7 = 1
    alterparam c8 = 0
    alterparam c9 = 0
    alterparam c10 = 0
    alterparam c11 = 1
  end
  if $vcm eq 0.4
    alterparam c0 = 0
    alterparam c1 = 1
    alterparam c2 = 1
    alterparam c3 = 0
    alterparam c4 = 0
    alterparam c5 = 0
    alterparam c6 = 1
    alterparam c7 = 1
    alterparam c8 = 0
    alterparam c9 = 1
    alterparam c10 = 1
    alterparam c11 = 1
  end
  alterparam vc = $vcm
  alterparam dv = 0
  reset

  * two runs whose preamp outputs at the latch edge give the dac level, the gain and the search window
  * The level comes from a transient, because a plain operating point with the held node floating
  * failed at some ss_cold seeds.
  tran 0.1n 30.5n 0 1n
  let vod = v(outp) - v(outn)
  meas tran vod_edge find vod at=26.4n
  meas tran level find v(vdac) at=26.4n
  set vod_first = "$&vod_edge"
  set level_now = "$&level"
  destroy all
  setplot const
  alterparam vc = $level_now
  let first = $vcm - $level_now
  let second = first + 1m - $vod_first/6.5
  alterparam dv = $&second
  reset
  tran 0.1n 30.5n 0 1n
  let vod = v(outp) - v(outn)
  meas tran vod_edge find vod at=26.4n
  set vod_second = "$&vod_edge"
  destroy all
  setplot const
  let gain = ($vod_second - $vod_first)/(second - first)
  set gain_now = "$&gain"
  let estimate = first - $vod_first/gain

  * bisection over +-2.4 mV about the estimate, and over +-32 mV if the trip lies outside it
  let lo = estimate - 2.4m
  let hi = estimate + 2.4m
  let steps = 4
  let pass = 0
  while pass lt 2
    let low_start = lo
    let high_start = hi
    let step = 0
    while step lt steps
      let mid = (lo + hi)/2
      alterparam dv = $&mid
      reset
      tran 0.1n 30.5n 0 1n
      meas tran q_read find v(q) at=30.4n
      meas tran supply find v(vdd) at=30.4n
      let high = q_read gt 0.5*supply

      * kick on the held node, from preamp turn-on to the latch edge
      meas tran v_hold find v(vs) at=8.8n
      meas tran v_fire find v(vs) at=26.4n
      let kick = 1000*(v_fire - v_hold)
      set high_now = "$&high"
      set kick_now = "$&kick"
      destroy all
      setplot const
      let high = $high_now
      if high gt 0.5
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
    end
    let pass = 2
    if (lo eq low_start) or (hi eq high_start)
      if steps lt 7
        let misses = misses + 1
        let lo = -0.032
        let hi = 0.032
        let steps = 7
        let pass = 1
      end
    end
  end
  let offset = 1000*(lo + hi)/2
  let kick = $kick_now

  echo "$levels[$&i] = $level_now"
  echo "$gains[$&i] = $gain_now"
  echo "$offsets[$&i] = $&offset"
  echo "$kicks[$&i] = $&kick"
  set off_$&i = "$&offset"
  let i = i + 1
end

let o010 = $off_1
let o025 = $off_2
let o040 = $off_3
let offset_mv = max(max(abs(o010), abs(o025)), abs(o040))
let offset_bow_mv = o025 - (o010 + o040)/2
let window_misses = misses
print offset_mv offset_bow_mv window_misses
.endc
.end
