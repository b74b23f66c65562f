v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {RF INPUT AND SPLIT-COLLECTOR PAIR} 0 -560 0 0 0.5 0.5 {}
T {LO COUPLING, RC-CR AND FOLLOWERS} 0 1240 0 0 0.5 0.5 {}
T {SWITCHING QUADS AND LOADS} 2600 -560 0 0 0.5 0.5 {}
T {PHASE TRIM BANK} 2600 2640 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vcc_sw}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=rf_p}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=rf_n}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=lo_p}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=lo_n}
C {opin.sym} -400 -220 0 0 {name=p7 lab=iout_p}
C {opin.sym} -400 -190 0 0 {name=p8 lab=iout_n}
C {opin.sym} -400 -160 0 0 {name=p9 lab=qout_p}
C {opin.sym} -400 -130 0 0 {name=p10 lab=qout_n}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=nbias}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=pbias}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=vrf}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=vlo}
C {ipin.sym} -400 20 0 0 {name=p15 lab=vlo2}
C {ipin.sym} -400 50 0 0 {name=p16 lab=vqb}
C {ipin.sym} -400 80 0 0 {name=p17 lab=gsel_b[15:0]}
C {ipin.sym} -400 110 0 0 {name=p18 lab=pth[3:0]}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=rf_p}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=base_p}
T {3 pF, 10 ohm at 5.2 GHz} 20 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C2 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l3 lab=rf_n}
C {lab_pin.sym} 0 -170 0 0 {name=l4 lab=base_n}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1 w=4e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 0 {name=l5 lab=base_p}
C {lab_pin.sym} 200 -270 0 0 {name=l6 lab=base_n}
T {100 ohm differential termination} 220 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=1000 w=1e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l7 lab=vrf}
C {lab_pin.sym} 400 -370 0 0 {name=l8 lab=base_p}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R3 w=1e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l9 lab=vrf}
C {lab_pin.sym} 400 -170 0 0 {name=l10 lab=base_n}
T {2 k base feeds, 20x the termination} 420 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -400 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l11 lab=base_p}
C {lab_pin.sym} 600 -370 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -200 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l13 lab=base_n}
C {lab_pin.sym} 600 -170 0 0 {name=l14 lab=vss}
T {wire to both split devices} 620 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=emit_ip}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=base_p}
C {lab_pin.sym} 20 30 0 0 {name=l17 lab=degen_1}
C {lab_pin.sym} 20 0 0 0 {name=l18 lab=vss}
T {Nx=2, 0.75 mA each} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -30 0 0 {name=l19 lab=emit_qp}
C {lab_pin.sym} 180 0 0 0 {name=l20 lab=base_p}
C {lab_pin.sym} 220 30 0 0 {name=l21 lab=degen_2}
C {lab_pin.sym} 220 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -30 0 0 {name=l23 lab=emit_in}
C {lab_pin.sym} 380 0 0 0 {name=l24 lab=base_n}
C {lab_pin.sym} 420 30 0 0 {name=l25 lab=degen_3}
C {lab_pin.sym} 420 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=emit_qn}
C {lab_pin.sym} 580 0 0 0 {name=l28 lab=base_n}
C {lab_pin.sym} 620 30 0 0 {name=l29 lab=degen_4}
C {lab_pin.sym} 620 0 0 0 {name=l30 lab=vss}
T {Split collectors, so the I and Q pairs never share an emitter node} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=R4 w=4e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=degen_1}
C {lab_pin.sym} 20 230 0 0 {name=l32 lab=tail}
T {120 ohm, 4 um wide for matching} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 200 0 0 {name=R5 w=4e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l33 lab=degen_2}
C {lab_pin.sym} 220 230 0 0 {name=l34 lab=tail}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=R6 w=4e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l35 lab=degen_3}
C {lab_pin.sym} 420 230 0 0 {name=l36 lab=tail}
C {sg13g2_pr/rppd.sym} 620 200 0 0 {name=R7 w=4e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=degen_4}
C {lab_pin.sym} 620 230 0 0 {name=l38 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M1 l=0.5u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=56p ad=51p ps=650u pd=620u}
C {lab_pin.sym} 220 370 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 180 400 0 0 {name=l40 lab=tail_gate}
C {lab_pin.sym} 220 430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l42 lab=vss}
T {3.0 mA tail, 60:1 mirror, thin oxide for a low VDSAT at 0.25 V headroom} 240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.7u pd=10.7u}
C {lab_pin.sym} 20 370 0 0 {name=l43 lab=tail_gate}
C {lab_pin.sym} -20 400 0 0 {name=l44 lab=tail_gate}
C {lab_pin.sym} 20 430 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l46 lab=vss}
T {tail reference, one finger} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.7p ad=2.7p ps=16.7u pd=16.7u}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=vcc_sw}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=tail_gate}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vcc_sw}
T {one pbias unit, 50 uA PTAT} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M4[3:0] l=1u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.5p ad=8.2p ps=70u pd=60u}
C {lab_pin.sym} 420 570 0 0 {name=l51 lab=vcc_sw}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 420 630 0 0 {name=l53 lab=bleed[3:0]}
C {lab_pin.sym} 420 600 0 0 {name=l54 lab=vcc_sw}
T {bleed, 6 units = 0.3 mA = 40% of each RF device} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=R8[3:0] w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l55 lab=bleed[3:0]}
C {lab_pin.sym} 400 830 0 0 {name=l56 lab=emit_qn,emit_qp,emit_in,emit_ip}
T {1 k hides the bleed drain capacitance from the quad emitters at 5 GHz} 420 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=C5[3:0] model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l57 lab=emit_qn,emit_qp,emit_in,emit_ip}
C {lab_pin.sym} 600 830 0 0 {name=l58 lab=vss}
T {collector to quad emitter wire} 620 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l59 lab=iout_p}
C {lab_pin.sym} 2580 0 0 0 {name=l60 lab=lo_ip}
C {lab_pin.sym} 2620 30 0 0 {name=l61 lab=emit_ip}
C {lab_pin.sym} 2620 0 0 0 {name=l62 lab=vss}
T {quad devices Nx=1 at 0.23 mA} 2640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 0 {name=l63 lab=iout_n}
C {lab_pin.sym} 2780 0 0 0 {name=l64 lab=lo_in}
C {lab_pin.sym} 2820 30 0 0 {name=l65 lab=emit_ip}
C {lab_pin.sym} 2820 0 0 0 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l67 lab=iout_p}
C {lab_pin.sym} 2980 0 0 0 {name=l68 lab=lo_in}
C {lab_pin.sym} 3020 30 0 0 {name=l69 lab=emit_in}
C {lab_pin.sym} 3020 0 0 0 {name=l70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 -30 0 0 {name=l71 lab=iout_n}
C {lab_pin.sym} 3180 0 0 0 {name=l72 lab=lo_ip}
C {lab_pin.sym} 3220 30 0 0 {name=l73 lab=emit_in}
C {lab_pin.sym} 3220 0 0 0 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 300 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 270 0 0 {name=l75 lab=qout_p}
C {lab_pin.sym} 2580 300 0 0 {name=l76 lab=lo_qp}
C {lab_pin.sym} 2620 330 0 0 {name=l77 lab=emit_qp}
C {lab_pin.sym} 2620 300 0 0 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 300 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 270 0 0 {name=l79 lab=qout_n}
C {lab_pin.sym} 2780 300 0 0 {name=l80 lab=lo_qn}
C {lab_pin.sym} 2820 330 0 0 {name=l81 lab=emit_qp}
C {lab_pin.sym} 2820 300 0 0 {name=l82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 300 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 270 0 0 {name=l83 lab=qout_p}
C {lab_pin.sym} 2980 300 0 0 {name=l84 lab=lo_qn}
C {lab_pin.sym} 3020 330 0 0 {name=l85 lab=emit_qn}
C {lab_pin.sym} 3020 300 0 0 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 300 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 270 0 0 {name=l87 lab=qout_n}
C {lab_pin.sym} 3180 300 0 0 {name=l88 lab=lo_qp}
C {lab_pin.sym} 3220 330 0 0 {name=l89 lab=emit_qn}
C {lab_pin.sym} 3220 300 0 0 {name=l90 lab=vss}
C {sg13g2_pr/rppd.sym} 2600 -400 0 0 {name=R9 w=2e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -430 0 0 {name=l91 lab=iload_p[0]}
C {lab_pin.sym} 2600 -370 0 0 {name=l92 lab=iout_p}
T {503 ohm + 8 x 10 ohm + 167 ohm switch = 750 ohm} 2620 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -400 0 0 {name=R10[7:0] w=20e-6 l=0.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -430 0 0 {name=l93 lab=iload_p[8:1]}
C {lab_pin.sym} 2800 -370 0 0 {name=l94 lab=iload_p[7:0]}
T {10 ohm taps, 1.33% gain step} 2820 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -400 0 0 {name=M5 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.7p ad=6.8p ps=60u pd=48u}
C {lab_pin.sym} 3020 -430 0 0 {name=l95 lab=vcc_sw}
C {lab_pin.sym} 2980 -400 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 3020 -370 0 0 {name=l97 lab=iload_p[8]}
C {lab_pin.sym} 3020 -400 0 0 {name=l98 lab=vcc_sw}
T {always-on copy of the Q tap switch, so its resistance and tempco cancel} 3040 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 -200 0 0 {name=R11 w=2e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -230 0 0 {name=l99 lab=iload_n[0]}
C {lab_pin.sym} 2600 -170 0 0 {name=l100 lab=iout_n}
C {sg13g2_pr/rppd.sym} 2800 -200 0 0 {name=R12[7:0] w=20e-6 l=0.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -230 0 0 {name=l101 lab=iload_n[8:1]}
C {lab_pin.sym} 2800 -170 0 0 {name=l102 lab=iload_n[7:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -200 0 0 {name=M6 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.7p ad=6.8p ps=60u pd=48u}
C {lab_pin.sym} 3020 -230 0 0 {name=l103 lab=vcc_sw}
C {lab_pin.sym} 2980 -200 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 3020 -170 0 0 {name=l105 lab=iload_n[8]}
C {lab_pin.sym} 3020 -200 0 0 {name=l106 lab=vcc_sw}
C {sg13g2_pr/rppd.sym} 3400 -400 0 0 {name=R13 w=2e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -430 0 0 {name=l107 lab=qload_p[0]}
C {lab_pin.sym} 3400 -370 0 0 {name=l108 lab=qout_p}
T {gain tap: code k selects 503 + 10k ohm} 3420 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -400 0 0 {name=R14[14:0] w=20e-6 l=0.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -430 0 0 {name=l109 lab=qload_p[15:1]}
C {lab_pin.sym} 3600 -370 0 0 {name=l110 lab=qload_p[14:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -400 0 0 {name=M7[15:0] l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.7p ad=6.8p ps=60u pd=48u}
C {lab_pin.sym} 3820 -430 0 0 {name=l111 lab=vcc_sw}
C {lab_pin.sym} 3780 -400 0 0 {name=l112 lab=gsel_b[15:0]}
C {lab_pin.sym} 3820 -370 0 0 {name=l113 lab=qload_p[15:0]}
C {lab_pin.sym} 3820 -400 0 0 {name=l114 lab=vcc_sw}
T {one-hot tap switches, 167 ohm on} 3840 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 -200 0 0 {name=R15 w=2e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -230 0 0 {name=l115 lab=qload_n[0]}
C {lab_pin.sym} 3400 -170 0 0 {name=l116 lab=qout_n}
C {sg13g2_pr/rppd.sym} 3600 -200 0 0 {name=R16[14:0] w=20e-6 l=0.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -230 0 0 {name=l117 lab=qload_n[15:1]}
C {lab_pin.sym} 3600 -170 0 0 {name=l118 lab=qload_n[14:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -200 0 0 {name=M8[15:0] l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.7p ad=6.8p ps=60u pd=48u}
C {lab_pin.sym} 3820 -230 0 0 {name=l119 lab=vcc_sw}
C {lab_pin.sym} 3780 -200 0 0 {name=l120 lab=gsel_b[15:0]}
C {lab_pin.sym} 3820 -170 0 0 {name=l121 lab=qload_n[15:0]}
C {lab_pin.sym} 3820 -200 0 0 {name=l122 lab=vcc_sw}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=C6 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l123 lab=lo_p}
C {lab_pin.sym} 0 1430 0 0 {name=l124 lab=lo_term_p}
T {3 pF LO coupling, 10 ohm at 5.17 GHz} 20 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C7 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l125 lab=lo_n}
C {lab_pin.sym} 0 1630 0 0 {name=l126 lab=lo_term_n}
C {sg13g2_pr/rppd.sym} 200 1400 0 0 {name=R17 w=4e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1370 0 0 {name=l127 lab=lo_term_p}
C {lab_pin.sym} 200 1430 0 0 {name=l128 lab=vlo}
T {200 ohm differential to vlo, 0.60 V peak from 0 dBm} 220 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1600 0 0 {name=R18 w=4e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1570 0 0 {name=l129 lab=lo_term_n}
C {lab_pin.sym} 200 1630 0 0 {name=l130 lab=vlo}
C {sg13g2_pr/npn13G2.sym} 400 1400 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 420 1370 0 0 {name=l131 lab=vcc_sw}
C {lab_pin.sym} 380 1400 0 0 {name=l132 lab=lo_term_p}
C {lab_pin.sym} 420 1430 0 0 {name=l133 lab=lo_fol_p}
C {lab_pin.sym} 420 1400 0 0 {name=l134 lab=vss}
T {input follower, Nx=4 for a low internal emitter resistance} 440 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1600 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 420 1570 0 0 {name=l135 lab=vcc_sw}
C {lab_pin.sym} 380 1600 0 0 {name=l136 lab=lo_term_n}
C {lab_pin.sym} 420 1630 0 0 {name=l137 lab=lo_fol_n}
C {lab_pin.sym} 420 1600 0 0 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=R19 w=2e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l139 lab=lo_fol_p}
C {lab_pin.sym} 600 1430 0 0 {name=l140 lab=vss}
T {1.0 k sink, 1.6 mA at typical: the follower's own swing over it adds to the RC-CR's peak current, so it keeps a third of its bias at slow} 620 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=10000 w=2e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l141 lab=lo_fol_n}
C {lab_pin.sym} 600 1630 0 0 {name=l142 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 1400 0 0 {name=10001 w=2e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1370 0 0 {name=l151 lab=lo_fol_p}
C {lab_pin.sym} 1000 1430 0 0 {name=l152 lab=rccr_ip}
T {RC-CR 500 ohm, 69 fF, a time constant 1.13/wLO at typical against the second stage's 0.89, so the stagger holds Q/I near 1 from slow to fast} 1020 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=C8 model=cap_cmim w=6.73e-6 l=6.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l153 lab=rccr_ip}
C {lab_pin.sym} 1200 1430 0 0 {name=l154 lab=vlo}
C {sg13g2_pr/rppd.sym} 1000 1600 0 0 {name=10002 w=2e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l155 lab=lo_fol_n}
C {lab_pin.sym} 1000 1630 0 0 {name=l156 lab=rccr_in}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=C9 model=cap_cmim w=6.73e-6 l=6.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l157 lab=rccr_in}
C {lab_pin.sym} 1200 1630 0 0 {name=l158 lab=vlo}
C {sg13g2_pr/cap_cmim.sym} 1000 1800 0 0 {name=C10 model=cap_cmim w=6.73e-6 l=6.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l159 lab=lo_fol_p}
C {lab_pin.sym} 1000 1830 0 0 {name=l160 lab=rccr_qp}
T {both halves return to vlo, a virtual ground for the differential LO, so the Q-side couplings follow vcc_sw on wake-up} 1020 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=10003 w=2e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l161 lab=rccr_qp}
C {lab_pin.sym} 1200 1830 0 0 {name=l162 lab=vlo}
C {sg13g2_pr/cap_cmim.sym} 1000 2000 0 0 {name=C11 model=cap_cmim w=6.73e-6 l=6.73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1970 0 0 {name=l163 lab=lo_fol_n}
C {lab_pin.sym} 1000 2030 0 0 {name=l164 lab=rccr_qn}
C {sg13g2_pr/rppd.sym} 1200 2000 0 0 {name=10004 w=2e-6 l=3.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l165 lab=rccr_qn}
C {lab_pin.sym} 1200 2030 0 0 {name=l166 lab=vlo}
C {sg13g2_pr/cap_cpara.sym} 1400 1400 0 0 {name=C12[9:0] model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1370 0 0 {name=l167 lab=lo_fol_p,lo_fol_n,rccr_ip,rccr_in,rccr_qp,rccr_qn,lo2_ip,lo2_in,lo2_qp,lo2_qn}
C {lab_pin.sym} 1400 1430 0 0 {name=l168 lab=vss}
T {both stages one compact group, about 50 um a node} 1420 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1400 0 0 {name=C13[3:0] model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 0 {name=l169 lab=lo2_ip,lo2_in,lo2_qp,lo2_qn}
C {lab_pin.sym} 1600 1430 0 0 {name=l170 lab=ofol_b_ip,ofol_b_in,ofol_b_qp,ofol_b_qn}
T {0.15 pF couplings: with the 20 k bias a 3 ns time constant, so the follower bases keep up with vcc_sw on wake-up} 1620 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1400 0 0 {name=10005[3:0] w=0.5e-6 l=38.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1370 0 0 {name=l171 lab=vlo2}
C {lab_pin.sym} 1800 1430 0 0 {name=l172 lab=ofol_b_ip,ofol_b_in,ofol_b_qp,ofol_b_qn}
T {20 k bias from vlo2 = vcc_sw - 0.2 V, light on the RC-CR} 1820 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 1700 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 1670 0 0 {name=lq0c lab=vcc_sw}
C {lab_pin.sym} 1680 1700 0 0 {name=lq0b lab=ofol_b_ip}
C {lab_pin.sym} 1720 1730 0 0 {name=lq0e lab=lo_drv_ip}
C {lab_pin.sym} 1720 1700 0 0 {name=lq0s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 1700 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1670 0 0 {name=lq1c lab=vcc_sw}
C {lab_pin.sym} 1780 1700 0 0 {name=lq1b lab=ofol_b_in}
C {lab_pin.sym} 1820 1730 0 0 {name=lq1e lab=lo_drv_in}
C {lab_pin.sym} 1820 1700 0 0 {name=lq1s lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 1700 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 1670 0 0 {name=lq2c lab=vcc_sw}
C {lab_pin.sym} 1880 1700 0 0 {name=lq2b lab=ofol_b_qp}
C {lab_pin.sym} 1920 1730 0 0 {name=lq2e lab=lo_drv_qp}
C {lab_pin.sym} 1920 1700 0 0 {name=lq2s lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 1700 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1670 0 0 {name=lq3c lab=vcc_sw}
C {lab_pin.sym} 1980 1700 0 0 {name=lq3b lab=ofol_b_qn}
C {lab_pin.sym} 2020 1730 0 0 {name=lq3e lab=lo_drv_qn}
C {lab_pin.sym} 2020 1700 0 0 {name=lq3s lab=vss}
T {output followers Q15 to Q18 (ip, in, qp, qn), 0.7 mA} 2040 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1400 0 0 {name=10006[3:0] w=2e-6 l=15.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1370 0 0 {name=l177 lab=ofol_ip,ofol_in,ofol_qp,ofol_qn}
C {lab_pin.sym} 2200 1430 0 0 {name=l178 lab=vss}
T {2.0 k sink, 0.7 mA at typical} 2220 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=C14[3:0] model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l183 lab=lo_drv_ip,lo_drv_in,lo_drv_qp,lo_drv_qn}
C {lab_pin.sym} 2000 1830 0 0 {name=l184 lab=lo_ip,lo_in,lo_qp,lo_qn}
T {0.5 pF into the quad bases, 5 ns with the 10 k bias so the quad bases keep up on wake-up} 2020 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1800 0 0 {name=10007[3:0] w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1770 0 0 {name=l185 lab=vqb}
C {lab_pin.sym} 2200 1830 0 0 {name=l186 lab=lo_ip,lo_in,lo_qp,lo_qn}
T {10 k from vqb, light on the quad bases} 2220 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1800 0 0 {name=C15[3:0] model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l187 lab=lo_ip,lo_in,lo_qp,lo_qn}
C {lab_pin.sym} 2400 1830 0 0 {name=l188 lab=vss}
T {each LO phase runs about 200 um to its two bases in the common-centroid quads} 2420 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 2800 0 0 {name=C16 model=cap_cmim w=1.21e-6 l=1.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2770 0 0 {name=lb0 lab=lo_drv_qp}
C {lab_pin.sym} 2600 2830 0 0 {name=lb1 lab=bank_qp_0}
T {2.4 fF units behind the 50 ohm of R31, one instance each, 0.33 degree a code at typical} 2620 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2800 0 0 {name=M12 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 2820 2770 0 0 {name=lb2 lab=bank_qp_0}
C {lab_pin.sym} 2780 2800 0 0 {name=lb3 lab=pth[0]}
C {lab_pin.sym} 2820 2830 0 0 {name=lb4 lab=vss}
C {lab_pin.sym} 2820 2800 0 0 {name=lb5 lab=vss}
T {thin oxide, 0.75 um per unit so every bit has the same RC} 2840 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 2800 0 0 {name=C17[1:0] model=cap_cmim w=1.21e-6 l=1.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 2770 0 0 {name=lb6 lab=lo_drv_qp}
C {lab_pin.sym} 3100 2830 0 0 {name=lb7 lab=bank_qp_1}
T {bit 1, 2 units} 3120 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2800 0 0 {name=M13 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.255p ps=4.36u pd=2.18u}
C {lab_pin.sym} 3320 2770 0 0 {name=lb8 lab=bank_qp_1}
C {lab_pin.sym} 3280 2800 0 0 {name=lb9 lab=pth[1]}
C {lab_pin.sym} 3320 2830 0 0 {name=lb10 lab=vss}
C {lab_pin.sym} 3320 2800 0 0 {name=lb11 lab=vss}
T {2 x 0.75 um} 3340 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 2800 0 0 {name=C18[3:0] model=cap_cmim w=1.21e-6 l=1.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 2770 0 0 {name=lb12 lab=lo_drv_qp}
C {lab_pin.sym} 3600 2830 0 0 {name=lb13 lab=bank_qp_2}
T {bit 2, 4 units} 3620 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 2800 0 0 {name=M14 l=0.13u w=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.765p ad=0.51p ps=6.54u pd=4.36u}
C {lab_pin.sym} 3820 2770 0 0 {name=lb14 lab=bank_qp_2}
C {lab_pin.sym} 3780 2800 0 0 {name=lb15 lab=pth[2]}
C {lab_pin.sym} 3820 2830 0 0 {name=lb16 lab=vss}
C {lab_pin.sym} 3820 2800 0 0 {name=lb17 lab=vss}
T {4 x 0.75 um} 3840 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4100 2800 0 0 {name=C19[7:0] model=cap_cmim w=1.21e-6 l=1.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4100 2770 0 0 {name=lb18 lab=lo_drv_qp}
C {lab_pin.sym} 4100 2830 0 0 {name=lb19 lab=bank_qp_3}
T {bit 3, 8 units} 4120 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 2800 0 0 {name=M15 l=0.13u w=6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.28p ad=1.02p ps=10.9u pd=8.72u}
C {lab_pin.sym} 4320 2770 0 0 {name=lb20 lab=bank_qp_3}
C {lab_pin.sym} 4280 2800 0 0 {name=lb21 lab=pth[3]}
C {lab_pin.sym} 4320 2830 0 0 {name=lb22 lab=vss}
C {lab_pin.sym} 4320 2800 0 0 {name=lb23 lab=vss}
T {8 x 0.75 um} 4340 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 3200 0 0 {name=C20 model=cap_cmim w=1.21e-6 l=1.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 3170 0 0 {name=lb24 lab=lo_drv_qn}
C {lab_pin.sym} 2600 3230 0 0 {name=lb25 lab=bank_qn_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3200 0 0 {name=M16 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 2820 3170 0 0 {name=lb26 lab=bank_qn_0}
C {lab_pin.sym} 2780 3200 0 0 {name=lb27 lab=pth[0]}
C {lab_pin.sym} 2820 3230 0 0 {name=lb28 lab=vss}
C {lab_pin.sym} 2820 3200 0 0 {name=lb29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3100 3200 0 0 {name=C21[1:0] model=cap_cmim w=1.21e-6 l=1.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 3170 0 0 {name=lb30 lab=lo_drv_qn}
C {lab_pin.sym} 3100 3230 0 0 {name=lb31 lab=bank_qn_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 3200 0 0 {name=M17 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.255p ps=4.36u pd=2.18u}
C {lab_pin.sym} 3320 3170 0 0 {name=lb32 lab=bank_qn_1}
C {lab_pin.sym} 3280 3200 0 0 {name=lb33 lab=pth[1]}
C {lab_pin.sym} 3320 3230 0 0 {name=lb34 lab=vss}
C {lab_pin.sym} 3320 3200 0 0 {name=lb35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 3200 0 0 {name=C23[3:0] model=cap_cmim w=1.21e-6 l=1.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 3170 0 0 {name=lb36 lab=lo_drv_qn}
C {lab_pin.sym} 3600 3230 0 0 {name=lb37 lab=bank_qn_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 3200 0 0 {name=M18 l=0.13u w=3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.765p ad=0.51p ps=6.54u pd=4.36u}
C {lab_pin.sym} 3820 3170 0 0 {name=lb38 lab=bank_qn_2}
C {lab_pin.sym} 3780 3200 0 0 {name=lb39 lab=pth[2]}
C {lab_pin.sym} 3820 3230 0 0 {name=lb40 lab=vss}
C {lab_pin.sym} 3820 3200 0 0 {name=lb41 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4100 3200 0 0 {name=C24[7:0] model=cap_cmim w=1.21e-6 l=1.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4100 3170 0 0 {name=lb42 lab=lo_drv_qn}
C {lab_pin.sym} 4100 3230 0 0 {name=lb43 lab=bank_qn_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 3200 0 0 {name=M19 l=0.13u w=6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.28p ad=1.02p ps=10.9u pd=8.72u}
C {lab_pin.sym} 4320 3170 0 0 {name=lb44 lab=bank_qn_3}
C {lab_pin.sym} 4280 3200 0 0 {name=lb45 lab=pth[3]}
C {lab_pin.sym} 4320 3230 0 0 {name=lb46 lab=vss}
C {lab_pin.sym} 4320 3200 0 0 {name=lb47 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 3600 0 0 {name=C25[10:0] model=cap_cmim w=1.21e-6 l=1.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 3570 0 0 {name=lb48 lab=lo_drv_ip}
C {lab_pin.sym} 2600 3630 0 0 {name=lb49 lab=bank_ip}
T {I copy: 11 units, 3 more than the bank's mid code, which move the mid-code phase from +0.7 to -0.45 degree} 2620 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3600 0 0 {name=M20 l=0.13u w=8.25u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.53p ad=1.53p ps=13.1u pd=13.1u}
C {lab_pin.sym} 2820 3570 0 0 {name=lb50 lab=bank_ip}
C {lab_pin.sym} 2780 3600 0 0 {name=lb51 lab=bank_on}
C {lab_pin.sym} 2820 3630 0 0 {name=lb52 lab=vss}
C {lab_pin.sym} 2820 3600 0 0 {name=lb53 lab=vss}
T {always on, 0.75 um a unit as in the bank} 2840 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 4000 0 0 {name=C26[10:0] model=cap_cmim w=1.21e-6 l=1.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 3970 0 0 {name=lb54 lab=lo_drv_in}
C {lab_pin.sym} 2600 4030 0 0 {name=lb55 lab=bank_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 4000 0 0 {name=M21 l=0.13u w=8.25u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.53p ad=1.53p ps=13.1u pd=13.1u}
C {lab_pin.sym} 2820 3970 0 0 {name=lb56 lab=bank_in}
C {lab_pin.sym} 2780 4000 0 0 {name=lb57 lab=bank_on}
C {lab_pin.sym} 2820 4030 0 0 {name=lb58 lab=vss}
C {lab_pin.sym} 2820 4000 0 0 {name=lb59 lab=vss}
C {sg13g2_pr/rhigh.sym} 3300 3600 0 0 {name=10008 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 3570 0 0 {name=lb60 lab=vcc_sw}
C {lab_pin.sym} 3300 3630 0 0 {name=lb61 lab=bank_on}
T {89 k each, 14 uA: vcc_sw/2 is 1.18 to 1.30 V, the range of pth, so M20 and M21 match the bit-3 switches and stay inside the thin-oxide rating} 3320 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3300 3800 0 0 {name=10009 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 3770 0 0 {name=lb62 lab=bank_on}
C {lab_pin.sym} 3300 3830 0 0 {name=lb63 lab=vss}
T {matches 10008} 3320 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 -400 0 0 {name=C22[3:0] model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 -430 0 0 {name=l217 lab=iout_p,iout_n,qout_p,qout_n}
C {lab_pin.sym} 4200 -370 0 0 {name=l218 lab=vss}
T {1 pF per collector: GHz leakage through the filter capacitors would mix down in the IF followers and bypass the image null} 4220 -420 0 0 0.2 0.2 {}
T {SECOND POLYPHASE STAGE} 0 2240 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 1000 2400 0 0 {name=R30[3:0] w=2e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2370 0 0 {name=ls0 lab=rccr_ip,rccr_in,rccr_qp,rccr_qn}
C {lab_pin.sym} 1000 2430 0 0 {name=ls1 lab=lo2_ip,lo2_in,lo2_qp,lo2_qn}
T {1000 ohm, twice the first stage so that it loads it lightly} 1020 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=C27[3:0] model=cap_cmim w=4.22e-6 l=4.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=ls2 lab=rccr_qn,rccr_qp,rccr_ip,rccr_in}
C {lab_pin.sym} 1200 2430 0 0 {name=ls3 lab=lo2_ip,lo2_in,lo2_qp,lo2_qn}
T {27 fF from the phase 90 degrees behind, so that each output sums its R and C inputs in phase} 1220 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 2000 0 0 {name=R31[3:0] w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1970 0 0 {name=ls4 lab=ofol_ip,ofol_in,ofol_qp,ofol_qn}
C {lab_pin.sym} 2200 2030 0 0 {name=ls5 lab=lo_drv_ip,lo_drv_in,lo_drv_qp,lo_drv_qn}
T {50 ohm ahead of the bank and its I copy: it sets the phase step, where the follower's own emitter resistance moves with its bias} 2220 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3800 3600 0 0 {name=R32[9:0] w=0.5e-6 l=33.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 3570 0 0 {name=ls6 lab=bank_qp_0,bank_qp_1,bank_qp_2,bank_qp_3,bank_qn_0,bank_qn_1,bank_qn_2,bank_qn_3,bank_ip,bank_in}
C {lab_pin.sym} 3800 3630 0 0 {name=ls7 lab=vss}
T {100 k leaks hold an off switch's drain at ground, so the bank never charges to a floating level} 3820 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2000 0 0 {name=C28[7:0] model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 1970 0 0 {name=ls8 lab=ofol_b_ip,ofol_b_in,ofol_b_qp,ofol_b_qn,lo_drv_ip,lo_drv_in,lo_drv_qp,lo_drv_qn}
C {lab_pin.sym} 2400 2030 0 0 {name=ls9 lab=vss}
T {follower bases and the bank's common node} 2420 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=C29[1:0] model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=ls10 lab=lo_term_p,lo_term_n}
C {lab_pin.sym} 400 1830 0 0 {name=ls11 lab=vss}
T {LO lines from the couplings at the macro edge, about 150 um} 420 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C30[4:0] model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=ls12 lab=degen_1,degen_2,degen_3,degen_4,tail}
C {lab_pin.sym} 800 630 0 0 {name=ls13 lab=vss}
T {degeneration ends and the common tail node} 820 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4600 3600 0 0 {name=C31[1:0] model=cparasitic C=0.25f spiceprefix=X}
C {lab_pin.sym} 4600 3570 0 0 {name=ls14 lab=bank_qp_0,bank_qn_0}
C {lab_pin.sym} 4600 3630 0 0 {name=ls15 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4800 3600 0 0 {name=C32[1:0] model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 4800 3570 0 0 {name=ls22 lab=bank_qp_1,bank_qn_1}
C {lab_pin.sym} 4800 3630 0 0 {name=ls23 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5000 3600 0 0 {name=C33[1:0] model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5000 3570 0 0 {name=ls24 lab=bank_qp_2,bank_qn_2}
C {lab_pin.sym} 5000 3630 0 0 {name=ls25 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5200 3600 0 0 {name=C34[1:0] model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5200 3570 0 0 {name=ls26 lab=bank_qp_3,bank_qn_3}
C {lab_pin.sym} 5200 3630 0 0 {name=ls27 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5400 3600 0 0 {name=C35[1:0] model=cparasitic C=2.75f spiceprefix=X}
C {lab_pin.sym} 5400 3570 0 0 {name=ls28 lab=bank_ip,bank_in}
C {lab_pin.sym} 5400 3630 0 0 {name=ls29 lab=vss}
T {bank drains, 0.25 fF of drain wiring a unit} 4620 3520 0 0 0.2 0.2 {}
