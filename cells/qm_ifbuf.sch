v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {IF OUTPUT FOLLOWERS AND DUMMY LOAD} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcc_sw}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=nbias}
C {ipin.sym} -400 90 0 0 {name=p4 lab=in_0}
C {ipin.sym} -400 120 0 0 {name=p5 lab=in_90}
C {ipin.sym} -400 150 0 0 {name=p6 lab=in_180}
C {ipin.sym} -400 180 0 0 {name=p7 lab=in_270}
C {opin.sym} -400 210 0 0 {name=p8 lab=if_p}
C {opin.sym} -400 240 0 0 {name=p9 lab=if_n}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[3:0] model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc_sw}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_0,in_90,in_180,in_270}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=if_p,dummy_90,if_n,dummy_270}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Nx=2 for a low re into 1 k and 1 pF; all four alike so the filter sees equal loads} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M1[3:0] l=1u w=40u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=6.8p ps=88u pd=80u}
C {lab_pin.sym} 220 170 0 0 {name=l5 lab=if_p,dummy_90,if_n,dummy_270}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 220 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=vss}
T {10 nbias units = 0.5 mA, thick oxide since the drain sits near 1.5 V at fast} 240 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=2e-6 l=7.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=dummy_90}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=dummy_270}
T {dummy of the 1 k differential next stage} 620 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1[1:0] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=dummy_90,dummy_270}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=vss}
T {1 pF per pin, as the next stage} 820 -20 0 0 0.2 0.2 {}
