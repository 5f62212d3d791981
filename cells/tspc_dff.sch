v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l_MP1_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_MP1_G sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_MP1_D sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_MP1_B sig_type=std_logic lab=VDD}
T {first stage, transparent while CLK is high} 290 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 170 0 1 {name=l_MN1_D sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 600 200 0 0 {name=l_MN1_G sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 640 230 0 1 {name=l_MN1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 200 0 1 {name=l_MN1_B sig_type=std_logic lab=VSS}
T {first stage, light load on the comparator} 710 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l_MN2_D sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_MN2_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l_MN2_S sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l_MN2_B sig_type=std_logic lab=VSS}
T {first stage clock} 1130 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l_MP2_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l_MP2_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l_MP2_D sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l_MP2_B sig_type=std_logic lab=VDD}
T {second stage, PMOS stack sets most of tcq} 1550 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MP3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_MP3_S sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 180 360 0 0 {name=l_MP3_G sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 390 0 1 {name=l_MP3_D sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 220 360 0 1 {name=l_MP3_B sig_type=std_logic lab=VDD}
T {second stage, matches MP2} 290 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 330 0 1 {name=l_MN3_D sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 600 360 0 0 {name=l_MN3_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 640 390 0 1 {name=l_MN3_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 360 0 1 {name=l_MN3_B sig_type=std_logic lab=VSS}
T {second stage discharge while CLK is high} 710 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=MP5 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l_MP5_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l_MP5_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1060 390 0 1 {name=l_MP5_D sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l_MP5_B sig_type=std_logic lab=VDD}
T {third stage clock, at the rail} 1130 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 360 0 0 {name=MP4 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 330 0 1 {name=l_MP4_S sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1440 360 0 0 {name=l_MP4_G sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1480 390 0 1 {name=l_MP4_D sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1480 360 0 1 {name=l_MP4_B sig_type=std_logic lab=VDD}
T {third stage, Q falling path} 1550 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 490 0 1 {name=l_MN4_D sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 180 520 0 0 {name=l_MN4_G sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 220 550 0 1 {name=l_MN4_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 520 0 1 {name=l_MN4_B sig_type=std_logic lab=VSS}
T {third stage, Q rising path} 290 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=MP6 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 490 0 1 {name=l_MP6_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 520 0 0 {name=l_MP6_G sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 640 550 0 1 {name=l_MP6_D sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 640 520 0 1 {name=l_MP6_B sig_type=std_logic lab=VDD}
T {Q driver, rz_gates, DOUT buffer and wire} 710 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MN6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l_MN6_D sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l_MN6_G sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l_MN6_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l_MN6_B sig_type=std_logic lab=VSS}
T {Q driver} 1130 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 520 0 0 {name=MP7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 490 0 1 {name=l_MP7_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 520 0 0 {name=l_MP7_G sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1480 550 0 1 {name=l_MP7_D sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l_MP7_B sig_type=std_logic lab=VDD}
T {QB path, keeps QB within 40 ps of Q} 1550 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 680 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 650 0 1 {name=l_MN7_D sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 180 680 0 0 {name=l_MN7_G sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 220 710 0 1 {name=l_MN7_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 680 0 1 {name=l_MN7_B sig_type=std_logic lab=VSS}
T {QB path} 290 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 680 0 0 {name=MP8 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 650 0 1 {name=l_MP8_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 680 0 0 {name=l_MP8_G sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 640 710 0 1 {name=l_MP8_D sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 640 680 0 1 {name=l_MP8_B sig_type=std_logic lab=VDD}
T {QB driver, rz_gates and wire} 710 660 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 680 0 0 {name=MN8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 650 0 1 {name=l_MN8_D sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l_MN8_G sig_type=std_logic lab=ZB}
C {devices/lab_pin.sym} 1060 710 0 1 {name=l_MN8_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 680 0 1 {name=l_MN8_B sig_type=std_logic lab=VSS}
T {QB driver} 1130 660 0 0 0.18 0.18 {}
C {devices/capa.sym} 1460 680 0 0 {name=CWQ m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1460 650 0 1 {name=l_CWQ_P sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1460 710 0 1 {name=l_CWQ_M sig_type=std_logic lab=VSS}
T {wire estimate} 1550 660 0 0 0.18 0.18 {}
C {devices/capa.sym} 200 840 0 0 {name=CWQB m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 200 810 0 1 {name=l_CWQB_P sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 200 870 0 1 {name=l_CWQB_M sig_type=std_logic lab=VSS}
T {wire estimate} 290 820 0 0 0.18 0.18 {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 40 -170 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} 40 -140 0 0 {name=p3 lab=Q}
C {devices/opin.sym} 40 -110 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} 40 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 -50 0 0 {name=p6 lab=VSS}
T {The clocked PMOS of the third stage sits at the rail. With it next to Z, charge on C reached Z at every falling edge with D held high.} 300 -200 0 0 0.25 0.25 {}
