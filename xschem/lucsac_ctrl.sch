v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
lucsac_ctrl.sch    precharge, mux, write and sense timing
==========================================================} -300 -520 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=SAE}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=WE}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=DIN}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=COL0}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=COL1}
C {ipin.sym} -300 -180 0 0 {name=p7 lab=CAL}
C {ipin.sym} -300 -160 0 0 {name=p8 lab=PD}
C {opin.sym} -300 -140 0 0 {name=p9 lab=PCB_N}
C {opin.sym} -300 -120 0 0 {name=p10 lab=PCS_N}
C {opin.sym} -300 -100 0 0 {name=p11 lab=RSEL_N0}
C {opin.sym} -300 -80 0 0 {name=p12 lab=RSEL_N1}
C {opin.sym} -300 -60 0 0 {name=p13 lab=RSEL_N2}
C {opin.sym} -300 -40 0 0 {name=p14 lab=RSEL_N3}
C {opin.sym} -300 -20 0 0 {name=p15 lab=WSEL0}
C {opin.sym} -300 0 0 0 {name=p16 lab=WSEL1}
C {opin.sym} -300 20 0 0 {name=p17 lab=WSEL2}
C {opin.sym} -300 40 0 0 {name=p18 lab=WSEL3}
C {opin.sym} -300 60 0 0 {name=p19 lab=WD_T}
C {opin.sym} -300 80 0 0 {name=p20 lab=WD_C}
C {opin.sym} -300 100 0 0 {name=p21 lab=ISO}
C {opin.sym} -300 120 0 0 {name=p22 lab=SAE_I}
C {iopin.sym} -300 140 0 0 {name=p23 lab=VVDD}
C {iopin.sym} -300 160 0 0 {name=p24 lab=VDDP}
C {iopin.sym} -300 180 0 0 {name=p25 lab=VSS}

T {clock} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNCK1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=PCS_N}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {PCS_N is the inverted clock, on three sense-line PMOS} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPCK1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VVDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=PCS_N}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNCK2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=CLK_I}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PCS_N}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPCK2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VVDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=PCS_N}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=CLK_I}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VVDD}

T {power-down, on VDDP} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNPD l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=PD_N}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=MPPD l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l21 lab=VDDP}
C {lab_pin.sym} 280 260 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 320 290 0 0 {name=l23 lab=PD_N}
C {lab_pin.sym} 320 260 0 0 {name=l24 lab=VDDP}

T {bitline precharge, final stage forced high by PD} 0 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPPCB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=CLK_I}
C {lab_pin.sym} 20 550 0 0 {name=l27 lab=PCB_N}
C {lab_pin.sym} 20 520 0 0 {name=l28 lab=VDDP}
T {releases 12 precharge gates within 60 ps} -40 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MNPCB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l29 lab=PCB_N}
C {lab_pin.sym} 280 520 0 0 {name=l30 lab=CLK_I}
C {lab_pin.sym} 320 550 0 0 {name=l31 lab=PCB_X}
C {lab_pin.sym} 320 520 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 520 0 0 {name=MFPCB l=0.45u w=2.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l33 lab=PCB_X}
C {lab_pin.sym} 580 520 0 0 {name=l34 lab=PD_N}
C {lab_pin.sym} 620 550 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 520 0 0 {name=l36 lab=VSS}
T {hv footer, limits the leakage in power-down} 560 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 520 0 0 {name=MKPCB l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l37 lab=VDDP}
C {lab_pin.sym} 880 520 0 0 {name=l38 lab=PD_N}
C {lab_pin.sym} 920 550 0 0 {name=l39 lab=PCB_N}
C {lab_pin.sym} 920 520 0 0 {name=l40 lab=VDDP}
T {hv keeper, on in power-down only} 860 570 0 0 0.15 0.15 {}

T {column decode} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNC0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l41 lab=COL0_N}
C {lab_pin.sym} -20 780 0 0 {name=l42 lab=COL0}
C {lab_pin.sym} 20 810 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 780 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MPC0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l45 lab=VVDD}
C {lab_pin.sym} 280 780 0 0 {name=l46 lab=COL0}
C {lab_pin.sym} 320 810 0 0 {name=l47 lab=COL0_N}
C {lab_pin.sym} 320 780 0 0 {name=l48 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 0 {name=l49 lab=COL1_N}
C {lab_pin.sym} 580 780 0 0 {name=l50 lab=COL1}
C {lab_pin.sym} 620 810 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 620 780 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MPC1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l53 lab=VVDD}
C {lab_pin.sym} 880 780 0 0 {name=l54 lab=COL1}
C {lab_pin.sym} 920 810 0 0 {name=l55 lab=COL1_N}
C {lab_pin.sym} 920 780 0 0 {name=l56 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MNSEL0A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l57 lab=SEL_N0}
C {lab_pin.sym} 1180 780 0 0 {name=l58 lab=COL0_N}
C {lab_pin.sym} 1220 810 0 0 {name=l59 lab=SEL0_X}
C {lab_pin.sym} 1220 780 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MNSEL0B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 0 {name=l61 lab=SEL0_X}
C {lab_pin.sym} 1480 780 0 0 {name=l62 lab=COL1_N}
C {lab_pin.sym} 1520 810 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 780 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MPSEL0A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l65 lab=VVDD}
C {lab_pin.sym} 1780 780 0 0 {name=l66 lab=COL0_N}
C {lab_pin.sym} 1820 810 0 0 {name=l67 lab=SEL_N0}
C {lab_pin.sym} 1820 780 0 0 {name=l68 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MPSEL0B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l69 lab=VVDD}
C {lab_pin.sym} 2080 780 0 0 {name=l70 lab=COL1_N}
C {lab_pin.sym} 2120 810 0 0 {name=l71 lab=SEL_N0}
C {lab_pin.sym} 2120 780 0 0 {name=l72 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNSEL1A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l73 lab=SEL_N1}
C {lab_pin.sym} -20 1040 0 0 {name=l74 lab=COL0}
C {lab_pin.sym} 20 1070 0 0 {name=l75 lab=SEL1_X}
C {lab_pin.sym} 20 1040 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MNSEL1B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l77 lab=SEL1_X}
C {lab_pin.sym} 280 1040 0 0 {name=l78 lab=COL1_N}
C {lab_pin.sym} 320 1070 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 320 1040 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MPSEL1A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l81 lab=VVDD}
C {lab_pin.sym} 580 1040 0 0 {name=l82 lab=COL0}
C {lab_pin.sym} 620 1070 0 0 {name=l83 lab=SEL_N1}
C {lab_pin.sym} 620 1040 0 0 {name=l84 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=MPSEL1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l85 lab=VVDD}
C {lab_pin.sym} 880 1040 0 0 {name=l86 lab=COL1_N}
C {lab_pin.sym} 920 1070 0 0 {name=l87 lab=SEL_N1}
C {lab_pin.sym} 920 1040 0 0 {name=l88 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MNSEL2A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l89 lab=SEL_N2}
C {lab_pin.sym} 1180 1040 0 0 {name=l90 lab=COL0_N}
C {lab_pin.sym} 1220 1070 0 0 {name=l91 lab=SEL2_X}
C {lab_pin.sym} 1220 1040 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=MNSEL2B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l93 lab=SEL2_X}
C {lab_pin.sym} 1480 1040 0 0 {name=l94 lab=COL1}
C {lab_pin.sym} 1520 1070 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 1040 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=MPSEL2A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l97 lab=VVDD}
C {lab_pin.sym} 1780 1040 0 0 {name=l98 lab=COL0_N}
C {lab_pin.sym} 1820 1070 0 0 {name=l99 lab=SEL_N2}
C {lab_pin.sym} 1820 1040 0 0 {name=l100 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=MPSEL2B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l101 lab=VVDD}
C {lab_pin.sym} 2080 1040 0 0 {name=l102 lab=COL1}
C {lab_pin.sym} 2120 1070 0 0 {name=l103 lab=SEL_N2}
C {lab_pin.sym} 2120 1040 0 0 {name=l104 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNSEL3A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l105 lab=SEL_N3}
C {lab_pin.sym} -20 1300 0 0 {name=l106 lab=COL0}
C {lab_pin.sym} 20 1330 0 0 {name=l107 lab=SEL3_X}
C {lab_pin.sym} 20 1300 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MNSEL3B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l109 lab=SEL3_X}
C {lab_pin.sym} 280 1300 0 0 {name=l110 lab=COL1}
C {lab_pin.sym} 320 1330 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 320 1300 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MPSEL3A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l113 lab=VVDD}
C {lab_pin.sym} 580 1300 0 0 {name=l114 lab=COL0}
C {lab_pin.sym} 620 1330 0 0 {name=l115 lab=SEL_N3}
C {lab_pin.sym} 620 1300 0 0 {name=l116 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MPSEL3B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l117 lab=VVDD}
C {lab_pin.sym} 880 1300 0 0 {name=l118 lab=COL1}
C {lab_pin.sym} 920 1330 0 0 {name=l119 lab=SEL_N3}
C {lab_pin.sym} 920 1300 0 0 {name=l120 lab=VVDD}

T {read legs, on while CLK is high too} 0 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNRD0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l121 lab=RD0}
C {lab_pin.sym} -20 1560 0 0 {name=l122 lab=SEL_N0}
C {lab_pin.sym} 20 1590 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1560 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=MNRD0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l125 lab=RD0}
C {lab_pin.sym} 280 1560 0 0 {name=l126 lab=WE_G}
C {lab_pin.sym} 320 1590 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 320 1560 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=MPRD0A l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 0 {name=l129 lab=VVDD}
C {lab_pin.sym} 580 1560 0 0 {name=l130 lab=SEL_N0}
C {lab_pin.sym} 620 1590 0 0 {name=l131 lab=RD0_X}
C {lab_pin.sym} 620 1560 0 0 {name=l132 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1560 0 0 {name=MPRD0B l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l133 lab=RD0_X}
C {lab_pin.sym} 880 1560 0 0 {name=l134 lab=WE_G}
C {lab_pin.sym} 920 1590 0 0 {name=l135 lab=RD0}
C {lab_pin.sym} 920 1560 0 0 {name=l136 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=MPRS0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l137 lab=VDDP}
C {lab_pin.sym} 1180 1560 0 0 {name=l138 lab=RD0}
C {lab_pin.sym} 1220 1590 0 0 {name=l139 lab=RSEL_N0}
C {lab_pin.sym} 1220 1560 0 0 {name=l140 lab=VDDP}
T {n-well and source on VDDP} 1160 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1560 0 0 {name=MNRS0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l141 lab=RSEL_N0}
C {lab_pin.sym} 1480 1560 0 0 {name=l142 lab=RD0}
C {lab_pin.sym} 1520 1590 0 0 {name=l143 lab=RS0_X}
C {lab_pin.sym} 1520 1560 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1560 0 0 {name=MFRS0 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l145 lab=RS0_X}
C {lab_pin.sym} 1780 1560 0 0 {name=l146 lab=PD_N}
C {lab_pin.sym} 1820 1590 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1820 1560 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1560 0 0 {name=MKRS0 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l149 lab=VDDP}
C {lab_pin.sym} 2080 1560 0 0 {name=l150 lab=PD_N}
C {lab_pin.sym} 2120 1590 0 0 {name=l151 lab=RSEL_N0}
C {lab_pin.sym} 2120 1560 0 0 {name=l152 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNRD1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l153 lab=RD1}
C {lab_pin.sym} -20 1820 0 0 {name=l154 lab=SEL_N1}
C {lab_pin.sym} 20 1850 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 20 1820 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1820 0 0 {name=MNRD1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l157 lab=RD1}
C {lab_pin.sym} 280 1820 0 0 {name=l158 lab=WE_G}
C {lab_pin.sym} 320 1850 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 320 1820 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1820 0 0 {name=MPRD1A l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 0 {name=l161 lab=VVDD}
C {lab_pin.sym} 580 1820 0 0 {name=l162 lab=SEL_N1}
C {lab_pin.sym} 620 1850 0 0 {name=l163 lab=RD1_X}
C {lab_pin.sym} 620 1820 0 0 {name=l164 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1820 0 0 {name=MPRD1B l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1790 0 0 {name=l165 lab=RD1_X}
C {lab_pin.sym} 880 1820 0 0 {name=l166 lab=WE_G}
C {lab_pin.sym} 920 1850 0 0 {name=l167 lab=RD1}
C {lab_pin.sym} 920 1820 0 0 {name=l168 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MPRS1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 0 {name=l169 lab=VDDP}
C {lab_pin.sym} 1180 1820 0 0 {name=l170 lab=RD1}
C {lab_pin.sym} 1220 1850 0 0 {name=l171 lab=RSEL_N1}
C {lab_pin.sym} 1220 1820 0 0 {name=l172 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=MNRS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 0 {name=l173 lab=RSEL_N1}
C {lab_pin.sym} 1480 1820 0 0 {name=l174 lab=RD1}
C {lab_pin.sym} 1520 1850 0 0 {name=l175 lab=RS1_X}
C {lab_pin.sym} 1520 1820 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1820 0 0 {name=MFRS1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 0 {name=l177 lab=RS1_X}
C {lab_pin.sym} 1780 1820 0 0 {name=l178 lab=PD_N}
C {lab_pin.sym} 1820 1850 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1820 1820 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1820 0 0 {name=MKRS1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l181 lab=VDDP}
C {lab_pin.sym} 2080 1820 0 0 {name=l182 lab=PD_N}
C {lab_pin.sym} 2120 1850 0 0 {name=l183 lab=RSEL_N1}
C {lab_pin.sym} 2120 1820 0 0 {name=l184 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MNRD2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l185 lab=RD2}
C {lab_pin.sym} -20 2080 0 0 {name=l186 lab=SEL_N2}
C {lab_pin.sym} 20 2110 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 20 2080 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=MNRD2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2050 0 0 {name=l189 lab=RD2}
C {lab_pin.sym} 280 2080 0 0 {name=l190 lab=WE_G}
C {lab_pin.sym} 320 2110 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 320 2080 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2080 0 0 {name=MPRD2A l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2050 0 0 {name=l193 lab=VVDD}
C {lab_pin.sym} 580 2080 0 0 {name=l194 lab=SEL_N2}
C {lab_pin.sym} 620 2110 0 0 {name=l195 lab=RD2_X}
C {lab_pin.sym} 620 2080 0 0 {name=l196 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2080 0 0 {name=MPRD2B l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2050 0 0 {name=l197 lab=RD2_X}
C {lab_pin.sym} 880 2080 0 0 {name=l198 lab=WE_G}
C {lab_pin.sym} 920 2110 0 0 {name=l199 lab=RD2}
C {lab_pin.sym} 920 2080 0 0 {name=l200 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=MPRS2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=l201 lab=VDDP}
C {lab_pin.sym} 1180 2080 0 0 {name=l202 lab=RD2}
C {lab_pin.sym} 1220 2110 0 0 {name=l203 lab=RSEL_N2}
C {lab_pin.sym} 1220 2080 0 0 {name=l204 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=MNRS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 0 {name=l205 lab=RSEL_N2}
C {lab_pin.sym} 1480 2080 0 0 {name=l206 lab=RD2}
C {lab_pin.sym} 1520 2110 0 0 {name=l207 lab=RS2_X}
C {lab_pin.sym} 1520 2080 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2080 0 0 {name=MFRS2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2050 0 0 {name=l209 lab=RS2_X}
C {lab_pin.sym} 1780 2080 0 0 {name=l210 lab=PD_N}
C {lab_pin.sym} 1820 2110 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 1820 2080 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2080 0 0 {name=MKRS2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 0 {name=l213 lab=VDDP}
C {lab_pin.sym} 2080 2080 0 0 {name=l214 lab=PD_N}
C {lab_pin.sym} 2120 2110 0 0 {name=l215 lab=RSEL_N2}
C {lab_pin.sym} 2120 2080 0 0 {name=l216 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNRD3A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l217 lab=RD3}
C {lab_pin.sym} -20 2340 0 0 {name=l218 lab=SEL_N3}
C {lab_pin.sym} 20 2370 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 20 2340 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2340 0 0 {name=MNRD3B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2310 0 0 {name=l221 lab=RD3}
C {lab_pin.sym} 280 2340 0 0 {name=l222 lab=WE_G}
C {lab_pin.sym} 320 2370 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 320 2340 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2340 0 0 {name=MPRD3A l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2310 0 0 {name=l225 lab=VVDD}
C {lab_pin.sym} 580 2340 0 0 {name=l226 lab=SEL_N3}
C {lab_pin.sym} 620 2370 0 0 {name=l227 lab=RD3_X}
C {lab_pin.sym} 620 2340 0 0 {name=l228 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2340 0 0 {name=MPRD3B l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2310 0 0 {name=l229 lab=RD3_X}
C {lab_pin.sym} 880 2340 0 0 {name=l230 lab=WE_G}
C {lab_pin.sym} 920 2370 0 0 {name=l231 lab=RD3}
C {lab_pin.sym} 920 2340 0 0 {name=l232 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=MPRS3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 0 {name=l233 lab=VDDP}
C {lab_pin.sym} 1180 2340 0 0 {name=l234 lab=RD3}
C {lab_pin.sym} 1220 2370 0 0 {name=l235 lab=RSEL_N3}
C {lab_pin.sym} 1220 2340 0 0 {name=l236 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2340 0 0 {name=MNRS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2310 0 0 {name=l237 lab=RSEL_N3}
C {lab_pin.sym} 1480 2340 0 0 {name=l238 lab=RD3}
C {lab_pin.sym} 1520 2370 0 0 {name=l239 lab=RS3_X}
C {lab_pin.sym} 1520 2340 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2340 0 0 {name=MFRS3 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 0 {name=l241 lab=RS3_X}
C {lab_pin.sym} 1780 2340 0 0 {name=l242 lab=PD_N}
C {lab_pin.sym} 1820 2370 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 1820 2340 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2340 0 0 {name=MKRS3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2310 0 0 {name=l245 lab=VDDP}
C {lab_pin.sym} 2080 2340 0 0 {name=l246 lab=PD_N}
C {lab_pin.sym} 2120 2370 0 0 {name=l247 lab=RSEL_N3}
C {lab_pin.sym} 2120 2340 0 0 {name=l248 lab=VDDP}

T {write select and data, access phase only} 0 2520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MNWRA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l249 lab=WR_N}
C {lab_pin.sym} -20 2600 0 0 {name=l250 lab=WE_G}
C {lab_pin.sym} 20 2630 0 0 {name=l251 lab=WR_X}
C {lab_pin.sym} 20 2600 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=MNWRB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l253 lab=WR_X}
C {lab_pin.sym} 280 2600 0 0 {name=l254 lab=PCS_N}
C {lab_pin.sym} 320 2630 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 320 2600 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MPWRA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l257 lab=VVDD}
C {lab_pin.sym} 580 2600 0 0 {name=l258 lab=WE_G}
C {lab_pin.sym} 620 2630 0 0 {name=l259 lab=WR_N}
C {lab_pin.sym} 620 2600 0 0 {name=l260 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=MPWRB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 0 {name=l261 lab=VVDD}
C {lab_pin.sym} 880 2600 0 0 {name=l262 lab=PCS_N}
C {lab_pin.sym} 920 2630 0 0 {name=l263 lab=WR_N}
C {lab_pin.sym} 920 2600 0 0 {name=l264 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MNWS0A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l265 lab=WSEL0}
C {lab_pin.sym} 1180 2600 0 0 {name=l266 lab=SEL_N0}
C {lab_pin.sym} 1220 2630 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 1220 2600 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 0 {name=MNWS0B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 0 {name=l269 lab=WSEL0}
C {lab_pin.sym} 1480 2600 0 0 {name=l270 lab=WR_N}
C {lab_pin.sym} 1520 2630 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1520 2600 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2600 0 0 {name=MPWS0A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l273 lab=VVDD}
C {lab_pin.sym} 1780 2600 0 0 {name=l274 lab=SEL_N0}
C {lab_pin.sym} 1820 2630 0 0 {name=l275 lab=WS0_X}
C {lab_pin.sym} 1820 2600 0 0 {name=l276 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2600 0 0 {name=MPWS0B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 0 {name=l277 lab=WS0_X}
C {lab_pin.sym} 2080 2600 0 0 {name=l278 lab=WR_N}
C {lab_pin.sym} 2120 2630 0 0 {name=l279 lab=WSEL0}
C {lab_pin.sym} 2120 2600 0 0 {name=l280 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MNWS1A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 0 {name=l281 lab=WSEL1}
C {lab_pin.sym} -20 2860 0 0 {name=l282 lab=SEL_N1}
C {lab_pin.sym} 20 2890 0 0 {name=l283 lab=VSS}
C {lab_pin.sym} 20 2860 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2860 0 0 {name=MNWS1B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2830 0 0 {name=l285 lab=WSEL1}
C {lab_pin.sym} 280 2860 0 0 {name=l286 lab=WR_N}
C {lab_pin.sym} 320 2890 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 320 2860 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2860 0 0 {name=MPWS1A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 0 {name=l289 lab=VVDD}
C {lab_pin.sym} 580 2860 0 0 {name=l290 lab=SEL_N1}
C {lab_pin.sym} 620 2890 0 0 {name=l291 lab=WS1_X}
C {lab_pin.sym} 620 2860 0 0 {name=l292 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2860 0 0 {name=MPWS1B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2830 0 0 {name=l293 lab=WS1_X}
C {lab_pin.sym} 880 2860 0 0 {name=l294 lab=WR_N}
C {lab_pin.sym} 920 2890 0 0 {name=l295 lab=WSEL1}
C {lab_pin.sym} 920 2860 0 0 {name=l296 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2860 0 0 {name=MNWS2A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 0 {name=l297 lab=WSEL2}
C {lab_pin.sym} 1180 2860 0 0 {name=l298 lab=SEL_N2}
C {lab_pin.sym} 1220 2890 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 1220 2860 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2860 0 0 {name=MNWS2B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 0 {name=l301 lab=WSEL2}
C {lab_pin.sym} 1480 2860 0 0 {name=l302 lab=WR_N}
C {lab_pin.sym} 1520 2890 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 1520 2860 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2860 0 0 {name=MPWS2A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2830 0 0 {name=l305 lab=VVDD}
C {lab_pin.sym} 1780 2860 0 0 {name=l306 lab=SEL_N2}
C {lab_pin.sym} 1820 2890 0 0 {name=l307 lab=WS2_X}
C {lab_pin.sym} 1820 2860 0 0 {name=l308 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2860 0 0 {name=MPWS2B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2830 0 0 {name=l309 lab=WS2_X}
C {lab_pin.sym} 2080 2860 0 0 {name=l310 lab=WR_N}
C {lab_pin.sym} 2120 2890 0 0 {name=l311 lab=WSEL2}
C {lab_pin.sym} 2120 2860 0 0 {name=l312 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MNWS3A l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 0 {name=l313 lab=WSEL3}
C {lab_pin.sym} -20 3120 0 0 {name=l314 lab=SEL_N3}
C {lab_pin.sym} 20 3150 0 0 {name=l315 lab=VSS}
C {lab_pin.sym} 20 3120 0 0 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3120 0 0 {name=MNWS3B l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3090 0 0 {name=l317 lab=WSEL3}
C {lab_pin.sym} 280 3120 0 0 {name=l318 lab=WR_N}
C {lab_pin.sym} 320 3150 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 320 3120 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3120 0 0 {name=MPWS3A l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3090 0 0 {name=l321 lab=VVDD}
C {lab_pin.sym} 580 3120 0 0 {name=l322 lab=SEL_N3}
C {lab_pin.sym} 620 3150 0 0 {name=l323 lab=WS3_X}
C {lab_pin.sym} 620 3120 0 0 {name=l324 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3120 0 0 {name=MPWS3B l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3090 0 0 {name=l325 lab=WS3_X}
C {lab_pin.sym} 880 3120 0 0 {name=l326 lab=WR_N}
C {lab_pin.sym} 920 3150 0 0 {name=l327 lab=WSEL3}
C {lab_pin.sym} 920 3120 0 0 {name=l328 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3120 0 0 {name=MNDIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 0 {name=l329 lab=DIN_N}
C {lab_pin.sym} 1180 3120 0 0 {name=l330 lab=DIN}
C {lab_pin.sym} 1220 3150 0 0 {name=l331 lab=VSS}
C {lab_pin.sym} 1220 3120 0 0 {name=l332 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3120 0 0 {name=MPDIN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3090 0 0 {name=l333 lab=VVDD}
C {lab_pin.sym} 1480 3120 0 0 {name=l334 lab=DIN}
C {lab_pin.sym} 1520 3150 0 0 {name=l335 lab=DIN_N}
C {lab_pin.sym} 1520 3120 0 0 {name=l336 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3120 0 0 {name=MNWDTA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3090 0 0 {name=l337 lab=WD_T}
C {lab_pin.sym} 1780 3120 0 0 {name=l338 lab=WR_N}
C {lab_pin.sym} 1820 3150 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 1820 3120 0 0 {name=l340 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3120 0 0 {name=MNWDTB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3090 0 0 {name=l341 lab=WD_T}
C {lab_pin.sym} 2080 3120 0 0 {name=l342 lab=DIN}
C {lab_pin.sym} 2120 3150 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 2120 3120 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=MPWDTA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l345 lab=VVDD}
C {lab_pin.sym} -20 3380 0 0 {name=l346 lab=WR_N}
C {lab_pin.sym} 20 3410 0 0 {name=l347 lab=WDT_X}
C {lab_pin.sym} 20 3380 0 0 {name=l348 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3380 0 0 {name=MPWDTB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3350 0 0 {name=l349 lab=WDT_X}
C {lab_pin.sym} 280 3380 0 0 {name=l350 lab=DIN}
C {lab_pin.sym} 320 3410 0 0 {name=l351 lab=WD_T}
C {lab_pin.sym} 320 3380 0 0 {name=l352 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3380 0 0 {name=MNWDCA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3350 0 0 {name=l353 lab=WD_C}
C {lab_pin.sym} 580 3380 0 0 {name=l354 lab=WR_N}
C {lab_pin.sym} 620 3410 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 620 3380 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3380 0 0 {name=MNWDCB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3350 0 0 {name=l357 lab=WD_C}
C {lab_pin.sym} 880 3380 0 0 {name=l358 lab=DIN_N}
C {lab_pin.sym} 920 3410 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 920 3380 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3380 0 0 {name=MPWDCA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3350 0 0 {name=l361 lab=VVDD}
C {lab_pin.sym} 1180 3380 0 0 {name=l362 lab=WR_N}
C {lab_pin.sym} 1220 3410 0 0 {name=l363 lab=WDC_X}
C {lab_pin.sym} 1220 3380 0 0 {name=l364 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3380 0 0 {name=MPWDCB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3350 0 0 {name=l365 lab=WDC_X}
C {lab_pin.sym} 1480 3380 0 0 {name=l366 lab=DIN_N}
C {lab_pin.sym} 1520 3410 0 0 {name=l367 lab=WD_C}
C {lab_pin.sym} 1520 3380 0 0 {name=l368 lab=VVDD}

T {calibration firing, delayed after CLK falls} 0 3560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MNCD0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l369 lab=CD1}
C {lab_pin.sym} -20 3640 0 0 {name=l370 lab=CAL}
C {lab_pin.sym} 20 3670 0 0 {name=l371 lab=CD0_X}
C {lab_pin.sym} 20 3640 0 0 {name=l372 lab=VSS}
T {idle outside calibration} -40 3690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3640 0 0 {name=MNCD0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3610 0 0 {name=l373 lab=CD0_X}
C {lab_pin.sym} 280 3640 0 0 {name=l374 lab=PCS_N}
C {lab_pin.sym} 320 3670 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 320 3640 0 0 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3640 0 0 {name=MPCD0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3610 0 0 {name=l377 lab=VVDD}
C {lab_pin.sym} 580 3640 0 0 {name=l378 lab=CAL}
C {lab_pin.sym} 620 3670 0 0 {name=l379 lab=CD1}
C {lab_pin.sym} 620 3640 0 0 {name=l380 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3640 0 0 {name=MPCD0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3610 0 0 {name=l381 lab=VVDD}
C {lab_pin.sym} 880 3640 0 0 {name=l382 lab=PCS_N}
C {lab_pin.sym} 920 3670 0 0 {name=l383 lab=CD1}
C {lab_pin.sym} 920 3640 0 0 {name=l384 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3640 0 0 {name=MNCD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3610 0 0 {name=l385 lab=CD2}
C {lab_pin.sym} 1180 3640 0 0 {name=l386 lab=CD1}
C {lab_pin.sym} 1220 3670 0 0 {name=l387 lab=VSS}
C {lab_pin.sym} 1220 3640 0 0 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3640 0 0 {name=MPCD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3610 0 0 {name=l389 lab=VVDD}
C {lab_pin.sym} 1480 3640 0 0 {name=l390 lab=CD1}
C {lab_pin.sym} 1520 3670 0 0 {name=l391 lab=CD2}
C {lab_pin.sym} 1520 3640 0 0 {name=l392 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3640 0 0 {name=MNCD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3610 0 0 {name=l393 lab=CD3}
C {lab_pin.sym} 1780 3640 0 0 {name=l394 lab=CD2}
C {lab_pin.sym} 1820 3670 0 0 {name=l395 lab=VSS}
C {lab_pin.sym} 1820 3640 0 0 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3640 0 0 {name=MPCD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3610 0 0 {name=l397 lab=VVDD}
C {lab_pin.sym} 2080 3640 0 0 {name=l398 lab=CD2}
C {lab_pin.sym} 2120 3670 0 0 {name=l399 lab=CD3}
C {lab_pin.sym} 2120 3640 0 0 {name=l400 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MNCD3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l401 lab=CD4}
C {lab_pin.sym} -20 3900 0 0 {name=l402 lab=CD3}
C {lab_pin.sym} 20 3930 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} 20 3900 0 0 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3900 0 0 {name=MPCD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3870 0 0 {name=l405 lab=VVDD}
C {lab_pin.sym} 280 3900 0 0 {name=l406 lab=CD3}
C {lab_pin.sym} 320 3930 0 0 {name=l407 lab=CD4}
C {lab_pin.sym} 320 3900 0 0 {name=l408 lab=VVDD}

T {isolation, from SAE or the calibration firing} 0 4080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=MNFRA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l409 lab=FIRE_N}
C {lab_pin.sym} -20 4160 0 0 {name=l410 lab=SAE}
C {lab_pin.sym} 20 4190 0 0 {name=l411 lab=VSS}
C {lab_pin.sym} 20 4160 0 0 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4160 0 0 {name=MNFRB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4130 0 0 {name=l413 lab=FIRE_N}
C {lab_pin.sym} 280 4160 0 0 {name=l414 lab=CD4}
C {lab_pin.sym} 320 4190 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 320 4160 0 0 {name=l416 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4160 0 0 {name=MPFRA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4130 0 0 {name=l417 lab=VVDD}
C {lab_pin.sym} 580 4160 0 0 {name=l418 lab=SAE}
C {lab_pin.sym} 620 4190 0 0 {name=l419 lab=FR_X}
C {lab_pin.sym} 620 4160 0 0 {name=l420 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4160 0 0 {name=MPFRB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4130 0 0 {name=l421 lab=FR_X}
C {lab_pin.sym} 880 4160 0 0 {name=l422 lab=CD4}
C {lab_pin.sym} 920 4190 0 0 {name=l423 lab=FIRE_N}
C {lab_pin.sym} 920 4160 0 0 {name=l424 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4160 0 0 {name=MNISOA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4130 0 0 {name=l425 lab=ISO}
C {lab_pin.sym} 1180 4160 0 0 {name=l426 lab=CLK_I}
C {lab_pin.sym} 1220 4190 0 0 {name=l427 lab=VSS}
C {lab_pin.sym} 1220 4160 0 0 {name=l428 lab=VSS}
T {low at once when CLK rises} 1160 4210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4160 0 0 {name=MNISOB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4130 0 0 {name=l429 lab=ISO}
C {lab_pin.sym} 1480 4160 0 0 {name=l430 lab=FIRE_N}
C {lab_pin.sym} 1520 4190 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 1520 4160 0 0 {name=l432 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4160 0 0 {name=MPISOA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4130 0 0 {name=l433 lab=VVDD}
C {lab_pin.sym} 1780 4160 0 0 {name=l434 lab=CLK_I}
C {lab_pin.sym} 1820 4190 0 0 {name=l435 lab=ISO_X}
C {lab_pin.sym} 1820 4160 0 0 {name=l436 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4160 0 0 {name=MPISOB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4130 0 0 {name=l437 lab=ISO_X}
C {lab_pin.sym} 2080 4160 0 0 {name=l438 lab=FIRE_N}
C {lab_pin.sym} 2120 4190 0 0 {name=l439 lab=ISO}
C {lab_pin.sym} 2120 4160 0 0 {name=l440 lab=VVDD}

T {tail enable, 120 ps or more after ISO} 0 4340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4420 0 0 {name=MNSD0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4390 0 0 {name=l441 lab=SD1}
C {lab_pin.sym} -20 4420 0 0 {name=l442 lab=ISO}
C {lab_pin.sym} 20 4450 0 0 {name=l443 lab=VSS}
C {lab_pin.sym} 20 4420 0 0 {name=l444 lab=VSS}
T {isolation gates are off before the tail fires} -40 4470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4420 0 0 {name=MPSD0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4390 0 0 {name=l445 lab=VVDD}
C {lab_pin.sym} 280 4420 0 0 {name=l446 lab=ISO}
C {lab_pin.sym} 320 4450 0 0 {name=l447 lab=SD1}
C {lab_pin.sym} 320 4420 0 0 {name=l448 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4420 0 0 {name=MNSD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4390 0 0 {name=l449 lab=SD2}
C {lab_pin.sym} 580 4420 0 0 {name=l450 lab=SD1}
C {lab_pin.sym} 620 4450 0 0 {name=l451 lab=VSS}
C {lab_pin.sym} 620 4420 0 0 {name=l452 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4420 0 0 {name=MPSD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4390 0 0 {name=l453 lab=VVDD}
C {lab_pin.sym} 880 4420 0 0 {name=l454 lab=SD1}
C {lab_pin.sym} 920 4450 0 0 {name=l455 lab=SD2}
C {lab_pin.sym} 920 4420 0 0 {name=l456 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4420 0 0 {name=MNSAEA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4390 0 0 {name=l457 lab=SAE_N}
C {lab_pin.sym} 1180 4420 0 0 {name=l458 lab=ISO}
C {lab_pin.sym} 1220 4450 0 0 {name=l459 lab=SAE_X}
C {lab_pin.sym} 1220 4420 0 0 {name=l460 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4420 0 0 {name=MNSAEB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4390 0 0 {name=l461 lab=SAE_X}
C {lab_pin.sym} 1480 4420 0 0 {name=l462 lab=SD2}
C {lab_pin.sym} 1520 4450 0 0 {name=l463 lab=VSS}
C {lab_pin.sym} 1520 4420 0 0 {name=l464 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4420 0 0 {name=MPSAEA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4390 0 0 {name=l465 lab=VVDD}
C {lab_pin.sym} 1780 4420 0 0 {name=l466 lab=ISO}
C {lab_pin.sym} 1820 4450 0 0 {name=l467 lab=SAE_N}
C {lab_pin.sym} 1820 4420 0 0 {name=l468 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4420 0 0 {name=MPSAEB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 4390 0 0 {name=l469 lab=VVDD}
C {lab_pin.sym} 2080 4420 0 0 {name=l470 lab=SD2}
C {lab_pin.sym} 2120 4450 0 0 {name=l471 lab=SAE_N}
C {lab_pin.sym} 2120 4420 0 0 {name=l472 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4680 0 0 {name=MNSAE l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4650 0 0 {name=l473 lab=SAE_I}
C {lab_pin.sym} -20 4680 0 0 {name=l474 lab=SAE_N}
C {lab_pin.sym} 20 4710 0 0 {name=l475 lab=VSS}
C {lab_pin.sym} 20 4680 0 0 {name=l476 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4680 0 0 {name=MPSAE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4650 0 0 {name=l477 lab=VVDD}
C {lab_pin.sym} 280 4680 0 0 {name=l478 lab=SAE_N}
C {lab_pin.sym} 320 4710 0 0 {name=l479 lab=SAE_I}
C {lab_pin.sym} 320 4680 0 0 {name=l480 lab=VVDD}

T {wire loads} 0 4860 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 4940 0 0 {name=CPCB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 4910 0 0 {name=l481 lab=PCB_N}
C {lab_pin.sym} 0 4970 0 0 {name=l482 lab=VSS}
T {about 12 um across the four columns} -40 4990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 4940 0 0 {name=CPCS model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 4910 0 0 {name=l483 lab=PCS_N}
C {lab_pin.sym} 300 4970 0 0 {name=l484 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 4940 0 0 {name=CRS0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 4910 0 0 {name=l485 lab=RSEL_N0}
C {lab_pin.sym} 600 4970 0 0 {name=l486 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 4940 0 0 {name=CWS0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 4910 0 0 {name=l487 lab=WSEL0}
C {lab_pin.sym} 900 4970 0 0 {name=l488 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 4940 0 0 {name=CRS1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 4910 0 0 {name=l489 lab=RSEL_N1}
C {lab_pin.sym} 1200 4970 0 0 {name=l490 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 4940 0 0 {name=CWS1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 4910 0 0 {name=l491 lab=WSEL1}
C {lab_pin.sym} 1500 4970 0 0 {name=l492 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 4940 0 0 {name=CRS2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 4910 0 0 {name=l493 lab=RSEL_N2}
C {lab_pin.sym} 1800 4970 0 0 {name=l494 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 4940 0 0 {name=CWS2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 4910 0 0 {name=l495 lab=WSEL2}
C {lab_pin.sym} 2100 4970 0 0 {name=l496 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 5200 0 0 {name=CRS3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 5170 0 0 {name=l497 lab=RSEL_N3}
C {lab_pin.sym} 0 5230 0 0 {name=l498 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 5200 0 0 {name=CWS3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 5170 0 0 {name=l499 lab=WSEL3}
C {lab_pin.sym} 300 5230 0 0 {name=l500 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 5200 0 0 {name=CWDT model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 5170 0 0 {name=l501 lab=WD_T}
C {lab_pin.sym} 600 5230 0 0 {name=l502 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 5200 0 0 {name=CWDC model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 5170 0 0 {name=l503 lab=WD_C}
C {lab_pin.sym} 900 5230 0 0 {name=l504 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 5200 0 0 {name=CISO model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 5170 0 0 {name=l505 lab=ISO}
C {lab_pin.sym} 1200 5230 0 0 {name=l506 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 5200 0 0 {name=CSAE model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 5170 0 0 {name=l507 lab=SAE_I}
C {lab_pin.sym} 1500 5230 0 0 {name=l508 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 5200 0 0 {name=CCD1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1800 5170 0 0 {name=l509 lab=CD1}
C {lab_pin.sym} 1800 5230 0 0 {name=l510 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 5200 0 0 {name=CCD2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2100 5170 0 0 {name=l511 lab=CD2}
C {lab_pin.sym} 2100 5230 0 0 {name=l512 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 5460 0 0 {name=CCD3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 5430 0 0 {name=l513 lab=CD3}
C {lab_pin.sym} 0 5490 0 0 {name=l514 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 5460 0 0 {name=CCD4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 300 5430 0 0 {name=l515 lab=CD4}
C {lab_pin.sym} 300 5490 0 0 {name=l516 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 5460 0 0 {name=CSD1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 600 5430 0 0 {name=l517 lab=SD1}
C {lab_pin.sym} 600 5490 0 0 {name=l518 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 5460 0 0 {name=CSD2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 900 5430 0 0 {name=l519 lab=SD2}
C {lab_pin.sym} 900 5490 0 0 {name=l520 lab=VSS}

T {write enable, held off while CAL is high} 0 5620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5700 0 0 {name=MNWEI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5670 0 0 {name=l521 lab=WE_N}
C {lab_pin.sym} -20 5700 0 0 {name=l522 lab=WE}
C {lab_pin.sym} 20 5730 0 0 {name=l523 lab=VSS}
C {lab_pin.sym} 20 5700 0 0 {name=l524 lab=VSS}
T {a write during the firings would pull a bitline under the latch} -40 5750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 5700 0 0 {name=MPWEI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 5670 0 0 {name=l525 lab=VVDD}
C {lab_pin.sym} 280 5700 0 0 {name=l526 lab=WE}
C {lab_pin.sym} 320 5730 0 0 {name=l527 lab=WE_N}
C {lab_pin.sym} 320 5700 0 0 {name=l528 lab=VVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5700 0 0 {name=MNWEGA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5670 0 0 {name=l529 lab=WE_G}
C {lab_pin.sym} 580 5700 0 0 {name=l530 lab=WE_N}
C {lab_pin.sym} 620 5730 0 0 {name=l531 lab=VSS}
C {lab_pin.sym} 620 5700 0 0 {name=l532 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5700 0 0 {name=MNWEGB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 5670 0 0 {name=l533 lab=WE_G}
C {lab_pin.sym} 880 5700 0 0 {name=l534 lab=CAL}
C {lab_pin.sym} 920 5730 0 0 {name=l535 lab=VSS}
C {lab_pin.sym} 920 5700 0 0 {name=l536 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5700 0 0 {name=MPWEGA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 5670 0 0 {name=l537 lab=VVDD}
C {lab_pin.sym} 1180 5700 0 0 {name=l538 lab=WE_N}
C {lab_pin.sym} 1220 5730 0 0 {name=l539 lab=WEG_X}
C {lab_pin.sym} 1220 5700 0 0 {name=l540 lab=VVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 5700 0 0 {name=MPWEGB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 5670 0 0 {name=l541 lab=WEG_X}
C {lab_pin.sym} 1480 5700 0 0 {name=l542 lab=CAL}
C {lab_pin.sym} 1520 5730 0 0 {name=l543 lab=WE_G}
C {lab_pin.sym} 1520 5700 0 0 {name=l544 lab=VVDD}
C {sg13g2_pr/cap_cpara.sym} 1800 5700 0 0 {name=CWEG model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 5670 0 0 {name=l545 lab=WE_G}
C {lab_pin.sym} 1800 5730 0 0 {name=l546 lab=VSS}
