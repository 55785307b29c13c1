v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
es_bias.sch   constant-gm reference, mirrors and vcmi
----------------------------------------------------------------} -100 -620 0 0 0.35 0.35 {}
C {devices/iopin.sym} -100 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 400 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 820 -100 2 0 {name=p3 lab=ib1}
C {devices/iopin.sym} 970 -100 2 0 {name=p4 lab=ib2}
C {devices/opin.sym} 2080 80 0 0 {name=p5 lab=vcmi}
N -100 -400 180 -400 {lab=vdd}
N 180 -400 320 -400 {lab=vdd}
N 320 -400 520 -400 {lab=vdd}
N 520 -400 1100 -400 {lab=vdd}
N 1100 -400 1320 -400 {lab=vdd}
N 1320 -400 1520 -400 {lab=vdd}
N -100 400 180 400 {lab=vss}
N 180 400 320 400 {lab=vss}
N 320 400 520 400 {lab=vss}
N 520 400 820 400 {lab=vss}
N 820 400 970 400 {lab=vss}
N 970 400 1100 400 {lab=vss}
N 1100 400 1520 400 {lab=vss}
N 1520 400 1650 400 {lab=vss}
N 1650 400 1720 400 {lab=vss}
N 1720 400 1790 400 {lab=vss}
N 1790 400 1860 400 {lab=vss}
N 1860 400 1930 400 {lab=vss}
N 1930 400 2000 400 {lab=vss}

T {constant-gm core} 60 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 1 {name=M3 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M4 L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror, L=2 for low CLM} 360 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 1 {name=M2 L=2 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {K = 4 units} 20 -100 0 0 0.2 0.2 {}
T {unit 4/2, 10 uA} 360 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 -50 0 0 {name=R1 L=8.1 model=res_high_po_0p35 mult=1 spiceprefix=X}
T {9.6 kohm sets 10 uA} 200 -60 0 0 0.2 0.2 {}
N 180 -400 180 -330 {lab=vdd}
N 320 -400 320 -330 {lab=vdd}
N 180 -300 150 -300 {lab=vdd}
C {devices/lab_pin.sym} 150 -300 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 320 -300 350 -300 {lab=vdd}
C {devices/lab_pin.sym} 350 -300 2 0 {name=l2 sig_type=std_logic lab=vdd}
N 220 -300 250 -300 {lab=vp}
N 250 -300 280 -300 {lab=vp}
N 250 -300 250 -240 {lab=vp}
N 250 -240 180 -240 {lab=vp}
N 180 -270 180 -240 {lab=vp}
N 180 -240 180 -180 {lab=vp}
N 180 -240 100 -240 {lab=vp}
C {devices/lab_pin.sym} 100 -240 0 0 {name=l3 sig_type=std_logic lab=vp}
N 320 -270 320 -210 {lab=vn}
N 320 -210 320 -180 {lab=vn}
N 220 -150 260 -150 {lab=vn}
N 260 -150 280 -150 {lab=vn}
N 260 -150 260 -210 {lab=vn}
N 260 -210 320 -210 {lab=vn}
N 320 -210 400 -210 {lab=vn}
C {devices/lab_pin.sym} 400 -210 2 0 {name=l4 sig_type=std_logic lab=vn}
N 180 -150 150 -150 {lab=vss}
C {devices/lab_pin.sym} 150 -150 0 0 {name=l5 sig_type=std_logic lab=vss}
N 320 -150 350 -150 {lab=vss}
C {devices/lab_pin.sym} 350 -150 2 0 {name=l6 sig_type=std_logic lab=vss}
N 320 -120 320 400 {lab=vss}
N 180 -120 180 -80 {lab=rs}
N 180 -20 180 400 {lab=vss}
N 160 -50 130 -50 {lab=vss}
C {devices/lab_pin.sym} 130 -50 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/capa.sym} 60 -180 0 0 {name=C8 m=1 value=10f}
N 100 -240 60 -240 {lab=vp}
N 60 -240 60 -210 {lab=vp}
N 60 -150 60 -120 {lab=vss}
C {devices/lab_pin.sym} 60 -120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/capa.sym} 440 -150 0 0 {name=C7 m=1 value=10f}
N 400 -210 440 -210 {lab=vn}
N 440 -210 440 -180 {lab=vn}
N 440 -120 440 -90 {lab=vss}
C {devices/lab_pin.sym} 440 -90 2 0 {name=l9 sig_type=std_logic lab=vss}
T {wire estimates} 10 -100 0 0 0.2 0.2 {}

T {start-up} 480 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M10 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {weak pull-up, always on} 540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M11 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pulls start low
once vn is up} 540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -230 0 0 {name=M12 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {vp to vn while
the core is off} 690 -210 0 0 0.2 0.2 {}
N 520 -400 520 -330 {lab=vdd}
N 480 -300 450 -300 {lab=vss}
C {devices/lab_pin.sym} 450 -300 0 0 {name=l10 sig_type=std_logic lab=vss}
N 520 -300 550 -300 {lab=vdd}
C {devices/lab_pin.sym} 550 -300 2 0 {name=l11 sig_type=std_logic lab=vdd}
N 520 -270 520 -230 {lab=start}
N 520 -230 520 -180 {lab=start}
N 520 -230 630 -230 {lab=start}
N 480 -150 450 -150 {lab=vn}
C {devices/lab_pin.sym} 450 -150 0 0 {name=l12 sig_type=std_logic lab=vn}
N 520 -150 550 -150 {lab=vss}
C {devices/lab_pin.sym} 550 -150 2 0 {name=l13 sig_type=std_logic lab=vss}
N 520 -120 520 400 {lab=vss}
N 670 -260 670 -290 {lab=vp}
C {devices/lab_pin.sym} 670 -290 2 0 {name=l14 sig_type=std_logic lab=vp}
N 670 -200 670 -170 {lab=vn}
C {devices/lab_pin.sym} 670 -170 2 0 {name=l15 sig_type=std_logic lab=vn}
N 670 -230 700 -230 {lab=vss}
C {devices/lab_pin.sym} 700 -230 2 0 {name=l16 sig_type=std_logic lab=vss}

T {current sinks} 780 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=2 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 950 0 0 0 {name=M6 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ib1 11.25 uA: OTA1's slew for
ss_cold's largest steps (12.5 uA
costs ff_hot's gain at full swing);
ib2 10 uA} 860 40 0 0 0.2 0.2 {}
N 820 -100 820 -30 {lab=ib1}
N 970 -100 970 -30 {lab=ib2}
N 780 0 750 0 {lab=vn}
C {devices/lab_pin.sym} 750 0 0 0 {name=l17 sig_type=std_logic lab=vn}
N 930 0 900 0 {lab=vn}
C {devices/lab_pin.sym} 900 0 0 0 {name=l18 sig_type=std_logic lab=vn}
N 820 0 850 0 {lab=vss}
C {devices/lab_pin.sym} 850 0 2 0 {name=l19 sig_type=std_logic lab=vss}
N 970 0 1000 0 {lab=vss}
C {devices/lab_pin.sym} 1000 0 2 0 {name=l20 sig_type=std_logic lab=vss}
N 820 30 820 400 {lab=vss}
N 970 30 970 400 {lab=vss}

T {vcmi replica of OTA1 pair and tail} 1000 -570 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -350 0 0 {name=R2 L=43 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -260 0 0 {name=R3 L=43 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -170 0 0 {name=R4 L=43 model=res_high_po_0p35 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -80 0 0 {name=R5 L=43 model=res_high_po_0p35 mult=1 spiceprefix=X}
T {4 x 48 kohm: drop = OTA1
tail Vsd, 0.77 V at tt} 1140 -300 0 0 0.2 0.2 {}
N 1100 -400 1100 -380 {lab=vdd}
N 1100 -320 1100 -290 {lab=m1}
N 1100 -230 1100 -200 {lab=m2}
N 1100 -140 1100 -110 {lab=m3}
N 1080 -350 1060 -350 {lab=vss}
C {devices/lab_pin.sym} 1060 -350 0 0 {name=l21 sig_type=std_logic lab=vss}
N 1080 -260 1060 -260 {lab=vss}
C {devices/lab_pin.sym} 1060 -260 0 0 {name=l22 sig_type=std_logic lab=vss}
N 1080 -170 1060 -170 {lab=vss}
C {devices/lab_pin.sym} 1060 -170 0 0 {name=l23 sig_type=std_logic lab=vss}
N 1080 -80 1060 -80 {lab=vss}
C {devices/lab_pin.sym} 1060 -80 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 20 0 0 {name=M13 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {OTA1 pair replica,
4 uA, well on source} 1140 -10 0 0 0.2 0.2 {}
N 1100 -50 1100 -30 {lab=tail}
N 1100 -30 1100 -10 {lab=tail}
N 1100 -30 1130 -30 {lab=tail}
N 1130 -30 1130 20 {lab=tail}
N 1130 20 1100 20 {lab=tail}
N 1060 20 1040 20 {lab=pair}
N 1040 20 1040 80 {lab=pair}
N 1040 80 1100 80 {lab=pair}
N 1100 50 1100 80 {lab=pair}
N 1100 80 1100 100 {lab=pair}
N 1100 100 1100 120 {lab=pair}
N 1100 100 1320 100 {lab=pair}
C {sky130_fd_pr/nfet_01v8.sym} 1080 150 0 0 {name=M7 L=2 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {replica plus
level-shift current} 1140 170 0 0 0.2 0.2 {}
N 1060 150 1030 150 {lab=vn}
C {devices/lab_pin.sym} 1030 150 0 0 {name=l25 sig_type=std_logic lab=vn}
N 1100 150 1130 150 {lab=vss}
C {devices/lab_pin.sym} 1130 150 2 0 {name=l26 sig_type=std_logic lab=vss}
N 1100 180 1100 400 {lab=vss}

T {vcmi follower} 1300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -150 0 0 {name=M8 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {level-shift current} 1360 -190 0 0 0.2 0.2 {}
N 1320 -400 1320 -180 {lab=vdd}
N 1280 -150 1250 -150 {lab=vp}
C {devices/lab_pin.sym} 1250 -150 0 0 {name=l27 sig_type=std_logic lab=vp}
N 1320 -150 1350 -150 {lab=vdd}
C {devices/lab_pin.sym} 1350 -150 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 70 0 0 {name=M14 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {level shift, matches
M15 density} 1340 110 0 0 0.2 0.2 {}
N 1320 -120 1320 0 {lab=shift}
N 1320 0 1320 40 {lab=shift}
N 1280 70 1260 70 {lab=shift}
N 1260 70 1260 0 {lab=shift}
N 1260 0 1320 0 {lab=shift}
N 1320 0 1480 0 {lab=shift}
N 1320 70 1350 70 {lab=vss}
C {devices/lab_pin.sym} 1350 70 2 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M15 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {follower, 10 uA} 1540 -40 0 0 0.2 0.2 {}
N 1520 -400 1520 -30 {lab=vdd}
N 1520 0 1550 0 {lab=vss}
C {devices/lab_pin.sym} 1550 0 2 0 {name=l30 sig_type=std_logic lab=vss}
N 1520 30 1520 80 {lab=vcmi}
N 1520 80 1520 120 {lab=vcmi}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M9 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {follower sink 10 uA} 1540 170 0 0 0.2 0.2 {}
N 1480 150 1450 150 {lab=vn}
C {devices/lab_pin.sym} 1450 150 0 0 {name=l31 sig_type=std_logic lab=vn}
N 1520 150 1550 150 {lab=vss}
C {devices/lab_pin.sym} 1550 150 2 0 {name=l32 sig_type=std_logic lab=vss}
N 1520 180 1520 400 {lab=vss}

T {vcmi decoupling, 6 x 1.9 pF} 1640 20 0 0 0.2 0.2 {}
N 1520 80 1650 80 {lab=vcmi}
N 1650 80 1720 80 {lab=vcmi}
N 1720 80 1790 80 {lab=vcmi}
N 1790 80 1860 80 {lab=vcmi}
N 1860 80 1930 80 {lab=vcmi}
N 1930 80 2000 80 {lab=vcmi}
N 2000 80 2080 80 {lab=vcmi}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 150 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 150 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1790 150 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 150 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1930 150 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 150 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1650 80 1650 120 {lab=vcmi}
N 1720 80 1720 120 {lab=vcmi}
N 1790 80 1790 120 {lab=vcmi}
N 1860 80 1860 120 {lab=vcmi}
N 1930 80 1930 120 {lab=vcmi}
N 2000 80 2000 120 {lab=vcmi}
N 1650 180 1650 400 {lab=vss}
N 1720 180 1720 400 {lab=vss}
N 1790 180 1790 400 {lab=vss}
N 1860 180 1860 400 {lab=vss}
N 1930 180 1930 400 {lab=vss}
N 2000 180 2000 400 {lab=vss}
C {devices/lab_wire.sym} 180 -100 0 0 {name=l33 sig_type=std_logic lab=rs}
C {devices/lab_wire.sym} 520 -230 0 0 {name=l34 sig_type=std_logic lab=start}
C {devices/lab_wire.sym} 1100 -320 0 0 {name=l35 sig_type=std_logic lab=m1}
C {devices/lab_wire.sym} 1100 -230 0 0 {name=l36 sig_type=std_logic lab=m2}
C {devices/lab_wire.sym} 1100 -140 0 0 {name=l37 sig_type=std_logic lab=m3}
C {devices/lab_wire.sym} 1100 -30 0 0 {name=l38 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1100 100 0 0 {name=l39 sig_type=std_logic lab=pair}
C {devices/lab_wire.sym} 1320 0 0 0 {name=l40 sig_type=std_logic lab=shift}
