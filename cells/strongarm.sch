v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MT W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l_MT_D sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_MT_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_MT_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_MT_B sig_type=std_logic lab=VSS}
T {tail, strong enough for 0.7 ns at ss_cold} 290 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=M1 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 170 0 1 {name=l_M1_D sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 600 200 0 0 {name=l_M1_G sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 640 230 0 1 {name=l_M1_S sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 640 200 0 1 {name=l_M1_B sig_type=std_logic lab=VSS}
T {input pair, gm against kickback} 710 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M2 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l_M2_D sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_M2_G sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l_M2_S sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l_M2_B sig_type=std_logic lab=VSS}
T {matches M1} 1130 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l_M3_D sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l_M3_G sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l_M3_S sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l_M3_B sig_type=std_logic lab=VSS}
T {NMOS latch} 1550 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_M4_D sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 180 360 0 0 {name=l_M4_G sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 220 390 0 1 {name=l_M4_S sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 220 360 0 1 {name=l_M4_B sig_type=std_logic lab=VSS}
T {matches M3} 290 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 360 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 330 0 1 {name=l_M5_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 360 0 0 {name=l_M5_G sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 640 390 0 1 {name=l_M5_D sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 640 360 0 1 {name=l_M5_B sig_type=std_logic lab=VDD}
T {PMOS latch, restores the high side} 710 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l_M6_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l_M6_G sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l_M6_D sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l_M6_B sig_type=std_logic lab=VDD}
T {matches M5} 1130 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 360 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 330 0 1 {name=l_MR1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 360 0 0 {name=l_MR1_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1480 390 0 1 {name=l_MR1_D sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1480 360 0 1 {name=l_MR1_B sig_type=std_logic lab=VDD}
T {output reset, settles in 1 ns} 1550 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 490 0 1 {name=l_MR2_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 520 0 0 {name=l_MR2_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 550 0 1 {name=l_MR2_D sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 220 520 0 1 {name=l_MR2_B sig_type=std_logic lab=VDD}
T {matches MR1} 290 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 490 0 1 {name=l_MR3_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 520 0 0 {name=l_MR3_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 640 550 0 1 {name=l_MR3_D sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 640 520 0 1 {name=l_MR3_B sig_type=std_logic lab=VDD}
T {drain reset, clears the last decision} 710 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=MR4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l_MR4_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l_MR4_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l_MR4_D sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l_MR4_B sig_type=std_logic lab=VDD}
T {matches MR3} 1130 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 520 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l_MBP1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l_MBP1_G sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l_MBP1_D sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l_MBP1_B sig_type=std_logic lab=VDD}
T {small buffer, light equal load on XP} 1550 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MBP2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 650 0 1 {name=l_MBP2_D sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} 180 680 0 0 {name=l_MBP2_G sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 220 710 0 1 {name=l_MBP2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 680 0 1 {name=l_MBP2_B sig_type=std_logic lab=VSS}
T {small buffer} 290 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 680 0 0 {name=MBP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 650 0 1 {name=l_MBP3_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 680 0 0 {name=l_MBP3_G sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} 640 710 0 1 {name=l_MBP3_D sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 640 680 0 1 {name=l_MBP3_B sig_type=std_logic lab=VDD}
T {buffer, drives the latch} 710 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 680 0 0 {name=MBP4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l_MBP4_D sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l_MBP4_G sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} 1060 710 0 1 {name=l_MBP4_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 680 0 1 {name=l_MBP4_B sig_type=std_logic lab=VSS}
T {buffer, drives the latch} 1130 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 680 0 0 {name=MBN1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 650 0 1 {name=l_MBN1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 680 0 0 {name=l_MBN1_G sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1480 710 0 1 {name=l_MBN1_D sig_type=std_logic lab=XNB}
C {devices/lab_pin.sym} 1480 680 0 1 {name=l_MBN1_B sig_type=std_logic lab=VDD}
T {matches MBP1} 1550 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=MBN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 810 0 1 {name=l_MBN2_D sig_type=std_logic lab=XNB}
C {devices/lab_pin.sym} 180 840 0 0 {name=l_MBN2_G sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 220 870 0 1 {name=l_MBN2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 840 0 1 {name=l_MBN2_B sig_type=std_logic lab=VSS}
T {matches MBP2} 290 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 840 0 0 {name=MBN3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 810 0 1 {name=l_MBN3_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 840 0 0 {name=l_MBN3_G sig_type=std_logic lab=XNB}
C {devices/lab_pin.sym} 640 870 0 1 {name=l_MBN3_D sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 640 840 0 1 {name=l_MBN3_B sig_type=std_logic lab=VDD}
T {matches MBP3} 710 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 840 0 0 {name=MBN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l_MBN4_D sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l_MBN4_G sig_type=std_logic lab=XNB}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l_MBN4_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l_MBN4_B sig_type=std_logic lab=VSS}
T {matches MBP4} 1130 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 840 0 0 {name=MLP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 810 0 1 {name=l_MLP1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 840 0 0 {name=l_MLP1_G sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1480 870 0 1 {name=l_MLP1_D sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1480 840 0 1 {name=l_MLP1_B sig_type=std_logic lab=VDD}
T {NAND latch, sets OUTP in one gate delay} 1550 820 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MLP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 970 0 1 {name=l_MLP2_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l_MLP2_G sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l_MLP2_D sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l_MLP2_B sig_type=std_logic lab=VDD}
T {NAND latch feedback} 290 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=MLP3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 970 0 1 {name=l_MLP3_D sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l_MLP3_G sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l_MLP3_S sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l_MLP3_B sig_type=std_logic lab=VSS}
T {NAND latch, stack of two} 710 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MLP4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l_MLP4_D sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l_MLP4_G sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l_MLP4_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l_MLP4_B sig_type=std_logic lab=VSS}
T {NAND latch, stack of two} 1130 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1000 0 0 {name=MLN1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 970 0 1 {name=l_MLN1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l_MLN1_G sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1480 1030 0 1 {name=l_MLN1_D sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l_MLN1_B sig_type=std_logic lab=VDD}
T {matches MLP1} 1550 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1160 0 0 {name=MLN2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l_MLN2_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1160 0 0 {name=l_MLN2_G sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l_MLN2_D sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 220 1160 0 1 {name=l_MLN2_B sig_type=std_logic lab=VDD}
T {matches MLP2} 290 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1160 0 0 {name=MLN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 1130 0 1 {name=l_MLN3_D sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 600 1160 0 0 {name=l_MLN3_G sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 640 1190 0 1 {name=l_MLN3_S sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 640 1160 0 1 {name=l_MLN3_B sig_type=std_logic lab=VSS}
T {matches MLP3} 710 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1160 0 0 {name=MLN4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l_MLN4_D sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1020 1160 0 0 {name=l_MLN4_G sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 1060 1190 0 1 {name=l_MLN4_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 1160 0 1 {name=l_MLN4_B sig_type=std_logic lab=VSS}
T {matches MLP4} 1130 1140 0 0 0.18 0.18 {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 40 -170 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} 40 -140 0 0 {name=p3 lab=INN}
C {devices/opin.sym} 40 -110 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} 40 -80 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} 40 -50 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 -20 0 0 {name=p7 lab=VSS}
T {XP and XN reach the NAND latch through inverters. A latch input hung on XP directly loads it by a different amount in each latch state, which gave the comparator hysteresis above 5 mV.} 300 -200 0 0 0.25 0.25 {}
