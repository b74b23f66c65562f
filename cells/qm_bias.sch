v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=pvcc lab=vcc}
C {iopin.sym} -300 -360 0 0 {name=pvss lab=vss}
C {iopin.sym} -300 -320 0 0 {name=pvcc_sw lab=vcc_sw}
C {ipin.sym} -300 -280 0 0 {name=ppd_hv lab=pd_hv}
C {ipin.sym} -300 -240 0 0 {name=ppd_hv_b lab=pd_hv_b}
C {opin.sym} -300 -200 0 0 {name=pnbias lab=nbias}
C {opin.sym} -300 -160 0 0 {name=ppbias lab=pbias}
C {opin.sym} -300 -120 0 0 {name=pvrf lab=vrf}
C {opin.sym} -300 -80 0 0 {name=pvlo lab=vlo}
C {opin.sym} -300 -40 0 0 {name=pvlo2 lab=vlo2}
C {opin.sym} -300 0 0 0 {name=pvqb lab=vqb}
T {INPUT BUFFERS} 0 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 w=1u l=0.4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=pd_inv}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=pd_hv}
C {lab_pin.sym} 20 -30 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vcc}
T {small gate, a few fF on the latch} 130 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=M2 w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=pd_inv}
C {lab_pin.sym} -20 160 0 0 {name=l20 lab=pd_hv}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=M3 w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 390 0 1 {name=l24 lab=pd_buf}
C {lab_pin.sym} -20 360 0 0 {name=l25 lab=pd_inv}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=vcc}
C {lab_pin.sym} 20 360 0 1 {name=l27 lab=vcc}
T {drives the power-down switches} 130 345 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M4 w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 490 0 1 {name=l30 lab=pd_buf}
C {lab_pin.sym} -20 520 0 0 {name=l31 lab=pd_inv}
C {lab_pin.sym} 20 550 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=M5 w=1u l=0.4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 750 0 1 {name=l35 lab=en_inv}
C {lab_pin.sym} -20 720 0 0 {name=l36 lab=pd_hv_b}
C {lab_pin.sym} 20 690 0 1 {name=l37 lab=vcc}
C {lab_pin.sym} 20 720 0 1 {name=l38 lab=vcc}
T {small gate, a few fF on the latch} 130 705 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=M6 w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 850 0 1 {name=l41 lab=en_inv}
C {lab_pin.sym} -20 880 0 0 {name=l42 lab=pd_hv_b}
C {lab_pin.sym} 20 910 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=M7 w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1110 0 1 {name=l46 lab=en_buf}
C {lab_pin.sym} -20 1080 0 0 {name=l47 lab=en_inv}
C {lab_pin.sym} 20 1050 0 1 {name=l48 lab=vcc}
C {lab_pin.sym} 20 1080 0 1 {name=l49 lab=vcc}
T {drives the header gate switches} 130 1065 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1240 0 0 {name=M8 w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1210 0 1 {name=l52 lab=en_buf}
C {lab_pin.sym} -20 1240 0 0 {name=l53 lab=en_inv}
C {lab_pin.sym} 20 1270 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 20 1240 0 1 {name=l55 lab=vss}
T {wire loads} 250 1300 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 250 1400 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 250 1370 0 1 {name=l58 lab=pd_hv}
C {lab_pin.sym} 250 1430 0 1 {name=l59 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 330 1400 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 330 1370 0 1 {name=l61 lab=pd_hv_b}
C {lab_pin.sym} 330 1430 0 1 {name=l62 lab=vss}
T {HEADER} 800 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M9 w=4800u l=0.4u ng=480 m=1 as=819.4p ad=816p ps=4983.88u pd=4963.2u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 30 0 1 {name=l65 lab=vcc_sw}
C {lab_pin.sym} 780 0 0 0 {name=l66 lab=header_gate}
C {lab_pin.sym} 820 -30 0 1 {name=l67 lab=vcc}
C {lab_pin.sym} 820 0 0 1 {name=l68 lab=vcc}
T {480 x 10 um, 11 mV drop at 8 mA at slow} 930 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M10 w=10u l=0.4u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 230 0 1 {name=l71 lab=header_gate}
C {lab_pin.sym} 780 200 0 0 {name=l72 lab=en_buf}
C {lab_pin.sym} 820 170 0 1 {name=l73 lab=vcc}
C {lab_pin.sym} 820 200 0 1 {name=l74 lab=vcc}
T {charges the header gate on power-down} 930 185 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 800 380 0 0 {name=R2 w=1u l=13.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 350 0 1 {name=l77 lab=header_gate}
C {lab_pin.sym} 800 410 0 1 {name=l78 lab=gate_pull}
T {with C1 sets the vcc_sw slew, 25 to 35 ns} 930 365 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 540 0 0 {name=M11 w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 510 0 1 {name=l81 lab=gate_pull}
C {lab_pin.sym} 780 540 0 0 {name=l82 lab=en_buf}
C {lab_pin.sym} 820 570 0 1 {name=l83 lab=pull_enable}
C {lab_pin.sym} 820 540 0 1 {name=l84 lab=vss}
T {small against R2} 930 525 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 800 720 0 0 {name=C1 w=55.98u l=55.98u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 690 0 1 {name=l87 lab=header_gate}
C {lab_pin.sym} 800 750 0 1 {name=l88 lab=vcc_sw}
T {Miller cap, larger than the header Cgd} 930 705 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=M12 w=10u l=0.45u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 870 0 1 {name=l91 lab=vcc_sw}
C {lab_pin.sym} 780 900 0 0 {name=l92 lab=pd_buf}
C {lab_pin.sym} 820 930 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l94 lab=vss}
T {holds vcc_sw at vss, empties 20 pF} 930 885 0 0 0.20 0.20 {}
T {wire loads} 1050 1000 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1100 0 0 {name=C7 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 1050 1070 0 1 {name=l98 lab=vcc_sw}
C {lab_pin.sym} 1050 1130 0 1 {name=l99 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1130 1100 0 0 {name=C8 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1130 1070 0 1 {name=l101 lab=header_gate}
C {lab_pin.sym} 1130 1130 0 1 {name=l102 lab=vss}
T {HEADER RELEASE} 800 1220 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1340 0 0 {name=M44 w=20u l=0.45u ng=2 m=1 as=6.8p ad=3.4p ps=41.36u pd=20.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1310 0 1 {name=l401 lab=pull_enable}
C {lab_pin.sym} 780 1340 0 0 {name=l402 lab=core_on}
C {lab_pin.sym} 820 1370 0 1 {name=l403 lab=vss}
C {lab_pin.sym} 820 1340 0 1 {name=l404 lab=vss}
T {gate pull-down waits for the core} 930 1325 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1540 0 0 {name=M45 w=10u l=0.4u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1510 0 1 {name=l405 lab=vcc}
C {lab_pin.sym} 780 1540 0 0 {name=l406 lab=core_on}
C {lab_pin.sym} 820 1570 0 1 {name=l407 lab=header_gate}
C {lab_pin.sym} 820 1540 0 1 {name=l408 lab=vcc}
T {header off until the core runs} 930 1525 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1740 0 0 {name=M46 w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1710 0 1 {name=l409 lab=core_off}
C {lab_pin.sym} 780 1740 0 0 {name=l410 lab=core_ref}
C {lab_pin.sym} 820 1770 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 820 1740 0 1 {name=l412 lab=vss}
T {50 uA once core_ref is up} 930 1725 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1940 0 0 {name=M47 w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1910 0 1 {name=l413 lab=vcc}
C {lab_pin.sym} 780 1940 0 0 {name=l414 lab=vss}
C {lab_pin.sym} 820 1970 0 1 {name=l415 lab=core_off}
C {lab_pin.sym} 820 1940 0 1 {name=l416 lab=vcc}
T {about 2 uA} 930 1925 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1940 0 0 {name=C15 w=3.16u l=3.16u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1300 1910 0 1 {name=l417 lab=vcc}
C {lab_pin.sym} 1300 1970 0 1 {name=l418 lab=core_off}
T {core_off follows a supply ramp} 1430 1925 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2140 0 0 {name=M48 w=1u l=0.4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2110 0 1 {name=l419 lab=vcc}
C {lab_pin.sym} 780 2140 0 0 {name=l420 lab=core_off}
C {lab_pin.sym} 820 2170 0 1 {name=l421 lab=core_on}
C {lab_pin.sym} 820 2140 0 1 {name=l422 lab=vcc}
T {core_on pull-up, small} 930 2125 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2340 0 0 {name=M49 w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2310 0 1 {name=l423 lab=core_on}
C {lab_pin.sym} 780 2340 0 0 {name=l424 lab=core_off}
C {lab_pin.sym} 820 2370 0 1 {name=l425 lab=vss}
C {lab_pin.sym} 820 2340 0 1 {name=l426 lab=vss}
T {core_on pull-down, small} 930 2325 0 0 0.20 0.20 {}
T {wire loads} 1050 2440 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 1050 2540 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1050 2510 0 1 {name=l427 lab=core_on}
C {lab_pin.sym} 1050 2570 0 1 {name=l428 lab=vss}
T {PTAT CORE} 1700 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=M14 w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 30 0 1 {name=l105 lab=mirror_gate}
C {lab_pin.sym} 1680 0 0 0 {name=l106 lab=mirror_gate}
C {lab_pin.sym} 1720 -30 0 1 {name=l107 lab=vcc}
C {lab_pin.sym} 1720 0 0 1 {name=l108 lab=vcc}
T {25 uA at VSG 1.1 V, headroom at 2.375 V} 1830 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 0 0 0 {name=M13 w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2280 30 0 1 {name=l111 lab=cascode_gate}
C {lab_pin.sym} 2240 0 0 0 {name=l112 lab=mirror_gate}
C {lab_pin.sym} 2280 -30 0 1 {name=l113 lab=vcc}
C {lab_pin.sym} 2280 0 0 1 {name=l114 lab=vcc}
T {matches M14} 2390 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 200 0 0 {name=M16 w=16u l=1u ng=2 m=1 as=5.44p ad=2.72p ps=33.36u pd=16.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 170 0 1 {name=l117 lab=mirror_gate}
C {lab_pin.sym} 1680 200 0 0 {name=l118 lab=cascode_gate}
C {lab_pin.sym} 1720 230 0 1 {name=l119 lab=core_collector}
C {lab_pin.sym} 1720 200 0 1 {name=l120 lab=vss}
T {holds the Q2 collectors at one VBE} 1830 185 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 200 0 0 {name=M15 w=16u l=1u ng=2 m=1 as=5.44p ad=2.72p ps=33.36u pd=16.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2280 170 0 1 {name=l123 lab=cascode_gate}
C {lab_pin.sym} 2240 200 0 0 {name=l124 lab=cascode_gate}
C {lab_pin.sym} 2280 230 0 1 {name=l125 lab=core_base}
C {lab_pin.sym} 2280 200 0 1 {name=l126 lab=vss}
T {matches M16, low VGS for headroom} 2390 185 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1700 420 0 0 {name=Q2[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 390 0 1 {name=l129 lab=core_collector}
C {lab_pin.sym} 1680 420 0 0 {name=l130 lab=core_base}
C {lab_pin.sym} 1720 450 0 1 {name=l131 lab=core_emitter}
C {lab_pin.sym} 1720 420 0 1 {name=l132 lab=vss}
T {eight units, VCE under 0.9 V} 1830 405 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 2260 420 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2280 390 0 1 {name=l135 lab=core_base}
C {lab_pin.sym} 2240 420 0 0 {name=l136 lab=core_base}
C {lab_pin.sym} 2280 450 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 2280 420 0 1 {name=l138 lab=vss}
T {one unit, diode} 2390 405 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1700 600 0 0 {name=R1 w=1u l=8.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 570 0 1 {name=l141 lab=core_emitter}
C {lab_pin.sym} 1700 630 0 1 {name=l142 lab=vss}
T {VT ln 8 over 25 uA} 1830 585 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 2260 600 0 0 {name=R3 w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2260 570 0 1 {name=l145 lab=core_collector}
C {lab_pin.sym} 2260 630 0 1 {name=l146 lab=core_base}
T {holds the Q2 collectors in power-down} 2390 585 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 820 0 0 {name=M17 w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 850 0 1 {name=l149 lab=mirror_gate}
C {lab_pin.sym} 1680 820 0 0 {name=l150 lab=en_buf}
C {lab_pin.sym} 1720 790 0 1 {name=l151 lab=vcc}
C {lab_pin.sym} 1720 820 0 1 {name=l152 lab=vcc}
T {mirror gate to vcc in power-down} 1830 805 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 820 0 0 {name=M18 w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2280 790 0 1 {name=l155 lab=cascode_gate}
C {lab_pin.sym} 2240 820 0 0 {name=l156 lab=pd_buf}
C {lab_pin.sym} 2280 850 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2280 820 0 1 {name=l158 lab=vss}
T {START-UP} 2900 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 0 0 0 {name=M19 w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 30 0 1 {name=l161 lab=start}
C {lab_pin.sym} 2880 0 0 0 {name=l162 lab=pd_buf}
C {lab_pin.sym} 2920 -30 0 1 {name=l163 lab=vcc}
C {lab_pin.sym} 2920 0 0 1 {name=l164 lab=vcc}
T {about 2.4 uA, off in power-down} 3030 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 200 0 0 {name=M20 w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 170 0 1 {name=l167 lab=start}
C {lab_pin.sym} 2880 200 0 0 {name=l168 lab=core_ref}
C {lab_pin.sym} 2920 230 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 2920 200 0 1 {name=l170 lab=vss}
T {outruns M19 once the core runs} 3030 185 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 400 0 0 {name=M21 w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 370 0 1 {name=l173 lab=mirror_gate}
C {lab_pin.sym} 2880 400 0 0 {name=l174 lab=start}
C {lab_pin.sym} 2920 430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2920 400 0 1 {name=l176 lab=vss}
T {pulls the mirror out of the zero state} 3030 385 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 600 0 0 {name=M22 w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 570 0 1 {name=l179 lab=start}
C {lab_pin.sym} 2880 600 0 0 {name=l180 lab=pd_buf}
C {lab_pin.sym} 2920 630 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 2920 600 0 1 {name=l182 lab=vss}
T {CORE OUTPUT AND PBIAS} 3700 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 0 0 0 {name=M23 w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3720 30 0 1 {name=l185 lab=core_ref}
C {lab_pin.sym} 3680 0 0 0 {name=l186 lab=mirror_gate}
C {lab_pin.sym} 3720 -30 0 1 {name=l187 lab=vcc}
C {lab_pin.sym} 3720 0 0 1 {name=l188 lab=vcc}
T {copy of the core current} 3830 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 200 0 0 {name=M24 w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3720 170 0 1 {name=l191 lab=core_ref}
C {lab_pin.sym} 3680 200 0 0 {name=l192 lab=core_ref}
C {lab_pin.sym} 3720 230 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 3720 200 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 200 0 0 {name=M25 w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4280 170 0 1 {name=l196 lab=core_ref}
C {lab_pin.sym} 4240 200 0 0 {name=l197 lab=pd_buf}
C {lab_pin.sym} 4280 230 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 4280 200 0 1 {name=l199 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 400 0 0 {name=M26 w=16u l=1u ng=4 m=1 as=4.08p ad=2.72p ps=26.04u pd=17.36u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3720 370 0 1 {name=l201 lab=pbias}
C {lab_pin.sym} 3680 400 0 0 {name=l202 lab=core_ref}
C {lab_pin.sym} 3720 430 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 3720 400 0 1 {name=l204 lab=vss}
T {4:1 on M24, 100 uA} 3830 385 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 600 0 0 {name=M27 w=16u l=1u ng=2 m=1 as=5.44p ad=2.72p ps=33.36u pd=16.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3720 630 0 1 {name=l207 lab=pbias}
C {lab_pin.sym} 3680 600 0 0 {name=l208 lab=pbias}
C {lab_pin.sym} 3720 570 0 1 {name=l209 lab=vcc_sw}
C {lab_pin.sym} 3720 600 0 1 {name=l210 lab=vcc_sw}
T {two user units, VSG 1.3 V} 3830 585 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 600 0 0 {name=M28 w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4280 570 0 1 {name=l213 lab=pbias}
C {lab_pin.sym} 4240 600 0 0 {name=l214 lab=pd_buf}
C {lab_pin.sym} 4280 630 0 1 {name=l215 lab=vcc_sw}
C {lab_pin.sym} 4280 600 0 1 {name=l216 lab=vss}
T {ties pbias to vcc_sw in power-down} 4390 585 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 3950 800 0 0 {name=C9 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 3950 770 0 1 {name=l219 lab=pbias}
C {lab_pin.sym} 3950 830 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1000 0 0 {name=M43 w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3720 970 0 1 {name=l429 lab=vcc_sw}
C {lab_pin.sym} 3680 1000 0 0 {name=l430 lab=en_buf}
C {lab_pin.sym} 3720 1030 0 1 {name=l431 lab=pbias}
C {lab_pin.sym} 3720 1000 0 1 {name=l432 lab=vcc_sw}
T {bleeds off at once on pd entry} 3830 985 0 0 0.20 0.20 {}
T {NBIAS} 4700 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 0 0 0 {name=M29 w=32u l=1u ng=4 m=1 as=8.16p ad=5.44p ps=50.04u pd=33.36u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4720 30 0 1 {name=l223 lab=nbias_feed}
C {lab_pin.sym} 4680 0 0 0 {name=l224 lab=mirror_gate}
C {lab_pin.sym} 4720 -30 0 1 {name=l225 lab=vcc}
C {lab_pin.sym} 4720 0 0 1 {name=l226 lab=vcc}
T {4:1 on M14, 100 uA} 4830 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 200 0 0 {name=M30 w=20u l=0.45u ng=2 m=1 as=6.8p ad=3.4p ps=41.36u pd=20.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4720 170 0 1 {name=l229 lab=nbias_feed}
C {lab_pin.sym} 4680 200 0 0 {name=l230 lab=vcc_sw}
C {lab_pin.sym} 4720 230 0 1 {name=l231 lab=nbias}
C {lab_pin.sym} 4720 200 0 1 {name=l232 lab=vss}
T {nbias follows vcc_sw, wide for ss at 85 C} 4830 185 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5260 200 0 0 {name=M31 w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5280 170 0 1 {name=l235 lab=nbias_feed}
C {lab_pin.sym} 5240 200 0 0 {name=l236 lab=pd_buf}
C {lab_pin.sym} 5280 230 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 5280 200 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 400 0 0 {name=M32 w=8u l=1u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4720 370 0 1 {name=l240 lab=nbias}
C {lab_pin.sym} 4680 400 0 0 {name=l241 lab=nbias}
C {lab_pin.sym} 4720 430 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 4720 400 0 1 {name=l243 lab=vss}
T {two user units} 4830 385 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5260 400 0 0 {name=M33 w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5280 370 0 1 {name=l246 lab=nbias}
C {lab_pin.sym} 5240 400 0 0 {name=l247 lab=pd_buf}
C {lab_pin.sym} 5280 430 0 1 {name=l248 lab=vss}
C {lab_pin.sym} 5280 400 0 1 {name=l249 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4950 600 0 0 {name=C10 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 4950 570 0 1 {name=l251 lab=nbias}
C {lab_pin.sym} 4950 630 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 800 0 0 {name=M42 w=4u l=0.45u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4720 770 0 1 {name=l433 lab=nbias_feed}
C {lab_pin.sym} 4680 800 0 0 {name=l434 lab=nbias}
C {lab_pin.sym} 4720 830 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 4720 800 0 1 {name=l436 lab=nbias_feed}
T {carries M29 until M30 conducts} 4830 785 0 0 0.20 0.20 {}
T {VRF} 5700 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 0 0 0 {name=M34 w=14u l=1u ng=2 m=1 as=4.76p ad=2.38p ps=29.36u pd=14.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5720 -30 0 1 {name=l437 lab=vcc}
C {lab_pin.sym} 5680 0 0 0 {name=l438 lab=mirror_gate}
C {lab_pin.sym} 5720 30 0 1 {name=l439 lab=vrf_ref}
C {lab_pin.sym} 5720 0 0 1 {name=l440 lab=vcc}
T {with M36, 50 uA into the chain} 5830 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 5700 200 0 0 {name=R4 w=1u l=23.23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5700 170 0 1 {name=l441 lab=vrf_ref}
C {lab_pin.sym} 5700 230 0 1 {name=l442 lab=vrf_collector}
T {PTAT part, about 0.3 V} 5830 185 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 5700 380 0 0 {name=R5 w=0.5u l=27.18u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5700 350 0 1 {name=l443 lab=vrf_collector}
C {lab_pin.sym} 5700 410 0 1 {name=l444 lab=vrf_base}
T {VBE x 1.23 for the slope} 5830 365 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 5700 560 0 0 {name=R6 w=0.5u l=116.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5700 530 0 1 {name=l445 lab=vrf_base}
C {lab_pin.sym} 5700 590 0 1 {name=l446 lab=vss}
C {sg13g2_pr/npn13G2.sym} 6260 380 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6280 350 0 1 {name=l447 lab=vrf_collector}
C {lab_pin.sym} 6240 380 0 0 {name=l448 lab=vrf_base}
C {lab_pin.sym} 6280 410 0 1 {name=l449 lab=vss}
C {lab_pin.sym} 6280 380 0 1 {name=l450 lab=vss}
T {VCE 1.03 V at -40 C} 6390 365 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 5700 780 0 0 {name=C17 w=4.47u l=4.47u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 5700 750 0 1 {name=l451 lab=vrf_collector}
C {lab_pin.sym} 5700 810 0 1 {name=l452 lab=vrf_base}
T {holds Q3 VCE on the start} 5830 765 0 0 0.20 0.20 {}
T {VRF DRIVER} 5700 1280 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 1400 0 0 {name=M36 w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5720 1370 0 1 {name=l453 lab=vcc}
C {lab_pin.sym} 5680 1400 0 0 {name=l454 lab=mirror_gate}
C {lab_pin.sym} 5720 1430 0 1 {name=l455 lab=level_shift}
C {lab_pin.sym} 5720 1400 0 1 {name=l456 lab=vcc}
T {Q4 at the Q5 density} 5830 1385 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 5700 1600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5720 1570 0 1 {name=l457 lab=level_shift}
C {lab_pin.sym} 5680 1600 0 0 {name=l458 lab=level_shift}
C {lab_pin.sym} 5720 1630 0 1 {name=l459 lab=vrf_ref}
C {lab_pin.sym} 5720 1600 0 1 {name=l460 lab=vss}
T {one VBE above vrf_ref} 5830 1585 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 1800 0 0 {name=M37 w=0.5u l=5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5720 1770 0 1 {name=l461 lab=level_shift}
C {lab_pin.sym} 5680 1800 0 0 {name=l462 lab=pd_buf}
C {lab_pin.sym} 5720 1830 0 1 {name=l463 lab=vss}
C {lab_pin.sym} 5720 1800 0 1 {name=l464 lab=vss}
T {slow, no vrf kick on pd entry} 5830 1785 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 2000 0 0 {name=M38 w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5720 1970 0 1 {name=l465 lab=vcc}
C {lab_pin.sym} 5680 2000 0 0 {name=l466 lab=mirror_gate}
C {lab_pin.sym} 5720 2030 0 1 {name=l467 lab=pass_gate}
C {lab_pin.sym} 5720 2000 0 1 {name=l468 lab=vcc}
T {sets 12.5 uA in Q5} 5830 1985 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 2200 0 0 {name=M39 w=0.5u l=5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5720 2170 0 1 {name=l469 lab=pass_gate}
C {lab_pin.sym} 5680 2200 0 0 {name=l470 lab=pd_buf}
C {lab_pin.sym} 5720 2230 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 5720 2200 0 1 {name=l472 lab=vss}
T {slow, no vrf kick on pd entry} 5830 2185 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 6260 1400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 6280 1370 0 1 {name=l473 lab=pass_gate}
C {lab_pin.sym} 6240 1400 0 0 {name=l474 lab=level_shift}
C {lab_pin.sym} 6280 1430 0 1 {name=l475 lab=vrf}
C {lab_pin.sym} 6280 1400 0 1 {name=l476 lab=vss}
T {vrf = vrf_ref, drives M41} 6390 1385 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6260 1600 0 0 {name=M40 w=80u l=0.45u ng=8 m=1 as=17p ad=13.6p ps=103.4u pd=82.72u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6280 1570 0 1 {name=l477 lab=vcc}
C {lab_pin.sym} 6240 1600 0 0 {name=l478 lab=mirror_gate}
C {lab_pin.sym} 6280 1630 0 1 {name=l479 lab=pass_source}
C {lab_pin.sym} 6280 1600 0 1 {name=l480 lab=vcc}
T {limits M41 to 0.6 to 0.9 mA} 6390 1585 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6260 1800 0 0 {name=M41 w=80u l=0.45u ng=8 m=1 as=17p ad=13.6p ps=103.4u pd=82.72u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6280 1770 0 1 {name=l481 lab=pass_source}
C {lab_pin.sym} 6240 1800 0 0 {name=l482 lab=pass_gate}
C {lab_pin.sym} 6280 1830 0 1 {name=l483 lab=vrf}
C {lab_pin.sym} 6280 1800 0 1 {name=l484 lab=pass_source}
T {wide, M40 sets the peak} 6390 1785 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 6260 2000 0 0 {name=R12 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6260 1970 0 1 {name=l485 lab=vrf}
C {lab_pin.sym} 6260 2030 0 1 {name=l486 lab=vss}
T {25 uA, M41 never cuts off} 6390 1985 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 6260 2200 0 0 {name=C18 w=8.16u l=8.16u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 6260 2170 0 1 {name=l487 lab=pass_source}
C {lab_pin.sym} 6260 2230 0 1 {name=l488 lab=level_shift}
T {Q5 base follows pass_source up} 6390 2185 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 1800 0 0 {name=M50 w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6720 1770 0 1 {name=l530 lab=pass_source}
C {lab_pin.sym} 6680 1800 0 0 {name=l531 lab=pd_buf}
C {lab_pin.sym} 6720 1830 0 1 {name=l532 lab=vss}
C {lab_pin.sym} 6720 1800 0 1 {name=l533 lab=vss}
T {pass_source held at vss in power-down, else it floats on leakage} 6830 1785 0 0 0.20 0.20 {}
T {wire loads} 5700 2380 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 5700 2480 0 0 {name=C11 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 5700 2450 0 1 {name=l489 lab=vrf}
C {lab_pin.sym} 5700 2510 0 1 {name=l490 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5780 2480 0 0 {name=C19 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5780 2450 0 1 {name=l491 lab=vrf_ref}
C {lab_pin.sym} 5780 2510 0 1 {name=l492 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5860 2480 0 0 {name=C20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5860 2450 0 1 {name=l493 lab=level_shift}
C {lab_pin.sym} 5860 2510 0 1 {name=l494 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5940 2480 0 0 {name=C21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5940 2450 0 1 {name=l495 lab=pass_gate}
C {lab_pin.sym} 5940 2510 0 1 {name=l496 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6020 2480 0 0 {name=C22 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6020 2450 0 1 {name=l497 lab=pass_source}
C {lab_pin.sym} 6020 2510 0 1 {name=l498 lab=vss}
T {VQB, VLO AND VLO2} 6500 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/rppd.sym} 6500 0 0 0 {name=R7 w=2u l=47.49u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6500 -30 0 1 {name=l282 lab=vcc_sw}
C {lab_pin.sym} 6500 30 0 1 {name=l283 lab=replica_tap}
T {750 ohm x 9, less 8% for CLM and base load} 6630 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 6500 180 0 0 {name=R8 w=2u l=6.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6500 150 0 1 {name=l286 lab=replica_tap}
C {lab_pin.sym} 6500 210 0 1 {name=l287 lab=vqb}
T {0.05 V margin} 6630 165 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6500 360 0 0 {name=M35 w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 6520 330 0 1 {name=l290 lab=vqb}
C {lab_pin.sym} 6480 360 0 0 {name=l291 lab=nbias}
C {lab_pin.sym} 6520 390 0 1 {name=l292 lab=vss}
C {lab_pin.sym} 6520 360 0 1 {name=l293 lab=vss}
T {one user unit} 6630 345 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 7060 180 0 0 {name=C2 w=60u l=60u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 7060 150 0 1 {name=l296 lab=vcc_sw}
C {lab_pin.sym} 7060 210 0 1 {name=l297 lab=vqb}
T {5.4 pF, vqb follows vcc_sw against the quad-base couplings} 7190 165 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 6500 560 0 0 {name=R9 w=4u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6500 530 0 1 {name=l300 lab=vcc_sw}
C {lab_pin.sym} 6500 590 0 1 {name=l301 lab=vlo}
T {100 ohm, vlo keeps up with the 4 pF of LO coupling on the ramp} 6630 545 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 7060 560 0 0 {name=C3 w=25.82u l=25.82u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 7060 530 0 1 {name=l304 lab=vcc_sw}
C {lab_pin.sym} 7060 590 0 1 {name=l305 lab=vlo}
T {LO termination centre to the rail} 7190 545 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 6500 760 0 0 {name=R10 w=0.5u l=5.99u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6500 730 0 1 {name=l308 lab=vcc_sw}
C {lab_pin.sym} 6500 790 0 1 {name=l309 lab=vlo2}
T {0.2 V at 2.48 V, tracks vcc_sw} 6630 745 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 6500 940 0 0 {name=R11 w=0.5u l=73u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6500 910 0 1 {name=l312 lab=vlo2}
C {lab_pin.sym} 6500 970 0 1 {name=l313 lab=vss}
T {60 uA} 6630 925 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 7060 760 0 0 {name=C4 w=85u l=85u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 7060 730 0 1 {name=l316 lab=vcc_sw}
C {lab_pin.sym} 7060 790 0 1 {name=l317 lab=vlo2}
T {10.8 pF, vlo2 follows vcc_sw against the follower-base couplings} 7190 745 0 0 0.20 0.20 {}
T {wire loads} 6750 1020 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 6750 1120 0 0 {name=C12 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 6750 1090 0 1 {name=l321 lab=vqb}
C {lab_pin.sym} 6750 1150 0 1 {name=l322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6830 1120 0 0 {name=C13 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 6830 1090 0 1 {name=l324 lab=vlo}
C {lab_pin.sym} 6830 1150 0 1 {name=l325 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6910 1120 0 0 {name=C14 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 6910 1090 0 1 {name=l327 lab=vlo2}
C {lab_pin.sym} 6910 1150 0 1 {name=l328 lab=vss}
