v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 120 100 0 0 {name=p1 lab=AP}
C {devices/ipin.sym} 120 440 0 0 {name=p2 lab=AN}
C {devices/ipin.sym} 120 260 0 0 {name=p3 lab=BP}
C {devices/ipin.sym} 120 600 0 0 {name=p4 lab=BN}
C {devices/opin.sym} 560 180 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} 560 520 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} 120 720 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 100 3 0 {name=RAP W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
T {R_a 2 kOhm, keeps the summing node tau under 0.5 ns} 240 60 0 0 0.18 0.18 {}
N 120 100 270 100 {lab=AP}
N 300 120 300 140 {lab=VSS}
C {devices/lab_pin.sym} 300 140 0 1 {name=l_RAP_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 260 3 0 {name=RBP W=0.35 L=60.9 model=res_high_po spiceprefix=X mult=1}
T {R_b 61.5 kOhm, direct-path weight k0 = 20 R_a/R_b = 0.65, covers the integrators lag} 240 315 0 0 0.18 0.18 {}
N 120 260 270 260 {lab=BP}
N 300 280 300 300 {lab=VSS}
C {devices/lab_pin.sym} 300 300 0 1 {name=l_RBP_B sig_type=std_logic lab=VSS}
N 330 100 440 100 {lab=OUTP}
N 440 100 440 180 {lab=OUTP}
N 440 180 440 260 {lab=OUTP}
N 330 260 440 260 {lab=OUTP}
N 440 180 560 180 {lab=OUTP}
C {sky130_fd_pr/res_high_po.sym} 300 440 3 0 {name=RAN W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
T {matches RAP} 240 400 0 0 0.18 0.18 {}
N 120 440 270 440 {lab=AN}
N 300 460 300 480 {lab=VSS}
C {devices/lab_pin.sym} 300 480 0 1 {name=l_RAN_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 600 3 0 {name=RBN W=0.35 L=60.9 model=res_high_po spiceprefix=X mult=1}
T {matches RBP} 240 655 0 0 0.18 0.18 {}
N 120 600 270 600 {lab=BN}
N 300 620 300 640 {lab=VSS}
C {devices/lab_pin.sym} 300 640 0 1 {name=l_RBN_B sig_type=std_logic lab=VSS}
N 330 440 440 440 {lab=OUTN}
N 440 440 440 520 {lab=OUTN}
N 440 520 440 600 {lab=OUTN}
N 330 600 440 600 {lab=OUTN}
N 440 520 560 520 {lab=OUTN}
