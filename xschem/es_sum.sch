v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
es_sum.sch   passive feed-forward summer, 3 : 11 : 4
----------------------------------------------------------------} -520 -330 0 0 0.35 0.35 {}
T {ports} -520 -60 0 0 0.25 0.25 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=un}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=x1p}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=x1n}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=x2p}
C {devices/ipin.sym} -500 200 0 0 {name=p6 lab=x2n}
C {devices/ipin.sym} -500 240 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -500 280 0 0 {name=p8 lab=tmode}
C {devices/ipin.sym} -500 320 0 0 {name=p9 lab=p1d}
C {devices/ipin.sym} -500 360 0 0 {name=p10 lab=p1db}
C {devices/ipin.sym} -500 400 0 0 {name=p11 lab=rs}
C {devices/ipin.sym} -500 440 0 0 {name=p12 lab=rsb}
C {devices/opin.sym} -440 480 0 0 {name=p13 lab=sp}
C {devices/opin.sym} -440 520 0 0 {name=p14 lab=sn}
C {devices/iopin.sym} -500 560 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -500 600 0 0 {name=p16 lab=vss}
T {3 : 11 : 4 units of 4.85 x 4.85 um MIM (50 fF) a side; top plates (c0) on the
comparator node, identical unit cells on both sides (MIM mismatch ~0.5% on 11 units)} 0 -200 0 0 0.25 0.25 {}
T {Bottom plates on u (or vcm in test mode), x1, x2 while p1d is high. p1d falls
after the comparator has decided, so the gates' channel charge at its fall
no longer reaches the decision (DR12). Plates and top node reset to vcm on
rs = p2 AND valid (DR7), never during p1d (DR20).} 1000 -200 0 0 0.25 0.25 {}
T {p side} -80 100 0 0 0.3 0.3 {}
N 0 0 2500 0 {}
C {devices/lab_pin.sym} 2500 0 2 0 {name=l1 lab=sp}
N 20 60 620 60 {}
N 1020 60 1560 60 {}
N 1720 60 2020 60 {}
C {devices/lab_wire.sym} 120 60 0 0 {name=l2 lab=input_p}
C {devices/lab_wire.sym} 1200 60 0 0 {name=l3 lab=first_p}
C {devices/lab_wire.sym} 1760 60 0 0 {name=l4 lab=second_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 370 30 0 0 {name=CIP0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 30 0 0 {name=CIP1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 470 30 0 0 {name=CIP2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 30 0 0 {name=CFP0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 30 0 0 {name=CFP1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 30 0 0 {name=CFP2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1210 30 0 0 {name=CFP3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 30 0 0 {name=CFP4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1310 30 0 0 {name=CFP5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 30 0 0 {name=CFP6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1410 30 0 0 {name=CFP7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 30 0 0 {name=CFP8 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1510 30 0 0 {name=CFP9 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 30 0 0 {name=CFP10 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 30 0 0 {name=CSP0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1830 30 0 0 {name=CSP1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 30 0 0 {name=CSP2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1930 30 0 0 {name=CSP3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
T {u: 3 units} 370 -60 0 0 0.2 0.2 {}
T {x1: 11 units} 1060 -60 0 0 0.2 0.2 {}
T {x2: 4 units} 1780 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MUPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 150 0 1 {name=MUPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 120 140 120 {}
N 20 180 140 180 {}
N 20 120 20 60 {}
N 80 180 80 210 {}
C {devices/lab_pin.sym} 80 210 0 0 {name=l5 lab=up}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=input_on}
C {devices/lab_pin.sym} 180 150 2 0 {name=l7 lab=input_on_b}
C {devices/lab_pin.sym} 20 150 2 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 140 150 0 0 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 150 0 0 {name=MTPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 150 0 1 {name=MTPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 320 120 440 120 {}
N 320 180 440 180 {}
N 320 120 320 60 {}
N 380 180 380 210 {}
C {devices/lab_pin.sym} 380 210 0 0 {name=l10 lab=vcm}
C {devices/lab_pin.sym} 280 150 0 0 {name=l11 lab=test_on}
C {devices/lab_pin.sym} 480 150 2 0 {name=l12 lab=test_on_b}
C {devices/lab_pin.sym} 320 150 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 440 150 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=MRUPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 150 0 1 {name=MRUPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 620 120 740 120 {}
N 620 180 740 180 {}
N 620 120 620 60 {}
N 680 180 680 210 {}
C {devices/lab_pin.sym} 680 210 0 0 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 580 150 0 0 {name=l16 lab=rs}
C {devices/lab_pin.sym} 780 150 2 0 {name=l17 lab=rsb}
C {devices/lab_pin.sym} 620 150 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 740 150 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 150 0 0 {name=MAPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 150 0 1 {name=MAPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1020 120 1140 120 {}
N 1020 180 1140 180 {}
N 1020 120 1020 60 {}
N 1080 180 1080 210 {}
C {devices/lab_pin.sym} 1080 210 0 0 {name=l20 lab=x1p}
C {devices/lab_pin.sym} 980 150 0 0 {name=l21 lab=p1d}
C {devices/lab_pin.sym} 1180 150 2 0 {name=l22 lab=p1db}
C {devices/lab_pin.sym} 1020 150 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1140 150 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 150 0 0 {name=MRAPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 150 0 1 {name=MRAPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1320 120 1440 120 {}
N 1320 180 1440 180 {}
N 1320 120 1320 60 {}
N 1380 180 1380 210 {}
C {devices/lab_pin.sym} 1380 210 0 0 {name=l25 lab=vcm}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l26 lab=rs}
C {devices/lab_pin.sym} 1480 150 2 0 {name=l27 lab=rsb}
C {devices/lab_pin.sym} 1320 150 2 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1440 150 0 0 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 150 0 0 {name=MBPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 150 0 1 {name=MBPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1720 120 1840 120 {}
N 1720 180 1840 180 {}
N 1720 120 1720 60 {}
N 1780 180 1780 210 {}
C {devices/lab_pin.sym} 1780 210 0 0 {name=l30 lab=x2p}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l31 lab=p1d}
C {devices/lab_pin.sym} 1880 150 2 0 {name=l32 lab=p1db}
C {devices/lab_pin.sym} 1720 150 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1840 150 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 150 0 0 {name=MRBPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 150 0 1 {name=MRBPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2020 120 2140 120 {}
N 2020 180 2140 180 {}
N 2020 120 2020 60 {}
N 2080 180 2080 210 {}
C {devices/lab_pin.sym} 2080 210 0 0 {name=l35 lab=vcm}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l36 lab=rs}
C {devices/lab_pin.sym} 2180 150 2 0 {name=l37 lab=rsb}
C {devices/lab_pin.sym} 2020 150 2 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2140 150 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 150 0 0 {name=MRTPN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 150 0 1 {name=MRTPP L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2320 120 2440 120 {}
N 2320 180 2440 180 {}
N 2320 120 2320 0 {}
N 2380 180 2380 210 {}
C {devices/lab_pin.sym} 2380 210 0 0 {name=l40 lab=vcm}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l41 lab=rs}
C {devices/lab_pin.sym} 2480 150 2 0 {name=l42 lab=rsb}
C {devices/lab_pin.sym} 2320 150 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2440 150 0 0 {name=l44 lab=vdd}
T {input: u on p1d and not tmode, vcm on p1d and tmode,
vcm on rs; lvt TGs 2/0.15 + 4/0.35 (4.7 kohm at ss_cold)} 0 240 0 0 0.2 0.2 {}
T {x1 on p1d, vcm on rs: 2.6 ns on the 11 units at ss_cold} 1000 240 0 0 0.2 0.2 {}
T {x2 on p1d, vcm on rs} 1700 240 0 0 0.2 0.2 {}
T {top reset 4/0.15 + 8/0.35:
2.2 kohm, 2 ns on 0.9 pF} 2300 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2450 30 0 0 {name=CWTP m=1 value=10f}
C {devices/lab_pin.sym} 2450 60 0 0 {name=l45 lab=vss}
T {wire
estimate} 2470 20 0 0 0.2 0.2 {}
T {n side} -80 460 0 0 0.3 0.3 {}
N 0 560 2500 560 {}
C {devices/lab_pin.sym} 2500 560 2 0 {name=l46 lab=sn}
N 20 500 620 500 {}
N 1020 500 1560 500 {}
N 1720 500 2020 500 {}
C {devices/lab_wire.sym} 120 500 0 0 {name=l47 lab=input_n}
C {devices/lab_wire.sym} 1200 500 0 0 {name=l48 lab=first_n}
C {devices/lab_wire.sym} 1760 500 0 0 {name=l49 lab=second_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 370 530 2 0 {name=CIN0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 530 2 0 {name=CIN1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 470 530 2 0 {name=CIN2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 530 2 0 {name=CFN0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1110 530 2 0 {name=CFN1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 530 2 0 {name=CFN2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1210 530 2 0 {name=CFN3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 530 2 0 {name=CFN4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1310 530 2 0 {name=CFN5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 530 2 0 {name=CFN6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1410 530 2 0 {name=CFN7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 530 2 0 {name=CFN8 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1510 530 2 0 {name=CFN9 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 530 2 0 {name=CFN10 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 530 2 0 {name=CSN0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1830 530 2 0 {name=CSN1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 530 2 0 {name=CSN2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1930 530 2 0 {name=CSN3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 410 0 0 {name=MUNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 410 0 1 {name=MUNP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 20 380 140 380 {}
N 20 440 140 440 {}
N 20 440 20 500 {}
N 80 380 80 350 {}
C {devices/lab_pin.sym} 80 350 0 0 {name=l50 lab=un}
C {devices/lab_pin.sym} -20 410 0 0 {name=l51 lab=input_on}
C {devices/lab_pin.sym} 180 410 2 0 {name=l52 lab=input_on_b}
C {devices/lab_pin.sym} 20 410 2 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 140 410 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 410 0 0 {name=MTNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 410 0 1 {name=MTNP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 320 380 440 380 {}
N 320 440 440 440 {}
N 320 440 320 500 {}
N 380 380 380 350 {}
C {devices/lab_pin.sym} 380 350 0 0 {name=l55 lab=vcm}
C {devices/lab_pin.sym} 280 410 0 0 {name=l56 lab=test_on}
C {devices/lab_pin.sym} 480 410 2 0 {name=l57 lab=test_on_b}
C {devices/lab_pin.sym} 320 410 2 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 440 410 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 410 0 0 {name=MRUNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 410 0 1 {name=MRUNP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 620 380 740 380 {}
N 620 440 740 440 {}
N 620 440 620 500 {}
N 680 380 680 350 {}
C {devices/lab_pin.sym} 680 350 0 0 {name=l60 lab=vcm}
C {devices/lab_pin.sym} 580 410 0 0 {name=l61 lab=rs}
C {devices/lab_pin.sym} 780 410 2 0 {name=l62 lab=rsb}
C {devices/lab_pin.sym} 620 410 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 740 410 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 410 0 0 {name=MANN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 410 0 1 {name=MANP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1020 380 1140 380 {}
N 1020 440 1140 440 {}
N 1020 440 1020 500 {}
N 1080 380 1080 350 {}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l65 lab=x1n}
C {devices/lab_pin.sym} 980 410 0 0 {name=l66 lab=p1d}
C {devices/lab_pin.sym} 1180 410 2 0 {name=l67 lab=p1db}
C {devices/lab_pin.sym} 1020 410 2 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l69 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 410 0 0 {name=MRANN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 410 0 1 {name=MRANP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1320 380 1440 380 {}
N 1320 440 1440 440 {}
N 1320 440 1320 500 {}
N 1380 380 1380 350 {}
C {devices/lab_pin.sym} 1380 350 0 0 {name=l70 lab=vcm}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l71 lab=rs}
C {devices/lab_pin.sym} 1480 410 2 0 {name=l72 lab=rsb}
C {devices/lab_pin.sym} 1320 410 2 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1440 410 0 0 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 410 0 0 {name=MBNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 410 0 1 {name=MBNP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1720 380 1840 380 {}
N 1720 440 1840 440 {}
N 1720 440 1720 500 {}
N 1780 380 1780 350 {}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l75 lab=x2n}
C {devices/lab_pin.sym} 1680 410 0 0 {name=l76 lab=p1d}
C {devices/lab_pin.sym} 1880 410 2 0 {name=l77 lab=p1db}
C {devices/lab_pin.sym} 1720 410 2 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1840 410 0 0 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 410 0 0 {name=MRBNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 410 0 1 {name=MRBNP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2020 380 2140 380 {}
N 2020 440 2140 440 {}
N 2020 440 2020 500 {}
N 2080 380 2080 350 {}
C {devices/lab_pin.sym} 2080 350 0 0 {name=l80 lab=vcm}
C {devices/lab_pin.sym} 1980 410 0 0 {name=l81 lab=rs}
C {devices/lab_pin.sym} 2180 410 2 0 {name=l82 lab=rsb}
C {devices/lab_pin.sym} 2020 410 2 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2140 410 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 410 0 0 {name=MRTNN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 410 0 1 {name=MRTNP L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2320 380 2440 380 {}
N 2320 440 2440 440 {}
N 2320 440 2320 560 {}
N 2380 380 2380 350 {}
C {devices/lab_pin.sym} 2380 350 0 0 {name=l85 lab=vcm}
C {devices/lab_pin.sym} 2280 410 0 0 {name=l86 lab=rs}
C {devices/lab_pin.sym} 2480 410 2 0 {name=l87 lab=rsb}
C {devices/lab_pin.sym} 2320 410 2 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 2440 410 0 0 {name=l89 lab=vdd}
C {devices/capa.sym} 2450 530 2 0 {name=CWTN m=1 value=10f}
C {devices/lab_pin.sym} 2450 500 0 0 {name=l90 lab=vss}
T {input or vcm on p1d, by tmode} 0 680 0 0 0.25 0.25 {}
N -100 770 1300 770 {}
N -100 990 1300 990 {}
C {devices/lab_pin.sym} -100 770 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} -100 990 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} -70 850 0 0 {name=l93 lab=tmode}
N -70 850 -40 850 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MTIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MTIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 800 50 800 {}
N 50 800 50 770 {}
N 20 830 20 870 {}
N 20 900 50 900 {}
N 50 900 50 990 {}
N 20 930 20 990 {}
N -20 800 -40 800 {}
N -40 800 -40 900 {}
N -40 900 -20 900 {}
N 20 850 260 850 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MINAPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 430 800 0 0 {name=MINAPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MINANA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=MINANB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 280 800 260 800 {}
N 260 800 260 900 {}
N 260 900 280 900 {}
C {devices/lab_pin.sym} 410 800 0 0 {name=l94 lab=p1d}
C {devices/lab_pin.sym} 280 960 0 0 {name=l95 lab=p1d}
N 320 830 320 870 {}
N 450 830 450 850 {}
N 450 850 320 850 {}
N 320 800 350 800 {}
N 350 800 350 770 {}
N 450 800 480 800 {}
N 480 800 480 770 {}
N 320 900 350 900 {}
N 350 900 350 990 {}
N 320 960 350 960 {}
N 450 850 560 850 {}
N 520 850 520 940 {}
C {devices/lab_pin.sym} 520 940 0 0 {name=l96 lab=input_on_b}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MINIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MININ L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 800 650 800 {}
N 650 800 650 770 {}
N 620 830 620 870 {}
N 620 900 650 900 {}
N 650 900 650 990 {}
N 620 930 620 990 {}
N 580 800 560 800 {}
N 560 800 560 900 {}
N 560 900 580 900 {}
N 620 850 680 850 {}
C {devices/lab_pin.sym} 680 850 2 0 {name=l97 lab=input_on}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MTMAPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1030 800 0 0 {name=MTMAPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MTMANA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=MTMANB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 800 0 0 {name=l98 lab=tmode}
C {devices/lab_pin.sym} 880 900 0 0 {name=l99 lab=tmode}
C {devices/lab_pin.sym} 1010 800 0 0 {name=l100 lab=p1d}
C {devices/lab_pin.sym} 880 960 0 0 {name=l101 lab=p1d}
N 920 830 920 870 {}
N 1050 830 1050 850 {}
N 1050 850 920 850 {}
N 920 800 950 800 {}
N 950 800 950 770 {}
N 1050 800 1080 800 {}
N 1080 800 1080 770 {}
N 920 900 950 900 {}
N 950 900 950 990 {}
N 920 960 950 960 {}
N 1050 850 1160 850 {}
N 1120 850 1120 940 {}
C {devices/lab_pin.sym} 1120 940 0 0 {name=l102 lab=test_on_b}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MTMIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MTMIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 800 1250 800 {}
N 1250 800 1250 770 {}
N 1220 830 1220 870 {}
N 1220 900 1250 900 {}
N 1250 900 1250 990 {}
N 1220 930 1220 990 {}
N 1180 800 1160 800 {}
N 1160 800 1160 900 {}
N 1160 900 1180 900 {}
N 1220 850 1280 850 {}
C {devices/lab_pin.sym} 1280 850 2 0 {name=l103 lab=test_on}
T {tmode inverter 0.5/1, NANDs 1/1, inverters 0.5/1} 0 1020 0 0 0.2 0.2 {}
