v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
lucsac_colpre.sch    bitline precharge and equalize
==========================================================} -300 -520 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=PCB_N}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=BLT}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=BLC}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VVDD}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}

T {precharge} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRE_T l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VVDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PCB_N}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=BLT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPRE_C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VVDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PCB_N}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=BLC}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDDP}
T {restores a written bitline from 0 V in 0.63 ns at ss_cold} 0 60 0 0 0.2 0.2 {}
T {n-well on VDDP, so no path from the bitline into a collapsed VVDD} 0 80 0 0 0.2 0.2 {}

T {equalize} 600 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=BLT}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PCB_N}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=BLC}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDP}
T {same width as precharge} 640 -10 0 0 0.2 0.2 {}

T {gate strap wiring} 900 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CPCB model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=PCB_N}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=VSS}
T {one column pitch of poly and Metal1} 920 -10 0 0 0.2 0.2 {}
