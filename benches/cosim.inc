* quadmix with the trim decoder and the level shifters' logic in d_cosim, for the signal benches
* The decoder's RTL runs in Icarus. Bridges stand in for the 17 level shifters, so the core sees
* the same levels with 1 ns edges. The wake, power-down and VCE benches use the transistor top level.

.subckt quadmix_cosim vcc vddd vss rf_p rf_n lo_p lo_n if_p if_n pd
+ gtrim3 gtrim2 gtrim1 gtrim0 ptrim3 ptrim2 ptrim1 ptrim0

* PIN RECEIVERS
.model pin_receiver adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1e-10 fall_delay=1e-10
areceive [pd gtrim3 gtrim2 gtrim1 gtrim0 ptrim3 ptrim2 ptrim1 ptrim0]
+ [pd_d gtrim3_d gtrim2_d gtrim1_d gtrim0_d ptrim3_d ptrim2_d ptrim1_d ptrim0_d] pin_receiver

* DECODER RTL
.model decoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_decoder.vvp"] delay=1e-12
adecoder [pd_d gtrim3_d gtrim2_d gtrim1_d gtrim0_d ptrim3_d ptrim2_d ptrim1_d ptrim0_d]
+ [pd_hv_d pd_copy_d gsel_b_15_d gsel_b_14_d gsel_b_13_d gsel_b_12_d gsel_b_11_d gsel_b_10_d gsel_b_9_d gsel_b_8_d gsel_b_7_d gsel_b_6_d gsel_b_5_d gsel_b_4_d gsel_b_3_d gsel_b_2_d gsel_b_1_d gsel_b_0_d
+ pth_14_d pth_13_d pth_12_d pth_11_d pth_10_d pth_9_d pth_8_d pth_7_d pth_6_d pth_5_d pth_4_d pth_3_d pth_2_d pth_1_d pth_0_d] decoder_rtl

* LINE DRIVERS
.model vcc_driver dac_bridge out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9
.model vcc_inverting dac_bridge out_low={vdd} out_high=0 t_rise=1e-9 t_fall=1e-9
.model vddd_driver dac_bridge out_low=0 out_high={vddd} t_rise=1e-9 t_fall=1e-9
adrive_pd [pd_hv_d] [pd_hv] vcc_driver
adrive_pd_b [pd_copy_d] [pd_hv_b] vcc_inverting
adrive_vcc [gsel_b_15_d gsel_b_14_d gsel_b_13_d gsel_b_12_d gsel_b_11_d gsel_b_10_d gsel_b_9_d gsel_b_8_d gsel_b_7_d gsel_b_6_d gsel_b_5_d gsel_b_4_d gsel_b_3_d gsel_b_2_d gsel_b_1_d gsel_b_0_d]
+ [gsel_b_15 gsel_b_14 gsel_b_13 gsel_b_12 gsel_b_11 gsel_b_10 gsel_b_9 gsel_b_8 gsel_b_7 gsel_b_6 gsel_b_5 gsel_b_4 gsel_b_3 gsel_b_2 gsel_b_1 gsel_b_0] vcc_driver
adrive_vddd [pth_14_d pth_13_d pth_12_d pth_11_d pth_10_d pth_9_d pth_8_d pth_7_d pth_6_d pth_5_d pth_4_d pth_3_d pth_2_d pth_1_d pth_0_d]
+ [pth_14 pth_13 pth_12 pth_11 pth_10 pth_9 pth_8 pth_7 pth_6 pth_5 pth_4 pth_3 pth_2 pth_1 pth_0] vddd_driver

xanalog vcc vss rf_p rf_n lo_p lo_n if_p if_n pd_hv pd_hv_b
+ gsel_b_15 gsel_b_14 gsel_b_13 gsel_b_12 gsel_b_11 gsel_b_10 gsel_b_9 gsel_b_8 gsel_b_7 gsel_b_6 gsel_b_5 gsel_b_4 gsel_b_3 gsel_b_2 gsel_b_1 gsel_b_0
+ pth_14 pth_13 pth_12 pth_11 pth_10 pth_9 pth_8 pth_7 pth_6 pth_5 pth_4 pth_3 pth_2 pth_1 pth_0 qm_analog
.ends quadmix_cosim
