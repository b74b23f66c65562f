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
T {HEADER} 0 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M9 w=4800u l=0.4u ng=480 m=1 as=819.4p ad=816p ps=4983.88u pd=4963.2u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=header_gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vcc_sw}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vcc}
T {480 x 10 um, 11 mV drop at 8 mA at slow} 130 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M10 w=40u l=0.4u ng=4 m=1 as=8.16p ad=6.8p ps=48.16u pd=40.8u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=pd_hv_b}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=header_gate}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vcc}
T {charges the header gate in 5 ns on power-down, so vcc_sw falls before vrf does} 130 185 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 0 380 0 0 {name=R2 w=1u l=13.27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 350 0 1 {name=l9 lab=header_gate}
C {lab_pin.sym} 0 410 0 1 {name=l10 lab=gate_pull}
T {with C1 sets the vcc_sw slew, 23 to 36 ns} 130 365 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=M44 w=40u l=0.45u ng=4 m=1 as=10.2p ad=6.8p ps=62.04u pd=41.36u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=gate_pull}
C {lab_pin.sym} -20 560 0 0 {name=l12 lab=nbias}
C {lab_pin.sym} 20 590 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l14 lab=vss}
T {switch gated by nbias, so the header waits for the core} 130 545 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 0 740 0 0 {name=C1 w=57.4u l=57.4u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 710 0 1 {name=l15 lab=header_gate}
C {lab_pin.sym} 0 770 0 1 {name=l16 lab=vcc_sw}
T {Miller cap, larger than the header Cgd} 130 725 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 920 0 0 {name=M12 w=10u l=0.45u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 890 0 1 {name=l17 lab=vcc_sw}
C {lab_pin.sym} -20 920 0 0 {name=l18 lab=pd_hv}
C {lab_pin.sym} 20 950 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 920 0 1 {name=l20 lab=vss}
T {holds vcc_sw at vss, empties 20 pF} 130 905 0 0 0.20 0.20 {}
T {wire loads} 250 1020 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 250 1120 0 0 {name=C7 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 250 1090 0 1 {name=l21 lab=vcc_sw}
C {lab_pin.sym} 250 1150 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 330 1120 0 0 {name=C8 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 330 1090 0 1 {name=l23 lab=header_gate}
C {lab_pin.sym} 330 1150 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 410 1120 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 410 1090 0 1 {name=l25 lab=pd_hv}
C {lab_pin.sym} 410 1150 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 490 1120 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 490 1090 0 1 {name=l27 lab=pd_hv_b}
C {lab_pin.sym} 490 1150 0 1 {name=l28 lab=vss}
T {PTAT CORE} 900 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M14 w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=mirror_gate}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=mirror_gate}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=vcc}
T {25 uA at VSG 1.1 V, headroom at 2.375 V} 1030 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=M13 w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 -30 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} 1440 0 0 0 {name=l34 lab=mirror_gate}
C {lab_pin.sym} 1480 30 0 1 {name=l35 lab=cascode_gate}
C {lab_pin.sym} 1480 0 0 1 {name=l36 lab=vcc}
T {matches M14} 1590 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M16 w=16u l=1u ng=2 m=1 as=5.44p ad=2.72p ps=33.36u pd=16.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=mirror_gate}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=cascode_gate}
C {lab_pin.sym} 920 230 0 1 {name=l39 lab=core_collector}
C {lab_pin.sym} 920 200 0 1 {name=l40 lab=vss}
T {holds the Q2 collectors at one VBE} 1030 185 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=M15 w=16u l=1u ng=2 m=1 as=5.44p ad=2.72p ps=33.36u pd=16.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 170 0 1 {name=l41 lab=cascode_gate}
C {lab_pin.sym} 1440 200 0 0 {name=l42 lab=cascode_gate}
C {lab_pin.sym} 1480 230 0 1 {name=l43 lab=core_base}
C {lab_pin.sym} 1480 200 0 1 {name=l44 lab=vss}
T {matches M16, low VGS for headroom} 1590 185 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 900 420 0 0 {name=Q2[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 390 0 1 {name=l45 lab=core_collector}
C {lab_pin.sym} 880 420 0 0 {name=l46 lab=core_base}
C {lab_pin.sym} 920 450 0 1 {name=l47 lab=core_emitter}
C {lab_pin.sym} 920 420 0 1 {name=l48 lab=vss}
T {eight units, VCE under 0.9 V} 1030 405 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 1460 420 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1480 390 0 1 {name=l49 lab=core_base}
C {lab_pin.sym} 1440 420 0 0 {name=l50 lab=core_base}
C {lab_pin.sym} 1480 450 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1480 420 0 1 {name=l52 lab=vss}
T {one unit, diode} 1590 405 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R1 w=1u l=8.25u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 1 {name=l53 lab=core_emitter}
C {lab_pin.sym} 900 630 0 1 {name=l54 lab=vss}
T {VT ln 8 over 25 uA} 1030 585 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 1460 600 0 0 {name=R3 w=0.5u l=77.57u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 570 0 1 {name=l55 lab=core_collector}
C {lab_pin.sym} 1460 630 0 1 {name=l56 lab=core_base}
T {holds the Q2 collectors in power-down} 1590 585 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 820 0 0 {name=M17 w=2u l=0.4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 790 0 1 {name=l57 lab=vcc}
C {lab_pin.sym} 880 820 0 0 {name=l58 lab=pd_hv_b}
C {lab_pin.sym} 920 850 0 1 {name=l59 lab=mirror_gate}
C {lab_pin.sym} 920 820 0 1 {name=l60 lab=vcc}
T {mirror gate to vcc in power-down} 1030 805 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 820 0 0 {name=M18 w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 790 0 1 {name=l61 lab=cascode_gate}
C {lab_pin.sym} 1440 820 0 0 {name=l62 lab=pd_hv}
C {lab_pin.sym} 1480 850 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1480 820 0 1 {name=l64 lab=vss}
T {cascode gate to vss in power-down} 1590 805 0 0 0.20 0.20 {}
T {START-UP} 2100 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=R13 w=0.5u l=169u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l65 lab=pd_hv_b}
C {lab_pin.sym} 2100 30 0 1 {name=l66 lab=start}
T {500 kohm from pd_hv_b, so no current in power-down} 2230 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=M20 w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 170 0 1 {name=l67 lab=start}
C {lab_pin.sym} 2080 200 0 0 {name=l68 lab=nbias}
C {lab_pin.sym} 2120 230 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2120 200 0 1 {name=l70 lab=vss}
T {25 uA once nbias is up, outruns R13} 2230 185 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=M21 w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 370 0 1 {name=l71 lab=mirror_gate}
C {lab_pin.sym} 2080 400 0 0 {name=l72 lab=start}
C {lab_pin.sym} 2120 430 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l74 lab=vss}
T {pulls the mirror out of the zero state} 2230 385 0 0 0.20 0.20 {}
T {NBIAS AND PBIAS} 2900 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 0 0 0 {name=M29 w=32u l=1u ng=4 m=1 as=8.16p ad=5.44p ps=50.04u pd=33.36u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 -30 0 1 {name=l75 lab=vcc}
C {lab_pin.sym} 2880 0 0 0 {name=l76 lab=mirror_gate}
C {lab_pin.sym} 2920 30 0 1 {name=l77 lab=nbias}
C {lab_pin.sym} 2920 0 0 1 {name=l78 lab=vcc}
T {4:1 on M14, 100 uA} 3030 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 200 0 0 {name=M32 w=8u l=1u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 170 0 1 {name=l79 lab=nbias}
C {lab_pin.sym} 2880 200 0 0 {name=l80 lab=nbias}
C {lab_pin.sym} 2920 230 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2920 200 0 1 {name=l82 lab=vss}
T {two user units} 3030 185 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 200 0 0 {name=M33 w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3480 170 0 1 {name=l83 lab=nbias}
C {lab_pin.sym} 3440 200 0 0 {name=l84 lab=pd_hv}
C {lab_pin.sym} 3480 230 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 3480 200 0 1 {name=l86 lab=vss}
T {nbias to vss in power-down} 3590 185 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 400 0 0 {name=M26 w=8u l=1u ng=2 m=1 as=2.72p ad=1.36p ps=17.36u pd=8.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 370 0 1 {name=l87 lab=pbias}
C {lab_pin.sym} 2880 400 0 0 {name=l88 lab=nbias}
C {lab_pin.sym} 2920 430 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2920 400 0 1 {name=l90 lab=vss}
T {copy of M32, 100 uA into the pbias diode} 3030 385 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 600 0 0 {name=M27 w=16u l=1u ng=2 m=1 as=5.44p ad=2.72p ps=33.36u pd=16.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 570 0 1 {name=l91 lab=vcc_sw}
C {lab_pin.sym} 2880 600 0 0 {name=l92 lab=pbias}
C {lab_pin.sym} 2920 630 0 1 {name=l93 lab=pbias}
C {lab_pin.sym} 2920 600 0 1 {name=l94 lab=vcc_sw}
T {two user units, VSG 1.3 V} 3030 585 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 600 0 0 {name=M28 w=4u l=0.4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3480 570 0 1 {name=l95 lab=vcc_sw}
C {lab_pin.sym} 3440 600 0 0 {name=l96 lab=pd_hv_b}
C {lab_pin.sym} 3480 630 0 1 {name=l97 lab=pbias}
C {lab_pin.sym} 3480 600 0 1 {name=l98 lab=vcc_sw}
T {turns the bleed off at the pd edge, while vcc_sw is still high; a PMOS, because an NMOS here has no VGS until vcc_sw falls} 3590 585 0 0 0.20 0.20 {}
T {wire loads} 3150 700 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 3150 800 0 0 {name=C9 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 3150 770 0 1 {name=l99 lab=pbias}
C {lab_pin.sym} 3150 830 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3230 800 0 0 {name=C10 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 3230 770 0 1 {name=l101 lab=nbias}
C {lab_pin.sym} 3230 830 0 1 {name=l102 lab=vss}
T {VRF} 4100 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 0 0 0 {name=M34 w=14u l=1u ng=2 m=1 as=4.76p ad=2.38p ps=29.36u pd=14.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4120 -30 0 1 {name=l103 lab=vcc}
C {lab_pin.sym} 4080 0 0 0 {name=l104 lab=mirror_gate}
C {lab_pin.sym} 4120 30 0 1 {name=l105 lab=vrf_ref}
C {lab_pin.sym} 4120 0 0 1 {name=l106 lab=vcc}
T {with M36, 50 uA into the chain} 4230 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 4100 200 0 0 {name=R4 w=1u l=23.23u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 170 0 1 {name=l107 lab=vrf_ref}
C {lab_pin.sym} 4100 230 0 1 {name=l108 lab=vrf_collector}
T {PTAT part, about 0.3 V} 4230 185 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 4100 380 0 0 {name=R5 w=0.5u l=27.18u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 350 0 1 {name=l109 lab=vrf_collector}
C {lab_pin.sym} 4100 410 0 1 {name=l110 lab=vrf_base}
T {VBE x 1.23 for the slope} 4230 365 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 4100 560 0 0 {name=R6 w=0.5u l=116.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 530 0 1 {name=l111 lab=vrf_base}
C {lab_pin.sym} 4100 590 0 1 {name=l112 lab=vss}
T {sets the 1.23 with R5} 4230 545 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 4660 380 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4680 350 0 1 {name=l113 lab=vrf_collector}
C {lab_pin.sym} 4640 380 0 0 {name=l114 lab=vrf_base}
C {lab_pin.sym} 4680 410 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 4680 380 0 1 {name=l116 lab=vss}
T {VCE 1.03 V at -40 C} 4790 365 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 4100 780 0 0 {name=C17 w=4.47u l=4.47u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 4100 750 0 1 {name=l117 lab=vrf_collector}
C {lab_pin.sym} 4100 810 0 1 {name=l118 lab=vrf_base}
T {holds Q3 VCE on the start} 4230 765 0 0 0.20 0.20 {}
T {VRF DRIVER} 4100 1000 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 1120 0 0 {name=M36 w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4120 1090 0 1 {name=l119 lab=vcc}
C {lab_pin.sym} 4080 1120 0 0 {name=l120 lab=mirror_gate}
C {lab_pin.sym} 4120 1150 0 1 {name=l121 lab=level_shift}
C {lab_pin.sym} 4120 1120 0 1 {name=l122 lab=vcc}
T {Q4 at the Q5 density} 4230 1105 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 4100 1320 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4120 1290 0 1 {name=l123 lab=level_shift}
C {lab_pin.sym} 4080 1320 0 0 {name=l124 lab=level_shift}
C {lab_pin.sym} 4120 1350 0 1 {name=l125 lab=vrf_ref}
C {lab_pin.sym} 4120 1320 0 1 {name=l126 lab=vss}
T {one VBE above vrf_ref} 4230 1305 0 0 0.20 0.20 {}
C {sg13g2_pr/rhigh.sym} 4100 1500 0 0 {name=R14 w=0.5u l=15.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 1470 0 1 {name=l127 lab=pass_source}
C {lab_pin.sym} 4100 1530 0 1 {name=l128 lab=pass_gate}
T {45 kohm, about 14 uA in Q5 at the M41 VSG} 4230 1485 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 4660 1120 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 4680 1090 0 1 {name=l129 lab=pass_gate}
C {lab_pin.sym} 4640 1120 0 0 {name=l130 lab=level_shift}
C {lab_pin.sym} 4680 1150 0 1 {name=l131 lab=vrf}
C {lab_pin.sym} 4680 1120 0 1 {name=l132 lab=vss}
T {vrf = vrf_ref, drives M41} 4790 1105 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4660 1320 0 0 {name=M40 w=80u l=0.45u ng=8 m=1 as=17p ad=13.6p ps=103.4u pd=82.72u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4680 1290 0 1 {name=l133 lab=vcc}
C {lab_pin.sym} 4640 1320 0 0 {name=l134 lab=mirror_gate}
C {lab_pin.sym} 4680 1350 0 1 {name=l135 lab=pass_source}
C {lab_pin.sym} 4680 1320 0 1 {name=l136 lab=vcc}
T {limits M41 to 0.6 to 0.9 mA} 4790 1305 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4660 1500 0 0 {name=M41 w=80u l=0.45u ng=8 m=1 as=17p ad=13.6p ps=103.4u pd=82.72u model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4680 1470 0 1 {name=l137 lab=pass_source}
C {lab_pin.sym} 4640 1500 0 0 {name=l138 lab=pass_gate}
C {lab_pin.sym} 4680 1530 0 1 {name=l139 lab=vrf}
C {lab_pin.sym} 4680 1500 0 1 {name=l140 lab=pass_source}
T {wide, M40 sets the peak} 4790 1485 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 4100 1700 0 0 {name=C18 w=8.16u l=8.16u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 4100 1670 0 1 {name=l141 lab=pass_source}
C {lab_pin.sym} 4100 1730 0 1 {name=l142 lab=level_shift}
T {Q5 base follows pass_source up} 4230 1685 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5220 1320 0 0 {name=M50 w=0.5u l=0.45u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5240 1290 0 1 {name=l143 lab=pass_source}
C {lab_pin.sym} 5200 1320 0 0 {name=l144 lab=pd_hv}
C {lab_pin.sym} 5240 1350 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 5240 1320 0 1 {name=l146 lab=vss}
T {holds pass_source, and through R14 pass_gate, at vss in power-down} 5350 1305 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 4660 1700 0 0 {name=R12 w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4660 1670 0 1 {name=l147 lab=vrf}
C {lab_pin.sym} 4660 1730 0 1 {name=l148 lab=vss}
T {25 uA, M41 never cuts off} 4790 1685 0 0 0.20 0.20 {}
T {wire loads} 4100 1820 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 4100 1920 0 0 {name=C11 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 4100 1890 0 1 {name=l149 lab=vrf}
C {lab_pin.sym} 4100 1950 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4180 1920 0 0 {name=C19 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4180 1890 0 1 {name=l151 lab=vrf_ref}
C {lab_pin.sym} 4180 1950 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4260 1920 0 0 {name=C20 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4260 1890 0 1 {name=l153 lab=level_shift}
C {lab_pin.sym} 4260 1950 0 1 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4340 1920 0 0 {name=C21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4340 1890 0 1 {name=l155 lab=pass_gate}
C {lab_pin.sym} 4340 1950 0 1 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4420 1920 0 0 {name=C22 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4420 1890 0 1 {name=l157 lab=pass_source}
C {lab_pin.sym} 4420 1950 0 1 {name=l158 lab=vss}
T {VQB, VLO AND VLO2} 5300 -120 0 0 0.40 0.40 {}
C {sg13g2_pr/rppd.sym} 5300 0 0 0 {name=R7 w=2u l=47.49u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5300 -30 0 1 {name=l159 lab=vcc_sw}
C {lab_pin.sym} 5300 30 0 1 {name=l160 lab=replica_tap}
T {750 ohm x 9, less 8% for CLM and base load} 5430 -15 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 5300 180 0 0 {name=R8 w=2u l=6.83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5300 150 0 1 {name=l161 lab=replica_tap}
C {lab_pin.sym} 5300 210 0 1 {name=l162 lab=vqb}
T {0.05 V margin} 5430 165 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 360 0 0 {name=M35 w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5320 330 0 1 {name=l163 lab=vqb}
C {lab_pin.sym} 5280 360 0 0 {name=l164 lab=nbias}
C {lab_pin.sym} 5320 390 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 5320 360 0 1 {name=l166 lab=vss}
T {one user unit} 5430 345 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 5860 180 0 0 {name=C2 w=60u l=60u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 5860 150 0 1 {name=l167 lab=vcc_sw}
C {lab_pin.sym} 5860 210 0 1 {name=l168 lab=vqb}
T {5.4 pF, vqb follows vcc_sw against the quad-base couplings} 5990 165 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 5300 560 0 0 {name=R9 w=4u l=1.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5300 530 0 1 {name=l169 lab=vcc_sw}
C {lab_pin.sym} 5300 590 0 1 {name=l170 lab=vlo}
T {100 ohm, vlo keeps up with the 6 pF of LO coupling on the ramp} 5430 545 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 5860 560 0 0 {name=C3 w=25.82u l=25.82u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 5860 530 0 1 {name=l171 lab=vcc_sw}
C {lab_pin.sym} 5860 590 0 1 {name=l172 lab=vlo}
T {LO termination centre to the rail} 5990 545 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 5300 760 0 0 {name=R10 w=0.5u l=5.99u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5300 730 0 1 {name=l173 lab=vcc_sw}
C {lab_pin.sym} 5300 790 0 1 {name=l174 lab=vlo2}
T {0.2 V at 2.48 V, tracks vcc_sw} 5430 745 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 5300 940 0 0 {name=R11 w=0.5u l=73u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5300 910 0 1 {name=l175 lab=vlo2}
C {lab_pin.sym} 5300 970 0 1 {name=l176 lab=vss}
T {60 uA} 5430 925 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 5860 760 0 0 {name=C4 w=85u l=85u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 5860 730 0 1 {name=l177 lab=vcc_sw}
C {lab_pin.sym} 5860 790 0 1 {name=l178 lab=vlo2}
T {10.8 pF, vlo2 follows vcc_sw against the follower-base couplings} 5990 745 0 0 0.20 0.20 {}
T {wire loads} 5550 1020 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} 5550 1120 0 0 {name=C12 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 5550 1090 0 1 {name=l179 lab=vqb}
C {lab_pin.sym} 5550 1150 0 1 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5630 1120 0 0 {name=C13 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 5630 1090 0 1 {name=l181 lab=vlo}
C {lab_pin.sym} 5630 1150 0 1 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5710 1120 0 0 {name=C14 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 5710 1090 0 1 {name=l183 lab=vlo2}
C {lab_pin.sym} 5710 1150 0 1 {name=l184 lab=vss}
