* TSPC flip-flop clock-to-Q delay

* supply, clock source with 100 ps edges
vdd vdd 0 {vdd}
vss vss 0 0
vclk clks 0 pulse(0 {vdd} 2n 100p 100p '15.625n/2-100p' 15.625n)

* drive CLK through the two inverters of the clock buffer's CKT path
xc1p cb clks vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xc1n cb clks vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2p clk cb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xc2n clk cb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* load CLK with the clock buffer's replica stage, which also hangs on CKT
xr1p rs clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2p yr vss rs vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn yr clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D changes 1 ns after each rising edge through a latch-sized inverter, so it
* has settled 6.7 ns before the falling edge; bits 0 1 0 1 0
vdb db 0 pwl(0 {vdd} 18.6n {vdd} 18.7n 0 34.225n 0 34.325n {vdd} 49.85n {vdd} 49.95n 0
+ 65.475n 0 65.575n {vdd})
xdp d db vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn d db vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xff d clk q qb vdd vss tspc_dff

* load Q with the DOUT buffer's first inverter, and Q and QB each with the
* RZ gate inputs (7.5 um of NMOS and 4 um of PMOS gate) and 10 fF of wire
xbp dob q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn dob q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1p q1 q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq1n q1 q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xq2p q2 q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2n q2 q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq3p q3 q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq3n q3 q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwq q vss 10f
xb1p b1 qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n b1 qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xb2p b2 qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n b2 qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3p b3 qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3n b3 qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwqb qb vss 10f

.control
save clk d q qb vdd
echo "tspc_cq: transient over five clock periods"
tran 5p 80n 0 10p
let vh = v(vdd)[0] / 2
let period = 15.625e-9

* falling CLK edges 4 and 5 capture D = 1 and D = 0
let tedge = 1e-9 + 3.5 * period
meas tran tclk4 when v(clk)=vh fall=1 td=tedge
meas tran trise when v(q)=vh rise=1 td=tedge
let tedge = 1e-9 + 4.5 * period
meas tran tclk5 when v(clk)=vh fall=1 td=tedge
meas tran tfall when v(q)=vh fall=1 td=tedge

* check that each edge found is the one meant, then report both
if length(tclk4) * length(trise) * length(tclk5) * length(tfall)
  let delay_rise = trise - tclk4
  let delay_fall = tfall - tclk5
  let delay_rise_ns = delay_rise * 1e9
  let delay_fall_ns = delay_fall * 1e9
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
  if delay_rise > 0 & delay_fall > 0 & delay_rise < period / 4 & delay_fall < period / 4
    let delay_ns = max(delay_rise, delay_fall) * 1e9
    echo "delay_ns = $&delay_ns"
  end
end
.endc
.end
