v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {THREE-STAGE RC-CR POLYPHASE FILTER} 0 -300 0 0 0.5 0.5 {}
T {Phase order 0, 90, 180, 270 is ip, qp, in, qn. Each output takes R from its own phase and C from the phase 90 degrees ahead, so the sequence with Q lagging I passes.} 0 -240 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 30 0 0 {name=p2 lab=in_ip}
C {ipin.sym} -400 60 0 0 {name=p3 lab=in_in}
C {ipin.sym} -400 90 0 0 {name=p4 lab=in_qp}
C {ipin.sym} -400 120 0 0 {name=p5 lab=in_qn}
C {opin.sym} -400 150 0 0 {name=p6 lab=out_0}
C {opin.sym} -400 180 0 0 {name=p7 lab=out_90}
C {opin.sym} -400 210 0 0 {name=p8 lab=out_180}
C {opin.sym} -400 240 0 0 {name=p9 lab=out_270}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1[3:0] w=2e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_ip,in_qp,in_in,in_qn}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid1_0,mid1_90,mid1_180,mid1_270}
T {6 k, 8x the 750 ohm load so the gain tap keeps its phase} 20 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1[3:0] model=cap_cmim w=29.7e-6 l=29.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=in_qp,in_in,in_qn,in_ip}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=mid1_0,mid1_90,mid1_180,mid1_270}
T {1.33 pF, pole at 20 MHz} 220 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2[3:0] w=2e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=mid1_0,mid1_90,mid1_180,mid1_270}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=mid2_0,mid2_90,mid2_180,mid2_270}
T {equal 6 k stages keep the loss near 3 dB} 620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2[3:0] model=cap_cmim w=25.1e-6 l=25.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=mid1_90,mid1_180,mid1_270,mid1_0}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=mid2_0,mid2_90,mid2_180,mid2_270}
T {0.95 pF, pole at 28 MHz} 820 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3[3:0] w=2e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=mid2_0,mid2_90,mid2_180,mid2_270}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=out_0,out_90,out_180,out_270}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C3[3:0] model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l11 lab=mid2_90,mid2_180,mid2_270,mid2_0}
C {lab_pin.sym} 1400 30 0 0 {name=l12 lab=out_0,out_90,out_180,out_270}
T {0.66 pF, pole at 40 MHz} 1420 -20 0 0 0.2 0.2 {}
