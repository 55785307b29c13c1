v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
es_sc1.sch   first integrator switches and capacitors
----------------------------------------------------------------} -340 -940 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -700 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -660 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -620 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -300 -580 0 0 {name=p4 lab=vcmi}
C {devices/ipin.sym} -300 -540 0 0 {name=p5 lab=vrefp}
C {devices/ipin.sym} -300 -500 0 0 {name=p6 lab=vrefn}
C {devices/ipin.sym} -300 -460 0 0 {name=p7 lab=tmode}
C {devices/ipin.sym} -300 -420 0 0 {name=p8 lab=rst}
C {devices/ipin.sym} -300 -380 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} -300 -340 0 0 {name=p10 lab=p1b}
C {devices/ipin.sym} -300 -300 0 0 {name=p11 lab=p1d}
C {devices/ipin.sym} -300 -260 0 0 {name=p12 lab=p1db}
C {devices/ipin.sym} -300 -220 0 0 {name=p13 lab=p2}
C {devices/ipin.sym} -300 -180 0 0 {name=p14 lab=p2b}
C {devices/ipin.sym} -300 -140 0 0 {name=p15 lab=p2d}
C {devices/ipin.sym} -300 -100 0 0 {name=p16 lab=p2db}
C {devices/ipin.sym} -300 -60 0 0 {name=p17 lab=dp}
C {devices/ipin.sym} -300 -20 0 0 {name=p18 lab=dn}
C {devices/iopin.sym} -300 20 0 0 {name=p19 lab=sump}
C {devices/iopin.sym} -300 60 0 0 {name=p20 lab=sumn}
C {devices/iopin.sym} 2920 -380 0 0 {name=p21 lab=outp}
C {devices/iopin.sym} 2920 380 0 0 {name=p22 lab=outn}
C {devices/iopin.sym} -300 100 0 0 {name=p23 lab=vdd}
C {devices/iopin.sym} -300 140 0 0 {name=p24 lab=vss}
T {p1b, p1db, p2b and p2db are not used here:
the level wires every phase alike, and the
wide gates take their own gating below} -340 170 0 0 0.2 0.2 {}

T {Bottom-plate switches, lvt TGs: NMOS 30/0.15, PMOS 40/0.35,
393 ohm worst at ss_cold (0.55-1.25 V); the PMOS sets the mid-rail peak.
dp: p side to vrefp, n side to vrefn; dn: the reverse} -20 -820 0 0 0.25 0.25 {}
T {p side} -20 -690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=MINPN L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -500 0 1 {name=MINPP L=0.35 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l1 sig_type=std_logic lab=input_on}
C {devices/lab_pin.sym} 180 -500 2 0 {name=l2 sig_type=std_logic lab=input_on_b}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -500 0 0 {name=MTMPN L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -500 0 1 {name=MTMPP L=0.35 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 sig_type=std_logic lab=test_on}
C {devices/lab_pin.sym} 480 -500 2 0 {name=l7 sig_type=std_logic lab=test_on_b}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -500 0 0 {name=MRHPN L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -500 0 1 {name=MRHPP L=0.35 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l11 sig_type=std_logic lab=dac_p}
C {devices/lab_pin.sym} 780 -500 2 0 {name=l12 sig_type=std_logic lab=dac_p_b}
N 620 -500 650 -500 {lab=vss}
C {devices/lab_pin.sym} 650 -500 2 0 {name=l13 sig_type=std_logic lab=vss}
N 740 -500 710 -500 {lab=vdd}
C {devices/lab_pin.sym} 710 -500 0 0 {name=l14 sig_type=std_logic lab=vdd}
N 620 -530 620 -550 {lab=vrefp}
N 620 -550 680 -550 {lab=vrefp}
N 680 -550 740 -550 {lab=vrefp}
N 740 -550 740 -530 {lab=vrefp}
N 680 -550 680 -600 {lab=vrefp}
C {devices/lab_pin.sym} 680 -600 3 0 {name=l15 sig_type=std_logic lab=vrefp}
N 620 -470 620 -450 {lab=bottom_p}
N 620 -450 680 -450 {lab=bottom_p}
N 680 -450 740 -450 {lab=bottom_p}
N 740 -450 740 -470 {lab=bottom_p}
N 680 -450 680 -400 {lab=bottom_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -500 0 0 {name=MRLPN L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -500 0 1 {name=MRLPP L=0.35 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l16 sig_type=std_logic lab=dac_n}
C {devices/lab_pin.sym} 1080 -500 2 0 {name=l17 sig_type=std_logic lab=dac_n_b}
N 920 -500 950 -500 {lab=vss}
C {devices/lab_pin.sym} 950 -500 2 0 {name=l18 sig_type=std_logic lab=vss}
N 1040 -500 1010 -500 {lab=vdd}
C {devices/lab_pin.sym} 1010 -500 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 920 -530 920 -550 {lab=vrefn}
N 920 -550 980 -550 {lab=vrefn}
N 980 -550 1040 -550 {lab=vrefn}
N 1040 -550 1040 -530 {lab=vrefn}
N 980 -550 980 -600 {lab=vrefn}
C {devices/lab_pin.sym} 980 -600 3 0 {name=l20 sig_type=std_logic lab=vrefn}
N 920 -470 920 -450 {lab=bottom_p}
N 920 -450 980 -450 {lab=bottom_p}
N 980 -450 1040 -450 {lab=bottom_p}
N 1040 -450 1040 -470 {lab=bottom_p}
N 980 -450 980 -400 {lab=bottom_p}
N 80 -400 380 -400 {lab=bottom_p}
N 380 -400 680 -400 {lab=bottom_p}
N 680 -400 980 -400 {lab=bottom_p}
N 980 -400 1180 -400 {lab=bottom_p}
N 1180 -400 1260 -400 {lab=bottom_p}
N 1260 -400 1340 -400 {lab=bottom_p}
N 1340 -400 1420 -400 {lab=bottom_p}
C {devices/lab_wire.sym} 230 -400 0 0 {name=l21 sig_type=std_logic lab=bottom_p}

T {Cs1 = 4, Cf1 = 12 units of 15.5 x 15.5 MIM (490 fF):
Cs1 1.96 pF a side (1.74 pF at cap low), b = 1/3.
Top plate (c0) on the summing-node side, bottom plate
(c1) toward the switches and the OTA output} 1160 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -460 0 0 {name=CSP0 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -460 0 0 {name=CSP1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -460 0 0 {name=CSP2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -460 0 0 {name=CSP3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
T {Cs1 p} 1260 -580 0 0 0.2 0.2 {}
N 1180 -430 1180 -400 {lab=bottom_p}
N 1260 -430 1260 -400 {lab=bottom_p}
N 1340 -430 1340 -400 {lab=bottom_p}
N 1420 -430 1420 -400 {lab=bottom_p}
N 1180 -490 1180 -520 {lab=top_p}
N 1260 -490 1260 -520 {lab=top_p}
N 1340 -490 1340 -520 {lab=top_p}
N 1420 -490 1420 -520 {lab=top_p}
N 1180 -520 1260 -520 {lab=top_p}
N 1260 -520 1340 -520 {lab=top_p}
N 1340 -520 1420 -520 {lab=top_p}
N 1420 -520 1520 -520 {lab=top_p}
N 1520 -520 1620 -520 {lab=top_p}
C {devices/lab_wire.sym} 1470 -520 0 0 {name=l22 sig_type=std_logic lab=top_p}

T {Top-plate NMOS, lvt 10/0.15: at vcmi
(~0.55 V) a plain NMOS suffices; opens
on p1 or p2 before the bottom plate} 1480 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -580 0 0 {name=MTSP L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -580 0 0 {name=l23 sig_type=std_logic lab=p1}
N 1520 -610 1520 -640 {lab=vcmi}
C {devices/lab_pin.sym} 1520 -640 3 0 {name=l24 sig_type=std_logic lab=vcmi}
N 1520 -550 1520 -520 {lab=top_p}
N 1520 -580 1550 -580 {lab=vss}
C {devices/lab_pin.sym} 1550 -580 2 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -490 0 0 {name=MTTP L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -490 0 0 {name=l26 sig_type=std_logic lab=p2}
N 1620 -490 1650 -490 {lab=vss}
C {devices/lab_pin.sym} 1650 -490 2 0 {name=l27 sig_type=std_logic lab=vss}
N 1620 -460 1620 -440 {lab=sumn}

T {The inp side feeds sumn: the OTA inverts from sumn
to outp, so outp - outn steps by +b (u - v vref)} 1760 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -410 0 0 {name=CFP0 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -410 0 0 {name=CFP1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -410 0 0 {name=CFP2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -410 0 0 {name=CFP3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -410 0 0 {name=CFP4 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -410 0 0 {name=CFP5 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 -410 0 0 {name=CFP6 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 -410 0 0 {name=CFP7 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 -410 0 0 {name=CFP8 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 -410 0 0 {name=CFP9 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -410 0 0 {name=CFP10 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 -410 0 0 {name=CFP11 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
T {Cf1 p: sumn to outp} 2020 -520 0 0 0.2 0.2 {}
N 1620 -440 1700 -440 {lab=sumn}
N 1700 -440 1780 -440 {lab=sumn}
N 1780 -440 1860 -440 {lab=sumn}
N 1860 -440 1940 -440 {lab=sumn}
N 1940 -440 2020 -440 {lab=sumn}
N 2020 -440 2100 -440 {lab=sumn}
N 2100 -440 2180 -440 {lab=sumn}
N 2180 -440 2260 -440 {lab=sumn}
N 2260 -440 2340 -440 {lab=sumn}
N 2340 -440 2420 -440 {lab=sumn}
N 2420 -440 2500 -440 {lab=sumn}
N 2500 -440 2580 -440 {lab=sumn}
N 2580 -440 2660 -440 {lab=sumn}
C {devices/lab_wire.sym} 1660 -440 0 0 {name=l28 sig_type=std_logic lab=sumn}
N 1700 -380 1780 -380 {lab=outp}
N 1780 -380 1860 -380 {lab=outp}
N 1860 -380 1940 -380 {lab=outp}
N 1940 -380 2020 -380 {lab=outp}
N 2020 -380 2100 -380 {lab=outp}
N 2100 -380 2180 -380 {lab=outp}
N 2180 -380 2260 -380 {lab=outp}
N 2260 -380 2340 -380 {lab=outp}
N 2340 -380 2420 -380 {lab=outp}
N 2420 -380 2500 -380 {lab=outp}
N 2500 -380 2580 -380 {lab=outp}
N 2580 -380 2740 -380 {lab=outp}
N 2740 -380 2920 -380 {lab=outp}

T {Reset: summing nodes to vcmi,
outputs shorted (lvt TG)} 2640 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 -500 0 0 {name=MRSN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -500 0 0 {name=l29 sig_type=std_logic lab=rst}
N 2660 -530 2660 -560 {lab=vcmi}
C {devices/lab_pin.sym} 2660 -560 3 0 {name=l30 sig_type=std_logic lab=vcmi}
N 2660 -470 2660 -440 {lab=sumn}
N 2660 -500 2690 -500 {lab=vss}
C {devices/lab_pin.sym} 2690 -500 2 0 {name=l31 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 0 0 0 {name=MRON L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 0 0 1 {name=MROP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l32 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2840 0 2 0 {name=l33 sig_type=std_logic lab=rst_b}
N 2680 0 2710 0 {lab=vss}
C {devices/lab_pin.sym} 2710 0 2 0 {name=l34 sig_type=std_logic lab=vss}
N 2800 0 2770 0 {lab=vdd}
C {devices/lab_pin.sym} 2770 0 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 2680 -30 2680 -50 {lab=outp}
N 2680 -50 2740 -50 {lab=outp}
N 2740 -50 2800 -50 {lab=outp}
N 2800 -50 2800 -30 {lab=outp}
N 2740 -50 2740 -380 {lab=outp}
N 2680 30 2680 50 {lab=outn}
N 2680 50 2740 50 {lab=outn}
N 2740 50 2800 50 {lab=outn}
N 2800 50 2800 30 {lab=outn}
N 2740 50 2740 380 {lab=outn}

C {sky130_fd_pr/pfet_01v8.sym} 3020 -50 0 0 {name=MRIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3020 50 0 0 {name=MRIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3040 -80 3040 -100 {lab=vdd}
C {devices/lab_pin.sym} 3040 -100 3 0 {name=l36 sig_type=std_logic lab=vdd}
N 3040 80 3040 100 {lab=vss}
C {devices/lab_pin.sym} 3040 100 1 0 {name=l37 sig_type=std_logic lab=vss}
N 3040 -50 3070 -50 {lab=vdd}
C {devices/lab_pin.sym} 3070 -50 2 0 {name=l38 sig_type=std_logic lab=vdd}
N 3040 50 3070 50 {lab=vss}
C {devices/lab_pin.sym} 3070 50 2 0 {name=l39 sig_type=std_logic lab=vss}
N 3040 -20 3040 0 {lab=rst_b}
N 3040 0 3040 20 {lab=rst_b}
N 3040 0 3120 0 {lab=rst_b}
C {devices/lab_pin.sym} 3120 0 2 0 {name=l40 sig_type=std_logic lab=rst_b}
N 3000 -50 2980 -50 {lab=rst}
N 2980 -50 2980 0 {lab=rst}
N 2980 0 2980 50 {lab=rst}
N 2980 50 3000 50 {lab=rst}
N 2980 0 2950 0 {lab=rst}
C {devices/lab_pin.sym} 2950 0 0 0 {name=l41 sig_type=std_logic lab=rst}

T {n side, mirrored} -20 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 2 1 {name=MINNN L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 500 2 0 {name=MINNP L=0.35 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l51 sig_type=std_logic lab=input_on}
C {devices/lab_pin.sym} 180 500 2 0 {name=l52 sig_type=std_logic lab=input_on_b}
N 20 500 50 500 {lab=vss}
C {devices/lab_pin.sym} 50 500 2 0 {name=l53 sig_type=std_logic lab=vss}
N 140 500 110 500 {lab=vdd}
C {devices/lab_pin.sym} 110 500 0 0 {name=l54 sig_type=std_logic lab=vdd}
N 20 530 20 550 {lab=inn}
N 20 550 80 550 {lab=inn}
N 80 550 140 550 {lab=inn}
N 140 550 140 530 {lab=inn}
N 80 550 80 600 {lab=inn}
C {devices/lab_pin.sym} 80 600 1 0 {name=l55 sig_type=std_logic lab=inn}
N 20 470 20 450 {lab=bottom_n}
N 20 450 80 450 {lab=bottom_n}
N 80 450 140 450 {lab=bottom_n}
N 140 450 140 470 {lab=bottom_n}
N 80 450 80 400 {lab=bottom_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 2 1 {name=MTMNN L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 500 2 0 {name=MTMNP L=0.35 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l56 sig_type=std_logic lab=test_on}
C {devices/lab_pin.sym} 480 500 2 0 {name=l57 sig_type=std_logic lab=test_on_b}
N 320 500 350 500 {lab=vss}
C {devices/lab_pin.sym} 350 500 2 0 {name=l58 sig_type=std_logic lab=vss}
N 440 500 410 500 {lab=vdd}
C {devices/lab_pin.sym} 410 500 0 0 {name=l59 sig_type=std_logic lab=vdd}
N 320 530 320 550 {lab=vcm}
N 320 550 380 550 {lab=vcm}
N 380 550 440 550 {lab=vcm}
N 440 550 440 530 {lab=vcm}
N 380 550 380 600 {lab=vcm}
C {devices/lab_pin.sym} 380 600 1 0 {name=l60 sig_type=std_logic lab=vcm}
N 320 470 320 450 {lab=bottom_n}
N 320 450 380 450 {lab=bottom_n}
N 380 450 440 450 {lab=bottom_n}
N 440 450 440 470 {lab=bottom_n}
N 380 450 380 400 {lab=bottom_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 500 2 1 {name=MRHNN L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 500 2 0 {name=MRHNP L=0.35 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 500 0 0 {name=l61 sig_type=std_logic lab=dac_p}
C {devices/lab_pin.sym} 780 500 2 0 {name=l62 sig_type=std_logic lab=dac_p_b}
N 620 500 650 500 {lab=vss}
C {devices/lab_pin.sym} 650 500 2 0 {name=l63 sig_type=std_logic lab=vss}
N 740 500 710 500 {lab=vdd}
C {devices/lab_pin.sym} 710 500 0 0 {name=l64 sig_type=std_logic lab=vdd}
N 620 530 620 550 {lab=vrefn}
N 620 550 680 550 {lab=vrefn}
N 680 550 740 550 {lab=vrefn}
N 740 550 740 530 {lab=vrefn}
N 680 550 680 600 {lab=vrefn}
C {devices/lab_pin.sym} 680 600 1 0 {name=l65 sig_type=std_logic lab=vrefn}
N 620 470 620 450 {lab=bottom_n}
N 620 450 680 450 {lab=bottom_n}
N 680 450 740 450 {lab=bottom_n}
N 740 450 740 470 {lab=bottom_n}
N 680 450 680 400 {lab=bottom_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 500 2 1 {name=MRLNN L=0.15 W=30 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 500 2 0 {name=MRLNP L=0.35 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 500 0 0 {name=l66 sig_type=std_logic lab=dac_n}
C {devices/lab_pin.sym} 1080 500 2 0 {name=l67 sig_type=std_logic lab=dac_n_b}
N 920 500 950 500 {lab=vss}
C {devices/lab_pin.sym} 950 500 2 0 {name=l68 sig_type=std_logic lab=vss}
N 1040 500 1010 500 {lab=vdd}
C {devices/lab_pin.sym} 1010 500 0 0 {name=l69 sig_type=std_logic lab=vdd}
N 920 530 920 550 {lab=vrefp}
N 920 550 980 550 {lab=vrefp}
N 980 550 1040 550 {lab=vrefp}
N 1040 550 1040 530 {lab=vrefp}
N 980 550 980 600 {lab=vrefp}
C {devices/lab_pin.sym} 980 600 1 0 {name=l70 sig_type=std_logic lab=vrefp}
N 920 470 920 450 {lab=bottom_n}
N 920 450 980 450 {lab=bottom_n}
N 980 450 1040 450 {lab=bottom_n}
N 1040 450 1040 470 {lab=bottom_n}
N 980 450 980 400 {lab=bottom_n}
N 80 400 380 400 {lab=bottom_n}
N 380 400 680 400 {lab=bottom_n}
N 680 400 980 400 {lab=bottom_n}
N 980 400 1180 400 {lab=bottom_n}
N 1180 400 1260 400 {lab=bottom_n}
N 1260 400 1340 400 {lab=bottom_n}
N 1340 400 1420 400 {lab=bottom_n}
C {devices/lab_wire.sym} 230 400 0 0 {name=l71 sig_type=std_logic lab=bottom_n}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 460 2 1 {name=CSN0 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 460 2 1 {name=CSN1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 460 2 1 {name=CSN2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 460 2 1 {name=CSN3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
T {Cs1 n} 1260 560 0 0 0.2 0.2 {}
N 1180 430 1180 400 {lab=bottom_n}
N 1260 430 1260 400 {lab=bottom_n}
N 1340 430 1340 400 {lab=bottom_n}
N 1420 430 1420 400 {lab=bottom_n}
N 1180 490 1180 520 {lab=top_n}
N 1260 490 1260 520 {lab=top_n}
N 1340 490 1340 520 {lab=top_n}
N 1420 490 1420 520 {lab=top_n}
N 1180 520 1260 520 {lab=top_n}
N 1260 520 1340 520 {lab=top_n}
N 1340 520 1420 520 {lab=top_n}
N 1420 520 1520 520 {lab=top_n}
N 1520 520 1620 520 {lab=top_n}
C {devices/lab_wire.sym} 1470 520 0 0 {name=l72 sig_type=std_logic lab=top_n}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 580 2 1 {name=MTSN L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 580 0 0 {name=l73 sig_type=std_logic lab=p1}
N 1520 610 1520 640 {lab=vcmi}
C {devices/lab_pin.sym} 1520 640 1 0 {name=l74 sig_type=std_logic lab=vcmi}
N 1520 550 1520 520 {lab=top_n}
N 1520 580 1550 580 {lab=vss}
C {devices/lab_pin.sym} 1550 580 2 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 490 2 1 {name=MTTN L=0.15 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l76 sig_type=std_logic lab=p2}
N 1620 490 1650 490 {lab=vss}
C {devices/lab_pin.sym} 1650 490 2 0 {name=l77 sig_type=std_logic lab=vss}
N 1620 460 1620 440 {lab=sump}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 410 2 1 {name=CFN0 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 410 2 1 {name=CFN1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 410 2 1 {name=CFN2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 410 2 1 {name=CFN3 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 410 2 1 {name=CFN4 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 410 2 1 {name=CFN5 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 410 2 1 {name=CFN6 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 410 2 1 {name=CFN7 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 410 2 1 {name=CFN8 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 410 2 1 {name=CFN9 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 410 2 1 {name=CFN10 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 410 2 1 {name=CFN11 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
T {Cf1 n: sump to outn} 2020 500 0 0 0.2 0.2 {}
N 1620 440 1700 440 {lab=sump}
N 1700 440 1780 440 {lab=sump}
N 1780 440 1860 440 {lab=sump}
N 1860 440 1940 440 {lab=sump}
N 1940 440 2020 440 {lab=sump}
N 2020 440 2100 440 {lab=sump}
N 2100 440 2180 440 {lab=sump}
N 2180 440 2260 440 {lab=sump}
N 2260 440 2340 440 {lab=sump}
N 2340 440 2420 440 {lab=sump}
N 2420 440 2500 440 {lab=sump}
N 2500 440 2580 440 {lab=sump}
N 2580 440 2660 440 {lab=sump}
C {devices/lab_wire.sym} 1660 440 0 0 {name=l78 sig_type=std_logic lab=sump}
N 1700 380 1780 380 {lab=outn}
N 1780 380 1860 380 {lab=outn}
N 1860 380 1940 380 {lab=outn}
N 1940 380 2020 380 {lab=outn}
N 2020 380 2100 380 {lab=outn}
N 2100 380 2180 380 {lab=outn}
N 2180 380 2260 380 {lab=outn}
N 2260 380 2340 380 {lab=outn}
N 2340 380 2420 380 {lab=outn}
N 2420 380 2500 380 {lab=outn}
N 2500 380 2580 380 {lab=outn}
N 2580 380 2740 380 {lab=outn}
N 2740 380 2920 380 {lab=outn}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2640 500 2 1 {name=MRSP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l79 sig_type=std_logic lab=rst}
N 2660 530 2660 560 {lab=vcmi}
C {devices/lab_pin.sym} 2660 560 1 0 {name=l80 sig_type=std_logic lab=vcmi}
N 2660 470 2660 440 {lab=sump}
N 2660 500 2690 500 {lab=vss}
C {devices/lab_pin.sym} 2690 500 2 0 {name=l81 sig_type=std_logic lab=vss}

T {Switch gating, static CMOS: each NAND 4/4 drives two 40 um PMOS gates (270 fF),
each inverter 2/4 two 30 um NMOS gates (100 fF)} -20 820 0 0 0.25 0.25 {}
T {tmode steers p1d} -20 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MTIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MTIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 970 20 940 {lab=vdd}
C {devices/lab_pin.sym} 20 940 3 0 {name=l101 sig_type=std_logic lab=vdd}
N 20 1150 20 1170 {lab=vss}
C {devices/lab_pin.sym} 20 1170 1 0 {name=l102 sig_type=std_logic lab=vss}
N 20 1000 50 1000 {lab=vdd}
C {devices/lab_pin.sym} 50 1000 2 0 {name=l103 sig_type=std_logic lab=vdd}
N 20 1120 50 1120 {lab=vss}
C {devices/lab_pin.sym} 50 1120 2 0 {name=l104 sig_type=std_logic lab=vss}
N -20 1000 -40 1000 {lab=tmode}
N -40 1000 -40 1060 {lab=tmode}
N -40 1060 -40 1120 {lab=tmode}
N -40 1120 -20 1120 {lab=tmode}
N -40 1060 -70 1060 {lab=tmode}
C {devices/lab_pin.sym} -70 1060 0 0 {name=l105 sig_type=std_logic lab=tmode}
N 20 1030 20 1060 {lab=tmode_b}
N 20 1060 20 1090 {lab=tmode_b}
N 20 1060 100 1060 {lab=tmode_b}
C {devices/lab_pin.sym} 100 1060 2 0 {name=l106 sig_type=std_logic lab=tmode_b}

T {input_on = p1d AND NOT tmode} 280 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MINAPA L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=MINAPB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1120 0 0 {name=MINANA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 1210 0 0 {name=MINANB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MINIP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1120 0 0 {name=MININ L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l107 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l108 sig_type=std_logic lab=tmode_b}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l109 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 280 1210 0 0 {name=l110 sig_type=std_logic lab=tmode_b}
N 320 970 320 940 {lab=vdd}
C {devices/lab_pin.sym} 320 940 3 0 {name=l111 sig_type=std_logic lab=vdd}
N 480 970 480 940 {lab=vdd}
C {devices/lab_pin.sym} 480 940 3 0 {name=l112 sig_type=std_logic lab=vdd}
N 620 970 620 940 {lab=vdd}
C {devices/lab_pin.sym} 620 940 3 0 {name=l113 sig_type=std_logic lab=vdd}
N 320 1000 350 1000 {lab=vdd}
C {devices/lab_pin.sym} 350 1000 2 0 {name=l114 sig_type=std_logic lab=vdd}
N 480 1000 510 1000 {lab=vdd}
C {devices/lab_pin.sym} 510 1000 2 0 {name=l115 sig_type=std_logic lab=vdd}
N 620 1000 650 1000 {lab=vdd}
C {devices/lab_pin.sym} 650 1000 2 0 {name=l116 sig_type=std_logic lab=vdd}
N 320 1120 350 1120 {lab=vss}
C {devices/lab_pin.sym} 350 1120 2 0 {name=l117 sig_type=std_logic lab=vss}
N 320 1210 350 1210 {lab=vss}
C {devices/lab_pin.sym} 350 1210 2 0 {name=l118 sig_type=std_logic lab=vss}
N 620 1120 650 1120 {lab=vss}
C {devices/lab_pin.sym} 650 1120 2 0 {name=l119 sig_type=std_logic lab=vss}
N 320 1240 320 1260 {lab=vss}
C {devices/lab_pin.sym} 320 1260 1 0 {name=l120 sig_type=std_logic lab=vss}
N 620 1150 620 1170 {lab=vss}
C {devices/lab_pin.sym} 620 1170 1 0 {name=l121 sig_type=std_logic lab=vss}
N 320 1030 320 1060 {lab=input_on_b}
N 480 1030 480 1060 {lab=input_on_b}
N 320 1060 480 1060 {lab=input_on_b}
N 320 1060 320 1090 {lab=input_on_b}
N 480 1060 520 1060 {lab=input_on_b}
N 520 1060 560 1060 {lab=input_on_b}
C {devices/lab_pin.sym} 520 1060 3 0 {name=l122 sig_type=std_logic lab=input_on_b}
N 320 1150 320 1180 {lab=input_on_b_stack}
C {devices/lab_wire.sym} 320 1165 0 0 {name=l123 sig_type=std_logic lab=input_on_b_stack}
N 580 1000 560 1000 {lab=input_on_b}
N 560 1000 560 1060 {lab=input_on_b}
N 560 1060 560 1120 {lab=input_on_b}
N 560 1120 580 1120 {lab=input_on_b}
N 620 1030 620 1060 {lab=input_on}
N 620 1060 620 1090 {lab=input_on}
N 620 1060 680 1060 {lab=input_on}
C {devices/lab_pin.sym} 680 1060 2 0 {name=l124 sig_type=std_logic lab=input_on}

T {test_on = p1d AND tmode} 780 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MTMAPA L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 1000 0 0 {name=MTMAPB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=MTMANA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1210 0 0 {name=MTMANB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=MTMIP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1120 0 0 {name=MTMIN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l131 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l132 sig_type=std_logic lab=tmode}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l133 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 780 1210 0 0 {name=l134 sig_type=std_logic lab=tmode}
N 820 970 820 940 {lab=vdd}
C {devices/lab_pin.sym} 820 940 3 0 {name=l135 sig_type=std_logic lab=vdd}
N 980 970 980 940 {lab=vdd}
C {devices/lab_pin.sym} 980 940 3 0 {name=l136 sig_type=std_logic lab=vdd}
N 1120 970 1120 940 {lab=vdd}
C {devices/lab_pin.sym} 1120 940 3 0 {name=l137 sig_type=std_logic lab=vdd}
N 820 1000 850 1000 {lab=vdd}
C {devices/lab_pin.sym} 850 1000 2 0 {name=l138 sig_type=std_logic lab=vdd}
N 980 1000 1010 1000 {lab=vdd}
C {devices/lab_pin.sym} 1010 1000 2 0 {name=l139 sig_type=std_logic lab=vdd}
N 1120 1000 1150 1000 {lab=vdd}
C {devices/lab_pin.sym} 1150 1000 2 0 {name=l140 sig_type=std_logic lab=vdd}
N 820 1120 850 1120 {lab=vss}
C {devices/lab_pin.sym} 850 1120 2 0 {name=l141 sig_type=std_logic lab=vss}
N 820 1210 850 1210 {lab=vss}
C {devices/lab_pin.sym} 850 1210 2 0 {name=l142 sig_type=std_logic lab=vss}
N 1120 1120 1150 1120 {lab=vss}
C {devices/lab_pin.sym} 1150 1120 2 0 {name=l143 sig_type=std_logic lab=vss}
N 820 1240 820 1260 {lab=vss}
C {devices/lab_pin.sym} 820 1260 1 0 {name=l144 sig_type=std_logic lab=vss}
N 1120 1150 1120 1170 {lab=vss}
C {devices/lab_pin.sym} 1120 1170 1 0 {name=l145 sig_type=std_logic lab=vss}
N 820 1030 820 1060 {lab=test_on_b}
N 980 1030 980 1060 {lab=test_on_b}
N 820 1060 980 1060 {lab=test_on_b}
N 820 1060 820 1090 {lab=test_on_b}
N 980 1060 1020 1060 {lab=test_on_b}
N 1020 1060 1060 1060 {lab=test_on_b}
C {devices/lab_pin.sym} 1020 1060 3 0 {name=l146 sig_type=std_logic lab=test_on_b}
N 820 1150 820 1180 {lab=test_on_b_stack}
C {devices/lab_wire.sym} 820 1165 0 0 {name=l147 sig_type=std_logic lab=test_on_b_stack}
N 1080 1000 1060 1000 {lab=test_on_b}
N 1060 1000 1060 1060 {lab=test_on_b}
N 1060 1060 1060 1120 {lab=test_on_b}
N 1060 1120 1080 1120 {lab=test_on_b}
N 1120 1030 1120 1060 {lab=test_on}
N 1120 1060 1120 1090 {lab=test_on}
N 1120 1060 1180 1060 {lab=test_on}
C {devices/lab_pin.sym} 1180 1060 2 0 {name=l148 sig_type=std_logic lab=test_on}

T {DAC gating: p2d AND the comparator's held decision
(cleared at p1), never the SR latch} 1280 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MDPAPA L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1000 0 0 {name=MDPAPB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1120 0 0 {name=MDPANA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1210 0 0 {name=MDPANB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MDPIP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1120 0 0 {name=MDPIN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l151 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l152 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1280 1120 0 0 {name=l153 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1280 1210 0 0 {name=l154 sig_type=std_logic lab=dp}
N 1320 970 1320 940 {lab=vdd}
C {devices/lab_pin.sym} 1320 940 3 0 {name=l155 sig_type=std_logic lab=vdd}
N 1480 970 1480 940 {lab=vdd}
C {devices/lab_pin.sym} 1480 940 3 0 {name=l156 sig_type=std_logic lab=vdd}
N 1620 970 1620 940 {lab=vdd}
C {devices/lab_pin.sym} 1620 940 3 0 {name=l157 sig_type=std_logic lab=vdd}
N 1320 1000 1350 1000 {lab=vdd}
C {devices/lab_pin.sym} 1350 1000 2 0 {name=l158 sig_type=std_logic lab=vdd}
N 1480 1000 1510 1000 {lab=vdd}
C {devices/lab_pin.sym} 1510 1000 2 0 {name=l159 sig_type=std_logic lab=vdd}
N 1620 1000 1650 1000 {lab=vdd}
C {devices/lab_pin.sym} 1650 1000 2 0 {name=l160 sig_type=std_logic lab=vdd}
N 1320 1120 1350 1120 {lab=vss}
C {devices/lab_pin.sym} 1350 1120 2 0 {name=l161 sig_type=std_logic lab=vss}
N 1320 1210 1350 1210 {lab=vss}
C {devices/lab_pin.sym} 1350 1210 2 0 {name=l162 sig_type=std_logic lab=vss}
N 1620 1120 1650 1120 {lab=vss}
C {devices/lab_pin.sym} 1650 1120 2 0 {name=l163 sig_type=std_logic lab=vss}
N 1320 1240 1320 1260 {lab=vss}
C {devices/lab_pin.sym} 1320 1260 1 0 {name=l164 sig_type=std_logic lab=vss}
N 1620 1150 1620 1170 {lab=vss}
C {devices/lab_pin.sym} 1620 1170 1 0 {name=l165 sig_type=std_logic lab=vss}
N 1320 1030 1320 1060 {lab=dac_p_b}
N 1480 1030 1480 1060 {lab=dac_p_b}
N 1320 1060 1480 1060 {lab=dac_p_b}
N 1320 1060 1320 1090 {lab=dac_p_b}
N 1480 1060 1520 1060 {lab=dac_p_b}
N 1520 1060 1560 1060 {lab=dac_p_b}
C {devices/lab_pin.sym} 1520 1060 3 0 {name=l166 sig_type=std_logic lab=dac_p_b}
N 1320 1150 1320 1180 {lab=dac_p_b_stack}
C {devices/lab_wire.sym} 1320 1165 0 0 {name=l167 sig_type=std_logic lab=dac_p_b_stack}
N 1580 1000 1560 1000 {lab=dac_p_b}
N 1560 1000 1560 1060 {lab=dac_p_b}
N 1560 1060 1560 1120 {lab=dac_p_b}
N 1560 1120 1580 1120 {lab=dac_p_b}
N 1620 1030 1620 1060 {lab=dac_p}
N 1620 1060 1620 1090 {lab=dac_p}
N 1620 1060 1680 1060 {lab=dac_p}
C {devices/lab_pin.sym} 1680 1060 2 0 {name=l168 sig_type=std_logic lab=dac_p}

C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MDNAPA L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1000 0 0 {name=MDNAPB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=MDNANA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1210 0 0 {name=MDNANB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MDNIP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1120 0 0 {name=MDNIN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l171 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1940 1000 0 0 {name=l172 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l173 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} 1780 1210 0 0 {name=l174 sig_type=std_logic lab=dn}
N 1820 970 1820 940 {lab=vdd}
C {devices/lab_pin.sym} 1820 940 3 0 {name=l175 sig_type=std_logic lab=vdd}
N 1980 970 1980 940 {lab=vdd}
C {devices/lab_pin.sym} 1980 940 3 0 {name=l176 sig_type=std_logic lab=vdd}
N 2120 970 2120 940 {lab=vdd}
C {devices/lab_pin.sym} 2120 940 3 0 {name=l177 sig_type=std_logic lab=vdd}
N 1820 1000 1850 1000 {lab=vdd}
C {devices/lab_pin.sym} 1850 1000 2 0 {name=l178 sig_type=std_logic lab=vdd}
N 1980 1000 2010 1000 {lab=vdd}
C {devices/lab_pin.sym} 2010 1000 2 0 {name=l179 sig_type=std_logic lab=vdd}
N 2120 1000 2150 1000 {lab=vdd}
C {devices/lab_pin.sym} 2150 1000 2 0 {name=l180 sig_type=std_logic lab=vdd}
N 1820 1120 1850 1120 {lab=vss}
C {devices/lab_pin.sym} 1850 1120 2 0 {name=l181 sig_type=std_logic lab=vss}
N 1820 1210 1850 1210 {lab=vss}
C {devices/lab_pin.sym} 1850 1210 2 0 {name=l182 sig_type=std_logic lab=vss}
N 2120 1120 2150 1120 {lab=vss}
C {devices/lab_pin.sym} 2150 1120 2 0 {name=l183 sig_type=std_logic lab=vss}
N 1820 1240 1820 1260 {lab=vss}
C {devices/lab_pin.sym} 1820 1260 1 0 {name=l184 sig_type=std_logic lab=vss}
N 2120 1150 2120 1170 {lab=vss}
C {devices/lab_pin.sym} 2120 1170 1 0 {name=l185 sig_type=std_logic lab=vss}
N 1820 1030 1820 1060 {lab=dac_n_b}
N 1980 1030 1980 1060 {lab=dac_n_b}
N 1820 1060 1980 1060 {lab=dac_n_b}
N 1820 1060 1820 1090 {lab=dac_n_b}
N 1980 1060 2020 1060 {lab=dac_n_b}
N 2020 1060 2060 1060 {lab=dac_n_b}
C {devices/lab_pin.sym} 2020 1060 3 0 {name=l186 sig_type=std_logic lab=dac_n_b}
N 1820 1150 1820 1180 {lab=dac_n_b_stack}
C {devices/lab_wire.sym} 1820 1165 0 0 {name=l187 sig_type=std_logic lab=dac_n_b_stack}
N 2080 1000 2060 1000 {lab=dac_n_b}
N 2060 1000 2060 1060 {lab=dac_n_b}
N 2060 1060 2060 1120 {lab=dac_n_b}
N 2060 1120 2080 1120 {lab=dac_n_b}
N 2120 1030 2120 1060 {lab=dac_n}
N 2120 1060 2120 1090 {lab=dac_n}
N 2120 1060 2180 1060 {lab=dac_n}
C {devices/lab_pin.sym} 2180 1060 2 0 {name=l188 sig_type=std_logic lab=dac_n}
