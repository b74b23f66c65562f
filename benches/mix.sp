* quadmix mix bench: gain, image rejection, supply current and LO-RF isolation at mid-scale codes
.include ../spice/qm_analog.spice
.include dut.inc
.include harness.inc

* DEVICE, DECODER IN d_cosim
xdut vcc vddd 0 rf_p rf_n lo_p lo_n if_p if_n pd gtrim[3] gtrim[2] gtrim[1] gtrim[0] ptrim[3] ptrim[2] ptrim[1] ptrim[0] quadmix_cosim

* RF, -30 dBm AVAILABLE FROM 100 OHM DIFFERENTIAL
* The image tone (5.140 GHz) plays first, from the operating point, then the wanted tone
* (5.200 GHz) at the same level from 250 ns. Image first, because its small settled state
* leaves the wanted tone a start as clean as from zero, while the reverse order would leave
* the whole wanted response decaying under the image reading.
.param rfamp=0.02828 loamp=0.8944 gcode=8 pcode=8 pdhigh=0 assert=0.5 release=1 reassert=2 switch=250n
vwanted wanted_on 0 pwl(0 0 {switch} 0 {switch+1n} 1)
brfp rf_source_p 0 v = {rfamp/2}*(v(wanted_on)*sin({2*pi*5.2e9}*time) + (1-v(wanted_on))*sin({2*pi*5.14e9}*time))
brfn rf_source_n 0 v = {-rfamp/2}*(v(wanted_on)*sin({2*pi*5.2e9}*time) + (1-v(wanted_on))*sin({2*pi*5.14e9}*time))
rrfp rf_source_p rf_p 50
rrfn rf_source_n rf_n 50

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) i(vcc) i(vddd) v(xdut.xanalog.iout_p) v(xdut.xanalog.iout_n) v(xdut.xanalog.qout_p) v(xdut.xanalog.qout_n) v(xdut.xanalog.xcore.lo_ip) v(xdut.xanalog.xcore.lo_in) v(xdut.xanalog.xcore.lo_qp) v(xdut.xanalog.xcore.lo_qn) v(xdut.xanalog.gsel_b_0) v(xdut.xanalog.gsel_b_1) v(xdut.xanalog.gsel_b_2) v(xdut.xanalog.gsel_b_3) v(xdut.xanalog.gsel_b_4) v(xdut.xanalog.gsel_b_5) v(xdut.xanalog.gsel_b_6) v(xdut.xanalog.gsel_b_7) v(xdut.xanalog.gsel_b_8) v(xdut.xanalog.gsel_b_9) v(xdut.xanalog.gsel_b_10) v(xdut.xanalog.gsel_b_11) v(xdut.xanalog.gsel_b_12) v(xdut.xanalog.gsel_b_13) v(xdut.xanalog.gsel_b_14) v(xdut.xanalog.gsel_b_15) @q.xdut.xanalog.xcore.xq13.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq13.qnpn13g2[ib] @q.xdut.xanalog.xcore.xq14.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq14.qnpn13g2[ib] @q.xdut.xanalog.xcore.xq18.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq18.qnpn13g2[ib] @q.xdut.xanalog.xcore.xq17.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq17.qnpn13g2[ib] @q.xdut.xanalog.xcore.xq16.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq16.qnpn13g2[ib] @q.xdut.xanalog.xcore.xq15.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq15.qnpn13g2[ib]
* trap at 2.5 ps, as every run that reads the image (quadmix/spicerun.py)
option method=trap
tran 2.5p 450n 0 2.5p
let lo_input_p = @q.xdut.xanalog.xcore.xq13.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq13.qnpn13g2[ib]
let lo_input_n = @q.xdut.xanalog.xcore.xq14.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq14.qnpn13g2[ib]
let lo_output_ip = @q.xdut.xanalog.xcore.xq15.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq15.qnpn13g2[ib]
let lo_output_in = @q.xdut.xanalog.xcore.xq16.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq16.qnpn13g2[ib]
let lo_output_qp = @q.xdut.xanalog.xcore.xq17.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq17.qnpn13g2[ib]
let lo_output_qn = @q.xdut.xanalog.xcore.xq18.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq18.qnpn13g2[ib]
wrdata mix.txt v(if_p) v(if_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) i(vcc) i(vddd) v(xdut.xanalog.iout_p) v(xdut.xanalog.iout_n) v(xdut.xanalog.qout_p) v(xdut.xanalog.qout_n) v(xdut.xanalog.xcore.lo_ip) v(xdut.xanalog.xcore.lo_in) v(xdut.xanalog.xcore.lo_qp) v(xdut.xanalog.xcore.lo_qn) v(xdut.xanalog.gsel_b_0) v(xdut.xanalog.gsel_b_1) v(xdut.xanalog.gsel_b_2) v(xdut.xanalog.gsel_b_3) v(xdut.xanalog.gsel_b_4) v(xdut.xanalog.gsel_b_5) v(xdut.xanalog.gsel_b_6) v(xdut.xanalog.gsel_b_7) v(xdut.xanalog.gsel_b_8) v(xdut.xanalog.gsel_b_9) v(xdut.xanalog.gsel_b_10) v(xdut.xanalog.gsel_b_11) v(xdut.xanalog.gsel_b_12) v(xdut.xanalog.gsel_b_13) v(xdut.xanalog.gsel_b_14) v(xdut.xanalog.gsel_b_15) lo_input_p lo_input_n lo_output_ip lo_output_in lo_output_qp lo_output_qn
.endc
.end
