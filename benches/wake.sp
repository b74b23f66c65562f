* quadmix wake bench: pd released through the decoder, IF amplitude against an always-on run
.include ../spice/quadmix.spice
.include harness.inc

* DEVICE, ALL TRANSISTORS
xdut vcc vddd 0 rf_p rf_n lo_p lo_n if_p if_n pd gtrim3 gtrim2 gtrim1 gtrim0 ptrim3 ptrim2 ptrim1 ptrim0 quadmix

* RF, -30 dBm AVAILABLE, AND LO, ALWAYS APPLIED
.param frf=5.2e9 rfamp=0.02828 loamp=0.8944 gcode=8 pcode=8 pdhigh=0 release=1 reassert=2
vrfp rf_source_p 0 sin(0 {rfamp/2} {frf})
vrfn rf_source_n 0 sin(0 {-rfamp/2} {frf})
rrfp rf_source_p rf_p 50
rrfn rf_source_n rf_n 50

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(pd)

* always on, for the final amplitude
tran 10p 250n 0 10p
wrdata final.txt v(if_p) v(if_n)

* from power-down, pd falls at 20 ns with a 100 ps edge
alterparam pdhigh=1
alterparam release=20n
reset
tran 10p 350n 0 10p
wrdata wake.txt v(if_p) v(if_n) v(pd)
.endc
.end
