v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The clocked PMOS of the third stage sits at the rail. With it next to Z, charge on C reached Z at every falling edge with D held high.} 60 -60 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 120 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 60 480 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} 1660 220 0 0 {name=p3 lab=Q}
C {devices/opin.sym} 2560 220 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} 60 40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 60 400 0 0 {name=p6 lab=VSS}
N 60 40 220 40 {lab=VDD}
N 220 40 670 40 {lab=VDD}
N 670 40 1120 40 {lab=VDD}
N 1120 40 1570 40 {lab=VDD}
N 1570 40 2020 40 {lab=VDD}
N 2020 40 2470 40 {lab=VDD}
N 60 400 220 400 {lab=VSS}
N 220 400 670 400 {lab=VSS}
N 670 400 1120 400 {lab=VSS}
N 1120 400 1570 400 {lab=VSS}
N 1570 400 2020 400 {lab=VSS}
N 2020 400 2470 400 {lab=VSS}
N 60 120 120 120 {lab=D}
N 120 120 180 120 {lab=D}
N 120 120 120 320 {lab=D}
N 120 320 180 320 {lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 120 0 1 {name=l_MP1_B sig_type=std_logic lab=VDD}
T {first stage, transparent while CLK is high} 290 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 220 0 0 {name=l_MN2_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 220 0 1 {name=l_MN2_B sig_type=std_logic lab=VSS}
T {first stage clock} 290 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 320 0 1 {name=l_MN1_B sig_type=std_logic lab=VSS}
T {first stage, light load on the comparator} 290 300 0 0 0.18 0.18 {}
N 220 40 220 90 {lab=VDD}
N 220 150 220 170 {lab=X}
N 220 170 220 190 {lab=X}
N 220 250 220 270 {lab=A}
N 220 270 220 290 {lab=A}
C {devices/lab_wire.sym} 220 270 0 0 {name=l_A sig_type=std_logic lab=A}
N 220 350 220 400 {lab=VSS}
N 220 170 560 170 {lab=X}
N 560 170 560 220 {lab=X}
C {devices/lab_wire.sym} 560 170 0 0 {name=l_X sig_type=std_logic lab=X}
N 560 220 630 220 {lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 650 120 0 0 {name=MP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 630 120 0 0 {name=l_MP2_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 670 120 0 1 {name=l_MP2_B sig_type=std_logic lab=VDD}
T {second stage, PMOS stack sets most of tcq} 740 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 220 0 0 {name=MP3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 670 220 0 1 {name=l_MP3_B sig_type=std_logic lab=VDD}
T {second stage, matches MP2} 740 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 320 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 630 320 0 0 {name=l_MN3_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 670 320 0 1 {name=l_MN3_B sig_type=std_logic lab=VSS}
T {second stage discharge while CLK is high} 740 300 0 0 0.18 0.18 {}
N 670 40 670 90 {lab=VDD}
N 670 150 670 170 {lab=B}
N 670 170 670 190 {lab=B}
C {devices/lab_wire.sym} 670 170 0 0 {name=l_B sig_type=std_logic lab=B}
N 670 250 670 270 {lab=Y}
N 670 270 670 290 {lab=Y}
N 670 350 670 400 {lab=VSS}
N 670 270 1040 270 {lab=Y}
N 1040 220 1040 270 {lab=Y}
N 1040 270 1040 320 {lab=Y}
C {devices/lab_wire.sym} 1040 270 0 0 {name=l_Y sig_type=std_logic lab=Y}
N 1040 220 1080 220 {lab=Y}
N 1040 320 1080 320 {lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 1100 120 0 0 {name=MP5 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l_MP5_G sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l_MP5_B sig_type=std_logic lab=VDD}
T {third stage clock, at the rail} 1190 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 220 0 0 {name=MP4 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l_MP4_B sig_type=std_logic lab=VDD}
T {third stage, Q falling path} 1190 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 320 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l_MN4_B sig_type=std_logic lab=VSS}
T {third stage, Q rising path} 1190 300 0 0 0.18 0.18 {}
N 1120 40 1120 90 {lab=VDD}
N 1120 150 1120 170 {lab=C}
N 1120 170 1120 190 {lab=C}
C {devices/lab_wire.sym} 1120 170 0 0 {name=l_C sig_type=std_logic lab=C}
N 1120 250 1120 270 {lab=Z}
N 1120 270 1120 290 {lab=Z}
N 1120 350 1120 400 {lab=VSS}
N 1120 270 1490 270 {lab=Z}
N 1490 120 1490 270 {lab=Z}
N 1490 270 1490 320 {lab=Z}
C {devices/lab_wire.sym} 1490 270 0 0 {name=l_Z sig_type=std_logic lab=Z}
N 1490 120 1530 120 {lab=Z}
N 1490 320 1530 320 {lab=Z}
C {sky130_fd_pr/pfet_01v8.sym} 1550 120 0 0 {name=MP6 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1570 120 0 1 {name=l_MP6_B sig_type=std_logic lab=VDD}
T {Q driver, rz_gates, DOUT buffer and wire} 1640 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 320 0 0 {name=MN6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1570 320 0 1 {name=l_MN6_B sig_type=std_logic lab=VSS}
T {Q driver} 1640 300 0 0 0.18 0.18 {}
N 1570 40 1570 90 {lab=VDD}
N 1570 150 1570 220 {lab=Q}
N 1570 220 1570 290 {lab=Q}
N 1570 350 1570 400 {lab=VSS}
N 1570 220 1660 220 {lab=Q}
N 1490 270 1940 270 {lab=Z}
N 1940 120 1940 270 {lab=Z}
N 1940 270 1940 320 {lab=Z}
N 1940 120 1980 120 {lab=Z}
N 1940 320 1980 320 {lab=Z}
C {sky130_fd_pr/pfet_01v8.sym} 2000 120 0 0 {name=MP7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l_MP7_B sig_type=std_logic lab=VDD}
T {QB path, keeps QB within 40 ps of Q} 2090 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=MN7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l_MN7_B sig_type=std_logic lab=VSS}
T {QB path} 2090 300 0 0 0.18 0.18 {}
N 2020 40 2020 90 {lab=VDD}
N 2020 150 2020 220 {lab=ZB}
N 2020 220 2020 290 {lab=ZB}
N 2020 350 2020 400 {lab=VSS}
N 2020 220 2390 220 {lab=ZB}
N 2390 120 2390 220 {lab=ZB}
N 2390 220 2390 320 {lab=ZB}
C {devices/lab_wire.sym} 2390 220 0 0 {name=l_ZB sig_type=std_logic lab=ZB}
N 2390 120 2430 120 {lab=ZB}
N 2390 320 2430 320 {lab=ZB}
C {sky130_fd_pr/pfet_01v8.sym} 2450 120 0 0 {name=MP8 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2470 120 0 1 {name=l_MP8_B sig_type=std_logic lab=VDD}
T {QB driver, rz_gates and wire} 2540 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 320 0 0 {name=MN8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2470 320 0 1 {name=l_MN8_B sig_type=std_logic lab=VSS}
T {QB driver} 2540 300 0 0 0.18 0.18 {}
N 2470 40 2470 90 {lab=VDD}
N 2470 150 2470 220 {lab=QB}
N 2470 220 2470 290 {lab=QB}
N 2470 350 2470 400 {lab=VSS}
N 2470 220 2560 220 {lab=QB}
