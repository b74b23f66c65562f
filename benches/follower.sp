* quadmix follower bench: least emitter current of every LO follower at one phase code
.include ../spice/qm_analog.spice
.include dut.inc
.include harness.inc

* DEVICE, DECODER IN d_cosim
xdut vcc vddd 0 rf_p rf_n lo_p lo_n if_p if_n pd gtrim[3] gtrim[2] gtrim[1] gtrim[0] ptrim[3] ptrim[2] ptrim[1] ptrim[0] quadmix_cosim

* LO ALONE
* The followers see only the LO, so 30 ns after the operating point hold many whole LO cycles.
.param gcode=8 pcode=8 pdhigh=0 assert=0.5 release=1 reassert=2 loamp=0.8944
rrfp rf_p 0 50
rrfn rf_n 0 50

.control
set wr_singlescale
set wr_vecnames
save @q.xdut.xanalog.xcore.xq13.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq13.qnpn13g2[ib] @q.xdut.xanalog.xcore.xq14.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq14.qnpn13g2[ib] @q.xdut.xanalog.xcore.xq18.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq18.qnpn13g2[ib] @q.xdut.xanalog.xcore.xq17.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq17.qnpn13g2[ib] @q.xdut.xanalog.xcore.xq16.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq16.qnpn13g2[ib] @q.xdut.xanalog.xcore.xq15.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq15.qnpn13g2[ib]
tran 5p 30n 0 5p
let lo_input_p = @q.xdut.xanalog.xcore.xq13.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq13.qnpn13g2[ib]
let lo_input_n = @q.xdut.xanalog.xcore.xq14.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq14.qnpn13g2[ib]
let lo_output_ip = @q.xdut.xanalog.xcore.xq15.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq15.qnpn13g2[ib]
let lo_output_in = @q.xdut.xanalog.xcore.xq16.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq16.qnpn13g2[ib]
let lo_output_qp = @q.xdut.xanalog.xcore.xq17.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq17.qnpn13g2[ib]
let lo_output_qn = @q.xdut.xanalog.xcore.xq18.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq18.qnpn13g2[ib]
wrdata follower.txt lo_input_p lo_input_n lo_output_ip lo_output_in lo_output_qp lo_output_qn
.endc
.end
