v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MUP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l_MUP1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_MUP1_G sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_MUP1_D sig_type=std_logic lab=UPN}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_MUP1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MUP2 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 170 0 1 {name=l_MUP2_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 200 0 0 {name=l_MUP2_G sig_type=std_logic lab=CKD}
C {devices/lab_pin.sym} 640 230 0 1 {name=l_MUP2_D sig_type=std_logic lab=UPN}
C {devices/lab_pin.sym} 640 200 0 1 {name=l_MUP2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MUN1 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l_MUN1_D sig_type=std_logic lab=UPN}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_MUN1_G sig_type=std_logic lab=CKD}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l_MUN1_S sig_type=std_logic lab=UPS}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l_MUN1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=MUN2 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l_MUN2_D sig_type=std_logic lab=UPS}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l_MUN2_G sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l_MUN2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l_MUN2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MUP3 W=12 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MUP3_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 360 0 0 {name=l_MUP3_G sig_type=std_logic lab=UPN}
C {devices/lab_pin.sym} 220 390 0 1 {name=l_MUP3_D sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 220 360 0 1 {name=l_MUP3_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=MUN3 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 330 0 1 {name=l_MUN3_D sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 600 360 0 0 {name=l_MUN3_G sig_type=std_logic lab=UPN}
C {devices/lab_pin.sym} 640 390 0 1 {name=l_MUN3_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 360 0 1 {name=l_MUN3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=MUP4 W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l_MUP4_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l_MUP4_G sig_type=std_logic lab=UPN}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l_MUP4_D sig_type=std_logic lab=UPI}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l_MUP4_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 360 0 0 {name=MUN4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 330 0 1 {name=l_MUN4_D sig_type=std_logic lab=UPI}
C {devices/lab_pin.sym} 1440 360 0 0 {name=l_MUN4_G sig_type=std_logic lab=UPN}
C {devices/lab_pin.sym} 1480 390 0 1 {name=l_MUN4_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 360 0 1 {name=l_MUN4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=MUP5 W=24 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 490 0 1 {name=l_MUP5_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 520 0 0 {name=l_MUP5_G sig_type=std_logic lab=UPI}
C {devices/lab_pin.sym} 220 550 0 1 {name=l_MUP5_D sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 220 520 0 1 {name=l_MUP5_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=MUN5 W=12 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 490 0 1 {name=l_MUN5_D sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 600 520 0 0 {name=l_MUN5_G sig_type=std_logic lab=UPI}
C {devices/lab_pin.sym} 640 550 0 1 {name=l_MUN5_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 520 0 1 {name=l_MUN5_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=MDP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l_MDP1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l_MDP1_G sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l_MDP1_D sig_type=std_logic lab=DNN}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l_MDP1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 520 0 0 {name=MDP2 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l_MDP2_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l_MDP2_G sig_type=std_logic lab=CKD}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l_MDP2_D sig_type=std_logic lab=DNN}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l_MDP2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MDN1 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 650 0 1 {name=l_MDN1_D sig_type=std_logic lab=DNN}
C {devices/lab_pin.sym} 180 680 0 0 {name=l_MDN1_G sig_type=std_logic lab=CKD}
C {devices/lab_pin.sym} 220 710 0 1 {name=l_MDN1_S sig_type=std_logic lab=DNS}
C {devices/lab_pin.sym} 220 680 0 1 {name=l_MDN1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 680 0 0 {name=MDN2 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 650 0 1 {name=l_MDN2_D sig_type=std_logic lab=DNS}
C {devices/lab_pin.sym} 600 680 0 0 {name=l_MDN2_G sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 640 710 0 1 {name=l_MDN2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 680 0 1 {name=l_MDN2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 680 0 0 {name=MDP3 W=12 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l_MDP3_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l_MDP3_G sig_type=std_logic lab=DNN}
C {devices/lab_pin.sym} 1060 710 0 1 {name=l_MDP3_D sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1060 680 0 1 {name=l_MDP3_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 680 0 0 {name=MDN3 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 650 0 1 {name=l_MDN3_D sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1440 680 0 0 {name=l_MDN3_G sig_type=std_logic lab=DNN}
C {devices/lab_pin.sym} 1480 710 0 1 {name=l_MDN3_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 680 0 1 {name=l_MDN3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 840 0 0 {name=MDP4 W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 810 0 1 {name=l_MDP4_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 840 0 0 {name=l_MDP4_G sig_type=std_logic lab=DNN}
C {devices/lab_pin.sym} 220 870 0 1 {name=l_MDP4_D sig_type=std_logic lab=DNI}
C {devices/lab_pin.sym} 220 840 0 1 {name=l_MDP4_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 840 0 0 {name=MDN4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 810 0 1 {name=l_MDN4_D sig_type=std_logic lab=DNI}
C {devices/lab_pin.sym} 600 840 0 0 {name=l_MDN4_G sig_type=std_logic lab=DNN}
C {devices/lab_pin.sym} 640 870 0 1 {name=l_MDN4_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 840 0 1 {name=l_MDN4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 840 0 0 {name=MDP5 W=24 L=0.15 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l_MDP5_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l_MDP5_G sig_type=std_logic lab=DNI}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l_MDP5_D sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l_MDP5_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 840 0 0 {name=MDN5 W=12 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 810 0 1 {name=l_MDN5_D sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 1440 840 0 0 {name=l_MDN5_G sig_type=std_logic lab=DNI}
C {devices/lab_pin.sym} 1480 870 0 1 {name=l_MDN5_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 840 0 1 {name=l_MDN5_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MAP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 970 0 1 {name=l_MAP1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l_MAP1_G sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l_MAP1_D sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l_MAP1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 1000 0 0 {name=MAP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 970 0 1 {name=l_MAP2_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l_MAP2_G sig_type=std_logic lab=DPGP}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l_MAP2_D sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 640 1000 0 1 {name=l_MAP2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1000 0 0 {name=MAN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l_MAN1_D sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l_MAN1_G sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1060 1030 0 1 {name=l_MAN1_S sig_type=std_logic lab=PAS}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l_MAN1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1000 0 0 {name=MAN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 970 0 1 {name=l_MAN2_D sig_type=std_logic lab=PAS}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l_MAN2_G sig_type=std_logic lab=DPGP}
C {devices/lab_pin.sym} 1480 1030 0 1 {name=l_MAN2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1000 0 1 {name=l_MAN2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1160 0 0 {name=MAP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l_MAP3_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1160 0 0 {name=l_MAP3_G sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l_MAP3_D sig_type=std_logic lab=DNGP}
C {devices/lab_pin.sym} 220 1160 0 1 {name=l_MAP3_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1160 0 0 {name=MAN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 1130 0 1 {name=l_MAN3_D sig_type=std_logic lab=DNGP}
C {devices/lab_pin.sym} 600 1160 0 0 {name=l_MAN3_G sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 640 1190 0 1 {name=l_MAN3_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1160 0 1 {name=l_MAN3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1160 0 0 {name=MBP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l_MBP1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1160 0 0 {name=l_MBP1_G sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1060 1190 0 1 {name=l_MBP1_D sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 1060 1160 0 1 {name=l_MBP1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1160 0 0 {name=MBP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 1130 0 1 {name=l_MBP2_S sig_type=std_logic lab=PBS}
C {devices/lab_pin.sym} 1440 1160 0 0 {name=l_MBP2_G sig_type=std_logic lab=DNGP}
C {devices/lab_pin.sym} 1480 1190 0 1 {name=l_MBP2_D sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1480 1160 0 1 {name=l_MBP2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1320 0 0 {name=MBN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1290 0 1 {name=l_MBN1_D sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l_MBN1_G sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l_MBN1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1320 0 1 {name=l_MBN1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1320 0 0 {name=MBN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 1290 0 1 {name=l_MBN2_D sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 600 1320 0 0 {name=l_MBN2_G sig_type=std_logic lab=DNGP}
C {devices/lab_pin.sym} 640 1350 0 1 {name=l_MBN2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1320 0 1 {name=l_MBN2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=MBP3 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1290 0 1 {name=l_MBP3_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l_MBP3_G sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1060 1350 0 1 {name=l_MBP3_D sig_type=std_logic lab=DPGP}
C {devices/lab_pin.sym} 1060 1320 0 1 {name=l_MBP3_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1320 0 0 {name=MBN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 1290 0 1 {name=l_MBN3_D sig_type=std_logic lab=DPGP}
C {devices/lab_pin.sym} 1440 1320 0 0 {name=l_MBN3_G sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1480 1350 0 1 {name=l_MBN3_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1320 0 1 {name=l_MBN3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1480 0 0 {name=MCP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1450 0 1 {name=l_MCP1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1480 0 0 {name=l_MCP1_G sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 220 1510 0 1 {name=l_MCP1_D sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 220 1480 0 1 {name=l_MCP1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 1480 0 0 {name=MCP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 1450 0 1 {name=l_MCP2_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 1480 0 0 {name=l_MCP2_G sig_type=std_logic lab=DPGN}
C {devices/lab_pin.sym} 640 1510 0 1 {name=l_MCP2_D sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 640 1480 0 1 {name=l_MCP2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1480 0 0 {name=MCN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1450 0 1 {name=l_MCN1_D sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1020 1480 0 0 {name=l_MCN1_G sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1060 1510 0 1 {name=l_MCN1_S sig_type=std_logic lab=NAS}
C {devices/lab_pin.sym} 1060 1480 0 1 {name=l_MCN1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1480 0 0 {name=MCN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 1450 0 1 {name=l_MCN2_D sig_type=std_logic lab=NAS}
C {devices/lab_pin.sym} 1440 1480 0 0 {name=l_MCN2_G sig_type=std_logic lab=DPGN}
C {devices/lab_pin.sym} 1480 1510 0 1 {name=l_MCN2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1480 0 1 {name=l_MCN2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1640 0 0 {name=MCP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1610 0 1 {name=l_MCP3_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l_MCP3_G sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l_MCP3_D sig_type=std_logic lab=DNGN}
C {devices/lab_pin.sym} 220 1640 0 1 {name=l_MCP3_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1640 0 0 {name=MCN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 1610 0 1 {name=l_MCN3_D sig_type=std_logic lab=DNGN}
C {devices/lab_pin.sym} 600 1640 0 0 {name=l_MCN3_G sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 640 1670 0 1 {name=l_MCN3_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1640 0 1 {name=l_MCN3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1640 0 0 {name=MEP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1610 0 1 {name=l_MEP1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1640 0 0 {name=l_MEP1_G sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1060 1670 0 1 {name=l_MEP1_D sig_type=std_logic lab=NBS}
C {devices/lab_pin.sym} 1060 1640 0 1 {name=l_MEP1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1640 0 0 {name=MEP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 1610 0 1 {name=l_MEP2_S sig_type=std_logic lab=NBS}
C {devices/lab_pin.sym} 1440 1640 0 0 {name=l_MEP2_G sig_type=std_logic lab=DNGN}
C {devices/lab_pin.sym} 1480 1670 0 1 {name=l_MEP2_D sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1480 1640 0 1 {name=l_MEP2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MEN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l_MEN1_D sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l_MEN1_G sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l_MEN1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l_MEN1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1800 0 0 {name=MEN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 1770 0 1 {name=l_MEN2_D sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 600 1800 0 0 {name=l_MEN2_G sig_type=std_logic lab=DNGN}
C {devices/lab_pin.sym} 640 1830 0 1 {name=l_MEN2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1800 0 1 {name=l_MEN2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=MEP3 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 1770 0 1 {name=l_MEP3_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l_MEP3_G sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1060 1830 0 1 {name=l_MEP3_D sig_type=std_logic lab=DPGN}
C {devices/lab_pin.sym} 1060 1800 0 1 {name=l_MEP3_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1800 0 0 {name=MEN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 1770 0 1 {name=l_MEN3_D sig_type=std_logic lab=DPGN}
C {devices/lab_pin.sym} 1440 1800 0 0 {name=l_MEN3_G sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1480 1830 0 1 {name=l_MEN3_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 1800 0 1 {name=l_MEN3_B sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 1960 0 0 {name=CUP m=1 value=50f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 200 1930 0 1 {name=l_CUP_P sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 200 1990 0 1 {name=l_CUP_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 620 1960 0 0 {name=CUPB m=1 value=50f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l_CUPB_P sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 620 1990 0 1 {name=l_CUPB_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1040 1960 0 0 {name=CDN m=1 value=50f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1040 1930 0 1 {name=l_CDN_P sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1040 1990 0 1 {name=l_CDN_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1460 1960 0 0 {name=CDNB m=1 value=50f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1460 1930 0 1 {name=l_CDNB_P sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 1460 1990 0 1 {name=l_CDNB_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 2120 0 0 {name=CNGP m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 200 2090 0 1 {name=l_CNGP_P sig_type=std_logic lab=DNGP}
C {devices/lab_pin.sym} 200 2150 0 1 {name=l_CNGP_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 620 2120 0 0 {name=CPGP m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 620 2090 0 1 {name=l_CPGP_P sig_type=std_logic lab=DPGP}
C {devices/lab_pin.sym} 620 2150 0 1 {name=l_CPGP_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1040 2120 0 0 {name=CNGN m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1040 2090 0 1 {name=l_CNGN_P sig_type=std_logic lab=DNGN}
C {devices/lab_pin.sym} 1040 2150 0 1 {name=l_CNGN_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1460 2120 0 0 {name=CPGN m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1460 2090 0 1 {name=l_CPGN_P sig_type=std_logic lab=DPGN}
C {devices/lab_pin.sym} 1460 2150 0 1 {name=l_CPGN_M sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=Q}
C {devices/ipin.sym} 40 -170 0 0 {name=p2 lab=QB}
C {devices/ipin.sym} 40 -140 0 0 {name=p3 lab=CKD}
C {devices/opin.sym} 40 -110 0 0 {name=p4 lab=UP}
C {devices/opin.sym} 40 -80 0 0 {name=p5 lab=UPB}
C {devices/opin.sym} 40 -50 0 0 {name=p6 lab=DN}
C {devices/opin.sym} 40 -20 0 0 {name=p7 lab=DNB}
C {devices/opin.sym} 40 10 0 0 {name=p8 lab=DNGP}
C {devices/opin.sym} 40 40 0 0 {name=p9 lab=DPGP}
C {devices/opin.sym} 40 70 0 0 {name=p10 lab=DNGN}
C {devices/opin.sym} 40 100 0 0 {name=p11 lab=DPGN}
C {devices/iopin.sym} 40 130 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} 40 160 0 0 {name=p13 lab=VSS}
T {CKD drives the top NMOS of each NAND and its widest PMOS, so both pulse edges come from CKD. Q and QB settle at least 50 ps before CKD rises.} 300 -200 0 0 0.25 0.25 {}
T {The direct-path drivers hold each other off. DNGP rises only once DPGP is high and DPGP falls only once DNGP is low, and the N side works the same way on QB, so no switch pair conducts at once.} 300 -170 0 0 0.25 0.25 {}
T {NAND of Q and CKD, minimum PMOS on Q, which settles early} 260 245 0 0 0.15 0.15 {}
T {8 um PMOS on CKD sets the pulse end} 680 245 0 0 0.15 0.15 {}
T {6 um NMOS on CKD at the top sets the pulse start} 1100 245 0 0 0.15 0.15 {}
T {6 um NMOS on Q, equal to MUN1} 1520 245 0 0 0.15 0.15 {}
T {UP driver into about 120 fF} 260 405 0 0 0.15 0.15 {}
T {UP driver, 2:1 with MUP3} 680 405 0 0 0.15 0.15 {}
T {UPB predriver, fanout 4} 1100 405 0 0 0.15 0.15 {}
T {UPB predriver, 2:1} 1520 405 0 0 0.15 0.15 {}
T {UPB driver into about 270 fF} 260 565 0 0 0.15 0.15 {}
T {UPB driver, 2:1} 680 565 0 0 0.15 0.15 {}
T {NAND of QB and CKD, matches MUP1} 1100 565 0 0 0.15 0.15 {}
T {matches MUP2} 1520 565 0 0 0.15 0.15 {}
T {matches MUN1} 260 725 0 0 0.15 0.15 {}
T {matches MUN2} 680 725 0 0 0.15 0.15 {}
T {matches MUP3} 1100 725 0 0 0.15 0.15 {}
T {matches MUN3} 1520 725 0 0 0.15 0.15 {}
T {matches MUP4} 260 885 0 0 0.15 0.15 {}
T {matches MUN4} 680 885 0 0 0.15 0.15 {}
T {matches MUP5} 1100 885 0 0 0.15 0.15 {}
T {matches MUN5} 1520 885 0 0 0.15 0.15 {}
T {NAND of Q and DPGP, minimum size} 260 1045 0 0 0.15 0.15 {}
T {NAND, minimum size} 680 1045 0 0 0.15 0.15 {}
T {NAND, minimum size} 1100 1045 0 0 0.15 0.15 {}
T {NAND, minimum size} 1520 1045 0 0 0.15 0.15 {}
T {DNGP driver, one small NMOS switch gate} 260 1205 0 0 0.15 0.15 {}
T {DNGP driver} 680 1205 0 0 0.15 0.15 {}
T {NOR of Q and DNGP, PMOS stack doubled} 1100 1205 0 0 0.15 0.15 {}
T {NOR, PMOS stack doubled} 1520 1205 0 0 0.15 0.15 {}
T {NOR, minimum NMOS} 260 1365 0 0 0.15 0.15 {}
T {NOR, minimum NMOS} 680 1365 0 0 0.15 0.15 {}
T {DPGP driver, one small PMOS switch gate} 1100 1365 0 0 0.15 0.15 {}
T {DPGP driver} 1520 1365 0 0 0.15 0.15 {}
T {NAND of QB and DPGN, matches MAP1} 260 1525 0 0 0.15 0.15 {}
T {matches MAP2} 680 1525 0 0 0.15 0.15 {}
T {matches MAN1} 1100 1525 0 0 0.15 0.15 {}
T {matches MAN2} 1520 1525 0 0 0.15 0.15 {}
T {matches MAP3} 260 1685 0 0 0.15 0.15 {}
T {matches MAN3} 680 1685 0 0 0.15 0.15 {}
T {NOR of QB and DNGN, matches MBP1} 1100 1685 0 0 0.15 0.15 {}
T {matches MBP2} 1520 1685 0 0 0.15 0.15 {}
T {matches MBN1} 260 1845 0 0 0.15 0.15 {}
T {matches MBN2} 680 1845 0 0 0.15 0.15 {}
T {matches MBP3} 1100 1845 0 0 0.15 0.15 {}
T {matches MBN3} 1520 1845 0 0 0.15 0.15 {}
T {wire estimate} 260 2005 0 0 0.15 0.15 {}
T {wire estimate} 680 2005 0 0 0.15 0.15 {}
T {wire estimate} 1100 2005 0 0 0.15 0.15 {}
T {wire estimate} 1520 2005 0 0 0.15 0.15 {}
T {wire estimate} 260 2165 0 0 0.15 0.15 {}
T {wire estimate} 680 2165 0 0 0.15 0.15 {}
T {wire estimate} 1100 2165 0 0 0.15 0.15 {}
T {wire estimate} 1520 2165 0 0 0.15 0.15 {}
