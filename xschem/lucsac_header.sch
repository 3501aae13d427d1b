v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
lucsac_header.sch    gated rails, clamps and logic clear
==========================================================} -300 -520 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=PD}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=VVDD}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -300 -220 0 0 {name=p6 lab=VVDDL}
C {opin.sym} -300 -200 0 0 {name=p7 lab=CLR_N}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=VSS}
T {PD buffer} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MBP1 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=PD_N}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=MBN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l5 lab=PD_N}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -60 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MBP2 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=PD_N}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=PD_GATE}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -60 0 0 {name=MBN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l13 lab=PD_GATE}
C {lab_pin.sym} 280 -60 0 0 {name=l14 lab=PD_N}
C {lab_pin.sym} 320 -30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -60 0 0 {name=l16 lab=VSS}
T {drives the header and clamp gates} 340 -130 0 0 0.2 0.2 {}

T {header} 600 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MHDR l=0.4u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=PD_GATE}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=VVDD}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=VDDP}
T {750 ohm at ss_cold, 1.3 nA off at ff_hot} 640 -210 0 0 0.2 0.2 {}

T {clamp} 600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MCLAMP l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=VVDD}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=PD_GATE}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VSS}
T {pulls VVDD to VSS in power-down, since leakage alone would take milliseconds} 640 -10 0 0 0.2 0.2 {}

T {decoupling} 900 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CDEC model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l25 lab=VVDD}
C {lab_pin.sym} 900 30 0 0 {name=l26 lab=VSS}
T {183 fF typical, 165 fF at cap_bcs} 920 -10 0 0 0.2 0.2 {}

T {gate wiring} 1200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CPDN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l27 lab=PD_N}
C {lab_pin.sym} 1200 30 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CPDG model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l29 lab=PD_GATE}
C {lab_pin.sym} 1300 30 0 0 {name=l30 lab=VSS}
T {strap along the header fingers} 1320 -10 0 0 0.2 0.2 {}

T {logic rail gate drive} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MBP3 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l100 lab=PD_GATE_L}
C {lab_pin.sym} -20 300 0 0 {name=l101 lab=PD_N}
C {lab_pin.sym} 20 270 0 0 {name=l102 lab=VDDL}
C {lab_pin.sym} 20 300 0 0 {name=l103 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MBN3 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l104 lab=PD_GATE_L}
C {lab_pin.sym} -20 440 0 0 {name=l105 lab=PD_N}
C {lab_pin.sym} 20 470 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 20 440 0 0 {name=l107 lab=VSS}
T {own stage on VDDL, so the header gate sits at its source in power-down} 40 370 0 0 0.2 0.2 {}

T {logic header} 300 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MHDRL l=0.6u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l108 lab=VVDDL}
C {lab_pin.sym} 280 300 0 0 {name=l109 lab=PD_GATE_L}
C {lab_pin.sym} 320 270 0 0 {name=l110 lab=VDDL}
C {lab_pin.sym} 320 300 0 0 {name=l111 lab=VDDL}
T {240 ohm at ss_cold for 0.3 mA of clock load, 2.6 nA off at ff_hot; at L=0.6 it leaks 35% less than at 0.4 for the same resistance} 340 290 0 0 0.2 0.2 {}

T {logic clamp} 300 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 440 0 0 {name=MCLAMPL l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l112 lab=VVDDL}
C {lab_pin.sym} 280 440 0 0 {name=l113 lab=PD_GATE_L}
C {lab_pin.sym} 320 470 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 320 440 0 0 {name=l115 lab=VSS}
T {empties the logic decoupling within a few ns} 340 430 0 0 0.2 0.2 {}

T {logic decoupling} 900 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 440 0 0 {name=MDECL l=2u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 880 440 0 0 {name=l117 lab=VVDDL}
C {lab_pin.sym} 920 470 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 920 440 0 0 {name=l119 lab=VSS}
T {3.2 pF of thick-oxide gate with no gate leakage, L=2u keeps its series resistance low; 37 mV a clock edge at ss_cold} 940 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 440 0 0 {name=CPDGL model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1400 410 0 0 {name=l200 lab=PD_GATE_L}
C {lab_pin.sym} 1400 470 0 0 {name=l201 lab=VSS}
T {strap along the logic header fingers} 1420 430 0 0 0.2 0.2 {}

T {rail detector on VDDL} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MDP l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l120 lab=DET}
C {lab_pin.sym} -20 800 0 0 {name=l121 lab=VVDDL}
C {lab_pin.sym} 20 770 0 0 {name=l122 lab=VDDL}
C {lab_pin.sym} 20 800 0 0 {name=l123 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 940 0 0 {name=MDN l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l124 lab=DET}
C {lab_pin.sym} -20 940 0 0 {name=l125 lab=VVDDL}
C {lab_pin.sym} 20 970 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 20 940 0 0 {name=l127 lab=VSS}
T {wide pFET against a narrow nFET puts the trip point at 0.53 to 0.57 of VDDL; with VVDDL at 0 only the nFET leaks} 40 870 0 0 0.2 0.2 {}

T {clear gate on VVDDL} 300 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 760 0 0 {name=MNP1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 790 0 0 {name=l128 lab=NOR_M}
C {lab_pin.sym} 280 760 0 0 {name=l129 lab=PD}
C {lab_pin.sym} 320 730 0 0 {name=l130 lab=VVDDL}
C {lab_pin.sym} 320 760 0 0 {name=l131 lab=VVDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 860 0 0 {name=MNP2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 890 0 0 {name=l132 lab=CLR_X}
C {lab_pin.sym} 280 860 0 0 {name=l133 lab=DET}
C {lab_pin.sym} 320 830 0 0 {name=l134 lab=NOR_M}
C {lab_pin.sym} 320 860 0 0 {name=l135 lab=VVDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MNN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l136 lab=CLR_X}
C {lab_pin.sym} 280 1000 0 0 {name=l137 lab=DET}
C {lab_pin.sym} 320 1030 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1000 0 0 {name=MNN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l140 lab=CLR_X}
C {lab_pin.sym} 480 1000 0 0 {name=l141 lab=PD}
C {lab_pin.sym} 520 1030 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 520 1000 0 0 {name=l143 lab=VSS}
T {sg13_hv, since PD and DET stay high while VVDDL is at 0} 340 1050 0 0 0.2 0.2 {}
T {PD pulls CLR_X low directly, so a power-down of one cycle still clears the logic} 340 1070 0 0 0.2 0.2 {}

T {CLR_N driver} 800 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l144 lab=CLR_B}
C {lab_pin.sym} 780 800 0 0 {name=l145 lab=CLR_X}
C {lab_pin.sym} 820 770 0 0 {name=l146 lab=VVDDL}
C {lab_pin.sym} 820 800 0 0 {name=l147 lab=VVDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 940 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 910 0 0 {name=l148 lab=CLR_B}
C {lab_pin.sym} 780 940 0 0 {name=l149 lab=CLR_X}
C {lab_pin.sym} 820 970 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 820 940 0 0 {name=l151 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=MIP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 830 0 0 {name=l152 lab=CLR_N}
C {lab_pin.sym} 1080 800 0 0 {name=l153 lab=CLR_B}
C {lab_pin.sym} 1120 770 0 0 {name=l154 lab=VVDDL}
C {lab_pin.sym} 1120 800 0 0 {name=l155 lab=VVDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 940 0 0 {name=MIN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 910 0 0 {name=l156 lab=CLR_N}
C {lab_pin.sym} 1080 940 0 0 {name=l157 lab=CLR_B}
C {lab_pin.sym} 1120 970 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1120 940 0 0 {name=l159 lab=VSS}
T {drives 23 RESET_B pins, 120 fF, to full VVDDL swing} 1140 870 0 0 0.2 0.2 {}
