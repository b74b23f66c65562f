* quadmix pd bench: power-down current of vcc and vddd, from a transient
.include ../spice/quadmix.spice
.include harness.inc

* DEVICE, ALL TRANSISTORS
* The decoder's cells leak from vddd, so they take part here. No LO runs, so they cost little.
xdut vcc vddd 0 rf_p rf_n lo_p lo_n if_p if_n pd gtrim[3] gtrim[2] gtrim[1] gtrim[0] ptrim[3] ptrim[2] ptrim[1] ptrim[0] quadmix

.param gcode=8 pcode=8 pdhigh=1 assert=0.5 release=1 reassert=2 loamp=0
vrfp rf_source_p 0 0
vrfn rf_source_n 0 0
rrfp rf_source_p rf_p 50
rrfn rf_source_n rf_n 50

.control
tran 100p 300n
meas tran vcc_current avg i(vcc) from=200n to=300n
meas tran vddd_current avg i(vddd) from=200n to=300n
let ipd_ua = -1e6*(vcc_current + vddd_current)
print ipd_ua
.endc
.end
