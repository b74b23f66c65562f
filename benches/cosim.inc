* trim decoder as its gate-level netlist in Icarus, for decks that cannot afford its transistors
* The drive include is written with the compiled decoder, so a deck that cannot find it stops here.
.include $ROOT/build/cosim/trim_decoder_drive.inc

.subckt trim_decoder_cosim vddd vss pd gtrim[3] gtrim[2] gtrim[1] gtrim[0] ptrim[3] ptrim[2] ptrim[1] ptrim[0]
+ gsel[15] gsel[14] gsel[13] gsel[12] gsel[11] gsel[10] gsel[9] gsel[8]
+ gsel[7] gsel[6] gsel[5] gsel[4] gsel[3] gsel[2] gsel[1] gsel[0] pth[3] pth[2] pth[1] pth[0]

* PIN RECEIVERS
* XSPICE vectors cannot name a node with brackets, so each code pin reaches its bridge through 1 ohm.
rgtrim3 gtrim[3] gtrim3 1
rgtrim2 gtrim[2] gtrim2 1
rgtrim1 gtrim[1] gtrim1 1
rgtrim0 gtrim[0] gtrim0 1
rptrim3 ptrim[3] ptrim3 1
rptrim2 ptrim[2] ptrim2 1
rptrim1 ptrim[1] ptrim1 1
rptrim0 ptrim[0] ptrim0 1
.model pin_receiver adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
areceive [pd gtrim3 gtrim2 gtrim1 gtrim0 ptrim3 ptrim2 ptrim1 ptrim0]
+ [pd_d gtrim3_d gtrim2_d gtrim1_d gtrim0_d ptrim3_d ptrim2_d ptrim1_d ptrim0_d] pin_receiver

* GATE-LEVEL DECODER
* The delay must be longer than the deck's largest time step. An output that Icarus reports less
* than one delay before the end of an accepted step is scheduled as it is. One reported earlier
* makes d_cosim cut the step back, and a rejected step around a pd edge then asks Icarus to go
* back in time, which stops the run. 100 ps is also the intrinsic delay of a NOR4 at typical.
.model decoder_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_decoder.vvp"] delay=100p
adecoder [pd_d gtrim3_d gtrim2_d gtrim1_d gtrim0_d ptrim3_d ptrim2_d ptrim1_d ptrim0_d]
+ [gsel15_b gsel14_b gsel13_b gsel12_b gsel11_b gsel10_b gsel9_b gsel8_b
+ gsel7_b gsel6_b gsel5_b gsel4_b gsel3_b gsel2_b gsel1_b gsel0_b pth3_b pth2_b pth1_b pth0_b] decoder_gates

* OUTPUT CELLS
* The wrapper inverts every line, and so do these bridges. Until Icarus first reports, every gain
* tap and phase bit reads as asserted.
.model cell_output dac_bridge out_low={vddd} out_high=0 t_rise=50p t_fall=50p
adrive [gsel15_b gsel14_b gsel13_b gsel12_b gsel11_b gsel10_b gsel9_b gsel8_b
+ gsel7_b gsel6_b gsel5_b gsel4_b gsel3_b gsel2_b gsel1_b gsel0_b pth3_b pth2_b pth1_b pth0_b]
+ [gsel15 gsel14 gsel13 gsel12 gsel11 gsel10 gsel9 gsel8 gsel7 gsel6 gsel5 gsel4 gsel3 gsel2 gsel1 gsel0
+ pth3 pth2 pth1 pth0] cell_output
rgsel15 gsel15 gsel[15] {trim_decoder_rout_gsel15}
rgsel14 gsel14 gsel[14] {trim_decoder_rout_gsel14}
rgsel13 gsel13 gsel[13] {trim_decoder_rout_gsel13}
rgsel12 gsel12 gsel[12] {trim_decoder_rout_gsel12}
rgsel11 gsel11 gsel[11] {trim_decoder_rout_gsel11}
rgsel10 gsel10 gsel[10] {trim_decoder_rout_gsel10}
rgsel9 gsel9 gsel[9] {trim_decoder_rout_gsel9}
rgsel8 gsel8 gsel[8] {trim_decoder_rout_gsel8}
rgsel7 gsel7 gsel[7] {trim_decoder_rout_gsel7}
rgsel6 gsel6 gsel[6] {trim_decoder_rout_gsel6}
rgsel5 gsel5 gsel[5] {trim_decoder_rout_gsel5}
rgsel4 gsel4 gsel[4] {trim_decoder_rout_gsel4}
rgsel3 gsel3 gsel[3] {trim_decoder_rout_gsel3}
rgsel2 gsel2 gsel[2] {trim_decoder_rout_gsel2}
rgsel1 gsel1 gsel[1] {trim_decoder_rout_gsel1}
rgsel0 gsel0 gsel[0] {trim_decoder_rout_gsel0}
rpth3 pth3 pth[3] {trim_decoder_rout_pth3}
rpth2 pth2 pth[2] {trim_decoder_rout_pth2}
rpth1 pth1 pth[1] {trim_decoder_rout_pth1}
rpth0 pth0 pth[0] {trim_decoder_rout_pth0}
.ends trim_decoder_cosim
