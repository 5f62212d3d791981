v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l_MPP_S sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_MPP_G sig_type=std_logic lab=PGP}
C {devices/lab_pin.sym} 220 230 0 1 {name=l_MPP_D sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 220 200 0 1 {name=l_MPP_B sig_type=std_logic lab=VREFP}
T {2.4 kohm, 3 % of 75 kohm, little charge on the floating node} 290 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=MNP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 640 170 0 1 {name=l_MNP_D sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 600 200 0 0 {name=l_MNP_G sig_type=std_logic lab=NGP}
C {devices/lab_pin.sym} 640 230 0 1 {name=l_MNP_S sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 640 200 0 1 {name=l_MNP_B sig_type=std_logic lab=VSS}
T {1 to 1.8 kohm, close to the PMOS} 710 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPN W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l_MPN_S sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_MPN_G sig_type=std_logic lab=PGN}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l_MPN_D sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l_MPN_B sig_type=std_logic lab=VREFP}
T {matches MPP} 1130 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=MNN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l_MNN_D sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l_MNN_G sig_type=std_logic lab=NGN}
C {devices/lab_pin.sym} 1480 230 0 1 {name=l_MNN_S sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l_MNN_B sig_type=std_logic lab=VSS}
T {matches MNP} 1550 180 0 0 0.18 0.18 {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=NGP}
C {devices/ipin.sym} 40 -170 0 0 {name=p2 lab=PGP}
C {devices/ipin.sym} 40 -140 0 0 {name=p3 lab=NGN}
C {devices/ipin.sym} 40 -110 0 0 {name=p4 lab=PGN}
C {devices/opin.sym} 40 -80 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 40 -50 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 40 -20 0 0 {name=p7 lab=VREFP}
C {devices/iopin.sym} 40 10 0 0 {name=p8 lab=VREFN}
C {devices/iopin.sym} 40 40 0 0 {name=p9 lab=VSS}
T {Switches for the 75 kohm and 160 kohm paths. The switch node floats between RZ pulses, and the charge left on it} 300 -200 0 0 0.25 0.25 {}
T {reaches the integrator as part of the pulse, so the devices are kept small.} 300 -170 0 0 0.25 0.25 {}
