* hohsigmadelta loop pulse response with the loop opened at the retiming flip-flop
.include ../src/loop_core.spice

.param tclk=15.625n

* supply, references, bias and a zero input
vsup vdd 0 {vdd}
vrefp_src refp_s 0 1.40
rrefp refp_s vrefp 10
vrefn_src refn_s 0 0.40
rrefn refn_s vrefn 10
ibias_a 0 ibias_a 10u
ibias_b 0 ibias_b 10u
vin in_s 0 0.9
rsp_a in_s inp_a 1k
rsn_a in_s inn_a 1k
rsp_b in_s inp_b 1k
rsn_b in_s inn_b 1k
* clock high at the start, so no RZ pulse flows in the operating point
vclk clk_s 0 pulse({vdd} 0 {tclk/2 - 50p} 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_s clk 50

* decisions as the SR latch would give them, 2 ns after each rising edge
* The pattern +1 -1 -1 +1 keeps both integrators centred with the loop open. Run b has decision 10
* flipped from -1 to +1.
.param t0=2n
vda da 0 pwl(
+ 0 {vdd}
+ {t0+1*tclk} {vdd} {t0+1*tclk+100p} 0
+ {t0+3*tclk} 0 {t0+3*tclk+100p} {vdd}
+ {t0+5*tclk} {vdd} {t0+5*tclk+100p} 0
+ {t0+7*tclk} 0 {t0+7*tclk+100p} {vdd}
+ {t0+9*tclk} {vdd} {t0+9*tclk+100p} 0
+ {t0+11*tclk} 0 {t0+11*tclk+100p} {vdd}
+ {t0+13*tclk} {vdd} {t0+13*tclk+100p} 0
+ {t0+15*tclk} 0 {t0+15*tclk+100p} {vdd})
vdb db 0 pwl(
+ 0 {vdd}
+ {t0+1*tclk} {vdd} {t0+1*tclk+100p} 0
+ {t0+3*tclk} 0 {t0+3*tclk+100p} {vdd}
+ {t0+5*tclk} {vdd} {t0+5*tclk+100p} 0
+ {t0+7*tclk} 0 {t0+7*tclk+100p} {vdd}
+ {t0+9*tclk} {vdd} {t0+9*tclk+100p} 0
+ {t0+10*tclk} 0 {t0+10*tclk+100p} {vdd}
+ {t0+13*tclk} {vdd} {t0+13*tclk+100p} 0
+ {t0+15*tclk} 0 {t0+15*tclk+100p} {vdd})

* two loop cores, each with its comparator as the summing-node load
xa inp_a inn_a vrefp vrefn ibias_a clk da cip_a cin_a ckc_a dout_a vdd 0 loop_core
xcmpa ckc_a cip_a cin_a deca_p deca_n vdd 0 strongarm
xb inp_b inn_b vrefp vrefn ibias_b clk db cip_b cin_b ckc_b dout_b vdd 0 loop_core
xcmpb ckc_b cip_b cin_b decb_p decb_n vdd 0 strongarm
cda dout_a 0 50f
cdb dout_b 0 50f

.control
save v(cip_a) v(cin_a) v(cip_b) v(cin_b) v(ckc_a) v(vdd)
tran 10p 220n 0 50p

* comparator input at the comparator's own clock edges 11 to 13
let tclk = 15.625e-9
let vdiff = (v(cip_a) - v(cin_a)) - (v(cip_b) - v(cin_b))
let vhalf = v(vdd)[0]/2
let tw = 11*tclk - 1e-9
meas tran t1 when v(ckc_a)=vhalf rise=1 td=$&tw
let tw = tw + tclk
meas tran t2 when v(ckc_a)=vhalf rise=1 td=$&tw
let tw = tw + tclk
meas tran t3 when v(ckc_a)=vhalf rise=1 td=$&tw
meas tran dv1 find vdiff at=$&t1
meas tran dv2 find vdiff at=$&t2
meas tran dv3 find vdiff at=$&t3

* response to one decision, positive for negative feedback
let h1_mv = 1000*dv1/2
let h2_mv = 1000*dv2/2
let h3_mv = 1000*dv3/2
echo "h1_mv = $&h1_mv"
echo "h2_mv = $&h2_mv"
echo "h3_mv = $&h3_mv"
let eld_residual = (h1_mv - 2*h2_mv + h3_mv)/(h3_mv - h2_mv)
echo "eld_residual = $&eld_residual"
.endc
.end
