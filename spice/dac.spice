* unit source of half an lsb (58.6 na)
.subckt dac_unit1 vdd vbp c
XM c vbp vdd vdd sg13_lv_pmos w=0.15u l=5u      ; vdsat near 0.2 v, every source shares this length
.ends

* groups of separate units, so each unit keeps its own mismatch

.subckt dac_unit2 vdd vbp c
xa vdd vbp c dac_unit1
xb vdd vbp c dac_unit1
.ends

.subckt dac_unit4 vdd vbp c
xa vdd vbp c dac_unit2
xb vdd vbp c dac_unit2
.ends

.subckt dac_unit8 vdd vbp c
xa vdd vbp c dac_unit4
xb vdd vbp c dac_unit4
.ends

.subckt dac_unit16 vdd vbp c
xa vdd vbp c dac_unit8
xb vdd vbp c dac_unit8
.ends

.subckt dac_unit32 vdd vbp c
xa vdd vbp c dac_unit16
xb vdd vbp c dac_unit16
.ends

.subckt dac vdd vss vbp vcp vdac b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b0_n b1_n b2_n b3_n b4_n b5_n b6_n b7_n b8_n b9_n b10_n b11_n

* bits 0 to 6, whole numbers of separate units (2 3 6 11 20 36 64)
xs0a vdd vbp c0 dac_unit2
xs1a vdd vbp c1 dac_unit2
xs1b vdd vbp c1 dac_unit1
xs2a vdd vbp c2 dac_unit4
xs2b vdd vbp c2 dac_unit2
xs3a vdd vbp c3 dac_unit8
xs3b vdd vbp c3 dac_unit2
xs3c vdd vbp c3 dac_unit1
xs4a vdd vbp c4 dac_unit16
xs4b vdd vbp c4 dac_unit4
xs5a vdd vbp c5 dac_unit32
xs5b vdd vbp c5 dac_unit4
xs6a vdd vbp c6 dac_unit32
xs6b vdd vbp c6 dac_unit32

* bits 7 to 11 and pedestal, fingers as wide as the unit
XMs7 c7 vbp vdd vdd sg13_lv_pmos w=16.95u l=5u ng=113
XMs8 c8 vbp vdd vdd sg13_lv_pmos w=30.30u l=5u ng=202
XMs9 c9 vbp vdd vdd sg13_lv_pmos w=53.85u l=5u ng=359
XMs10 c10 vbp vdd vdd sg13_lv_pmos w=95.85u l=5u ng=639
XMs11 c11 vbp vdd vdd sg13_lv_pmos w=170.55u l=5u ng=1137
XMsp cp vbp vdd vdd sg13_lv_pmos w=61.50u l=5u ng=410      ; 205 lsb, 0.060 v

* cascodes
* short and narrow to keep the x nodes small, at about twice the unit's current density
XMc0 x0 vcp c0 vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
XMc1 x1 vcp c1 vdd sg13_lv_pmos w=0.24u l=0.5u ng=1
XMc2 x2 vcp c2 vdd sg13_lv_pmos w=0.48u l=0.5u ng=1
XMc3 x3 vcp c3 vdd sg13_lv_pmos w=0.88u l=0.5u ng=1
XMc4 x4 vcp c4 vdd sg13_lv_pmos w=1.6u l=0.5u ng=1
XMc5 x5 vcp c5 vdd sg13_lv_pmos w=2.88u l=0.5u ng=1
XMc6 x6 vcp c6 vdd sg13_lv_pmos w=5.12u l=0.5u ng=2
XMc7 x7 vcp c7 vdd sg13_lv_pmos w=9u l=0.5u ng=4
XMc8 x8 vcp c8 vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMc9 x9 vcp c9 vdd sg13_lv_pmos w=28.8u l=0.5u ng=8
XMc10 x10 vcp c10 vdd sg13_lv_pmos w=51.2u l=0.5u ng=16
XMc11 x11 vcp c11 vdd sg13_lv_pmos w=91.2u l=0.5u ng=24
XMcp xp vcp cp vdd sg13_lv_pmos w=32.8u l=0.5u ng=8

* steering pairs, each in its own well
* about 2.4 ua/um keeps x below 0.58 v at ss_cold without loading vdac
XMon0 vdac b0_n x0 x0 sg13_lv_pmos w=0.15u l=0.3u ng=1
XMoff0 vss b0 x0 x0 sg13_lv_pmos w=0.15u l=0.3u ng=1
XMon1 vdac b1_n x1 x1 sg13_lv_pmos w=0.15u l=0.3u ng=1
XMoff1 vss b1 x1 x1 sg13_lv_pmos w=0.15u l=0.3u ng=1
XMon2 vdac b2_n x2 x2 sg13_lv_pmos w=0.2u l=0.3u ng=1
XMoff2 vss b2 x2 x2 sg13_lv_pmos w=0.2u l=0.3u ng=1
XMon3 vdac b3_n x3 x3 sg13_lv_pmos w=0.3u l=0.3u ng=2
XMoff3 vss b3 x3 x3 sg13_lv_pmos w=0.3u l=0.3u ng=2
XMon4 vdac b4_n x4 x4 sg13_lv_pmos w=0.6u l=0.3u ng=2
XMoff4 vss b4 x4 x4 sg13_lv_pmos w=0.6u l=0.3u ng=2
XMon5 vdac b5_n x5 x5 sg13_lv_pmos w=0.9u l=0.3u ng=2
XMoff5 vss b5 x5 x5 sg13_lv_pmos w=0.9u l=0.3u ng=2
XMon6 vdac b6_n x6 x6 sg13_lv_pmos w=1.6u l=0.3u ng=2
XMoff6 vss b6 x6 x6 sg13_lv_pmos w=1.6u l=0.3u ng=2
XMon7 vdac b7_n x7 x7 sg13_lv_pmos w=2.8u l=0.3u ng=2
XMoff7 vss b7 x7 x7 sg13_lv_pmos w=2.8u l=0.3u ng=2
XMon8 vdac b8_n x8 x8 sg13_lv_pmos w=5u l=0.3u ng=2
XMoff8 vss b8 x8 x8 sg13_lv_pmos w=5u l=0.3u ng=2
XMon9 vdac b9_n x9 x9 sg13_lv_pmos w=9u l=0.3u ng=4
XMoff9 vss b9 x9 x9 sg13_lv_pmos w=9u l=0.3u ng=4
XMon10 vdac b10_n x10 x10 sg13_lv_pmos w=16u l=0.3u ng=4
XMoff10 vss b10 x10 x10 sg13_lv_pmos w=16u l=0.3u ng=4
XMon11 vdac b11_n x11 x11 sg13_lv_pmos w=28.5u l=0.3u ng=6
XMoff11 vss b11 x11 x11 sg13_lv_pmos w=28.5u l=0.3u ng=6
XMonp vdac vss xp xp sg13_lv_pmos w=10.2u l=0.3u ng=2     ; always on, gives the pedestal the same x as the bits

* load
XRL vdac vss vss rppd w=2u l=19.1u b=0     ; 2.5 kohm at tt
.ends
