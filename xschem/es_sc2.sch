v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
es_sc2.sch   second integrator switches and capacitors
----------------------------------------------------------------} -340 -900 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -700 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -660 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -620 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -300 -580 0 0 {name=p4 lab=vcmi}
C {devices/ipin.sym} -300 -540 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -300 -500 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -300 -460 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -300 -420 0 0 {name=p8 lab=p1d}
C {devices/ipin.sym} -300 -380 0 0 {name=p9 lab=p1db}
C {devices/ipin.sym} -300 -340 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -300 -300 0 0 {name=p11 lab=p2b}
C {devices/ipin.sym} -300 -260 0 0 {name=p12 lab=p2d}
C {devices/ipin.sym} -300 -220 0 0 {name=p13 lab=p2db}
C {devices/iopin.sym} -300 -180 0 0 {name=p14 lab=sump}
C {devices/iopin.sym} -300 -140 0 0 {name=p15 lab=sumn}
C {devices/iopin.sym} 1800 -380 0 0 {name=p16 lab=outp}
C {devices/iopin.sym} 1800 380 0 0 {name=p17 lab=outn}
C {devices/iopin.sym} -300 -100 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -300 -60 0 0 {name=p19 lab=vss}
T {p1b and p2b are not used here:
the level wires every phase alike} -340 -30 0 0 0.2 0.2 {}

T {Bottom-plate switches, lvt TGs
NMOS 6/0.15, PMOS 10/0.35: 1.8 kohm worst
at ss_cold, 0.7 ns with Cs2} -20 -780 0 0 0.25 0.25 {}
T {p side} -20 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=MINPN L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -500 0 1 {name=MINPP L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l1 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 180 -500 2 0 {name=l2 sig_type=std_logic lab=p1db}
N 20 -500 50 -500 {lab=vss}
C {devices/lab_pin.sym} 50 -500 2 0 {name=l3 sig_type=std_logic lab=vss}
N 140 -500 110 -500 {lab=vdd}
C {devices/lab_pin.sym} 110 -500 0 0 {name=l4 sig_type=std_logic lab=vdd}
N 20 -530 20 -550 {lab=inp}
N 20 -550 80 -550 {lab=inp}
N 80 -550 140 -550 {lab=inp}
N 140 -550 140 -530 {lab=inp}
N 80 -550 80 -600 {lab=inp}
C {devices/lab_pin.sym} 80 -600 3 0 {name=l5 sig_type=std_logic lab=inp}
N 20 -470 20 -450 {lab=bottom_p}
N 20 -450 80 -450 {lab=bottom_p}
N 80 -450 140 -450 {lab=bottom_p}
N 140 -450 140 -470 {lab=bottom_p}
N 80 -450 80 -400 {lab=bottom_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -500 0 0 {name=MCMPN L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -500 0 1 {name=MCMPP L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 480 -500 2 0 {name=l7 sig_type=std_logic lab=p2db}
N 320 -500 350 -500 {lab=vss}
C {devices/lab_pin.sym} 350 -500 2 0 {name=l8 sig_type=std_logic lab=vss}
N 440 -500 410 -500 {lab=vdd}
C {devices/lab_pin.sym} 410 -500 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 320 -530 320 -550 {lab=vcm}
N 320 -550 380 -550 {lab=vcm}
N 380 -550 440 -550 {lab=vcm}
N 440 -550 440 -530 {lab=vcm}
N 380 -550 380 -600 {lab=vcm}
C {devices/lab_pin.sym} 380 -600 3 0 {name=l10 sig_type=std_logic lab=vcm}
N 320 -470 320 -450 {lab=bottom_p}
N 320 -450 380 -450 {lab=bottom_p}
N 380 -450 440 -450 {lab=bottom_p}
N 440 -450 440 -470 {lab=bottom_p}
N 380 -450 380 -400 {lab=bottom_p}
N 80 -400 380 -400 {lab=bottom_p}
N 380 -400 560 -400 {lab=bottom_p}
N 560 -400 640 -400 {lab=bottom_p}
N 640 -400 700 -400 {lab=bottom_p}
N 700 -400 760 -400 {lab=bottom_p}
N 760 -400 820 -400 {lab=bottom_p}
C {devices/lab_wire.sym} 240 -400 0 0 {name=l11 sig_type=std_logic lab=bottom_p}
C {devices/capa.sym} 560 -340 0 0 {name=CWBP m=1 value=5f}
N 560 -400 560 -370 {lab=bottom_p}
N 560 -310 560 -290 {lab=vss}
C {devices/lab_pin.sym} 560 -290 3 0 {name=l12 sig_type=std_logic lab=vss}

T {Cs2 = Cf2 = 4 units of 6.92 x 6.92 MIM (100 fF)
top plate (c0) on the summing-node side} 600 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -460 0 0 {name=CSP0 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -460 0 0 {name=CSP1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -460 0 0 {name=CSP2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -460 0 0 {name=CSP3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
T {Cs2 p} 680 -560 0 0 0.2 0.2 {}
N 640 -430 640 -400 {lab=bottom_p}
N 700 -430 700 -400 {lab=bottom_p}
N 760 -430 760 -400 {lab=bottom_p}
N 820 -430 820 -400 {lab=bottom_p}
N 640 -490 640 -520 {lab=top_p}
N 700 -490 700 -520 {lab=top_p}
N 760 -490 760 -520 {lab=top_p}
N 820 -490 820 -520 {lab=top_p}
N 640 -520 700 -520 {lab=top_p}
N 700 -520 760 -520 {lab=top_p}
N 760 -520 820 -520 {lab=top_p}
N 820 -520 920 -520 {lab=top_p}
N 920 -520 1020 -520 {lab=top_p}
C {devices/lab_wire.sym} 870 -520 0 0 {name=l13 sig_type=std_logic lab=top_p}

T {Top-plate NMOS, lvt 4/0.15
at vcmi (~0.55 V)} 880 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -580 0 0 {name=MTSP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -580 0 0 {name=l14 sig_type=std_logic lab=p1}
N 920 -610 920 -640 {lab=vcmi}
C {devices/lab_pin.sym} 920 -640 3 0 {name=l15 sig_type=std_logic lab=vcmi}
N 920 -550 920 -520 {lab=top_p}
N 920 -580 950 -580 {lab=vss}
C {devices/lab_pin.sym} 950 -580 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -490 0 0 {name=MTTP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -490 0 0 {name=l17 sig_type=std_logic lab=p2}
N 1020 -490 1050 -490 {lab=vss}
C {devices/lab_pin.sym} 1050 -490 2 0 {name=l18 sig_type=std_logic lab=vss}
N 1020 -460 1020 -440 {lab=sumn}

T {The inp side feeds sumn: the OTA inverts from
sumn to outp, so outp - outn steps by +(inp - inn)} 1100 -660 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 -410 0 0 {name=CWSN m=1 value=5f}
N 960 -440 1020 -440 {lab=sumn}
N 960 -380 960 -360 {lab=vss}
C {devices/lab_pin.sym} 960 -360 3 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -410 0 0 {name=CFP0 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -410 0 0 {name=CFP1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -410 0 0 {name=CFP2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -410 0 0 {name=CFP3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
T {Cf2 p} 1160 -520 0 0 0.2 0.2 {}
N 1020 -440 1100 -440 {lab=sumn}
N 1100 -440 1160 -440 {lab=sumn}
N 1160 -440 1220 -440 {lab=sumn}
N 1220 -440 1280 -440 {lab=sumn}
N 1280 -440 1340 -440 {lab=sumn}
C {devices/lab_wire.sym} 1060 -440 0 0 {name=l20 sig_type=std_logic lab=sumn}
N 1100 -380 1160 -380 {lab=outp}
N 1160 -380 1220 -380 {lab=outp}
N 1220 -380 1280 -380 {lab=outp}
N 1280 -380 1620 -380 {lab=outp}
N 1620 -380 1800 -380 {lab=outp}

T {Reset: summing nodes to vcmi,
outputs shorted (lvt TG)} 1420 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -500 0 0 {name=MRSN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -500 0 0 {name=l21 sig_type=std_logic lab=rst}
N 1340 -530 1340 -560 {lab=vcmi}
C {devices/lab_pin.sym} 1340 -560 3 0 {name=l22 sig_type=std_logic lab=vcmi}
N 1340 -470 1340 -440 {lab=sumn}
N 1340 -500 1370 -500 {lab=vss}
C {devices/lab_pin.sym} 1370 -500 2 0 {name=l23 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 0 0 0 {name=MRON L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 1 {name=MROP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1720 0 2 0 {name=l25 sig_type=std_logic lab=rst_b}
N 1560 0 1590 0 {lab=vss}
C {devices/lab_pin.sym} 1590 0 2 0 {name=l26 sig_type=std_logic lab=vss}
N 1680 0 1650 0 {lab=vdd}
C {devices/lab_pin.sym} 1650 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 1560 -30 1560 -50 {lab=outp}
N 1560 -50 1620 -50 {lab=outp}
N 1620 -50 1680 -50 {lab=outp}
N 1680 -50 1680 -30 {lab=outp}
N 1620 -50 1620 -380 {lab=outp}
N 1560 30 1560 50 {lab=outn}
N 1560 50 1620 50 {lab=outn}
N 1620 50 1680 50 {lab=outn}
N 1680 50 1680 30 {lab=outn}
N 1620 50 1620 380 {lab=outn}

C {sky130_fd_pr/pfet_01v8.sym} 1900 -50 0 0 {name=MRIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 50 0 0 {name=MRIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {rst_b} 1980 -40 0 0 0.2 0.2 {}
N 1920 -80 1920 -100 {lab=vdd}
C {devices/lab_pin.sym} 1920 -100 3 0 {name=l28 sig_type=std_logic lab=vdd}
N 1920 80 1920 100 {lab=vss}
C {devices/lab_pin.sym} 1920 100 1 0 {name=l29 sig_type=std_logic lab=vss}
N 1920 -50 1950 -50 {lab=vdd}
C {devices/lab_pin.sym} 1950 -50 2 0 {name=l30 sig_type=std_logic lab=vdd}
N 1920 50 1950 50 {lab=vss}
C {devices/lab_pin.sym} 1950 50 2 0 {name=l31 sig_type=std_logic lab=vss}
N 1920 -20 1920 0 {lab=rst_b}
N 1920 0 1920 20 {lab=rst_b}
N 1920 0 2000 0 {lab=rst_b}
C {devices/lab_pin.sym} 2000 0 2 0 {name=l32 sig_type=std_logic lab=rst_b}
N 1880 -50 1860 -50 {lab=rst}
N 1860 -50 1860 0 {lab=rst}
N 1860 0 1860 50 {lab=rst}
N 1860 50 1880 50 {lab=rst}
N 1860 0 1830 0 {lab=rst}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l33 sig_type=std_logic lab=rst}

T {n side, mirrored} -20 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 2 1 {name=MINNN L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 500 2 0 {name=MINNP L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l41 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 180 500 2 0 {name=l42 sig_type=std_logic lab=p1db}
N 20 500 50 500 {lab=vss}
C {devices/lab_pin.sym} 50 500 2 0 {name=l43 sig_type=std_logic lab=vss}
N 140 500 110 500 {lab=vdd}
C {devices/lab_pin.sym} 110 500 0 0 {name=l44 sig_type=std_logic lab=vdd}
N 20 530 20 550 {lab=inn}
N 20 550 80 550 {lab=inn}
N 80 550 140 550 {lab=inn}
N 140 550 140 530 {lab=inn}
N 80 550 80 600 {lab=inn}
C {devices/lab_pin.sym} 80 600 1 0 {name=l45 sig_type=std_logic lab=inn}
N 20 470 20 450 {lab=bottom_n}
N 20 450 80 450 {lab=bottom_n}
N 80 450 140 450 {lab=bottom_n}
N 140 450 140 470 {lab=bottom_n}
N 80 450 80 400 {lab=bottom_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 2 1 {name=MCMNN L=0.15 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 500 2 0 {name=MCMNP L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l46 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 480 500 2 0 {name=l47 sig_type=std_logic lab=p2db}
N 320 500 350 500 {lab=vss}
C {devices/lab_pin.sym} 350 500 2 0 {name=l48 sig_type=std_logic lab=vss}
N 440 500 410 500 {lab=vdd}
C {devices/lab_pin.sym} 410 500 0 0 {name=l49 sig_type=std_logic lab=vdd}
N 320 530 320 550 {lab=vcm}
N 320 550 380 550 {lab=vcm}
N 380 550 440 550 {lab=vcm}
N 440 550 440 530 {lab=vcm}
N 380 550 380 600 {lab=vcm}
C {devices/lab_pin.sym} 380 600 1 0 {name=l50 sig_type=std_logic lab=vcm}
N 320 470 320 450 {lab=bottom_n}
N 320 450 380 450 {lab=bottom_n}
N 380 450 440 450 {lab=bottom_n}
N 440 450 440 470 {lab=bottom_n}
N 380 450 380 400 {lab=bottom_n}
N 80 400 380 400 {lab=bottom_n}
N 380 400 560 400 {lab=bottom_n}
N 560 400 640 400 {lab=bottom_n}
N 640 400 700 400 {lab=bottom_n}
N 700 400 760 400 {lab=bottom_n}
N 760 400 820 400 {lab=bottom_n}
C {devices/lab_wire.sym} 240 400 0 0 {name=l51 sig_type=std_logic lab=bottom_n}
C {devices/capa.sym} 560 340 2 1 {name=CWBN m=1 value=5f}
N 560 400 560 370 {lab=bottom_n}
N 560 310 560 290 {lab=vss}
C {devices/lab_pin.sym} 560 290 1 0 {name=l52 sig_type=std_logic lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 640 460 2 1 {name=CSN0 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 460 2 1 {name=CSN1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 460 2 1 {name=CSN2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 460 2 1 {name=CSN3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
T {Cs2 n} 680 540 0 0 0.2 0.2 {}
N 640 430 640 400 {lab=bottom_n}
N 700 430 700 400 {lab=bottom_n}
N 760 430 760 400 {lab=bottom_n}
N 820 430 820 400 {lab=bottom_n}
N 640 490 640 520 {lab=top_n}
N 700 490 700 520 {lab=top_n}
N 760 490 760 520 {lab=top_n}
N 820 490 820 520 {lab=top_n}
N 640 520 700 520 {lab=top_n}
N 700 520 760 520 {lab=top_n}
N 760 520 820 520 {lab=top_n}
N 820 520 920 520 {lab=top_n}
N 920 520 1020 520 {lab=top_n}
C {devices/lab_wire.sym} 870 520 0 0 {name=l53 sig_type=std_logic lab=top_n}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 580 2 1 {name=MTSN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 580 0 0 {name=l54 sig_type=std_logic lab=p1}
N 920 610 920 640 {lab=vcmi}
C {devices/lab_pin.sym} 920 640 1 0 {name=l55 sig_type=std_logic lab=vcmi}
N 920 550 920 520 {lab=top_n}
N 920 580 950 580 {lab=vss}
C {devices/lab_pin.sym} 950 580 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 490 2 1 {name=MTTN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 490 0 0 {name=l57 sig_type=std_logic lab=p2}
N 1020 490 1050 490 {lab=vss}
C {devices/lab_pin.sym} 1050 490 2 0 {name=l58 sig_type=std_logic lab=vss}
N 1020 460 1020 440 {lab=sump}

C {devices/capa.sym} 960 410 2 1 {name=CWSP m=1 value=5f}
N 960 440 1020 440 {lab=sump}
N 960 380 960 360 {lab=vss}
C {devices/lab_pin.sym} 960 360 1 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 410 2 1 {name=CFN0 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 410 2 1 {name=CFN1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 410 2 1 {name=CFN2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 410 2 1 {name=CFN3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
T {Cf2 n} 1160 500 0 0 0.2 0.2 {}
N 1020 440 1100 440 {lab=sump}
N 1100 440 1160 440 {lab=sump}
N 1160 440 1220 440 {lab=sump}
N 1220 440 1280 440 {lab=sump}
N 1280 440 1340 440 {lab=sump}
C {devices/lab_wire.sym} 1060 440 0 0 {name=l60 sig_type=std_logic lab=sump}
N 1100 380 1160 380 {lab=outn}
N 1160 380 1220 380 {lab=outn}
N 1220 380 1280 380 {lab=outn}
N 1280 380 1620 380 {lab=outn}
N 1620 380 1800 380 {lab=outn}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 500 2 1 {name=MRSP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 500 0 0 {name=l61 sig_type=std_logic lab=rst}
N 1340 530 1340 560 {lab=vcmi}
C {devices/lab_pin.sym} 1340 560 1 0 {name=l62 sig_type=std_logic lab=vcmi}
N 1340 470 1340 440 {lab=sump}
N 1340 500 1370 500 {lab=vss}
C {devices/lab_pin.sym} 1370 500 2 0 {name=l63 sig_type=std_logic lab=vss}
