* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* CONTROL PINS
* Static 1.2 V CMOS levels through 1 k, as the receiver's logic would drive them.
* The deck sets the codes gcode and pcode, and pdhigh, assert, release and reassert: pd starts
* at pdhigh, rises at assert, falls at release and rises again at reassert.
.func bit(code, n) {floor(code/pow(2, n)) - 2*floor(code/pow(2, n+1))}
vpd pd_drive 0 pwl(0 {pdhigh*vddd} {assert} {pdhigh*vddd} {assert+100p} {vddd} {release} {vddd} {release+100p} 0
+ {reassert} 0 {reassert+100p} {vddd})
rpd pd_drive pd 1k
vg3 g3_drive 0 {vddd*bit(gcode, 3)}
vg2 g2_drive 0 {vddd*bit(gcode, 2)}
vg1 g1_drive 0 {vddd*bit(gcode, 1)}
vg0 g0_drive 0 {vddd*bit(gcode, 0)}
vp3 p3_drive 0 {vddd*bit(pcode, 3)}
vp2 p2_drive 0 {vddd*bit(pcode, 2)}
vp1 p1_drive 0 {vddd*bit(pcode, 1)}
vp0 p0_drive 0 {vddd*bit(pcode, 0)}
rg3 g3_drive gtrim[3] 1k
rg2 g2_drive gtrim[2] 1k
rg1 g1_drive gtrim[1] 1k
rg0 g0_drive gtrim[0] 1k
rp3 p3_drive ptrim[3] 1k
rp2 p2_drive ptrim[2] 1k
rp1 p1_drive ptrim[1] 1k
rp0 p0_drive ptrim[0] 1k

* LO FROM 100 OHM DIFFERENTIAL
* The deck sets loamp, the open-circuit peak: 0.8944 V is 0 dBm available.
.param flo=5.17e9
vlop lo_source_p 0 sin(0 {loamp/2} {flo})
vlon lo_source_n 0 sin(0 {-loamp/2} {flo})
rlop lo_source_p lo_p 50
rlon lo_source_n lo_n 50

* NEXT STAGE
rload if_p if_n 1k
cload_p if_p 0 1p
cload_n if_n 0 1p

