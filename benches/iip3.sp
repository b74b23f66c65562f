* quadmix iip3 bench: two tones at 5.200 and 5.205 GHz, -25 dBm available each
.include ../spice/qm_analog.spice
.include dut.inc
.include harness.inc

* DEVICE, DECODER IN d_cosim
xdut vcc vddd 0 rf_p rf_n lo_p lo_n if_p if_n pd gtrim[3] gtrim[2] gtrim[1] gtrim[0] ptrim[3] ptrim[2] ptrim[1] ptrim[0] quadmix_cosim

* RF, TWO TONES FROM 100 OHM DIFFERENTIAL
.param loamp=0.8944 gcode=8 pcode=8 pdhigh=0 assert=0.5 release=1 reassert=2 toneamp=0.05030
vrfp rf_source_p 0 sin(0 {toneamp/2} 5.2e9)
vrfp2 rf_p2 rf_source_p sin(0 {toneamp/2} 5.205e9)
vrfn rf_source_n 0 sin(0 {-toneamp/2} 5.2e9)
vrfn2 rf_n2 rf_source_n sin(0 {-toneamp/2} 5.205e9)
rrfp rf_p2 rf_p 50
rrfn rf_n2 rf_n 50

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)
* Two 200 ns windows from 400 ns, whole periods of 25, 30, 35 and 40 MHz
tran 5p 800n 0 5p
wrdata iip3.txt v(if_p) v(if_n)
.endc
.end
