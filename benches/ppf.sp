* qm_ppf image-sequence rejection with exact four-phase drive
.param quad_dc={vdd-0.35}  ; quad collectors at mid code

* BIAS FOR THE FOLLOWERS
vcc vcc 0 {vdd}
vpd pd_hv 0 0
vpd_b pd_hv_b 0 {vdd}
xbias vcc 0 vcc_sw pd_hv pd_hv_b nbias pbias vrf vlo vlo2 vqb qm_bias

* FOUR PHASES THROUGH THE QUAD LOADS
* The sources start in the wanted sequence (in_qp 90 degrees behind in_ip), and the control
* block turns them to the image sequence for the second sweep.
vs_ip s_ip 0 dc {quad_dc} ac 1 0
vs_qp s_qp 0 dc {quad_dc} ac 1 -90
vs_in s_in 0 dc {quad_dc} ac 1 -180
vs_qn s_qn 0 dc {quad_dc} ac 1 -270
rs_ip s_ip in_ip 750
rs_qp s_qp in_qp 750
rs_in s_in in_in 750
rs_qn s_qn in_qn 750

* FILTER, FOLLOWERS AND NEXT STAGE
xppf 0 in_ip in_in in_qp in_qn out_0 out_90 out_180 out_270 qm_ppf
xifbuf vcc_sw 0 nbias out_0 out_90 out_180 out_270 if_p if_n qm_ifbuf
rload if_p if_n 1k
cload_p if_p 0 1p
cload_n if_n 0 1p

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* An AC analysis that follows the transient operating point of the init lines reads the
* followers' input wrongly (0.25 dB of filter gain at typical against a transient run), so the
* sweeps take a Newton operating point, which must match the transient one.
op
wrdata ppf_op_transient.txt v(nbias) v(vcc_sw) v(out_0) v(out_90) v(out_180) v(out_270) v(if_p) v(if_n) i(vcc)
optran 1 1 1 1n 1u 0
op
wrdata ppf_op_newton.txt v(nbias) v(vcc_sw) v(out_0) v(out_90) v(out_180) v(out_270) v(if_p) v(if_n) i(vcc)

* WANTED, THEN IMAGE SEQUENCE
ac lin 21 20meg 40meg
wrdata ppf_wanted.txt v(out_0) v(out_90) v(out_180) v(out_270) v(s_ip) v(s_qp) v(s_in) v(s_qn)
alter @vs_qp[acphase] = 90
alter @vs_qn[acphase] = 270
ac lin 21 20meg 40meg
wrdata ppf_image.txt v(out_0) v(out_90) v(out_180) v(out_270) v(s_ip) v(s_qp) v(s_in) v(s_qn)
.endc
.end
