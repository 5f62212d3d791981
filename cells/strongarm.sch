v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {XP and XN reach the NAND latch through inverters. A latch input hung on XP directly loads it by a different amount in each latch state, which gave the comparator hysteresis above 5 mV.} 160 -580 0 0 0.25 0.25 {}
T {StrongARM core} 160 -520 0 0 0.3 0.3 {}
T {buffers and NAND SR latch} 1860 -520 0 0 0.3 0.3 {}
N 80 -460 220 -460 {}
N 220 -460 520 -460 {}
N 520 -460 740 -460 {}
N 740 -460 1060 -460 {}
N 1060 -460 1280 -460 {}
N 1280 -460 1580 -460 {}
N 1580 -460 1920 -460 {}
N 1920 -460 2180 -460 {}
N 2180 -460 2440 -460 {}
N 2440 -460 2640 -460 {}
N 80 400 900 400 {}
N 900 400 1920 400 {}
N 1920 400 2180 400 {}
N 2180 400 2640 400 {}
N 220 -350 220 -460 {}
N 220 -320 220 -350 {}
N 220 -290 220 -50 {}
N 220 -50 520 -50 {}
N 520 -350 520 -460 {}
N 520 -320 520 -350 {}
N 520 -290 520 -250 {}
N 520 -250 520 -170 {}
N 740 -350 740 -460 {}
N 740 -320 740 -350 {}
N 740 -290 520 -290 {}
N 480 -320 460 -320 {}
N 460 -320 460 -210 {}
N 460 -210 460 -140 {}
N 460 -140 480 -140 {}
N 460 -210 1280 -210 {}
N 1340 -250 520 -250 {}
N 1280 -350 1280 -460 {}
N 1280 -320 1280 -350 {}
N 1280 -290 1280 -210 {}
N 1280 -210 1280 -170 {}
N 1060 -350 1060 -460 {}
N 1060 -320 1060 -350 {}
N 1060 -290 1280 -290 {}
N 1580 -350 1580 -460 {}
N 1580 -320 1580 -350 {}
N 1580 -290 1580 -50 {}
N 1580 -50 1280 -50 {}
N 1320 -320 1340 -320 {}
N 1340 -320 1340 -250 {}
N 1340 -250 1340 -140 {}
N 1340 -140 1320 -140 {}
N 520 -110 520 -50 {}
N 520 -50 520 30 {}
N 1280 -110 1280 -50 {}
N 1280 -50 1280 30 {}
N 80 60 480 60 {}
N 520 90 520 140 {}
N 1280 90 1280 140 {}
N 520 140 900 140 {}
N 900 140 1280 140 {}
N 900 140 900 210 {}
N 80 240 860 240 {}
N 900 270 900 400 {}
N 900 240 900 270 {}
N 1920 -410 1920 -460 {}
N 1920 -380 1920 -410 {}
N 1880 -380 1860 -380 {}
N 1860 -380 1860 -320 {}
N 1860 -320 1860 -260 {}
N 1860 -260 1880 -260 {}
N 1920 -350 1920 -320 {}
N 1920 -320 1920 -290 {}
N 1920 -230 1920 -100 {}
N 1920 -260 1920 -230 {}
N 1920 -320 2120 -320 {}
N 2180 -410 2180 -460 {}
N 2180 -380 2180 -410 {}
N 2140 -380 2120 -380 {}
N 2120 -380 2120 -320 {}
N 2120 -320 2120 -260 {}
N 2120 -260 2140 -260 {}
N 2180 -350 2180 -320 {}
N 2180 -320 2180 -290 {}
N 2180 -230 2180 -100 {}
N 2180 -260 2180 -230 {}
N 2180 -320 2380 -320 {}
N 2440 -410 2440 -460 {}
N 2440 -380 2440 -410 {}
N 2380 -380 2400 -380 {}
N 2380 -380 2380 -320 {}
N 2380 -320 2380 -180 {}
N 2380 -180 2600 -180 {}
N 2440 -350 2640 -350 {}
N 2640 -410 2640 -460 {}
N 2640 -380 2640 -410 {}
N 2640 -350 2640 -320 {}
N 2640 -320 2640 -290 {}
N 2640 -230 2640 -210 {}
N 2640 -150 2640 -100 {}
N 2640 -180 2640 -150 {}
N 2680 -380 2700 -380 {}
N 2700 -380 2700 -260 {}
N 2680 -260 2700 -260 {}
N 2700 -260 2700 -220 {}
N 2700 -220 2780 -220 {}
N 2640 -320 2760 -320 {}
N 2760 -320 2880 -320 {}
N 2760 -320 2760 0 {}
N 2760 0 2700 0 {}
N 2700 0 2700 60 {}
N 1840 -100 1920 -100 {}
N 1920 -100 2180 -100 {}
N 2180 -100 2640 -100 {}
N 1840 -20 1920 -20 {}
N 1920 -20 2180 -20 {}
N 2180 -20 2440 -20 {}
N 2440 -20 2640 -20 {}
N 1920 30 1920 -20 {}
N 1920 60 1920 30 {}
N 1880 60 1860 60 {}
N 1860 60 1860 120 {}
N 1860 120 1860 180 {}
N 1860 180 1880 180 {}
N 1920 90 1920 120 {}
N 1920 120 1920 150 {}
N 1920 210 1920 400 {}
N 1920 180 1920 210 {}
N 1920 120 2120 120 {}
N 2180 30 2180 -20 {}
N 2180 60 2180 30 {}
N 2140 60 2120 60 {}
N 2120 60 2120 120 {}
N 2120 120 2120 180 {}
N 2120 180 2140 180 {}
N 2180 90 2180 120 {}
N 2180 120 2180 150 {}
N 2180 210 2180 400 {}
N 2180 180 2180 210 {}
N 2180 120 2380 120 {}
N 2440 30 2440 -20 {}
N 2440 60 2440 30 {}
N 2380 60 2400 60 {}
N 2380 60 2380 120 {}
N 2380 120 2380 260 {}
N 2380 260 2600 260 {}
N 2440 90 2640 90 {}
N 2640 30 2640 -20 {}
N 2640 60 2640 30 {}
N 2640 90 2640 120 {}
N 2640 120 2640 150 {}
N 2640 210 2640 230 {}
N 2640 290 2640 400 {}
N 2640 260 2640 290 {}
N 2680 60 2700 60 {}
N 2700 60 2700 180 {}
N 2680 180 2700 180 {}
N 2640 120 2780 120 {}
N 2780 120 2880 120 {}
N 2780 120 2780 -220 {}
C {devices/iopin.sym} 80 -460 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} 80 400 0 1 {name=p7 lab=VSS}
C {devices/ipin.sym} 80 60 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} 80 150 0 0 {name=p3 lab=INN}
C {devices/ipin.sym} 80 240 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} 2880 -320 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} 2880 120 0 0 {name=p5 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l1 sig_type=std_logic lab=CLK}
T {drain reset, clears the last decision} 230 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -320 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {PMOS latch, restores the high side} 530 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -320 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l2 sig_type=std_logic lab=CLK}
T {output reset, settles in 1 ns} 750 -368 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -320 0 1 {name=MR2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -320 0 1 {name=l3 sig_type=std_logic lab=CLK}
T {matches MR1} 1050 -368 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -320 0 1 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches M5} 1270 -368 0 1 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -320 0 1 {name=MR4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=l4 sig_type=std_logic lab=CLK}
T {matches MR3} 1570 -368 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l6 sig_type=std_logic lab=XP}
T {NMOS latch} 530 -188 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -140 0 1 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -140 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -170 0 0 {name=l8 sig_type=std_logic lab=XN}
T {matches M3} 1270 -188 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M1 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 60 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {input pair, gm against kickback} 530 12 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 60 0 1 {name=M2 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l11 sig_type=std_logic lab=INN}
T {matches M1} 1270 12 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 240 0 0 {name=MT W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, strong enough for 0.7 ns at ss_cold} 910 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -380 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 -320 0 0 {name=l12 sig_type=std_logic lab=XP}
T {small buffer, light equal load on XP} 1930 -428 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -260 0 0 {name=MBP2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {small buffer} 1930 -308 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -380 0 0 {name=MBP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, drives the latch} 2190 -428 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -260 0 0 {name=MBP4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer, drives the latch} 2190 -308 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -380 0 0 {name=MLP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND latch, sets OUTP in one gate delay} 2450 -428 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -380 0 1 {name=MLP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND latch feedback} 2630 -444 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 -260 0 1 {name=MLP3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2640 -260 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {NAND latch, stack of two} 2630 -308 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -180 0 0 {name=MLP4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND latch, stack of two} 2590 -228 0 1 0.15 0.15 {}
C {devices/lab_pin.sym} 1840 -100 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 -20 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 60 0 0 {name=MBN1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1860 120 0 0 {name=l16 sig_type=std_logic lab=XN}
T {matches MBP1} 1930 12 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 180 0 0 {name=MBN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches MBP2} 1930 132 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 60 0 0 {name=MBN3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches MBP3} 2190 12 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 180 0 0 {name=MBN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches MBP4} 2190 132 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 60 0 0 {name=MLN1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches MLP1} 2450 12 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 60 0 1 {name=MLN2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches MLP2} 2630 4 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 180 0 1 {name=MLN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2640 180 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {matches MLP3} 2630 132 0 1 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2620 260 0 0 {name=MLN4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matches MLP4} 2590 212 0 1 0.15 0.15 {}
