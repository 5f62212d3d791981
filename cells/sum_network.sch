v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RAP W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l_RAP_P sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 200 230 0 1 {name=l_RAP_M sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 200 0 0 {name=l_RAP_B sig_type=std_logic lab=VSS}
T {R_a 2 kOhm, keeps the summing node tau under 0.5 ns} 290 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 620 200 0 0 {name=RBP W=0.35 L=60.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l_RBP_P sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 620 230 0 1 {name=l_RBP_M sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 600 200 0 0 {name=l_RBP_B sig_type=std_logic lab=VSS}
T {R_b 61.5 kOhm, direct-path weight k0 = 20 R_a/R_b = 0.65, covers the integrators lag} 710 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1040 200 0 0 {name=RAN W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 170 0 1 {name=l_RAN_P sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l_RAN_M sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l_RAN_B sig_type=std_logic lab=VSS}
T {matches RAP} 1130 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1460 200 0 0 {name=RBN W=0.35 L=60.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l_RBN_P sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l_RBN_M sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1440 200 0 0 {name=l_RBN_B sig_type=std_logic lab=VSS}
T {matches RBP} 1550 180 0 0 0.18 0.18 {}
C {devices/ipin.sym} 40 -200 0 0 {name=p1 lab=AP}
C {devices/ipin.sym} 40 -170 0 0 {name=p2 lab=AN}
C {devices/ipin.sym} 40 -140 0 0 {name=p3 lab=BP}
C {devices/ipin.sym} 40 -110 0 0 {name=p4 lab=BN}
C {devices/opin.sym} 40 -80 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 40 -50 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 40 -20 0 0 {name=p7 lab=VSS}
