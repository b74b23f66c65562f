* quadmix mix bench: gain, image rejection, supply current and LO-RF isolation at mid-scale codes
.include ../spice/qm_analog.spice
.include cosim.inc
.include harness.inc

* DEVICE, DECODER AS RTL
xdut vcc vddd 0 rf_p rf_n lo_p lo_n if_p if_n pd gtrim3 gtrim2 gtrim1 gtrim0 ptrim3 ptrim2 ptrim1 ptrim0 quadmix_cosim

* RF, -30 dBm AVAILABLE FROM 100 OHM DIFFERENTIAL
* The wanted tone (5.200 GHz) plays for 250 ns, then the image tone (5.140 GHz) at the same level.
* One run holds both, since the decoder's d_cosim keeps no state across a reset.
.param rfamp=0.02828 loamp=0.8944 gcode=8 pcode=8 pdhigh=0 release=1 reassert=2 switch=250n
vwanted wanted_on 0 pwl(0 1 {switch} 1 {switch+1n} 0)
brfp rf_source_p 0 v = {rfamp/2}*(v(wanted_on)*sin({2*pi*5.2e9}*time) + (1-v(wanted_on))*sin({2*pi*5.14e9}*time))
brfn rf_source_n 0 v = {-rfamp/2}*(v(wanted_on)*sin({2*pi*5.2e9}*time) + (1-v(wanted_on))*sin({2*pi*5.14e9}*time))
rrfp rf_source_p rf_p 50
rrfn rf_source_n rf_n 50

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) i(vcc) i(vddd) v(xdut.xanalog.xcore.lo_ip) v(xdut.xanalog.xcore.lo_in) v(xdut.xanalog.xcore.lo_qp) v(xdut.xanalog.xcore.lo_qn) v(xdut.xanalog.xcore.ofol_sink_ip) v(xdut.xanalog.xcore.ofol_sink_in) v(xdut.xanalog.xcore.ofol_sink_qp) v(xdut.xanalog.xcore.ofol_sink_qn) @q.xdut.xanalog.xcore.xq13.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq13.qnpn13g2[ib] @q.xdut.xanalog.xcore.xq14.qnpn13g2[ic] @q.xdut.xanalog.xcore.xq14.qnpn13g2[ib]

tran 5p 500n 0 5p
let lo_follower_p = @q.xdut.xanalog.xcore.xq13.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq13.qnpn13g2[ib]
let lo_follower_n = @q.xdut.xanalog.xcore.xq14.qnpn13g2[ic] + @q.xdut.xanalog.xcore.xq14.qnpn13g2[ib]
wrdata mix.txt v(if_p) v(if_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) i(vcc) i(vddd) v(xdut.xanalog.xcore.lo_ip) v(xdut.xanalog.xcore.lo_in) v(xdut.xanalog.xcore.lo_qp) v(xdut.xanalog.xcore.lo_qn) v(xdut.xanalog.xcore.ofol_sink_ip) v(xdut.xanalog.xcore.ofol_sink_in) v(xdut.xanalog.xcore.ofol_sink_qp) v(xdut.xanalog.xcore.ofol_sink_qn) lo_follower_p lo_follower_n
.endc
.end
