v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vcc}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vddd}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vss}
C {ipin.sym} -300 120 0 0 {name=p4 lab=in}
C {opin.sym} -300 160 0 0 {name=p5 lab=out}
C {opin.sym} -300 200 0 0 {name=p6 lab=out_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MI1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 420 20 390 {lab=inb}
C {lab_pin.sym} 20 390 0 1 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 450 0 0 {name=l2 sig_type=std_logic lab=in}
N 20 480 20 510 {lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small load on the decoder output} 110 425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 225 0 0 {name=MI1P
l=0.2u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 255 20 285 {lab=inb}
C {lab_pin.sym} 20 285 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 225 0 0 {name=l6 sig_type=std_logic lab=in}
N 20 195 20 165 {lab=vddd}
C {lab_pin.sym} 20 165 0 1 {name=l7 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 225 0 1 {name=l8 sig_type=std_logic lab=vddd}
T {L 0.2u: a quarter of the minimum-L
leakage at fast} 110 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MI2N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 870 20 840 {lab=inp}
C {lab_pin.sym} 20 840 0 1 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 900 0 0 {name=l10 sig_type=std_logic lab=inb}
N 20 930 20 960 {lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l12 sig_type=std_logic lab=vss}
T {sinks the MNB pull-down current, so inp
stays near 0 V} 110 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 675 0 0 {name=MI2P
l=0.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 705 20 735 {lab=inp}
C {lab_pin.sym} 20 735 0 1 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 675 0 0 {name=l14 sig_type=std_logic lab=inb}
N 20 645 20 615 {lab=vddd}
C {lab_pin.sym} 20 615 0 1 {name=l15 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 675 0 1 {name=l16 sig_type=std_logic lab=vddd}
T {L = 0.2u for leakage, drives the MNA and
MPA2 gates} 110 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 675 0 0 {name=MNA
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.36p ad=0.68p ps=9.36u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 720 645 720 615 {lab=a}
C {lab_pin.sym} 720 615 0 1 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 680 675 0 0 {name=l18 sig_type=std_logic lab=inp}
N 720 705 720 735 {lab=vss}
C {lab_pin.sym} 720 735 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 675 0 1 {name=l20 sig_type=std_logic lab=vss}
T {four times the gated pull-up current at
vddd = 1.08 V, ss, -40 C. The latch
still flips at vddd = 0.9 V there.} 810 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 675 0 0 {name=MNB
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
as=1.36p ad=0.68p ps=9.36u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1420 645 1420 615 {lab=b}
C {lab_pin.sym} 1420 615 0 1 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 1380 675 0 0 {name=l22 sig_type=std_logic lab=vddd}
N 1420 705 1420 735 {lab=inp}
C {lab_pin.sym} 1420 735 0 1 {name=l23 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1420 675 0 1 {name=l24 sig_type=std_logic lab=vss}
T {gate on vddd and source on inp: held off
when vddd is absent} 1510 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=MXA
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 720 870 720 840 {lab=a}
C {lab_pin.sym} 720 840 0 1 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 680 900 0 0 {name=l26 sig_type=std_logic lab=b}
N 720 930 720 960 {lab=vss}
C {lab_pin.sym} 720 960 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 900 0 1 {name=l28 sig_type=std_logic lab=vss}
T {latch hold, small so that it hardly
resists a flip} 810 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MXB
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1420 870 1420 840 {lab=b}
C {lab_pin.sym} 1420 840 0 1 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} 1380 900 0 0 {name=l30 sig_type=std_logic lab=a}
N 1420 930 1420 960 {lab=vss}
C {lab_pin.sym} 1420 960 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 900 0 1 {name=l32 sig_type=std_logic lab=vss}
T {latch hold, same size as MXA} 1510 875 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPA1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 720 30 720 60 {lab=pa}
C {lab_pin.sym} 720 60 0 1 {name=l33 sig_type=std_logic lab=pa}
C {lab_pin.sym} 680 0 0 0 {name=l34 sig_type=std_logic lab=b}
N 720 -30 720 -60 {lab=vcc}
C {lab_pin.sym} 720 -60 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 720 0 0 1 {name=l36 sig_type=std_logic lab=vcc}
T {cross-coupled pull-up, sets the rising
edge of a} 810 -25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 225 0 0 {name=MPA2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 720 255 720 285 {lab=a}
C {lab_pin.sym} 720 285 0 1 {name=l37 sig_type=std_logic lab=a}
C {lab_pin.sym} 680 225 0 0 {name=l38 sig_type=std_logic lab=inp}
N 720 195 720 165 {lab=pa}
C {lab_pin.sym} 720 165 0 1 {name=l39 sig_type=std_logic lab=pa}
C {lab_pin.sym} 720 225 0 1 {name=l40 sig_type=std_logic lab=vcc}
T {gate on inp, so it has only vcc - vddd
of drive while MNA pulls a down} 810 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPB1
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1420 30 1420 60 {lab=pb}
C {lab_pin.sym} 1420 60 0 1 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 0 0 0 {name=l42 sig_type=std_logic lab=a}
N 1420 -30 1420 -60 {lab=vcc}
C {lab_pin.sym} 1420 -60 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 0 0 1 {name=l44 sig_type=std_logic lab=vcc}
T {mirror of MPA1} 1510 -25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 225 0 0 {name=MPB2
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1420 255 1420 285 {lab=b}
C {lab_pin.sym} 1420 285 0 1 {name=l45 sig_type=std_logic lab=b}
C {lab_pin.sym} 1380 225 0 0 {name=l46 sig_type=std_logic lab=inb}
N 1420 195 1420 165 {lab=pb}
C {lab_pin.sym} 1420 165 0 1 {name=l47 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 225 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {mirror of MPA2, gate on inb} 1510 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MOP
l=0.4u
w=3u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.02p ad=0.51p ps=7.36u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 30 2120 60 {lab=out}
C {lab_pin.sym} 2120 60 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 0 0 0 {name=l50 sig_type=std_logic lab=a}
N 2120 -30 2120 -60 {lab=vcc}
C {lab_pin.sym} 2120 -60 0 1 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 0 0 1 {name=l52 sig_type=std_logic lab=vcc}
T {drives the 50 fF gate line in about 0.4
ns at slow} 2210 -25 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 225 0 0 {name=MON
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 195 2120 165 {lab=out}
C {lab_pin.sym} 2120 165 0 1 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 225 0 0 {name=l54 sig_type=std_logic lab=a}
N 2120 255 2120 285 {lab=vss}
C {lab_pin.sym} 2120 285 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 225 0 1 {name=l56 sig_type=std_logic lab=vss}
T {half the PMOS width gives about equal
edges} 2210 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 525 0 0 {name=MOBP
l=0.4u
w=3u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
as=1.02p ad=0.51p ps=7.36u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 555 2120 585 {lab=out_b}
C {lab_pin.sym} 2120 585 0 1 {name=l57 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2080 525 0 0 {name=l58 sig_type=std_logic lab=b}
N 2120 495 2120 465 {lab=vcc}
C {lab_pin.sym} 2120 465 0 1 {name=l59 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 525 0 1 {name=l60 sig_type=std_logic lab=vcc}
T {same as MOP} 2210 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 750 0 0 {name=MOBN
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 720 2120 690 {lab=out_b}
C {lab_pin.sym} 2120 690 0 1 {name=l61 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2080 750 0 0 {name=l62 sig_type=std_logic lab=b}
N 2120 780 2120 810 {lab=vss}
C {lab_pin.sym} 2120 810 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 750 0 1 {name=l64 sig_type=std_logic lab=vss}
T {same as MON} 2210 725 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=CA
model=cap_cmim
w=1.4e-6
l=1.4e-6
m=1
spiceprefix=X}
N 1000 1170 1000 1140 {lab=a}
N 1000 1230 1000 1260 {lab=vss}
C {lab_pin.sym} 1000 1140 0 1 {name=l65 sig_type=std_logic lab=a}
C {lab_pin.sym} 1000 1260 0 1 {name=l66 sig_type=std_logic lab=vss}
T {3 fF from a to vss and from b to vcc, so
with vddd absent the latch comes up with
out = vcc for vcc ramps of 100 ps to 10
ms} 1080 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1200 0 0 {name=CB
model=cap_cmim
w=1.4e-6
l=1.4e-6
m=1
spiceprefix=X}
N 1700 1170 1700 1140 {lab=b}
N 1700 1230 1700 1260 {lab=vcc}
C {lab_pin.sym} 1700 1140 0 1 {name=l67 sig_type=std_logic lab=b}
C {lab_pin.sym} 1700 1260 0 1 {name=l68 sig_type=std_logic lab=vcc}
T {b on the top plate, bottom plate on vcc} 1780 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1500 0 0 {name=CWA
model=cparasitic
C=1f
spiceprefix=X}
N 1000 1470 1000 1440 {lab=a}
N 1000 1530 1000 1560 {lab=vss}
C {lab_pin.sym} 1000 1440 0 1 {name=l69 sig_type=std_logic lab=a}
C {lab_pin.sym} 1000 1560 0 1 {name=l70 sig_type=std_logic lab=vss}
T {wire estimate} 1080 1475 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1500 0 0 {name=CWB
model=cparasitic
C=1f
spiceprefix=X}
N 1700 1470 1700 1440 {lab=b}
N 1700 1530 1700 1560 {lab=vss}
C {lab_pin.sym} 1700 1440 0 1 {name=l71 sig_type=std_logic lab=b}
C {lab_pin.sym} 1700 1560 0 1 {name=l72 sig_type=std_logic lab=vss}
T {wire estimate} 1780 1475 0 0 0.15 0.15 {}
