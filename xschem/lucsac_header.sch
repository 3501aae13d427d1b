v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
lucsac_header.sch    gated rail header, clamp and decoupling
==========================================================} -300 -520 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=PD}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=VVDD}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VSS}

T {PD buffer} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MBP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=PD_N}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=MBN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
