* Summing network direct-path weight

* all inputs at the 0.9 V common mode to start with
vdd vdd 0 {vdd}
vss vss 0 0
vap ap 0 0.9
van an 0 0.9
vbp bp 0 0.9
vbn bn 0 0.9

xsum ap an bp bn outp outn vss sum_network

* load the outputs with the comparator's input pair, held in reset
xm1 sp outp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm2 sn outn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmt tail vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xr3 sp vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 sn vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
echo "sum_k0: operating points at rest, with one x2 unit at A and one decision at B"
op
let out = v(outp) - v(outn)
set rest = $&out

* one unit of x2 is 0.05 V differential at A
alter vap dc = 0.925
alter van dc = 0.875
op
let out = v(outp) - v(outn)
set step_a = $&out

* one decision is VREFP - VREFN = 1.0 V differential at B
alter vap dc = 0.9
alter van dc = 0.9
alter vbp dc = 1.4
alter vbn dc = 0.4
op
let out = v(outp) - v(outn)
set step_b = $&out

* k0 = 20 * gB / gA, which is 20 * R_a / R_b = 0.65 at nominal
let ga = ($step_a - $rest) / 0.05
let gb = ($step_b - $rest) / 1.0
echo "ga = $&ga"
echo "gb = $&gb"
if ga > 0 & gb > 0
  let k0 = 20 * gb / ga
  echo "k0 = $&k0"
end
.endc
.end
