v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
es_clkgen.sch   two-phase clock, delayed phases, comparator clock
----------------------------------------------------------------} -520 -330 0 0 0.35 0.35 {}
T {ports} -520 -60 0 0 0.25 0.25 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=rst_n}
C {devices/opin.sym} -440 80 0 0 {name=p3 lab=p1}
C {devices/opin.sym} -440 120 0 0 {name=p4 lab=p1b}
C {devices/opin.sym} -440 160 0 0 {name=p5 lab=p1d}
C {devices/opin.sym} -440 200 0 0 {name=p6 lab=p1db}
C {devices/opin.sym} -440 240 0 0 {name=p7 lab=p2}
C {devices/opin.sym} -440 280 0 0 {name=p8 lab=p2b}
C {devices/opin.sym} -440 320 0 0 {name=p9 lab=p2d}
C {devices/opin.sym} -440 360 0 0 {name=p10 lab=p2db}
C {devices/opin.sym} -440 400 0 0 {name=p11 lab=clkc}
C {devices/opin.sym} -440 440 0 0 {name=p12 lab=rst}
C {devices/iopin.sym} -500 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -500 520 0 0 {name=p14 lab=vss}
T {p1 = clk AND NOT p2d: p1 waits for p2d to fall
p2 = NOT clk AND NOT p1d: p2 waits for p1d to fall} 0 -200 0 0 0.25 0.25 {}
T {Delay pair, L = 1: p1d falls 1.6 ns (tt) to 1.9 ns (ss_cold) after
the comparator's strobe, after its 10 uV decision, so the summer's
bottom plates hold u, x1, x2 until the comparator has decided (DR12)} 640 -200 0 0 0.25 0.25 {}
N -100 -30 1300 -30 {}
N -100 190 1300 190 {}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -100 190 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MN1PA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 130 0 0 0 {name=MN1PB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1NA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1NB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} -20 100 0 0 {name=l4 lab=clk}
C {devices/lab_pin.sym} 110 0 0 0 {name=l5 lab=p2db}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=p2db}
N 20 0 50 0 {}
N 50 0 50 -30 {}
N 150 0 180 0 {}
N 180 0 180 -30 {}
N 20 30 20 70 {}
N 150 30 150 50 {}
N 150 50 20 50 {}
N 20 100 50 100 {}
N 50 100 50 190 {}
N 20 160 50 160 {}
N 150 50 260 50 {}
T {NAND 1/1} -10 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MP1N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 0 350 0 {}
N 350 0 350 -30 {}
N 320 30 320 70 {}
N 320 100 350 100 {}
N 350 100 350 190 {}
N 320 130 320 190 {}
N 280 0 260 0 {}
N 260 0 260 100 {}
N 260 100 280 100 {}
N 320 50 380 50 {}
C {devices/lab_pin.sym} 380 50 2 0 {name=l7 lab=p1}
T {driver 2/4:
p1 ~250 fF} 290 215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 430 50 0 0 {name=l8 lab=p1}
N 430 50 460 50 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MQ1P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MQ1N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 0 550 0 {}
N 550 0 550 -30 {}
N 520 30 520 70 {}
N 520 100 550 100 {}
N 550 100 550 190 {}
N 520 130 520 190 {}
N 480 0 460 0 {}
N 460 0 460 100 {}
N 460 100 480 100 {}
N 520 50 580 50 {}
C {devices/lab_pin.sym} 580 50 2 0 {name=l9 lab=p1b}
T {driver 2/4} 490 215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 630 50 0 0 {name=l10 lab=p1}
N 630 50 660 50 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MS1P L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MS1N L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 0 750 0 {}
N 750 0 750 -30 {}
N 720 30 720 70 {}
N 720 100 750 100 {}
N 750 100 750 190 {}
N 720 130 720 190 {}
N 680 0 660 0 {}
N 660 0 660 100 {}
N 660 100 680 100 {}
N 720 50 810 50 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MT1P L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=MT1N L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 870 0 900 0 {}
N 900 0 900 -30 {}
N 870 30 870 70 {}
N 870 100 900 100 {}
N 900 100 900 190 {}
N 870 130 870 190 {}
N 830 0 810 0 {}
N 810 0 810 100 {}
N 810 100 830 100 {}
N 870 50 960 50 {}
T {delay pair
0.5/1, L = 1} 690 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MU1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MU1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1020 0 1050 0 {}
N 1050 0 1050 -30 {}
N 1020 30 1020 70 {}
N 1020 100 1050 100 {}
N 1050 100 1050 190 {}
N 1020 130 1020 190 {}
N 980 0 960 0 {}
N 960 0 960 100 {}
N 960 100 980 100 {}
N 1020 50 1080 50 {}
C {devices/lab_pin.sym} 1080 50 2 0 {name=l11 lab=p1db}
C {devices/lab_pin.sym} 1130 50 0 0 {name=l12 lab=p1db}
N 1130 50 1160 50 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MV1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MV1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 0 1250 0 {}
N 1250 0 1250 -30 {}
N 1220 30 1220 70 {}
N 1220 100 1250 100 {}
N 1250 100 1250 190 {}
N 1220 130 1220 190 {}
N 1180 0 1160 0 {}
N 1160 0 1160 100 {}
N 1160 100 1180 100 {}
N 1220 50 1280 50 {}
C {devices/lab_pin.sym} 1280 50 2 0 {name=l13 lab=p1d}
T {drivers 1/2} 990 215 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 80 0 0 {name=CW1 m=1 value=20f}
C {devices/lab_pin.sym} 1400 50 0 0 {name=l14 lab=p1}
C {devices/lab_pin.sym} 1400 110 0 0 {name=l15 lab=vss}
C {devices/capa.sym} 1500 80 0 0 {name=CWD1 m=1 value=20f}
C {devices/lab_pin.sym} 1500 50 0 0 {name=l16 lab=p1d}
C {devices/lab_pin.sym} 1500 110 0 0 {name=l17 lab=vss}
C {devices/capa.sym} 1600 80 0 0 {name=CWB1 m=1 value=20f}
C {devices/lab_pin.sym} 1600 50 0 0 {name=l18 lab=p1db}
C {devices/lab_pin.sym} 1600 110 0 0 {name=l19 lab=vss}
T {wire estimates} 1380 150 0 0 0.2 0.2 {}
N -100 370 1300 370 {}
N -100 590 1300 590 {}
C {devices/lab_pin.sym} -100 370 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} -100 590 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MN2PA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=MN2PB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MN2NA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 130 560 0 0 {name=MN2NB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} -20 460 0 0 {name=l23 lab=p1d}
C {devices/lab_pin.sym} -20 560 0 0 {name=l24 lab=clk}
C {devices/lab_pin.sym} 110 560 0 0 {name=l25 lab=p1d}
N 20 400 50 400 {}
N 50 460 50 370 {}
N 20 460 50 460 {}
N 20 490 20 530 {}
N 150 530 150 510 {}
N 150 510 20 510 {}
N 20 560 50 560 {}
N 50 560 50 590 {}
N 150 560 180 560 {}
N 180 560 180 590 {}
N 150 510 230 510 {}
N 230 510 230 450 {}
N 230 450 260 450 {}
T {NOR 1/2} -10 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MP2P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MP2N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 320 400 350 400 {}
N 350 400 350 370 {}
N 320 430 320 470 {}
N 320 500 350 500 {}
N 350 500 350 590 {}
N 320 530 320 590 {}
N 280 400 260 400 {}
N 260 400 260 500 {}
N 260 500 280 500 {}
N 320 450 380 450 {}
C {devices/lab_pin.sym} 380 450 2 0 {name=l26 lab=p2b}
T {driver 2/4} 290 615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 430 450 0 0 {name=l27 lab=p2b}
N 430 450 460 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MQ2P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MQ2N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 400 550 400 {}
N 550 400 550 370 {}
N 520 430 520 470 {}
N 520 500 550 500 {}
N 550 500 550 590 {}
N 520 530 520 590 {}
N 480 400 460 400 {}
N 460 400 460 500 {}
N 460 500 480 500 {}
N 520 450 580 450 {}
C {devices/lab_pin.sym} 580 450 2 0 {name=l28 lab=p2}
T {driver 2/4:
p2 ~280 fF} 490 615 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 630 450 0 0 {name=l29 lab=p2}
N 630 450 660 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MS2P L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MS2N L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 400 750 400 {}
N 750 400 750 370 {}
N 720 430 720 470 {}
N 720 500 750 500 {}
N 750 500 750 590 {}
N 720 530 720 590 {}
N 680 400 660 400 {}
N 660 400 660 500 {}
N 660 500 680 500 {}
N 720 450 810 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 400 0 0 {name=MT2P L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 500 0 0 {name=MT2N L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 870 400 900 400 {}
N 900 400 900 370 {}
N 870 430 870 470 {}
N 870 500 900 500 {}
N 900 500 900 590 {}
N 870 530 870 590 {}
N 830 400 810 400 {}
N 810 400 810 500 {}
N 810 500 830 500 {}
N 870 450 960 450 {}
T {delay pair 0.5/1, L = 1:
gap p2 to p1 >= 1.4 ns} 690 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MU2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MU2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1020 400 1050 400 {}
N 1050 400 1050 370 {}
N 1020 430 1020 470 {}
N 1020 500 1050 500 {}
N 1050 500 1050 590 {}
N 1020 530 1020 590 {}
N 980 400 960 400 {}
N 960 400 960 500 {}
N 960 500 980 500 {}
N 1020 450 1080 450 {}
C {devices/lab_pin.sym} 1080 450 2 0 {name=l30 lab=p2db}
C {devices/lab_pin.sym} 1130 450 0 0 {name=l31 lab=p2db}
N 1130 450 1160 450 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MV2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MV2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 400 1250 400 {}
N 1250 400 1250 370 {}
N 1220 430 1220 470 {}
N 1220 500 1250 500 {}
N 1250 500 1250 590 {}
N 1220 530 1220 590 {}
N 1180 400 1160 400 {}
N 1160 400 1160 500 {}
N 1160 500 1180 500 {}
N 1220 450 1280 450 {}
C {devices/lab_pin.sym} 1280 450 2 0 {name=l32 lab=p2d}
T {drivers 1/2} 990 615 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 480 0 0 {name=CW2 m=1 value=20f}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l33 lab=p2}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 1500 480 0 0 {name=CWD2 m=1 value=20f}
C {devices/lab_pin.sym} 1500 450 0 0 {name=l35 lab=p2d}
C {devices/lab_pin.sym} 1500 510 0 0 {name=l36 lab=vss}
C {devices/capa.sym} 1600 480 0 0 {name=CWB2 m=1 value=20f}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l37 lab=p2db}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l38 lab=vss}
T {wire estimates} 1380 550 0 0 0.2 0.2 {}
T {clkc = NOT clk AND NOT p2d: the strobe at clk's fall, inside p1;
the comparator resets as p2d rises, while rs holds the summer} 0 680 0 0 0.25 0.25 {}
N -100 770 700 770 {}
N -100 990 700 990 {}
C {devices/lab_pin.sym} -100 770 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -100 990 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MCKPA L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=MCKPB L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MCKNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 130 960 0 0 {name=MCKNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} -20 860 0 0 {name=l42 lab=p2d}
C {devices/lab_pin.sym} -20 960 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 110 960 0 0 {name=l44 lab=p2d}
N 20 800 50 800 {}
N 50 860 50 770 {}
N 20 860 50 860 {}
N 20 890 20 930 {}
N 150 930 150 910 {}
N 150 910 20 910 {}
N 20 960 50 960 {}
N 50 960 50 990 {}
N 150 960 180 960 {}
N 180 960 180 990 {}
N 150 910 230 910 {}
C {devices/lab_pin.sym} 230 910 2 0 {name=l45 lab=clkc}
T {NOR 1/4: clkc
rises 0.25 ns
after clk falls} -10 1015 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 430 850 0 0 {name=l46 lab=rst_n}
N 430 850 460 850 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MRP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MRN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 520 800 550 800 {}
N 550 800 550 770 {}
N 520 830 520 870 {}
N 520 900 550 900 {}
N 550 900 550 990 {}
N 520 930 520 990 {}
N 480 800 460 800 {}
N 460 800 460 900 {}
N 460 900 480 900 {}
N 520 850 580 850 {}
C {devices/lab_pin.sym} 580 850 2 0 {name=l47 lab=rst}
T {reset 0.5/1} 490 1015 0 0 0.2 0.2 {}
