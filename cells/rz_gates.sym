v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=Q dir=in}
T {Q} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=QB dir=in}
T {QB} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=CKD dir=in}
T {CKD} -75 -36 0 0 0.2 0.2 {}
L 4 100 -70 80 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=UP dir=out}
T {UP} 75 -76 0 1 0.2 0.2 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=UPB dir=out}
T {UPB} 75 -56 0 1 0.2 0.2 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=DN dir=out}
T {DN} 75 -36 0 1 0.2 0.2 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=DNB dir=out}
T {DNB} 75 -16 0 1 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=DNGP dir=out}
T {DNGP} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=DPGP dir=out}
T {DPGP} 75 24 0 1 0.2 0.2 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=DNGN dir=out}
T {DNGN} 75 44 0 1 0.2 0.2 {}
L 4 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=DPGN dir=out}
T {DPGN} 75 64 0 1 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VDD dir=inout}
T {VDD} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout}
T {VSS} -75 4 0 0 0.2 0.2 {}
T {@symname} -70 -115 0 0 0.25 0.25 {}
T {@name} -70 95 0 0 0.2 0.2 {}
