v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {GAIN-TAP GATE DRIVERS} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vcc_sw}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=gsel[15:0]}
C {opin.sym} -400 90 0 0 {name=p4 lab=gsel_b[15:0]}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1[15:0] w=0.5e-6 l=33.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcc_sw}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gsel_b[15:0]}
T {100 k pull-up, 25 uA in the one selected line; lines track vcc_sw in 15 ns} 20 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M1[15:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=gsel_b[15:0]}
C {lab_pin.sym} 180 200 0 0 {name=l4 lab=gsel[15:0]}
C {lab_pin.sym} 220 230 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l6 lab=vss}
T {thick oxide for the vcc_sw swing on its drain; holds the selected line under 0.2 V at vddd 1.08 V, ss, 85 C} 240 180 0 0 0.2 0.2 {}
