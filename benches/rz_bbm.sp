* RZ gates direct-path break-before-make

* supply, references through 10 ohm, integrator inputs at 0.9 V
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrps 0 1.4
rrp vrps vrefp 10
vrn vrns 0 0.4
rrn vrns vrefn 10
vcm vcm 0 0.9

* CKD from an inverter sized as the clock buffer's CKD driver, rising
* 5 ns after each clock period starts
vdm dms 0 pulse({vdd} 0 5n 100p 100p '15.625n/2-100p' 15.625n)
xdm1p dm dms vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm1n dm dms vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdm2p ckd dm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdm2n ckd dm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cwd ckd vss 20f

* Q and QB from the flip-flop's output stages: the third stage drives Z,
* which drives the Q driver and, through ZB, the QB driver, so QB follows Q
* by one inverter. Q changes 1 ns into every period: 1 0 1 0 1 0
vzs zs 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 16.625n 0 16.725n {vdd} 32.25n {vdd} 32.35n 0
+ 47.875n 0 47.975n {vdd} 63.5n {vdd} 63.6n 0)
xzp z zs vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xzn z zs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp q z vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xqn q z vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzbp zb z vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzbn zb z vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbp qb zb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xqbn qb zb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load Q with the DOUT buffer, and Q and QB with 10 fF of wire
xlqp ql q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlqn ql q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwq q vss 10f
cwqb qb vss 10f

xrz q qb ckd up upb dn dnb dngp dpgp dngn dpgn vdd vss rz_gates

* direct-path switches (dac_switch_small) as kit devices, 10 fF of wire on each gate
xd0pp d0p dpgp vrefp vrefp sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd0pn d0p dngp vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0np d0n dpgn vrefp vrefp sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd0nn d0n dngn vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
r0p d0p vcm 63.5k
r0n d0n vcm 63.5k
cwngp dngp vss 10f
cwpgp dpgp vss 10f
cwngn dngn vss 10f
cwpgn dpgn vss 10f

* DAC1 and DAC2 switches as kit devices on the pulse outputs, 10 fF of wire on each
xd1pp d1p dnb vrefp vrefp sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xd1pn d1p up vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xd1np d1n upb vrefp vrefp sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xd1nn d1n dn vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xd2pp d2p dnb vrefp vrefp sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2pn d2p up vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2np d2n upb vrefp vrefp sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2nn d2n dn vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
r1p d1p vcm 8k
r1n d1n vcm 8k
r2p d2p vcm 75k
r2n d2n vcm 75k
cwup up vss 10f
cwupb upb vss 10f
cwdn dn vss 10f
cwdnb dnb vss 10f

.control
save q qb dngp dpgp dngn dpgn vdd
echo "rz_bbm: transient over five Q edges"
tran 5p 66n 0 10p
let vh = v(vdd)[0] / 2
let period = 15.625e-9

* skip the first edge; take Q rising, falling, rising and falling after it
let bbm = 1
let found = 0
let k = 1
while k < 5
  let tedge = 0.6e-9 + k * period
  let tlate = tedge + 2e-9
  meas tran tq when v(q)=vh cross=1 td=tedge
  meas tran qnew find v(q) at=tlate

  * a failed measure keeps its last value, so each time must fall in this window
  if length(tq) * length(qnew) & tq > tedge & tq < tlate
    if qnew > vh
      * Q rising: the P side's PMOS turns off before its NMOS turns on, and
      * the N side's NMOS turns off before its PMOS turns on
      meas tran tpgp when v(dpgp)=vh rise=1 td=tedge
      meas tran tngp when v(dngp)=vh rise=1 td=tedge
      meas tran tngn when v(dngn)=vh fall=1 td=tedge
      meas tran tpgn when v(dpgn)=vh fall=1 td=tedge
      if length(tpgp) * length(tngp) * length(tngn) * length(tpgn)
        let dead_p = tngp - tpgp
        let dead_n = tpgn - tngn
        let earliest = min(min(tngp, tpgp), min(tngn, tpgn))
        let latest = max(max(tngp, tpgp), max(tngn, tpgn))
        if earliest > tedge & latest < tlate
          let found = found + 1
          let dead_p_ps = dead_p * 1e12
          let dead_n_ps = dead_n * 1e12
          echo "rz_bbm: Q rising at $&tq s, P side $&dead_p_ps ps, N side $&dead_n_ps ps"
          let bbm = min(bbm, min(dead_p, dead_n))
        end
      end
    else
      * Q falling: each side turns off the switch that Q rising turned on first
      meas tran tngp when v(dngp)=vh fall=1 td=tedge
      meas tran tpgp when v(dpgp)=vh fall=1 td=tedge
      meas tran tpgn when v(dpgn)=vh rise=1 td=tedge
      meas tran tngn when v(dngn)=vh rise=1 td=tedge
      if length(tpgp) * length(tngp) * length(tngn) * length(tpgn)
        let dead_p = tpgp - tngp
        let dead_n = tngn - tpgn
        let earliest = min(min(tngp, tpgp), min(tngn, tpgn))
        let latest = max(max(tngp, tpgp), max(tngn, tpgn))
        if earliest > tedge & latest < tlate
          let found = found + 1
          let dead_p_ps = dead_p * 1e12
          let dead_n_ps = dead_n * 1e12
          echo "rz_bbm: Q falling at $&tq s, P side $&dead_p_ps ps, N side $&dead_n_ps ps"
          let bbm = min(bbm, min(dead_p, dead_n))
        end
      end
    end
  end
  let k = k + 1
end
echo "rz_bbm: $&found of 4 edges measured"

if found = 4
  let bbm_ps = bbm * 1e12
  echo "bbm_ps = $&bbm_ps"
end
.endc
.end
