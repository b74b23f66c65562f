v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=pvcc lab=vcc}
C {iopin.sym} -300 40 0 0 {name=pvddd lab=vddd}
C {iopin.sym} -300 80 0 0 {name=pvss lab=vss}
C {ipin.sym} -300 120 0 0 {name=pin lab=in}
C {opin.sym} -300 160 0 0 {name=pout lab=out}
C {opin.sym} -300 200 0 0 {name=pout_b lab=out_b}
T {PULL-DOWNS} 0 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNA w=8u l=0.45u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=out_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {2.3 times MPB at vddd = 1.08 V, ss, -40 C} 130 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNB w=8u l=0.45u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vddd}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=in}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {gate on vddd, source on in, so it is off with vddd absent} 130 185 0 0 0.20 0.20 {}
T {LATCH} 700 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPA w=0.5u l=0.4u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=out_b}
C {lab_pin.sym} 720 30 0 1 {name=l11 lab=out}
C {lab_pin.sym} 720 0 0 1 {name=l12 lab=vcc}
T {a fifth of MNB at vddd = 1.08 V, ss, -40 C} 830 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=MPB w=1u l=0.4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 170 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 680 200 0 0 {name=l14 lab=out}
C {lab_pin.sym} 720 230 0 1 {name=l15 lab=out_b}
C {lab_pin.sym} 720 200 0 1 {name=l16 lab=vcc}
T {drives M10, M17 and R13 of qm_bias in 3 ns at slow} 830 185 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MNC w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 370 0 1 {name=l17 lab=out_b}
C {lab_pin.sym} 680 400 0 0 {name=l18 lab=out}
C {lab_pin.sym} 720 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l20 lab=vss}
T {out_b low whenever out is high} 830 385 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 600 0 0 {name=MPW w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 720 570 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 680 600 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 720 630 0 1 {name=l23 lab=out}
C {lab_pin.sym} 720 600 0 1 {name=l24 lab=vcc}
T {about 2 uA, always on, so out = vcc is the only state with vddd absent} 830 585 0 0 0.20 0.20 {}
