* quadmix p1db bench: input 1 dB compression from one run of stepped RF amplitude
.include ../spice/qm_analog.spice
.include dut.inc
.include harness.inc

* DEVICE, DECODER IN d_cosim
xdut vcc vddd 0 rf_p rf_n lo_p lo_n if_p if_n pd gtrim[3] gtrim[2] gtrim[1] gtrim[0] ptrim[3] ptrim[2] ptrim[1] ptrim[0] quadmix_cosim

* RF FROM 100 OHM DIFFERENTIAL, STEPPED
* Each step is 73.3 ns: 40 ns to settle, then one IF period measured. The envelope is the
* open-circuit peak, -40 to -3 dBm available.
.param frf=5.2e9 loamp=0.8944 gcode=8 pcode=8 pdhigh=0 assert=0.5 release=1 reassert=2
venvelope envelope 0 pwl(0 0 1.0000n 0.008944 73.3333n 0.008944 74.3333n 0.017846 146.6667n 0.017846
+ 147.6667n 0.035608 220.0000n 0.035608 221.0000n 0.089443 293.3333n 0.089443 294.3333n 0.159054
+ 366.6667n 0.159054 367.6667n 0.224670 440.0000n 0.224670 441.0000n 0.317355 513.3333n 0.317355
+ 514.3333n 0.448275 586.6667n 0.448275 587.6667n 0.633206 660.0000n 0.633206)
brfp rf_source_p 0 v = v(envelope)/2*sin({2*pi*frf}*time)
brfn rf_source_n 0 v = -v(envelope)/2*sin({2*pi*frf}*time)
rrfp rf_source_p rf_p 50
rrfn rf_source_n rf_n 50

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(envelope)
tran 5p 660n 0 5p
wrdata p1db.txt v(if_p) v(if_n) v(envelope)
.endc
.end
