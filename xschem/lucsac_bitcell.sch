v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
lucsac_bitcell.sch    6T bitcell, logic rules
==========================================================} -300 -520 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=WL}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=BLT}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=BLC}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VSS}

T {pull-up, true side} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPU_T l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDA}
T {minimum, weak so that writes win} 40 -210 0 0 0.2 0.2 {}

T {pull-down, true side} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MPD_T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
T {1.5x pass gate for read stability} 40 -10 0 0 0.2 0.2 {}

T {pass gate, true side} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MPG_T l=0.13u w=0.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=BLT}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=WL}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {sets read current} 40 190 0 0 0.2 0.2 {}

T {pull-up, complement side} 400 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPU_C l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=VDDA}
T {minimum, weak so that writes win} 440 -210 0 0 0.2 0.2 {}

T {pull-down, complement side} 400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MPD_C l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VSS}
T {1.5x pass gate for read stability} 440 -10 0 0 0.2 0.2 {}

T {pass gate, complement side} 400 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MPG_C l=0.13u w=0.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l21 lab=BLC}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 420 230 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=VSS}
T {sets read current} 440 190 0 0 0.2 0.2 {}

T {storage node wiring} 800 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CQ model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CQB model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 900 30 0 0 {name=l28 lab=VSS}
