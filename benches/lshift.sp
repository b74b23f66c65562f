qm_lshift level shifter: delay, static current and unpowered state

* CORNER
* Typical is set below. Slow is mos_ss, cap_wcs, -40 C, vdd 2.375 V and vddd 1.08 V.
* Fast is mos_ff, cap_bcs, 85 C, vdd 2.625 V and vddd 1.32 V.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=2.5 vddd=1.2

.include ../build/netlist/qm_lshift.spice

* SUPPLIES AND STIMULUS
* vcc comes up while vddd is still 0, so the first 100 ns show the unpowered state the
* latch settles in. vddd then rises with in low, and in makes one pulse.
vcc vcc 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 100n 0 120n {vddd})
vsrc src 0 pwl(0 0 200n 0 200.1n {vddd} 300n {vddd} 300.1n 0)
rsrc src in 1k

xdut vcc vddd 0 in out out_b qm_lshift
cout out 0 50f
coutb out_b 0 50f

.save v(in) v(out) v(out_b) v(vcc) v(vddd) i(vcc) i(vddd)
.tran 5p 400n

.control
run

* LEVELS
meas tran vcc_level find v(vcc) at=150n
meas tran vddd_level find v(vddd) at=150n
let in_half = vddd_level / 2
let out_half = vcc_level / 2

* UNPOWERED STATE
meas tran out_vddd0 find v(out) at=90n
meas tran out_b_vddd0 find v(out_b) at=90n

* DELAYS
* Each edge is looked for after its own input edge, since the power-up order decides how many
* edges the outputs make before the pulse.
meas tran t_out_rise trig v(in) val=$&in_half rise=1 targ v(out) val=$&out_half rise=1 td=200n
meas tran t_out_b_fall trig v(in) val=$&in_half rise=1 targ v(out_b) val=$&out_half fall=1 td=200n
meas tran t_out_fall trig v(in) val=$&in_half fall=1 targ v(out) val=$&out_half fall=1 td=300n
meas tran t_out_b_rise trig v(in) val=$&in_half fall=1 targ v(out_b) val=$&out_half rise=1 td=300n

* STATIC CURRENT
* Windows end each state, after the 50 fF loads and the latch have settled.
meas tran icc_high avg i(vcc) from=260n to=300n
meas tran iddd_high avg i(vddd) from=260n to=300n
meas tran icc_low avg i(vcc) from=360n to=400n
meas tran iddd_low avg i(vddd) from=360n to=400n

* FIGURES
let out_vddd0_v = out_vddd0
let out_b_vddd0_v = out_b_vddd0
let delay_out_rise_ns = t_out_rise * 1e9
let delay_out_b_fall_ns = t_out_b_fall * 1e9
let delay_out_fall_ns = t_out_fall * 1e9
let delay_out_b_rise_ns = t_out_b_rise * 1e9
let icc_in_high_na = abs(icc_high) * 1e9
let iddd_in_high_na = abs(iddd_high) * 1e9
let icc_in_low_na = abs(icc_low) * 1e9
let iddd_in_low_na = abs(iddd_low) * 1e9
print out_vddd0_v out_b_vddd0_v
print delay_out_rise_ns delay_out_b_fall_ns delay_out_fall_ns delay_out_b_rise_ns
print icc_in_high_na iddd_in_high_na icc_in_low_na iddd_in_low_na
.endc

.end
