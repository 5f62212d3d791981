* hohsigmadelta loop pulse response with the loop opened at the retiming flip-flop
.include ../src/loop_core.spice

.param tclk=15.625n
.param flip=0

* supply, references, bias and a zero input
vsup vdd 0 {vdd}
vrefp_src refp_s 0 1.40
rrefp refp_s vrefp 10
vrefn_src refn_s 0 0.40
rrefn refn_s vrefn 10
ibias 0 ibias 10u
vin in_s 0 0.9
rsp in_s inp 1k
rsn in_s inn 1k

* clock high at the start, so no RZ pulse flows in the operating point
vclk clk_s 0 pulse({vdd} 0 {tclk/2 - 50p} 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_s clk 50

* decisions as the SR latch would give them, 2 ns after each rising edge
* The pattern +1 -1 -1 +1 keeps both integrators centred with the loop open. The second run adds
* vflip, which turns decision 10 from -1 to +1.
.param t0=2n
vd d vf pwl(
+ 0 {vdd}
+ {t0+1*tclk} {vdd} {t0+1*tclk+100p} 0
+ {t0+3*tclk} 0 {t0+3*tclk+100p} {vdd}
+ {t0+5*tclk} {vdd} {t0+5*tclk+100p} 0
+ {t0+7*tclk} 0 {t0+7*tclk+100p} {vdd}
+ {t0+9*tclk} {vdd} {t0+9*tclk+100p} 0
+ {t0+11*tclk} 0 {t0+11*tclk+100p} {vdd}
+ {t0+13*tclk} {vdd} {t0+13*tclk+100p} 0
+ {t0+15*tclk} 0 {t0+15*tclk+100p} {vdd})
vflip vf 0 pwl(0 0 {t0+10*tclk} 0 {t0+10*tclk+100p} {flip*vdd} {t0+11*tclk} {flip*vdd} {t0+11*tclk+100p} 0)

* one loop core with its comparator as the summing-node load
* Both runs use this one circuit, so a mismatch sample keeps its offsets in both and only the
* flipped decision differs.
xa inp inn vrefp vrefn ibias clk d cip cin ckc dout vdd 0 loop_core
xcmpa ckc cip cin dec_p dec_n vdd 0 strongarm
cda dout 0 50f

.control
save v(cip) v(cin) v(ckc) v(vdd)
let tclk = 15.625e-9

* comparator input at the comparator's own clock edges 11 to 13, decision 10 at -1, then at +1
let dv = vector(6)
let run = 0
while run < 2
  if run = 1
    alterparam flip=1
    reset
  end
  tran 10p 220n 0 50p
  let vdiff = v(cip) - v(cin)
  let vhalf = v(vdd)[0]/2
  let n = 0
  while n < 3
    let tw = (11 + n)*tclk - 1e-9
    meas tran tedge when v(ckc)=vhalf rise=1 td=$&tw
    meas tran vedge find vdiff at=$&tedge
    let dv[3*run + n] = vedge
    let n = n + 1
  end
  let run = run + 1
end

* response to one decision, positive for negative feedback
let h1_mv = 1000*(dv[0] - dv[3])/2
let h2_mv = 1000*(dv[1] - dv[4])/2
let h3_mv = 1000*(dv[2] - dv[5])/2
echo "h1_mv = $&h1_mv"
echo "h2_mv = $&h2_mv"
echo "h3_mv = $&h3_mv"
let eld_residual = (h1_mv - 2*h2_mv + h3_mv)/(h3_mv - h2_mv)
echo "eld_residual = $&eld_residual"
.endc
.end
