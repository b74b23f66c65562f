* quadmix analog section: pd shifter, bias, mixer core, tap drivers, IF filter and output

.subckt qm_analog vcc vddd vss rf_p rf_n lo_p lo_n if_p if_n pd
+ gsel[15] gsel[14] gsel[13] gsel[12] gsel[11] gsel[10] gsel[9] gsel[8] gsel[7] gsel[6] gsel[5] gsel[4] gsel[3] gsel[2] gsel[1] gsel[0]
+ pth[3] pth[2] pth[1] pth[0]

* PD LEVEL SHIFTER
xshift vcc vddd vss pd pd_hv pd_hv_b qm_lshift

* BIAS AND SWITCHED SUPPLY
xbias vcc vss vcc_sw pd_hv pd_hv_b nbias pbias vrf vlo vlo2 vqb qm_bias

* MIXER CORE
xcore vcc_sw vss rf_p rf_n lo_p lo_n iout_p iout_n qout_p qout_n nbias pbias vrf vlo vlo2 vqb
+ gsel_b_15 gsel_b_14 gsel_b_13 gsel_b_12 gsel_b_11 gsel_b_10 gsel_b_9 gsel_b_8 gsel_b_7 gsel_b_6 gsel_b_5 gsel_b_4 gsel_b_3 gsel_b_2 gsel_b_1 gsel_b_0
+ pth[3] pth[2] pth[1] pth[0] qm_core

* GAIN-TAP GATE DRIVERS
xtapdrive vcc_sw vss
+ gsel[15] gsel[14] gsel[13] gsel[12] gsel[11] gsel[10] gsel[9] gsel[8] gsel[7] gsel[6] gsel[5] gsel[4] gsel[3] gsel[2] gsel[1] gsel[0]
+ gsel_b_15 gsel_b_14 gsel_b_13 gsel_b_12 gsel_b_11 gsel_b_10 gsel_b_9 gsel_b_8 gsel_b_7 gsel_b_6 gsel_b_5 gsel_b_4 gsel_b_3 gsel_b_2 gsel_b_1 gsel_b_0 qm_tapdrive

* IF POLYPHASE FILTER AND OUTPUT
xppf vss iout_p iout_n qout_p qout_n if_0 if_90 if_180 if_270 qm_ppf
xifbuf vcc_sw vss nbias if_0 if_90 if_180 if_270 if_p if_n qm_ifbuf
.ends qm_analog
