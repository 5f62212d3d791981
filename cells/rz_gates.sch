v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CKD drives the top NMOS of each NAND and its widest PMOS, so both pulse edges come from CKD. Q and QB settle at least 50 ps before CKD rises.} 100 -140 0 0 0.25 0.25 {}
T {The direct-path drivers hold each other off. DNGP rises only once DPGP is high and DPGP falls only once DNGP is low, and the N side works the same way on QB, so no switch pair conducts at once.} 100 -110 0 0 0.25 0.25 {}
C {devices/iopin.sym} 100 0 0 1 {name=p12 lab=VDD}
C {devices/iopin.sym} 100 460 0 1 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MUP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 100 0 1 {name=l_MUP1_B sig_type=std_logic lab=VDD}
T {NAND of Q and CKD, minimum PMOS on Q, which settles early} 390 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MUP2 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 100 0 1 {name=l_MUP2_B sig_type=std_logic lab=VDD}
T {8 um PMOS on CKD sets the pulse end} 990 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MUN1 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 240 0 1 {name=l_MUN1_B sig_type=std_logic lab=VSS}
T {6 um NMOS on CKD at the top sets the pulse start} 990 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 340 0 0 {name=MUN2 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 340 0 1 {name=l_MUN2_B sig_type=std_logic lab=VSS}
T {6 um NMOS on Q, equal to MUN1} 990 350 0 0 0.15 0.15 {}
C {devices/ipin.sym} 100 100 0 0 {name=p1 lab=Q}
N 100 100 280 100 {lab=Q}
C {devices/ipin.sym} 100 240 0 0 {name=p3 lab=CKD}
N 100 240 880 240 {lab=CKD}
C {devices/lab_pin.sym} 880 100 0 0 {name=l_MUP2_G sig_type=std_logic lab=CKD}
C {devices/lab_pin.sym} 880 340 0 0 {name=l_MUN2_G sig_type=std_logic lab=Q}
N 320 130 320 170 {lab=UPN}
N 920 130 920 170 {lab=UPN}
N 320 170 920 170 {lab=UPN}
N 920 170 920 210 {lab=UPN}
C {devices/lab_wire.sym} 500 170 0 0 {name=l_UPN sig_type=std_logic lab=UPN}
N 920 270 920 310 {lab=UPS}
C {devices/lab_wire.sym} 920 290 0 0 {name=l_UPS sig_type=std_logic lab=UPS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MUP3 W=12 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l_MUP3_B sig_type=std_logic lab=VDD}
T {UP driver into about 120 fF} 1590 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 340 0 0 {name=MUN3 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 340 0 1 {name=l_MUN3_B sig_type=std_logic lab=VSS}
T {UP driver, 2:1 with MUP3} 1590 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MUP4 W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l_MUP4_B sig_type=std_logic lab=VDD}
T {UPB predriver, fanout 4} 2190 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 340 0 0 {name=MUN4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 340 0 1 {name=l_MUN4_B sig_type=std_logic lab=VSS}
T {UPB predriver, 2:1} 2190 350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 100 0 0 {name=MUP5 W=24 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l_MUP5_B sig_type=std_logic lab=VDD}
T {UPB driver into about 270 fF} 2790 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 340 0 0 {name=MUN5 W=12 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 340 0 1 {name=l_MUN5_B sig_type=std_logic lab=VSS}
T {UPB driver, 2:1} 2790 350 0 0 0.15 0.15 {}
N 920 170 1480 170 {lab=UPN}
N 1480 170 2080 170 {lab=UPN}
N 1480 100 1480 170 {lab=UPN}
N 1480 170 1480 340 {lab=UPN}
N 2080 100 2080 170 {lab=UPN}
N 2080 170 2080 340 {lab=UPN}
N 2680 100 2680 220 {lab=UPI}
N 2680 220 2680 340 {lab=UPI}
N 1520 130 1520 220 {lab=UP}
N 1520 220 1520 310 {lab=UP}
N 1520 220 1620 220 {lab=UP}
C {devices/opin.sym} 1620 220 0 0 {name=p4 lab=UP}
N 2120 130 2120 220 {lab=UPI}
N 2120 220 2120 310 {lab=UPI}
N 2120 220 2680 220 {lab=UPI}
C {devices/lab_wire.sym} 2300 220 0 0 {name=l_UPI sig_type=std_logic lab=UPI}
N 2720 130 2720 220 {lab=UPB}
N 2720 220 2720 310 {lab=UPB}
N 2720 220 2860 220 {lab=UPB}
C {devices/opin.sym} 2860 220 0 0 {name=p5 lab=UPB}
N 100 0 320 0 {lab=VDD}
N 320 0 920 0 {lab=VDD}
N 920 0 1520 0 {lab=VDD}
N 1520 0 2120 0 {lab=VDD}
N 2120 0 2720 0 {lab=VDD}
N 2720 0 2740 0 {lab=VDD}
N 320 0 320 70 {lab=VDD}
N 920 0 920 70 {lab=VDD}
N 1520 0 1520 70 {lab=VDD}
N 2120 0 2120 70 {lab=VDD}
N 2720 0 2720 70 {lab=VDD}
N 100 460 920 460 {lab=VSS}
N 920 460 1520 460 {lab=VSS}
N 1520 460 2120 460 {lab=VSS}
N 2120 460 2720 460 {lab=VSS}
N 2720 460 2740 460 {lab=VSS}
N 920 370 920 460 {lab=VSS}
N 1520 370 1520 460 {lab=VSS}
N 2120 370 2120 460 {lab=VSS}
N 2720 370 2720 460 {lab=VSS}
C {devices/lab_pin.sym} 100 700 0 0 {name=l_vdd_700 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1160 0 0 {name=l_vss_700 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MDP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 800 0 1 {name=l_MDP1_B sig_type=std_logic lab=VDD}
T {NAND of QB and CKD, matches MUP1} 390 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MDP2 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 800 0 1 {name=l_MDP2_B sig_type=std_logic lab=VDD}
T {matches MUP2} 990 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 940 0 0 {name=MDN1 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 940 0 1 {name=l_MDN1_B sig_type=std_logic lab=VSS}
T {matches MUN1} 990 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MDN2 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l_MDN2_B sig_type=std_logic lab=VSS}
T {matches MUN2} 990 1050 0 0 0.15 0.15 {}
C {devices/ipin.sym} 100 800 0 0 {name=p2 lab=QB}
N 100 800 280 800 {lab=QB}
C {devices/lab_pin.sym} 880 940 0 0 {name=l_MDN1_G sig_type=std_logic lab=CKD}
C {devices/lab_pin.sym} 880 800 0 0 {name=l_MDP2_G sig_type=std_logic lab=CKD}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l_MDN2_G sig_type=std_logic lab=QB}
N 320 830 320 870 {lab=DNN}
N 920 830 920 870 {lab=DNN}
N 320 870 920 870 {lab=DNN}
N 920 870 920 910 {lab=DNN}
C {devices/lab_wire.sym} 500 870 0 0 {name=l_DNN sig_type=std_logic lab=DNN}
N 920 970 920 1010 {lab=DNS}
C {devices/lab_wire.sym} 920 990 0 0 {name=l_DNS sig_type=std_logic lab=DNS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MDP3 W=12 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l_MDP3_B sig_type=std_logic lab=VDD}
T {matches MUP3} 1590 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1040 0 0 {name=MDN3 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l_MDN3_B sig_type=std_logic lab=VSS}
T {matches MUN3} 1590 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MDP4 W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l_MDP4_B sig_type=std_logic lab=VDD}
T {matches MUP4} 2190 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=MDN4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l_MDN4_B sig_type=std_logic lab=VSS}
T {matches MUN4} 2190 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 800 0 0 {name=MDP5 W=24 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l_MDP5_B sig_type=std_logic lab=VDD}
T {matches MUP5} 2790 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1040 0 0 {name=MDN5 W=12 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 1040 0 1 {name=l_MDN5_B sig_type=std_logic lab=VSS}
T {matches MUN5} 2790 1050 0 0 0.15 0.15 {}
N 920 870 1480 870 {lab=DNN}
N 1480 870 2080 870 {lab=DNN}
N 1480 800 1480 870 {lab=DNN}
N 1480 870 1480 1040 {lab=DNN}
N 2080 800 2080 870 {lab=DNN}
N 2080 870 2080 1040 {lab=DNN}
N 2680 800 2680 920 {lab=DNI}
N 2680 920 2680 1040 {lab=DNI}
N 1520 830 1520 920 {lab=DN}
N 1520 920 1520 1010 {lab=DN}
N 1520 920 1620 920 {lab=DN}
C {devices/opin.sym} 1620 920 0 0 {name=p6 lab=DN}
N 2120 830 2120 920 {lab=DNI}
N 2120 920 2120 1010 {lab=DNI}
N 2120 920 2680 920 {lab=DNI}
C {devices/lab_wire.sym} 2300 920 0 0 {name=l_DNI sig_type=std_logic lab=DNI}
N 2720 830 2720 920 {lab=DNB}
N 2720 920 2720 1010 {lab=DNB}
N 2720 920 2860 920 {lab=DNB}
C {devices/opin.sym} 2860 920 0 0 {name=p7 lab=DNB}
N 100 700 320 700 {lab=VDD}
N 320 700 920 700 {lab=VDD}
N 920 700 1520 700 {lab=VDD}
N 1520 700 2120 700 {lab=VDD}
N 2120 700 2720 700 {lab=VDD}
N 2720 700 2740 700 {lab=VDD}
N 320 700 320 770 {lab=VDD}
N 920 700 920 770 {lab=VDD}
N 1520 700 1520 770 {lab=VDD}
N 2120 700 2120 770 {lab=VDD}
N 2720 700 2720 770 {lab=VDD}
N 100 1160 920 1160 {lab=VSS}
N 920 1160 1520 1160 {lab=VSS}
N 1520 1160 2120 1160 {lab=VSS}
N 2120 1160 2720 1160 {lab=VSS}
N 2720 1160 2740 1160 {lab=VSS}
N 920 1070 920 1160 {lab=VSS}
N 1520 1070 1520 1160 {lab=VSS}
N 2120 1070 2120 1160 {lab=VSS}
N 2720 1070 2720 1160 {lab=VSS}
C {devices/lab_pin.sym} 100 1400 0 0 {name=l_vdd_1400 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1860 0 0 {name=l_vss_1400 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MAP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1500 0 1 {name=l_MAP1_B sig_type=std_logic lab=VDD}
T {NAND of Q and DPGP, minimum size} 390 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1500 0 0 {name=MAP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l_MAP2_B sig_type=std_logic lab=VDD}
T {NAND, minimum size} 990 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1640 0 0 {name=MAN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1640 0 1 {name=l_MAN1_B sig_type=std_logic lab=VSS}
T {NAND, minimum size} 990 1650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1740 0 0 {name=MAN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1740 0 1 {name=l_MAN2_B sig_type=std_logic lab=VSS}
T {NAND, minimum size} 990 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l_MAP1_G sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l_MAP2_G sig_type=std_logic lab=DPGP}
C {devices/lab_pin.sym} 880 1640 0 0 {name=l_MAN1_G sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 880 1740 0 0 {name=l_MAN2_G sig_type=std_logic lab=DPGP}
N 320 1530 320 1570 {lab=PA}
N 920 1530 920 1570 {lab=PA}
N 320 1570 920 1570 {lab=PA}
N 920 1570 920 1610 {lab=PA}
C {devices/lab_wire.sym} 500 1570 0 0 {name=l_PA sig_type=std_logic lab=PA}
N 920 1670 920 1710 {lab=PAS}
C {devices/lab_wire.sym} 920 1690 0 0 {name=l_PAS sig_type=std_logic lab=PAS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MAP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l_MAP3_B sig_type=std_logic lab=VDD}
T {DNGP driver, one small NMOS switch gate} 1590 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1740 0 0 {name=MAN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1740 0 1 {name=l_MAN3_B sig_type=std_logic lab=VSS}
T {DNGP driver} 1590 1750 0 0 0.15 0.15 {}
N 920 1570 1480 1570 {lab=PA}
N 1480 1500 1480 1570 {lab=PA}
N 1480 1570 1480 1740 {lab=PA}
N 1520 1530 1520 1620 {lab=DNGP}
N 1520 1620 1520 1710 {lab=DNGP}
N 1520 1620 1980 1620 {lab=DNGP}
N 1980 1620 1980 1600 {lab=DNGP}
N 1980 1600 2080 1600 {lab=DNGP}
C {devices/opin.sym} 1980 1700 0 0 {name=p8 lab=DNGP}
N 1980 1620 1980 1700 {lab=DNGP}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1500 0 0 {name=MBP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l_MBP1_B sig_type=std_logic lab=VDD}
T {NOR of Q and DNGP, PMOS stack doubled} 2190 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1600 0 0 {name=MBP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l_MBP2_B sig_type=std_logic lab=VDD}
T {NOR, PMOS stack doubled} 2190 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1740 0 0 {name=MBN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1740 0 1 {name=l_MBN1_B sig_type=std_logic lab=VSS}
T {NOR, minimum NMOS} 2190 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1740 0 0 {name=MBN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1740 0 1 {name=l_MBN2_B sig_type=std_logic lab=VSS}
T {NOR, minimum NMOS} 2490 1750 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l_MBP1_G sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2080 1740 0 0 {name=l_MBN1_G sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2380 1740 0 0 {name=l_MBN2_G sig_type=std_logic lab=DNGP}
N 2120 1530 2120 1570 {lab=PBS}
C {devices/lab_wire.sym} 2120 1550 0 0 {name=l_PBS sig_type=std_logic lab=PBS}
N 2120 1630 2120 1660 {lab=PB}
N 2120 1660 2120 1710 {lab=PB}
N 2120 1660 2420 1660 {lab=PB}
N 2420 1660 2420 1710 {lab=PB}
C {devices/lab_wire.sym} 2260 1660 0 0 {name=l_PB sig_type=std_logic lab=PB}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1500 0 0 {name=MBP3 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1500 0 1 {name=l_MBP3_B sig_type=std_logic lab=VDD}
T {DPGP driver, one small PMOS switch gate} 3090 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1740 0 0 {name=MBN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1740 0 1 {name=l_MBN3_B sig_type=std_logic lab=VSS}
T {DPGP driver} 3090 1750 0 0 0.15 0.15 {}
N 2420 1660 2980 1660 {lab=PB}
N 2980 1500 2980 1660 {lab=PB}
N 2980 1660 2980 1740 {lab=PB}
N 3020 1530 3020 1620 {lab=DPGP}
N 3020 1620 3020 1710 {lab=DPGP}
N 3020 1620 3160 1620 {lab=DPGP}
C {devices/opin.sym} 3160 1620 0 0 {name=p9 lab=DPGP}
N 100 1400 320 1400 {lab=VDD}
N 320 1400 920 1400 {lab=VDD}
N 920 1400 1520 1400 {lab=VDD}
N 1520 1400 2120 1400 {lab=VDD}
N 2120 1400 3020 1400 {lab=VDD}
N 3020 1400 3040 1400 {lab=VDD}
N 320 1400 320 1470 {lab=VDD}
N 920 1400 920 1470 {lab=VDD}
N 1520 1400 1520 1470 {lab=VDD}
N 2120 1400 2120 1470 {lab=VDD}
N 3020 1400 3020 1470 {lab=VDD}
N 100 1860 920 1860 {lab=VSS}
N 920 1860 1520 1860 {lab=VSS}
N 1520 1860 2120 1860 {lab=VSS}
N 2120 1860 2420 1860 {lab=VSS}
N 2420 1860 3020 1860 {lab=VSS}
N 3020 1860 3040 1860 {lab=VSS}
N 920 1770 920 1860 {lab=VSS}
N 1520 1770 1520 1860 {lab=VSS}
N 2120 1770 2120 1860 {lab=VSS}
N 2420 1770 2420 1860 {lab=VSS}
N 3020 1770 3020 1860 {lab=VSS}
C {devices/lab_pin.sym} 100 2100 0 0 {name=l_vdd_2100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 2560 0 0 {name=l_vss_2100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 2200 0 0 {name=MCP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2200 0 1 {name=l_MCP1_B sig_type=std_logic lab=VDD}
T {NAND of QB and DPGN, matches MAP1} 390 2210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2200 0 0 {name=MCP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l_MCP2_B sig_type=std_logic lab=VDD}
T {matches MAP2} 990 2210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2340 0 0 {name=MCN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2340 0 1 {name=l_MCN1_B sig_type=std_logic lab=VSS}
T {matches MAN1} 990 2350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2440 0 0 {name=MCN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2440 0 1 {name=l_MCN2_B sig_type=std_logic lab=VSS}
T {matches MAN2} 990 2450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l_MCP1_G sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l_MCP2_G sig_type=std_logic lab=DPGN}
C {devices/lab_pin.sym} 880 2340 0 0 {name=l_MCN1_G sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 880 2440 0 0 {name=l_MCN2_G sig_type=std_logic lab=DPGN}
N 320 2230 320 2270 {lab=NA}
N 920 2230 920 2270 {lab=NA}
N 320 2270 920 2270 {lab=NA}
N 920 2270 920 2310 {lab=NA}
C {devices/lab_wire.sym} 500 2270 0 0 {name=l_NA sig_type=std_logic lab=NA}
N 920 2370 920 2410 {lab=NAS}
C {devices/lab_wire.sym} 920 2390 0 0 {name=l_NAS sig_type=std_logic lab=NAS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2200 0 0 {name=MCP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 2200 0 1 {name=l_MCP3_B sig_type=std_logic lab=VDD}
T {matches MAP3} 1590 2210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2440 0 0 {name=MCN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 2440 0 1 {name=l_MCN3_B sig_type=std_logic lab=VSS}
T {matches MAN3} 1590 2450 0 0 0.15 0.15 {}
N 920 2270 1480 2270 {lab=NA}
N 1480 2200 1480 2270 {lab=NA}
N 1480 2270 1480 2440 {lab=NA}
N 1520 2230 1520 2320 {lab=DNGN}
N 1520 2320 1520 2410 {lab=DNGN}
N 1520 2320 1980 2320 {lab=DNGN}
N 1980 2320 1980 2300 {lab=DNGN}
N 1980 2300 2080 2300 {lab=DNGN}
C {devices/opin.sym} 1980 2400 0 0 {name=p10 lab=DNGN}
N 1980 2320 1980 2400 {lab=DNGN}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2200 0 0 {name=MEP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 2200 0 1 {name=l_MEP1_B sig_type=std_logic lab=VDD}
T {NOR of QB and DNGN, matches MBP1} 2190 2210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2300 0 0 {name=MEP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 2300 0 1 {name=l_MEP2_B sig_type=std_logic lab=VDD}
T {matches MBP2} 2190 2310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2440 0 0 {name=MEN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 2440 0 1 {name=l_MEN1_B sig_type=std_logic lab=VSS}
T {matches MBN1} 2190 2450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2440 0 0 {name=MEN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 2440 0 1 {name=l_MEN2_B sig_type=std_logic lab=VSS}
T {matches MBN2} 2490 2450 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l_MEP1_G sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2080 2440 0 0 {name=l_MEN1_G sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 2380 2440 0 0 {name=l_MEN2_G sig_type=std_logic lab=DNGN}
N 2120 2230 2120 2270 {lab=NBS}
C {devices/lab_wire.sym} 2120 2250 0 0 {name=l_NBS sig_type=std_logic lab=NBS}
N 2120 2330 2120 2360 {lab=NB}
N 2120 2360 2120 2410 {lab=NB}
N 2120 2360 2420 2360 {lab=NB}
N 2420 2360 2420 2410 {lab=NB}
C {devices/lab_wire.sym} 2260 2360 0 0 {name=l_NB sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2200 0 0 {name=MEP3 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 2200 0 1 {name=l_MEP3_B sig_type=std_logic lab=VDD}
T {matches MBP3} 3090 2210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2440 0 0 {name=MEN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 2440 0 1 {name=l_MEN3_B sig_type=std_logic lab=VSS}
T {matches MBN3} 3090 2450 0 0 0.15 0.15 {}
N 2420 2360 2980 2360 {lab=NB}
N 2980 2200 2980 2360 {lab=NB}
N 2980 2360 2980 2440 {lab=NB}
N 3020 2230 3020 2320 {lab=DPGN}
N 3020 2320 3020 2410 {lab=DPGN}
N 3020 2320 3160 2320 {lab=DPGN}
C {devices/opin.sym} 3160 2320 0 0 {name=p11 lab=DPGN}
N 100 2100 320 2100 {lab=VDD}
N 320 2100 920 2100 {lab=VDD}
N 920 2100 1520 2100 {lab=VDD}
N 1520 2100 2120 2100 {lab=VDD}
N 2120 2100 3020 2100 {lab=VDD}
N 3020 2100 3040 2100 {lab=VDD}
N 320 2100 320 2170 {lab=VDD}
N 920 2100 920 2170 {lab=VDD}
N 1520 2100 1520 2170 {lab=VDD}
N 2120 2100 2120 2170 {lab=VDD}
N 3020 2100 3020 2170 {lab=VDD}
N 100 2560 920 2560 {lab=VSS}
N 920 2560 1520 2560 {lab=VSS}
N 1520 2560 2120 2560 {lab=VSS}
N 2120 2560 2420 2560 {lab=VSS}
N 2420 2560 3020 2560 {lab=VSS}
N 3020 2560 3040 2560 {lab=VSS}
N 920 2470 920 2560 {lab=VSS}
N 1520 2470 1520 2560 {lab=VSS}
N 2120 2470 2120 2560 {lab=VSS}
N 2420 2470 2420 2560 {lab=VSS}
N 3020 2470 3020 2560 {lab=VSS}
