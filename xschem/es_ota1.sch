v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
es_ota1.sch   first integrator OTA, folded cascode
----------------------------------------------------------------} -300 -1200 0 0 0.35 0.35 {}
T {ports} -300 -1000 0 0 0.3 0.3 {}
T {cascode bias and CMFB replica from ib} 0 -1080 0 0 0.3 0.3 {}
T {folded cascode core} 1400 -1080 0 0 0.3 0.3 {}
T {switched-capacitor common-mode feedback} 2600 -1080 0 0 0.3 0.3 {}
T {units: W 7.5, L 1, 10 uA; currents below for ib = 10 uA
(es_bias gives 11.25 uA: each times 1.125, tail 202.5 uA)} 0 -1030 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -900 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -860 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 -820 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -780 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -740 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -300 -700 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -300 -660 0 0 {name=p7 lab=p1}
C {devices/ipin.sym} -300 -620 0 0 {name=p8 lab=p1b}
C {devices/ipin.sym} -300 -580 0 0 {name=p9 lab=p2}
C {devices/ipin.sym} -300 -540 0 0 {name=p10 lab=p2b}
C {devices/iopin.sym} -300 -500 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 -460 0 0 {name=p12 lab=vss}
N 60 -900 140 -900 {lab=vdd}
N 140 -900 340 -900 {lab=vdd}
N 340 -900 540 -900 {lab=vdd}
N 540 -900 740 -900 {lab=vdd}
N 740 -900 940 -900 {lab=vdd}
N 940 -900 1500 -900 {lab=vdd}
N 1500 -900 1900 -900 {lab=vdd}
N 1900 -900 2300 -900 {lab=vdd}
C {devices/lab_pin.sym} 60 -900 0 0 {name=l1 lab=vdd}
N 260 -380 340 -380 {lab=vss}
N 340 -380 540 -380 {lab=vss}
N 540 -380 740 -380 {lab=vss}
N 740 -380 940 -380 {lab=vss}
N 940 -380 1500 -380 {lab=vss}
N 1500 -380 2300 -380 {lab=vss}
C {devices/lab_pin.sym} 260 -380 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 -840 0 0 {name=MREF L=1 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reference unit, 10 uA} 180 -880 0 0 0.2 0.2 {}
N 140 -870 140 -900 {lab=vdd}
N 140 -840 170 -840 {lab=vdd}
C {devices/lab_pin.sym} 170 -840 0 1 {name=l3 lab=vdd}
N 140 -810 140 -790 {lab=refc}
N 140 -790 140 -770 {lab=refc}
C {devices/lab_wire.sym} 140 -790 0 0 {name=w1 lab=refc}
C {sky130_fd_pr/pfet_01v8.sym} 120 -740 0 0 {name=MREFC L=0.5 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {cascode: the unit's Vsd
as in the mirrors} 160 -700 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -740 0 0 {name=l4 lab=vbpc}
N 140 -740 170 -740 {lab=vdd}
C {devices/lab_pin.sym} 170 -740 0 1 {name=l5 lab=vdd}
N 140 -710 140 -650 {lab=ib}
N 140 -650 140 -620 {lab=ib}
C {devices/lab_pin.sym} 140 -620 0 0 {name=l6 lab=ib}
N 100 -840 20 -840 {lab=ib}
N 20 -840 20 -650 {lab=ib}
N 20 -650 140 -650 {lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 320 -840 0 0 {name=MB1 L=1 W=3.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {half unit, 5 uA} 380 -880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -840 0 0 {name=l7 lab=ib}
N 340 -870 340 -900 {lab=vdd}
N 340 -840 370 -840 {lab=vdd}
C {devices/lab_pin.sym} 370 -840 0 1 {name=l8 lab=vdd}
N 340 -810 340 -620 {lab=vbn}
N 340 -620 340 -590 {lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 320 -560 0 0 {name=MNB L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 -560 300 -620 {lab=vbn}
N 300 -620 340 -620 {lab=vbn}
N 340 -620 420 -620 {lab=vbn}
N 420 -620 480 -620 {lab=vbn}
C {devices/lab_wire.sym} 420 -620 0 0 {name=w2 lab=vbn}
N 480 -620 480 -560 {lab=vbn}
N 480 -560 500 -560 {lab=vbn}
N 340 -560 370 -560 {lab=vss}
C {devices/lab_pin.sym} 370 -560 0 1 {name=l9 lab=vss}
N 340 -530 340 -380 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -840 0 0 {name=MPC L=2.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak diode: vbpc} 580 -880 0 0 0.2 0.2 {}
N 540 -870 540 -900 {lab=vdd}
N 540 -840 570 -840 {lab=vdd}
C {devices/lab_pin.sym} 570 -840 0 1 {name=l10 lab=vdd}
N 500 -840 500 -780 {lab=vbpc}
N 500 -780 540 -780 {lab=vbpc}
N 540 -810 540 -780 {lab=vbpc}
N 540 -780 540 -700 {lab=vbpc}
N 540 -700 540 -590 {lab=vbpc}
N 540 -700 600 -700 {lab=vbpc}
C {devices/lab_pin.sym} 600 -700 0 1 {name=l11 lab=vbpc}
C {sky130_fd_pr/nfet_01v8.sym} 520 -560 0 0 {name=MNB2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {5 uA} 560 -520 0 0 0.2 0.2 {}
N 540 -560 570 -560 {lab=vss}
C {devices/lab_pin.sym} 570 -560 0 1 {name=l12 lab=vss}
N 540 -530 540 -380 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 -840 0 0 {name=MB2 L=1 W=3.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {half unit, 5 uA} 780 -880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -840 0 0 {name=l13 lab=ib}
N 740 -870 740 -900 {lab=vdd}
N 740 -840 770 -840 {lab=vdd}
C {devices/lab_pin.sym} 770 -840 0 1 {name=l14 lab=vdd}
N 740 -810 740 -790 {lab=b2c}
N 740 -790 740 -770 {lab=b2c}
C {devices/lab_wire.sym} 740 -790 0 0 {name=w3 lab=b2c}
C {sky130_fd_pr/pfet_01v8.sym} 720 -740 0 0 {name=MB2C L=0.5 W=3.75 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -740 0 0 {name=l15 lab=vbpc}
N 740 -740 770 -740 {lab=vdd}
C {devices/lab_pin.sym} 770 -740 0 1 {name=l16 lab=vdd}
N 740 -710 740 -680 {lab=vbnc}
N 740 -680 740 -640 {lab=vbnc}
N 740 -640 740 -590 {lab=vbnc}
N 740 -680 800 -680 {lab=vbnc}
C {devices/lab_pin.sym} 800 -680 0 1 {name=l17 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 720 -560 0 0 {name=MNC L=8 W=1.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak diode: vbnc} 760 -520 0 0 0.2 0.2 {}
N 700 -560 700 -640 {lab=vbnc}
N 700 -640 740 -640 {lab=vbnc}
N 740 -560 770 -560 {lab=vss}
C {devices/lab_pin.sym} 770 -560 0 1 {name=l18 lab=vss}
N 740 -530 740 -380 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 -840 0 0 {name=MB3 L=1 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {5/6 unit, 8.3 uA: 1/24 of a sink} 980 -880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -840 0 0 {name=l19 lab=ib}
N 940 -870 940 -900 {lab=vdd}
N 940 -840 970 -840 {lab=vdd}
C {devices/lab_pin.sym} 970 -840 0 1 {name=l20 lab=vdd}
N 940 -810 940 -790 {lab=b3c}
N 940 -790 940 -770 {lab=b3c}
C {devices/lab_wire.sym} 940 -790 0 0 {name=w4 lab=b3c}
C {sky130_fd_pr/pfet_01v8.sym} 920 -740 0 0 {name=MB3C L=0.5 W=6.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -740 0 0 {name=l21 lab=vbpc}
N 940 -740 970 -740 {lab=vdd}
C {devices/lab_pin.sym} 970 -740 0 1 {name=l22 lab=vdd}
N 940 -710 940 -650 {lab=vbcm}
N 940 -650 940 -590 {lab=vbcm}
C {sky130_fd_pr/nfet_01v8.sym} 920 -560 0 0 {name=MRC L=1 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {replica cascode, 8.3 uA} 980 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -560 0 0 {name=l23 lab=vbnc}
N 940 -560 970 -560 {lab=vss}
C {devices/lab_pin.sym} 970 -560 0 1 {name=l24 lab=vss}
N 940 -530 940 -510 {lab=rf}
N 940 -510 940 -490 {lab=rf}
C {devices/lab_wire.sym} 940 -510 0 0 {name=w5 lab=rf}
C {sky130_fd_pr/nfet_01v8.sym} 920 -460 0 0 {name=MRS L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {replica sink, one finger: vbcm} 980 -500 0 0 0.2 0.2 {}
N 900 -460 840 -460 {lab=vbcm}
N 840 -460 840 -650 {lab=vbcm}
N 840 -650 940 -650 {lab=vbcm}
C {devices/lab_pin.sym} 840 -650 0 0 {name=l25 lab=vbcm}
N 940 -460 970 -460 {lab=vss}
C {devices/lab_pin.sym} 970 -460 0 1 {name=l26 lab=vss}
N 940 -430 940 -380 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -840 0 0 {name=MTAIL L=1 W=135 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
T {tail 18 units, 180 uA} 1940 -880 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1860 -840 0 0 {name=l27 lab=ib}
N 1900 -870 1900 -900 {lab=vdd}
N 1900 -840 1930 -840 {lab=vdd}
C {devices/lab_pin.sym} 1930 -840 0 1 {name=l28 lab=vdd}
N 1900 -810 1900 -785 {lab=tail}
N 1900 -785 1900 -760 {lab=tail}
C {devices/lab_wire.sym} 1900 -785 0 0 {name=w6 lab=tail}
N 1800 -760 1860 -760 {lab=tail}
N 1860 -760 1900 -760 {lab=tail}
N 1900 -760 1940 -760 {lab=tail}
N 1940 -760 2000 -760 {lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -700 0 0 {name=M1 L=1 W=288 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt pair, well on source} 1620 -640 0 0 0.2 0.2 {}
N 1800 -730 1800 -760 {lab=tail}
N 1800 -700 1860 -700 {lab=tail}
N 1860 -700 1860 -760 {lab=tail}
N 1760 -700 1720 -700 {lab=inp}
C {devices/lab_pin.sym} 1720 -700 0 0 {name=l29 lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -700 0 1 {name=M2 L=1 W=288 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 2000 -730 2000 -760 {lab=tail}
N 2000 -700 1940 -700 {lab=tail}
N 1940 -700 1940 -760 {lab=tail}
N 2040 -700 2080 -700 {lab=inn}
C {devices/lab_pin.sym} 2080 -700 0 1 {name=l30 lab=inn}
N 1800 -670 1800 -500 {lab=foldn}
N 1800 -500 1700 -500 {lab=foldn}
N 1700 -500 1500 -500 {lab=foldn}
C {devices/lab_wire.sym} 1700 -500 0 0 {name=w7 lab=foldn}
N 2000 -670 2000 -500 {lab=foldp}
N 2000 -500 2100 -500 {lab=foldp}
N 2100 -500 2300 -500 {lab=foldp}
C {devices/lab_wire.sym} 2100 -500 0 0 {name=w8 lab=foldp}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -840 0 0 {name=MTN L=4 W=462 nf=22 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -840 0 0 {name=l31 lab=ib}
N 1500 -870 1500 -900 {lab=vdd}
N 1500 -840 1530 -840 {lab=vdd}
C {devices/lab_pin.sym} 1530 -840 0 1 {name=l32 lab=vdd}
N 1500 -810 1500 -790 {lab=topn}
N 1500 -790 1500 -770 {lab=topn}
C {devices/lab_wire.sym} 1500 -790 0 0 {name=w9 lab=topn}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -740 0 0 {name=MPCN L=0.5 W=82.5 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -740 0 0 {name=l33 lab=vbpc}
N 1500 -740 1530 -740 {lab=vdd}
C {devices/lab_pin.sym} 1530 -740 0 1 {name=l34 lab=vdd}
N 1500 -710 1500 -650 {lab=outn}
N 1500 -650 1500 -590 {lab=outn}
N 1500 -650 1400 -650 {lab=outn}
C {devices/lab_pin.sym} 1400 -650 0 0 {name=l35 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -560 0 0 {name=MCN L=1 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -560 0 0 {name=l36 lab=vbnc}
N 1500 -560 1530 -560 {lab=vss}
C {devices/lab_pin.sym} 1530 -560 0 1 {name=l37 lab=vss}
N 1500 -530 1500 -500 {lab=foldn}
N 1500 -500 1500 -470 {lab=foldn}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -440 0 0 {name=MSN L=10 W=240 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -440 0 0 {name=l38 lab=vcmfb}
N 1500 -440 1530 -440 {lab=vss}
C {devices/lab_pin.sym} 1530 -440 0 1 {name=l39 lab=vss}
N 1500 -410 1500 -380 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -840 0 1 {name=MTP L=4 W=462 nf=22 mult=1 model=pfet_01v8 spiceprefix=X}
T {tops: 11 units, 110 uA;
L 4 for flicker, W set
for 110 uA at L 4} 2380 -910 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 -840 0 1 {name=l40 lab=ib}
N 2300 -870 2300 -900 {lab=vdd}
N 2300 -840 2270 -840 {lab=vdd}
C {devices/lab_pin.sym} 2270 -840 0 0 {name=l41 lab=vdd}
N 2300 -810 2300 -790 {lab=topp}
N 2300 -790 2300 -770 {lab=topp}
C {devices/lab_wire.sym} 2300 -790 0 0 {name=w10 lab=topp}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -740 0 1 {name=MPCP L=0.5 W=82.5 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
T {PMOS cascodes,
11 units} 2380 -780 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 -740 0 1 {name=l42 lab=vbpc}
N 2300 -740 2270 -740 {lab=vdd}
C {devices/lab_pin.sym} 2270 -740 0 0 {name=l43 lab=vdd}
N 2300 -710 2300 -650 {lab=outp}
N 2300 -650 2300 -590 {lab=outp}
N 2300 -650 2400 -650 {lab=outp}
C {devices/lab_pin.sym} 2400 -650 0 1 {name=l44 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -560 0 1 {name=MCP L=1 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X}
T {NMOS cascodes W 100:
fold-node pole} 2380 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 -560 0 1 {name=l45 lab=vbnc}
N 2300 -560 2270 -560 {lab=vss}
C {devices/lab_pin.sym} 2270 -560 0 0 {name=l46 lab=vss}
N 2300 -530 2300 -500 {lab=foldp}
N 2300 -500 2300 -470 {lab=foldp}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -440 0 1 {name=MSP L=10 W=240 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
T {sinks 200 uA, CMFB gate;
L 10 for flicker} 2380 -490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2340 -440 0 1 {name=l47 lab=vcmfb}
N 2300 -440 2270 -440 {lab=vss}
C {devices/lab_pin.sym} 2270 -440 0 0 {name=l48 lab=vss}
N 2300 -410 2300 -380 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3340 -820 0 0 {name=CC1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {sense 0.4 pF} 3180 -840 0 0 0.2 0.2 {}
N 3340 -850 3340 -880 {lab=outp}
C {devices/lab_pin.sym} 3340 -880 0 0 {name=l49 lab=outp}
N 3340 -790 3340 -760 {lab=vcms}
N 3340 -760 3400 -760 {lab=vcms}
N 3400 -760 3460 -760 {lab=vcms}
N 3460 -760 3460 -790 {lab=vcms}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3460 -820 0 0 {name=CC2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
N 3460 -850 3460 -880 {lab=outn}
C {devices/lab_pin.sym} 3460 -880 0 1 {name=l50 lab=outn}
N 3400 -760 3400 -700 {lab=vcms}
N 3400 -700 3400 -500 {lab=vcms}
N 3400 -500 3400 -300 {lab=vcms}
C {devices/lab_wire.sym} 3400 -500 0 0 {name=w11 lab=vcms}
N 3400 -700 3520 -700 {lab=vcms}
N 3520 -700 3520 -670 {lab=vcms}
C {sky130_fd_pr/res_high_po_1p41.sym} 3520 -640 0 0 {name=RCM L=2 model=res_high_po_1p41 mult=1 spiceprefix=X}
T {loop probe point,
~0.6 kohm} 3540 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3500 -640 0 0 {name=l51 lab=vss}
N 3520 -610 3520 -580 {lab=vcmfb}
C {devices/lab_pin.sym} 3520 -580 0 1 {name=l52 lab=vcmfb}
T {start-up: both outputs high tie vcmfb to vbcm} 3620 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -820 0 0 {name=MSU1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 -820 0 0 {name=l53 lab=outp}
N 3700 -820 3730 -820 {lab=vss}
C {devices/lab_pin.sym} 3730 -820 0 1 {name=l54 lab=vss}
N 3700 -850 3700 -880 {lab=vcmfb}
C {devices/lab_pin.sym} 3700 -880 0 1 {name=l55 lab=vcmfb}
N 3700 -790 3700 -770 {lab=su}
N 3700 -770 3700 -750 {lab=su}
C {devices/lab_wire.sym} 3700 -770 0 0 {name=w16 lab=su}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -720 0 0 {name=MSU2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 -720 0 0 {name=l56 lab=outn}
N 3700 -720 3730 -720 {lab=vss}
C {devices/lab_pin.sym} 3730 -720 0 1 {name=l57 lab=vss}
N 3700 -690 3700 -660 {lab=vbcm}
C {devices/lab_pin.sym} 3700 -660 0 1 {name=l58 lab=vbcm}
T {p1: refresh capacitors onto the outputs} 2620 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 -500 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -500 0 0 {name=l59 lab=p1}
N 2660 -500 2690 -500 {lab=vss}
C {devices/lab_pin.sym} 2690 -500 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 -500 2 1 {name=MS8 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -500 0 0 {name=l61 lab=p1b}
N 2860 -500 2890 -500 {lab=vdd}
C {devices/lab_pin.sym} 2890 -500 0 1 {name=l62 lab=vdd}
N 2660 -530 2660 -560 {lab=outp}
N 2660 -560 2860 -560 {lab=outp}
N 2860 -560 2860 -530 {lab=outp}
N 2660 -560 2600 -560 {lab=outp}
C {devices/lab_pin.sym} 2600 -560 0 0 {name=l63 lab=outp}
N 2660 -470 2660 -420 {lab=cap_ap}
N 2860 -470 2860 -420 {lab=cap_ap}
N 2660 -420 2740 -420 {lab=cap_ap}
N 2740 -420 2860 -420 {lab=cap_ap}
C {devices/lab_wire.sym} 2740 -420 0 0 {name=w12 lab=cap_ap}
N 2860 -420 2920 -420 {lab=cap_ap}
N 2920 -420 3020 -420 {lab=cap_ap}
N 3020 -420 3180 -420 {lab=cap_ap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -300 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {refresh 0.1 pF} 2760 -320 0 0 0.2 0.2 {}
N 2920 -420 2920 -330 {lab=cap_ap}
N 2920 -270 2920 -180 {lab=cap_bp}
T {p2: refresh to vcm and vbcm} 2980 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -340 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 -340 0 0 {name=l64 lab=p2}
N 3020 -340 3050 -340 {lab=vss}
C {devices/lab_pin.sym} 3050 -340 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3160 -340 2 1 {name=MS2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3140 -340 0 0 {name=l66 lab=p2b}
N 3180 -340 3210 -340 {lab=vdd}
C {devices/lab_pin.sym} 3210 -340 0 1 {name=l67 lab=vdd}
N 3020 -370 3020 -420 {lab=cap_ap}
N 3180 -370 3180 -420 {lab=cap_ap}
N 3020 -310 3020 -280 {lab=vcm}
N 3020 -280 3100 -280 {lab=vcm}
N 3100 -280 3180 -280 {lab=vcm}
N 3180 -280 3180 -310 {lab=vcm}
N 3100 -280 3100 -250 {lab=vcm}
C {devices/lab_pin.sym} 3100 -250 0 0 {name=l68 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -120 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {vbcm side: nfet_01v8, less leakage} 2880 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2980 -120 0 0 {name=l69 lab=p2}
N 3020 -120 3050 -120 {lab=vss}
C {devices/lab_pin.sym} 3050 -120 0 1 {name=l70 lab=vss}
N 3020 -150 3020 -180 {lab=cap_bp}
N 3020 -90 3020 -60 {lab=vbcm}
C {devices/lab_pin.sym} 3020 -60 0 0 {name=l71 lab=vbcm}
N 2920 -180 3020 -180 {lab=cap_bp}
N 3020 -180 3140 -180 {lab=cap_bp}
N 3140 -180 3260 -180 {lab=cap_bp}
C {devices/lab_wire.sym} 3140 -180 0 0 {name=w13 lab=cap_bp}
C {sky130_fd_pr/nfet_01v8.sym} 3240 -240 0 0 {name=MS11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -240 0 0 {name=l72 lab=p1}
N 3260 -240 3290 -240 {lab=vss}
C {devices/lab_pin.sym} 3290 -240 0 1 {name=l73 lab=vss}
N 3260 -210 3260 -180 {lab=cap_bp}
N 3400 -300 3260 -300 {lab=vcms}
N 3400 -300 3540 -300 {lab=vcms}
N 3260 -300 3260 -270 {lab=vcms}
N 3540 -300 3540 -270 {lab=vcms}
C {sky130_fd_pr/nfet_01v8.sym} 3560 -240 0 1 {name=MS12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 -240 0 1 {name=l74 lab=p1}
N 3540 -240 3510 -240 {lab=vss}
C {devices/lab_pin.sym} 3510 -240 0 0 {name=l75 lab=vss}
N 3540 -210 3540 -180 {lab=cap_bn}
N 3780 -180 3660 -180 {lab=cap_bn}
N 3660 -180 3540 -180 {lab=cap_bn}
C {devices/lab_wire.sym} 3660 -180 0 0 {name=w15 lab=cap_bn}
N 3880 -180 3780 -180 {lab=cap_bn}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -120 0 1 {name=MS6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -120 0 1 {name=l76 lab=p2}
N 3780 -120 3750 -120 {lab=vss}
C {devices/lab_pin.sym} 3750 -120 0 0 {name=l77 lab=vss}
N 3780 -150 3780 -180 {lab=cap_bn}
N 3780 -90 3780 -60 {lab=vbcm}
C {devices/lab_pin.sym} 3780 -60 0 1 {name=l78 lab=vbcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3880 -300 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 3880 -420 3880 -330 {lab=cap_an}
N 3880 -270 3880 -180 {lab=cap_bn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 -340 0 1 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3820 -340 0 1 {name=l79 lab=p2}
N 3780 -340 3750 -340 {lab=vss}
C {devices/lab_pin.sym} 3750 -340 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 -340 2 0 {name=MS4 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3660 -340 0 1 {name=l81 lab=p2b}
N 3620 -340 3590 -340 {lab=vdd}
C {devices/lab_pin.sym} 3590 -340 0 0 {name=l82 lab=vdd}
N 3780 -370 3780 -420 {lab=cap_an}
N 3620 -370 3620 -420 {lab=cap_an}
N 3780 -310 3780 -280 {lab=vcm}
N 3780 -280 3700 -280 {lab=vcm}
N 3700 -280 3620 -280 {lab=vcm}
N 3620 -280 3620 -310 {lab=vcm}
N 3700 -280 3700 -250 {lab=vcm}
C {devices/lab_pin.sym} 3700 -250 0 1 {name=l83 lab=vcm}
N 4140 -420 4060 -420 {lab=cap_an}
N 4060 -420 3940 -420 {lab=cap_an}
C {devices/lab_wire.sym} 4060 -420 0 0 {name=w14 lab=cap_an}
N 3940 -420 3880 -420 {lab=cap_an}
N 3880 -420 3780 -420 {lab=cap_an}
N 3780 -420 3620 -420 {lab=cap_an}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4160 -500 0 1 {name=MS9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4180 -500 0 1 {name=l84 lab=p1}
N 4140 -500 4110 -500 {lab=vss}
C {devices/lab_pin.sym} 4110 -500 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3960 -500 2 0 {name=MS10 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3980 -500 0 1 {name=l86 lab=p1b}
N 3940 -500 3910 -500 {lab=vdd}
C {devices/lab_pin.sym} 3910 -500 0 0 {name=l87 lab=vdd}
N 4140 -530 4140 -560 {lab=outn}
N 4140 -560 3940 -560 {lab=outn}
N 3940 -560 3940 -530 {lab=outn}
N 4140 -560 4200 -560 {lab=outn}
C {devices/lab_pin.sym} 4200 -560 0 1 {name=l88 lab=outn}
N 4140 -470 4140 -420 {lab=cap_an}
N 3940 -470 3940 -420 {lab=cap_an}
T {cascode gate capacitors} 260 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -260 0 0 {name=MCBN L=10 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
T {vbnc to vss, 600 um2, about 5 pF:
a fold node that swings at full steering
kicks vbnc through the cascodes' Cgs
(about 1.1 pF); the weak diode alone
takes tens of ns to restore it} 840 -320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 -260 0 0 {name=l90 lab=vbnc}
N 660 -260 700 -260 {lab=vbnc}
N 740 -290 740 -260 {lab=vss}
N 740 -260 740 -230 {lab=vss}
N 740 -260 770 -260 {lab=vss}
C {devices/lab_pin.sym} 770 -260 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 -260 0 0 {name=MCBP L=10 W=30 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
T {vbpc to vdd, 300 um2,
about 2.5 pF} 300 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 -260 0 0 {name=l93 lab=vbpc}
N 360 -260 400 -260 {lab=vbpc}
N 440 -290 440 -260 {lab=vdd}
N 440 -260 440 -230 {lab=vdd}
N 440 -260 470 -260 {lab=vdd}
C {devices/lab_pin.sym} 470 -260 0 1 {name=l95 lab=vdd}
