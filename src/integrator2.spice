* Second integrator

.subckt integrator2 INP INN OUTP OUTN AOP AON CMS CMI UP UPB DN DNB VREFP VREFN VCMREF IB VDD VSS

* input resistors, 40 kOhm each
xrinp INP VGP VSS sky130_fd_pr__res_high_po W=0.69 L=83.81 mult=1 m=1
xrinn INN VGN VSS sky130_fd_pr__res_high_po W=0.69 L=83.81 mult=1 m=1

* DAC resistors, 73 kOhm each, 75 kOhm with the 2 kOhm switch
xrdacp VGP DACP VSS sky130_fd_pr__res_high_po W=0.69 L=153.9 mult=1 m=1
xrdacn VGN DACN VSS sky130_fd_pr__res_high_po W=0.69 L=153.9 mult=1 m=1

* DAC switches
xdac UP DNB DN UPB DACP DACN VREFP VREFN VSS dac_switch_small

* integrating capacitors, 1.17 pF each
xc2p VGP OUTN sky130_fd_pr__cap_mim_m3_1 W=24.04 L=24.04 MF=1 m=1
xc2n VGN OUTP sky130_fd_pr__cap_mim_m3_1 W=24.04 L=24.04 MF=1 m=1

* amplifier
* Its outputs AOP, AON and the CM sense CMS are ports apart from OUTP, OUTN and CMI, so a
* testbench can break both loops there. The level above joins each pair.
xota VGP VGN AOP AON CMS CMI VCMREF IB VDD VSS ota2

* estimated wiring, and the capacitors' bottom plates on the outputs
cwgp VGP VSS 20f
cwgn VGN VSS 20f
cwop OUTP VSS 60f
cwon OUTN VSS 60f

.ends integrator2
