.subckt tidycal_sar vdd vss vin ibias clk clk_logic dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_b5 dac_b6 dac_b7 dac_b8 dac_b9 dac_b10 dac_b11 trk cal_sw pen pd_a boost wake cmp

* clock to the logic and the latch
xclkbuf clk_logic clk vdd vss sg13g2_buf_4
xlatchclk latch_en clk_logic pd_drv vdd vss sg13g2_nor2_2     ; the latch fires while clk is low

* dac switch drivers
* the true gate follows its complement by one inverter delay (about 20 ps)
xdrvn0 sw0_n dac_b0 vdd vss sg13g2_inv_1
xdrv0 sw0 sw0_n vdd vss sg13g2_inv_1
xdrvn1 sw1_n dac_b1 vdd vss sg13g2_inv_1
xdrv1 sw1 sw1_n vdd vss sg13g2_inv_1
xdrvn2 sw2_n dac_b2 vdd vss sg13g2_inv_1
xdrv2 sw2 sw2_n vdd vss sg13g2_inv_1
xdrvn3 sw3_n dac_b3 vdd vss sg13g2_inv_1
xdrv3 sw3 sw3_n vdd vss sg13g2_inv_1
xdrvn4 sw4_n dac_b4 vdd vss sg13g2_inv_1
xdrv4 sw4 sw4_n vdd vss sg13g2_inv_1
xdrvn5 sw5_n dac_b5 vdd vss sg13g2_inv_1
xdrv5 sw5 sw5_n vdd vss sg13g2_inv_1
xdrvn6 sw6_n dac_b6 vdd vss sg13g2_inv_1
xdrv6 sw6 sw6_n vdd vss sg13g2_inv_1
xdrvn7 sw7_n dac_b7 vdd vss sg13g2_inv_1
xdrv7 sw7 sw7_n vdd vss sg13g2_inv_1
xdrvn8 sw8_n dac_b8 vdd vss sg13g2_inv_1
xdrv8 sw8 sw8_n vdd vss sg13g2_inv_1
xdrvn9 sw9_n dac_b9 vdd vss sg13g2_inv_1
xdrv9 sw9 sw9_n vdd vss sg13g2_inv_1
xdrvn10 sw10_n dac_b10 vdd vss sg13g2_inv_1
xdrv10 sw10 sw10_n vdd vss sg13g2_inv_1
xdrvn11 sw11_n dac_b11 vdd vss sg13g2_inv_1
xdrv11 sw11 sw11_n vdd vss sg13g2_inv_1

* sample, preamp and power controls
xtrkbuf trk_drv trk vdd vss sg13g2_buf_2
xcalbuf cal_drv cal_sw vdd vss sg13g2_buf_2
xpen1 pen_mid pen vdd vss sg13g2_buf_1
xpen2 pen_drv pen_mid vdd vss sg13g2_buf_1                 ; one stage more than trk so the switch opens first
xpdbuf pd_drv pd_a vdd vss sg13g2_buf_2
xboostbuf boost_drv boost vdd vss sg13g2_buf_2
xwakebuf wake_drv wake vdd vss sg13g2_buf_2

* analog blocks
xbias vdd vss ibias pd_drv boost_drv wake_drv vbp vcp vbt bias
xdac vdd vss vbp vcp vdac sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw0_n sw1_n sw2_n sw3_n sw4_n sw5_n sw6_n sw7_n sw8_n sw9_n sw10_n sw11_n dac
xsampler vdd vss vin vdac vs trk_drv cal_drv sampler
xpreamp vdd vss vs vdac vbt pen_drv pre_p pre_n preamp
xlatch vdd vss pre_p pre_n latch_en q q_n latch
xcmpbuf cmp q vdd vss sg13g2_buf_1
xqnload q_n_load q_n vdd vss sg13g2_inv_1                 ; balances the latch outputs

* estimated wire loads
* the DAC's own wiring is in its extraction, so the DAC nets carry only the runs between blocks
cw_vs vs vss 30f
cw_vdac vdac vss 30f
cw_vbp vbp vss 50f
cw_vcp vcp vss 25f
cw_vbt vbt vss 30f
cw_pre_p pre_p vss 10f
cw_pre_n pre_n vss 10f
cw_q q vss 5f
cw_q_n q_n vss 5f
cw_latch_en latch_en vss 15f
cw_trk_drv trk_drv vss 10f
cw_cal_drv cal_drv vss 10f
cw_pen_drv pen_drv vss 10f
cw_pd_drv pd_drv vss 20f
cw_boost_drv boost_drv vss 10f
cw_wake_drv wake_drv vss 10f
cw_vin vin vss 20f
cw_sw0 sw0 vss 5f
cw_sw0_n sw0_n vss 5f
cw_sw1 sw1 vss 5f
cw_sw1_n sw1_n vss 5f
cw_sw2 sw2 vss 5f
cw_sw2_n sw2_n vss 5f
cw_sw3 sw3 vss 5f
cw_sw3_n sw3_n vss 5f
cw_sw4 sw4 vss 5f
cw_sw4_n sw4_n vss 5f
cw_sw5 sw5 vss 5f
cw_sw5_n sw5_n vss 5f
cw_sw6 sw6 vss 5f
cw_sw6_n sw6_n vss 5f
cw_sw7 sw7 vss 5f
cw_sw7_n sw7_n vss 5f
cw_sw8 sw8 vss 5f
cw_sw8_n sw8_n vss 5f
cw_sw9 sw9 vss 5f
cw_sw9_n sw9_n vss 5f
cw_sw10 sw10 vss 5f
cw_sw10_n sw10_n vss 5f
cw_sw11 sw11 vss 5f
cw_sw11_n sw11_n vss 5f
.ends
