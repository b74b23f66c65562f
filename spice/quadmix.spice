* quadmix top level
.include ../build/netlist/trim_decoder.spice
.include qm_analog.spice

.subckt quadmix vcc vddd vss rf_p rf_n lo_p lo_n if_p if_n pd
+ gtrim[3] gtrim[2] gtrim[1] gtrim[0] ptrim[3] ptrim[2] ptrim[1] ptrim[0]

* TRIM DECODER
xdecoder vddd vss pd gtrim[3] gtrim[2] gtrim[1] gtrim[0] ptrim[3] ptrim[2] ptrim[1] ptrim[0]
+ gsel_15 gsel_14 gsel_13 gsel_12 gsel_11 gsel_10 gsel_9 gsel_8
+ gsel_7 gsel_6 gsel_5 gsel_4 gsel_3 gsel_2 gsel_1 gsel_0
+ pth_14 pth_13 pth_12 pth_11 pth_10 pth_9 pth_8
+ pth_7 pth_6 pth_5 pth_4 pth_3 pth_2 pth_1 pth_0 pd_o trim_decoder

* LEVEL SHIFTERS
xshift_pd vcc vddd vss pd_o pd_hv pd_hv_b qm_lshift
xshift_g0 vcc vddd vss gsel_0 gsel_hv_0 gsel_b_0 qm_lshift
xshift_g1 vcc vddd vss gsel_1 gsel_hv_1 gsel_b_1 qm_lshift
xshift_g2 vcc vddd vss gsel_2 gsel_hv_2 gsel_b_2 qm_lshift
xshift_g3 vcc vddd vss gsel_3 gsel_hv_3 gsel_b_3 qm_lshift
xshift_g4 vcc vddd vss gsel_4 gsel_hv_4 gsel_b_4 qm_lshift
xshift_g5 vcc vddd vss gsel_5 gsel_hv_5 gsel_b_5 qm_lshift
xshift_g6 vcc vddd vss gsel_6 gsel_hv_6 gsel_b_6 qm_lshift
xshift_g7 vcc vddd vss gsel_7 gsel_hv_7 gsel_b_7 qm_lshift
xshift_g8 vcc vddd vss gsel_8 gsel_hv_8 gsel_b_8 qm_lshift
xshift_g9 vcc vddd vss gsel_9 gsel_hv_9 gsel_b_9 qm_lshift
xshift_g10 vcc vddd vss gsel_10 gsel_hv_10 gsel_b_10 qm_lshift
xshift_g11 vcc vddd vss gsel_11 gsel_hv_11 gsel_b_11 qm_lshift
xshift_g12 vcc vddd vss gsel_12 gsel_hv_12 gsel_b_12 qm_lshift
xshift_g13 vcc vddd vss gsel_13 gsel_hv_13 gsel_b_13 qm_lshift
xshift_g14 vcc vddd vss gsel_14 gsel_hv_14 gsel_b_14 qm_lshift
xshift_g15 vcc vddd vss gsel_15 gsel_hv_15 gsel_b_15 qm_lshift

* ANALOG SECTION
xanalog vcc vss rf_p rf_n lo_p lo_n if_p if_n pd_hv pd_hv_b
+ gsel_b_15 gsel_b_14 gsel_b_13 gsel_b_12 gsel_b_11 gsel_b_10 gsel_b_9 gsel_b_8 gsel_b_7 gsel_b_6 gsel_b_5 gsel_b_4 gsel_b_3 gsel_b_2 gsel_b_1 gsel_b_0
+ pth_14 pth_13 pth_12 pth_11 pth_10 pth_9 pth_8 pth_7 pth_6 pth_5 pth_4 pth_3 pth_2 pth_1 pth_0 qm_analog
.ends quadmix
