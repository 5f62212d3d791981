* comparator delay at 5 mV
.param vin=5m

* supply and clock from 50 ohm
vdd vdd 0 {vdd}
vss vss 0 0
vclk clks 0 pulse(0 {vdd} '15.625n-50p' 100p 100p '15.625n/2-100p' 15.625n)
rclk clks clk 50

* drive both inputs of each summing side alike, so the comparator sees exactly 5 mV
* through R_a and R_b in parallel whatever their ratio, sign flipping each period
va ap 0 pulse('0.9-vin/2' '0.9+vin/2' '15.625n/2' 100p 100p '15.625n-100p' '2*15.625n')
vb an 0 pulse('0.9+vin/2' '0.9-vin/2' '15.625n/2' 100p 100p '15.625n-100p' '2*15.625n')
xsum ap an ap an inp inn vss sum_network

* comparator with its flip-flop and clock buffer
xclk clk ckc ckt ckd vdd vss clkbuf
xsa ckc inp inn outp outn vdd vss strongarm
xff outp ckt q qb vdd vss tspc_dff

* load Q with the DOUT buffer input
xlp ql q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln ql q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start the SR latch with OUTP low
.ic v(outp)=0

.control
save ckc outp vdd
echo "comparator: transient over 7 periods"
* keep the step under 10 ps, as the clock and input breakpoints otherwise end the run with timestep too small
tran 5p 110n 0 10p
let vh = v(vdd)[0] / 2
let period = 15.625e-9

* measure the edge at 62.5 ns (INP < INN) and the one at 78.1 ns (INP > INN)
meas tran tfall when v(outp)=vh fall=1 td=60n
meas tran tclkfall when v(ckc)=vh rise=1 td=60n
meas tran trise when v(outp)=vh rise=1 td=76n
meas tran tclkrise when v(ckc)=vh rise=1 td=76n

* report the worse direction when both decisions landed in their own half period
if length(tfall) * length(tclkfall) * length(trise) * length(tclkrise)
  let delay_rise = trise - tclkrise
  let delay_fall = tfall - tclkfall
  let delay_rise_ns = delay_rise * 1e9
  let delay_fall_ns = delay_fall * 1e9
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
  let worst = max(delay_rise, delay_fall)
  if delay_rise > 0 & delay_fall > 0 & worst < period / 2
    let delay_ns = worst * 1e9
    echo "delay_ns = $&delay_ns"
  end
end
.endc
.end
