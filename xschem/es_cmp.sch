v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
es_cmp.sch   StrongARM comparator, held decision, summer reset
----------------------------------------------------------------} -520 -330 0 0 0.35 0.35 {}
T {ports} -520 -60 0 0 0.25 0.25 {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -500 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -500 80 0 0 {name=p3 lab=clkc}
C {devices/ipin.sym} -500 120 0 0 {name=p4 lab=p2}
C {devices/ipin.sym} -500 160 0 0 {name=p5 lab=rst}
C {devices/opin.sym} -440 200 0 0 {name=p6 lab=dp}
C {devices/opin.sym} -440 240 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -440 280 0 0 {name=p8 lab=rs}
C {devices/opin.sym} -440 320 0 0 {name=p9 lab=rsb}
C {devices/opin.sym} -440 360 0 0 {name=p10 lab=d}
C {devices/opin.sym} -440 400 0 0 {name=p11 lab=db}
C {devices/opin.sym} -440 440 0 0 {name=p12 lab=bs}
C {devices/iopin.sym} -500 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -500 520 0 0 {name=p14 lab=vss}
T {StrongARM latch, precharged high while clkc is low.
Strobed as clk falls, inside p1: the summer's bottom
plates still hold u, x1, x2 (DR12). Reset as p2d rises,
while rs holds the summer, which takes the reset kick.} 0 -230 0 0 0.25 0.25 {}
N -100 -30 2450 -30 {}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 130 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 0 0 1 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 670 0 0 1 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 1 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clkc}
C {devices/lab_pin.sym} 110 0 0 0 {name=l3 lab=clkc}
C {devices/lab_pin.sym} 690 0 2 0 {name=l4 lab=clkc}
C {devices/lab_pin.sym} 820 0 2 0 {name=l5 lab=clkc}
N 20 0 50 0 {}
N 50 0 50 -30 {}
N 150 0 180 0 {}
N 180 0 180 -30 {}
N 280 0 310 0 {}
N 310 0 310 -30 {}
N 520 0 490 0 {}
N 490 0 490 -30 {}
N 650 0 620 0 {}
N 620 0 620 -30 {}
N 780 0 750 0 {}
N 750 0 750 -30 {}
T {precharge 1/0.15} 20 -120 0 0 0.2 0.2 {}
T {latch PMOS 1/0.15} 250 -120 0 0 0.2 0.2 {}
N 150 30 150 80 {}
N 280 30 280 80 {}
N 150 80 280 80 {}
N 520 30 520 80 {}
N 650 30 650 80 {}
N 520 80 650 80 {}
N 280 80 280 120 {}
N 520 80 520 120 {}
C {devices/lab_wire.sym} 210 80 0 0 {name=l6 lab=lm}
C {devices/lab_wire.sym} 600 80 0 0 {name=l7 lab=lp}
C {sky130_fd_pr/nfet_01v8.sym} 260 150 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 150 0 1 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 240 0 220 0 {}
N 220 0 220 150 {}
N 220 150 240 150 {}
N 560 0 580 0 {}
N 580 0 580 150 {}
N 580 150 560 150 {}
N 220 90 520 90 {}
N 580 110 280 110 {}
C {devices/lab_pin.sym} 280 150 2 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 520 150 0 0 {name=l9 lab=vss}
T {latch NMOS 1/0.15:
small, less kickback} 600 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 130 0 0 {name=C1 m=1 value=2f}
N 100 100 100 80 {}
N 100 80 150 80 {}
C {devices/lab_pin.sym} 100 160 0 0 {name=l10 lab=vss}
C {devices/capa.sym} 700 130 0 0 {name=C2 m=1 value=2f}
N 700 100 700 80 {}
N 700 80 650 80 {}
C {devices/lab_pin.sym} 700 160 0 0 {name=l11 lab=vss}
T {wire
estimates} 720 100 0 0 0.2 0.2 {}
N 20 30 20 195 {}
N 20 195 280 195 {}
N 280 180 280 210 {}
N 780 30 780 195 {}
N 780 195 520 195 {}
N 520 180 520 210 {}
C {devices/lab_wire.sym} 100 195 0 0 {name=l12 lab=fn}
C {devices/lab_wire.sym} 700 195 0 0 {name=l13 lab=fp}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 240 0 1 {name=M2 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 240 240 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 560 240 2 0 {name=l15 lab=inn}
C {devices/lab_pin.sym} 280 240 2 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 520 240 0 0 {name=l17 lab=vss}
T {input pair 8/0.15, 2 fingers:
1 mV decided in 0.4 ns (tt)} 600 250 0 0 0.2 0.2 {}
N 280 270 280 300 {}
N 520 270 520 300 {}
N 280 300 520 300 {}
C {devices/lab_wire.sym} 340 300 0 0 {name=l18 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 380 330 0 0 {name=M0 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 330 0 0 {name=l19 lab=clkc}
N 400 330 430 330 {}
N 430 330 430 360 {}
N 300 360 500 360 {}
C {devices/lab_pin.sym} 300 360 0 0 {name=l20 lab=vss}
T {tail 8/0.15} 440 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 150 80 0 0 {name=l21 lab=lm}
C {devices/lab_pin.sym} 650 80 2 0 {name=l22 lab=lp}
T {Held decision. The sense inverters keep the held nodes' swings off lm and lp.
dpb falls at the decision and is cleared (high) only while p2 and clkc are both
low, in p1 with the latch in reset; dp stays high through p2d for the DAC gating.} 1100 -230 0 0 0.25 0.25 {}
N 1100 190 1850 190 {}
C {devices/lab_pin.sym} 1100 190 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1130 50 0 0 {name=l24 lab=lm}
N 1130 50 1160 50 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MSPP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MSPN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 0 1250 0 {}
N 1250 0 1250 -30 {}
N 1220 30 1220 70 {}
N 1220 100 1250 100 {}
N 1250 100 1250 190 {}
N 1220 130 1220 190 {}
N 1180 0 1160 0 {}
N 1160 0 1160 100 {}
N 1160 100 1180 100 {}
T {sense 0.5/1} 1190 215 0 0 0.2 0.2 {}
N 1220 50 1300 50 {}
N 1300 50 1300 160 {}
N 1300 160 1380 160 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MHPP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 60 0 0 {name=MHPC L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MHPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l25 lab=p2}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l26 lab=clkc}
N 1420 0 1450 0 {}
N 1450 -30 1450 60 {}
N 1420 60 1450 60 {}
N 1420 90 1420 130 {}
N 1420 160 1450 160 {}
N 1450 160 1450 190 {}
T {clear 0.42/0.5: weak,
set wins at once} 1460 15 0 0 0.2 0.2 {}
N 1420 110 1520 110 {}
N 1520 110 1520 50 {}
N 1520 50 1560 50 {}
C {devices/lab_pin.sym} 1520 110 2 0 {name=l27 lab=dpb}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MOPP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MOPN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 0 1650 0 {}
N 1650 0 1650 -30 {}
N 1620 30 1620 70 {}
N 1620 100 1650 100 {}
N 1650 100 1650 190 {}
N 1620 130 1620 190 {}
N 1580 0 1560 0 {}
N 1560 0 1560 100 {}
N 1560 100 1580 100 {}
N 1620 50 1680 50 {}
C {devices/lab_pin.sym} 1680 50 2 0 {name=l28 lab=dp}
T {dp 1/2: DAC gating
of es_sc1, 25 fF} 1590 215 0 0 0.2 0.2 {}
N 1100 570 2800 570 {}
N 1100 790 2800 790 {}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1100 790 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1130 650 0 0 {name=l31 lab=lp}
N 1130 650 1160 650 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MSNP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MSNN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 600 1250 600 {}
N 1250 600 1250 570 {}
N 1220 630 1220 670 {}
N 1220 700 1250 700 {}
N 1250 700 1250 790 {}
N 1220 730 1220 790 {}
N 1180 600 1160 600 {}
N 1160 600 1160 700 {}
N 1160 700 1180 700 {}
T {sense 0.5/1} 1190 815 0 0 0.2 0.2 {}
N 1220 650 1300 650 {}
N 1300 650 1300 760 {}
N 1300 760 1380 760 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MHNP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 660 0 0 {name=MHNC L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 0 {name=MHNN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l32 lab=p2}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l33 lab=clkc}
N 1420 600 1450 600 {}
N 1450 570 1450 660 {}
N 1420 660 1450 660 {}
N 1420 690 1420 730 {}
N 1420 760 1450 760 {}
N 1450 760 1450 790 {}
N 1420 710 1520 710 {}
N 1520 710 1520 650 {}
N 1520 650 1560 650 {}
C {devices/lab_pin.sym} 1520 710 2 0 {name=l34 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MONP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MONN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 600 1650 600 {}
N 1650 600 1650 570 {}
N 1620 630 1620 670 {}
N 1620 700 1650 700 {}
N 1650 700 1650 790 {}
N 1620 730 1620 790 {}
N 1580 600 1560 600 {}
N 1560 600 1560 700 {}
N 1560 700 1580 700 {}
N 1620 650 1680 650 {}
C {devices/lab_pin.sym} 1680 650 2 0 {name=l35 lab=dn}
T {rs = p2 AND (dp OR dn OR rst): the summer resets only after
a decision and never in p1d (DR7, DR20); rst resets it in
every p2, whatever the operating point left on its top node} 1950 -230 0 0 0.25 0.25 {}
N 1950 370 2500 370 {}
C {devices/lab_pin.sym} 1950 370 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MRP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 60 0 0 {name=MRP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 120 0 0 {name=MRP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2150 0 0 0 {name=MRP0 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l37 lab=rst}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l38 lab=dn}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l39 lab=dp}
C {devices/lab_pin.sym} 2130 0 0 0 {name=l40 lab=p2}
N 2020 0 2050 0 {}
N 2020 60 2050 60 {}
N 2020 120 2050 120 {}
N 2050 -30 2050 120 {}
N 2170 0 2200 0 {}
N 2200 0 2200 -30 {}
N 2020 150 2020 190 {}
N 2170 30 2170 170 {}
N 2170 170 2020 170 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=MRN0 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 220 0 0 {name=l41 lab=p2}
C {devices/lab_pin.sym} 2020 220 2 0 {name=l42 lab=vss}
N 2020 250 2020 280 {}
N 2020 265 2280 265 {}
N 2150 265 2150 280 {}
N 2280 265 2280 280 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 310 0 0 {name=MRN1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2130 310 0 0 {name=MRN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 310 0 0 {name=MRN3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 310 0 0 {name=l43 lab=dp}
C {devices/lab_pin.sym} 2110 310 0 0 {name=l44 lab=dn}
C {devices/lab_pin.sym} 2240 310 0 0 {name=l45 lab=rst}
C {devices/lab_pin.sym} 2020 310 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2150 310 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2280 310 2 0 {name=l48 lab=vss}
N 2020 340 2020 370 {}
N 2150 340 2150 370 {}
N 2280 340 2280 370 {}
T {p2 pair 4/4: rsb
drives 40 um of
reset PMOS gates} 2210 40 0 0 0.2 0.2 {}
N 2170 170 2350 170 {}
N 2350 170 2350 50 {}
N 2350 50 2360 50 {}
C {devices/lab_pin.sym} 2350 170 2 0 {name=l49 lab=rsb}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MRIP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MRIN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2420 0 2450 0 {}
N 2450 0 2450 -30 {}
N 2420 30 2420 70 {}
N 2420 100 2450 100 {}
N 2450 100 2450 370 {}
N 2420 130 2420 370 {}
N 2380 0 2360 0 {}
N 2360 0 2360 100 {}
N 2360 100 2380 100 {}
N 2420 50 2480 50 {}
C {devices/lab_pin.sym} 2480 50 2 0 {name=l50 lab=rs}
T {rs 2/4} 2460 120 0 0 0.2 0.2 {}
T {NAND SR latch: d for bs, kept from one decision to the next} 1950 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MSAPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2130 600 0 0 {name=MSAPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MSANA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 760 0 0 {name=MSANB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l51 lab=dpb}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l52 lab=dpb}
C {devices/lab_pin.sym} 2110 600 0 0 {name=l53 lab=db}
C {devices/lab_pin.sym} 1980 760 0 0 {name=l54 lab=db}
N 2020 600 2050 600 {}
N 2050 600 2050 570 {}
N 2150 600 2180 600 {}
N 2180 600 2180 570 {}
N 2020 630 2020 670 {}
N 2150 630 2150 650 {}
N 2150 650 2020 650 {}
N 2020 700 2050 700 {}
N 2050 700 2050 790 {}
N 2020 760 2050 760 {}
N 2150 650 2230 650 {}
C {devices/lab_pin.sym} 2230 650 2 0 {name=l55 lab=d}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=MSBPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2430 600 0 0 {name=MSBPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MSBNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 760 0 0 {name=MSBNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l56 lab=dnb}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l57 lab=dnb}
C {devices/lab_pin.sym} 2410 600 0 0 {name=l58 lab=d}
C {devices/lab_pin.sym} 2280 760 0 0 {name=l59 lab=d}
N 2320 600 2350 600 {}
N 2350 600 2350 570 {}
N 2450 600 2480 600 {}
N 2480 600 2480 570 {}
N 2320 630 2320 670 {}
N 2450 630 2450 650 {}
N 2450 650 2320 650 {}
N 2320 700 2350 700 {}
N 2350 700 2350 790 {}
N 2320 760 2350 760 {}
N 2450 650 2530 650 {}
C {devices/lab_pin.sym} 2530 650 2 0 {name=l60 lab=db}
T {NANDs 1/1} 1990 815 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2580 650 0 0 {name=l61 lab=db}
N 2580 650 2610 650 {}
C {sky130_fd_pr/pfet_01v8.sym} 2650 600 0 0 {name=MBSP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2650 700 0 0 {name=MBSN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2670 600 2700 600 {}
N 2700 600 2700 570 {}
N 2670 630 2670 670 {}
N 2670 700 2700 700 {}
N 2700 700 2700 790 {}
N 2670 730 2670 790 {}
N 2630 600 2610 600 {}
N 2610 600 2610 700 {}
N 2610 700 2630 700 {}
N 2670 650 2730 650 {}
C {devices/lab_pin.sym} 2730 650 2 0 {name=l62 lab=bs}
T {bs 1/2: counter input} 2640 815 0 0 0.2 0.2 {}
