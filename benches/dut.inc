* quadmix as the benches simulate it: the decoder's gate-level netlist in d_cosim, the rest transistors
.include cosim.inc

.subckt quadmix_cosim vcc vddd vss rf_p rf_n lo_p lo_n if_p if_n pd
+ gtrim[3] gtrim[2] gtrim[1] gtrim[0] ptrim[3] ptrim[2] ptrim[1] ptrim[0]
xdecoder vddd vss pd gtrim[3] gtrim[2] gtrim[1] gtrim[0] ptrim[3] ptrim[2] ptrim[1] ptrim[0]
+ gsel[15] gsel[14] gsel[13] gsel[12] gsel[11] gsel[10] gsel[9] gsel[8] gsel[7] gsel[6] gsel[5] gsel[4] gsel[3] gsel[2] gsel[1] gsel[0]
+ pth[3] pth[2] pth[1] pth[0] trim_decoder_cosim
xanalog vcc vddd vss rf_p rf_n lo_p lo_n if_p if_n pd
+ gsel[15] gsel[14] gsel[13] gsel[12] gsel[11] gsel[10] gsel[9] gsel[8] gsel[7] gsel[6] gsel[5] gsel[4] gsel[3] gsel[2] gsel[1] gsel[0]
+ pth[3] pth[2] pth[1] pth[0] qm_analog
.ends quadmix_cosim
