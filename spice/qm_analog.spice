* quadmix analog section: bias, mixer core, IF filter and output

.subckt qm_analog vcc vss rf_p rf_n lo_p lo_n if_p if_n pd_hv pd_hv_b
+ gsel_b_15 gsel_b_14 gsel_b_13 gsel_b_12 gsel_b_11 gsel_b_10 gsel_b_9 gsel_b_8 gsel_b_7 gsel_b_6 gsel_b_5 gsel_b_4 gsel_b_3 gsel_b_2 gsel_b_1 gsel_b_0
+ pth_14 pth_13 pth_12 pth_11 pth_10 pth_9 pth_8 pth_7 pth_6 pth_5 pth_4 pth_3 pth_2 pth_1 pth_0

* BIAS AND SWITCHED SUPPLY
xbias vcc vss vcc_sw pd_hv pd_hv_b nbias pbias vrf vlo vlo2 vqb qm_bias

* MIXER CORE
xcore vcc_sw vss rf_p rf_n lo_p lo_n iout_p iout_n qout_p qout_n nbias pbias vrf vlo vlo2 vqb
+ gsel_b_15 gsel_b_14 gsel_b_13 gsel_b_12 gsel_b_11 gsel_b_10 gsel_b_9 gsel_b_8
+ gsel_b_7 gsel_b_6 gsel_b_5 gsel_b_4 gsel_b_3 gsel_b_2 gsel_b_1 gsel_b_0
+ pth_14 pth_13 pth_12 pth_11 pth_10 pth_9 pth_8
+ pth_7 pth_6 pth_5 pth_4 pth_3 pth_2 pth_1 pth_0 qm_core

* IF POLYPHASE FILTER AND OUTPUT
xppf vss iout_p iout_n qout_p qout_n if_0 if_90 if_180 if_270 qm_ppf
xifbuf vcc_sw vss nbias if_0 if_90 if_180 if_270 if_p if_n qm_ifbuf
.ends qm_analog
