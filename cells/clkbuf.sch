v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP0 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l_MP0_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_MP0_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_MP0_D sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_MP0_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=MN0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 170 0 1 {name=l_MN0_D sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 600 200 0 0 {name=l_MN0_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 640 230 0 1 {name=l_MN0_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 200 0 1 {name=l_MN0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPC W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l_MPC_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_MPC_G sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l_MPC_D sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l_MPC_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=MNC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l_MNC_D sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l_MNC_G sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l_MNC_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l_MNC_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MPT W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MPT_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 360 0 0 {name=l_MPT_G sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 220 390 0 1 {name=l_MPT_D sig_type=std_logic lab=CKT}
C {devices/lab_pin.sym} 220 360 0 1 {name=l_MPT_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=MNT W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 330 0 1 {name=l_MNT_D sig_type=std_logic lab=CKT}
C {devices/lab_pin.sym} 600 360 0 0 {name=l_MNT_G sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 640 390 0 1 {name=l_MNT_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 360 0 1 {name=l_MNT_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=MPR1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l_MPR1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l_MPR1_G sig_type=std_logic lab=CKT}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l_MPR1_D sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l_MPR1_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 360 0 0 {name=MPR2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 330 0 1 {name=l_MPR2_S sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1440 360 0 0 {name=l_MPR2_G sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 390 0 1 {name=l_MPR2_D sig_type=std_logic lab=YR}
C {devices/lab_pin.sym} 1480 360 0 1 {name=l_MPR2_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MNR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 490 0 1 {name=l_MNR_D sig_type=std_logic lab=YR}
C {devices/lab_pin.sym} 180 520 0 0 {name=l_MNR_G sig_type=std_logic lab=CKT}
C {devices/lab_pin.sym} 220 550 0 1 {name=l_MNR_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 520 0 1 {name=l_MNR_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=MPZ W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 490 0 1 {name=l_MPZ_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 520 0 0 {name=l_MPZ_G sig_type=std_logic lab=YR}
C {devices/lab_pin.sym} 640 550 0 1 {name=l_MPZ_D sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 640 520 0 1 {name=l_MPZ_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MNZ W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l_MNZ_D sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l_MNZ_G sig_type=std_logic lab=YR}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l_MNZ_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l_MNZ_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 520 0 0 {name=MPQ W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l_MPQ_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l_MPQ_G sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l_MPQ_D sig_type=std_logic lab=QR}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l_MPQ_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MNQ W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 650 0 1 {name=l_MNQ_D sig_type=std_logic lab=QR}
C {devices/lab_pin.sym} 180 680 0 0 {name=l_MNQ_G sig_type=std_logic lab=ZR}
C {devices/lab_pin.sym} 220 710 0 1 {name=l_MNQ_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 680 0 1 {name=l_MNQ_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 680 0 0 {name=MPA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 650 0 1 {name=l_MPA_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 680 0 0 {name=l_MPA_G sig_type=std_logic lab=QR}
C {devices/lab_pin.sym} 640 710 0 1 {name=l_MPA_D sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 640 680 0 1 {name=l_MPA_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 680 0 0 {name=MNA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l_MNA_D sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l_MNA_G sig_type=std_logic lab=QR}
C {devices/lab_pin.sym} 1060 710 0 1 {name=l_MNA_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 680 0 1 {name=l_MNA_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 680 0 0 {name=MPB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 650 0 1 {name=l_MPB_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 680 0 0 {name=l_MPB_G sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1480 710 0 1 {name=l_MPB_D sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1480 680 0 1 {name=l_MPB_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=MNB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 810 0 1 {name=l_MNB_D sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 180 840 0 0 {name=l_MNB_G sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 220 870 0 1 {name=l_MNB_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 840 0 1 {name=l_MNB_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 840 0 0 {name=MPM W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 810 0 1 {name=l_MPM_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 840 0 0 {name=l_MPM_G sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 640 870 0 1 {name=l_MPM_D sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 640 840 0 1 {name=l_MPM_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 840 0 0 {name=MNM W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l_MNM_D sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l_MNM_G sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l_MNM_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l_MNM_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1460 840 0 0 {name=MPD W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 810 0 1 {name=l_MPD_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 840 0 0 {name=l_MPD_G sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 1480 870 0 1 {name=l_MPD_D sig_type=std_logic lab=CKD}
C {devices/lab_pin.sym} 1480 840 0 1 {name=l_MPD_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MND W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 970 0 1 {name=l_MND_D sig_type=std_logic lab=CKD}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l_MND_G sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l_MND_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l_MND_B sig_type=std_logic lab=VSS}
C {devices/capa.sym} 620 1000 0 0 {name=CWC m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 620 970 0 1 {name=l_CWC_P sig_type=std_logic lab=CKC}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l_CWC_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1040 1000 0 0 {name=CWT m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1040 970 0 1 {name=l_CWT_P sig_type=std_logic lab=CKT}
C {devices/lab_pin.sym} 1040 1030 0 1 {name=l_CWT_M sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1460 1000 0 0 {name=CWD m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l_CWD_P sig_type=std_logic lab=CKD}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l_CWD_M sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1160 0 0 {name=MPLQ W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l_MPLQ_D sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1160 0 0 {name=l_MPLQ_G sig_type=std_logic lab=QR}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l_MPLQ_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1160 0 1 {name=l_MPLQ_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1160 0 0 {name=MNLQ W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 1130 0 1 {name=l_MNLQ_D sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 1160 0 0 {name=l_MNLQ_G sig_type=std_logic lab=QR}
C {devices/lab_pin.sym} 640 1190 0 1 {name=l_MNLQ_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 1160 0 1 {name=l_MNLQ_B sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1040 1160 0 0 {name=CWQR m=1 value=7f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1040 1130 0 1 {name=l_CWQR_P sig_type=std_logic lab=QR}
C {devices/lab_pin.sym} 1040 1190 0 1 {name=l_CWQR_M sig_type=std_logic lab=VSS}
T {replica of the Q load, half the PMOS gates that Q drives} 260 1205 0 0 0.15 0.15 {}
T {replica of the Q load, half the NMOS gates that Q drives} 680 1205 0 0 0.15 0.15 {}
T {half the wire on Q} 1100 1205 0 0 0.15 0.15 {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} 40 -170 0 0 {name=p2 lab=CKC}
C {devices/opin.sym} 40 -140 0 0 {name=p3 lab=CKT}
C {devices/opin.sym} 40 -110 0 0 {name=p4 lab=CKD}
C {devices/iopin.sym} 40 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 -50 0 0 {name=p6 lab=VSS}
T {CKD is taken from a replica of the flip-flop on CKT (second stage with its data at 1, third stage, Q driver), so d_clk follows the clock-to-Q over corners. Three more stages cover the QB skew and the 50 ps margin.} 300 -200 0 0 0.25 0.25 {}
T {input inverter, fanout about 4 from the pad} 260 245 0 0 0.15 0.15 {}
T {input inverter, 2:1} 680 245 0 0 0.15 0.15 {}
T {comparator clock into about 35 fF} 1100 245 0 0 0.15 0.15 {}
T {comparator clock, 2:1} 1520 245 0 0 0.15 0.15 {}
T {flip-flop and replica clock into about 40 fF} 260 405 0 0 0.15 0.15 {}
T {flip-flop and replica clock, 2:1} 680 405 0 0 0.15 0.15 {}
T {replica of tspc_dff MP2} 1100 405 0 0 0.15 0.15 {}
T {replica of MP3, data held at 1} 1520 405 0 0 0.15 0.15 {}
T {replica of MN3} 260 565 0 0 0.15 0.15 {}
T {replica third stage, same load on YR} 680 565 0 0 0.15 0.15 {}
T {replica of MN4} 1100 565 0 0 0.15 0.15 {}
T {Q driver replica, half size, with half of the load on Q} 1520 565 0 0 0.15 0.15 {}
T {Q driver replica, 2:1} 260 725 0 0 0.15 0.15 {}
T {margin stage, QB skew plus 50 ps at ff_cold} 680 725 0 0 0.15 0.15 {}
T {margin stage, 2:1} 1100 725 0 0 0.15 0.15 {}
T {weak margin stage, sets the ff_cold margin} 1520 725 0 0 0.15 0.15 {}
T {weak margin stage, 2:1} 260 885 0 0 0.15 0.15 {}
T {CKD predriver, fanout 4} 680 885 0 0 0.15 0.15 {}
T {CKD predriver, 2:1} 1100 885 0 0 0.15 0.15 {}
T {CKD driver, four NAND inputs and wire} 1520 885 0 0 0.15 0.15 {}
T {CKD driver, 2:1} 260 1045 0 0 0.15 0.15 {}
T {wire estimate} 680 1045 0 0 0.15 0.15 {}
T {wire estimate} 1100 1045 0 0 0.15 0.15 {}
T {wire estimate} 1520 1045 0 0 0.15 0.15 {}
