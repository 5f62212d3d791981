* hohsigmadelta direct-path weight at the comparator clock

.param tclk=15.625n
.param x2=0

* supply, references through 10 ohm, clock from 50 ohm
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrps 0 1.4
rrp vrps vrefp 10
vrn vrns 0 0.4
rrn vrns vrefn 10
vclk clks 0 pulse({vdd} 0 {tclk/2 - 50p} 100p 100p {tclk/2 - 100p} {tclk})
rclk clks clk 50

* decisions alternating each period, 2 ns after each rising edge
vd ds 0 pulse(0 {vdd} {2n + tclk} 100p 100p {tclk - 100p} {2*tclk})
rd ds d 500

* second integrator's outputs held at x2 units of 0.05 V around 0.9 V
vop o2p 0 {0.9 + 0.025*x2}
von o2n 0 {0.9 - 0.025*x2}

* retiming, pulse gates, direct-path switch, summing network and comparator
xclk clk ckc ckt ckd vdd vss clkbuf
xff d ckt q qb vdd vss tspc_dff
xrz q qb ckd up upb dn dnb dngp dpgp dngn dpgn vdd vss rz_gates
xdir dngp dpgp dngn dpgn dirp dirn vrefp vrefn vss dac_switch_small
xsum o2p o2n dirp dirn cip cin vss sum_network
xsa ckc cip cin decp decn vdd vss strongarm

* DAC1 and DAC2 switches as the gate load
xdac1 up dnb dn upb d1p d1n vrefp vrefn vss dac_switch
xdac2 up dnb dn upb d2p d2n vrefp vrefn vss dac_switch_small
* each DAC resistor returns to a virtual ground at 0.9 V, so the references carry their real load
vcm vcm 0 0.9
r1p d1p vcm 8k
r1n d1n vcm 8k
r2p d2p vcm 75k
r2n d2n vcm 75k

* wire estimates of the loop core
cw_cip cip vss 10f
cw_cin cin vss 10f
cw_dirp dirp vss 15f
cw_dirn dirn vss 15f
cw_q q vss 10f
cw_qb qb vss 10f
cw_up up vss 50f
cw_upb upb vss 50f
cw_dn dn vss 50f
cw_dnb dnb vss 50f
cw_dngp dngp vss 10f
cw_dpgp dpgp vss 10f
cw_dngn dngn vss 10f
cw_dpgn dpgn vss 10f

.ic v(decp)=0 v(decn)={vdd}

.control
save cip cin ckc vdd
let tclk = 15.625e-9

* comparator input at its clock edges 6 to 13, first with x2 at zero, then at one unit
let sums = vector(2)
let swing = 0
let run = 0
while run < 2
  if run = 1
    alterparam x2=1
    reset
  end
  tran 10p 220n 0 20p
  let vdiff = v(cip) - v(cin)
  let vhalf = v(vdd)[0] / 2
  let total = 0
  let step = 0
  let n = 6
  while n < 14
    let tw = n*tclk - 1e-9
    meas tran tedge when v(ckc)=vhalf rise=1 td=$&tw
    meas tran vedge find vdiff at=$&tedge
    let sign = 1 - 2*(n - 2*floor(n/2))
    let total = total + vedge
    let step = step + sign*vedge
    let n = n + 1
  end
  let sums[run] = total/8
  if run = 0
    let swing = step/8
  end
  let run = run + 1
end

* edge n sees the decision of edge n - 1, which is +1 for even n
let direct_mv = 1000*swing
let sum_gain = (sums[1] - sums[0])/0.05
print direct_mv sum_gain
.endc
.end
