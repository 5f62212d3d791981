Loop filter input-referred noise at 100 kHz, an estimate for a clocked circuit from .noise with the DAC resistors connected

.include ../src/loop_filter.spice

* supply, bias and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vrefps refps 0 1.4
rrefp refps vrefp 10
vrefns refns 0 0.4
rrefn refns vrefn 10
xbias ibias ib1 ib2 vcmref vrefp vrefn vdd 0 bias

* input sources at 0.9 V through 1 kOhm per side, differential part from the servo
vcm cm 0 0.9
esp sp cm servo 0 0.5
esn sn cm servo 0 -0.5
vin sp sac dc 0 ac 1
rsp sac inp 1k
rsn sn inn 1k

* DAC gates, static
* An UP pulse held connects every DAC resistor to a reference, as during half of each period.
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

* loop filter, summing network, comparator
xlf inp inn outp outn up upb dn dnb vrefp vrefn vcmref ib1 ib2 vdd 0 loop_filter
* direct-path node at its mean level, through the switch's resistance
vdp dps 0 0.9
rdpp dps bp 2k
rdpn dps bn 2k
xsum outp outn bp bn cmpp cmpn 0 sum_network
* comparator held in reset, its input devices loading the summing node
xcmp 0 cmpp cmpn decp decn vdd 0 strongarm

* slow noiseless servos
* Servo 1 moves the differential input until x1 sits at the target that servo 2 sets to hold x2 at
* zero, which balances the DAC currents. Both cross over below 1 Hz.
gs1 servo 0 xlf.x1p xlf.x1n 1n
gs1t 0 servo target 0 1n
cs1 servo 0 1u
rs1 servo 0 1e15 noisy=0
gs2 target 0 outp outn 100p
cs2 target 0 1u
rs2 target 0 1e15 noisy=0

.control
* check that the servos balanced the DAC currents
op
let x1_dc = v(xlf.x1p) - v(xlf.x1n)
let x2_dc = v(outp) - v(outn)
print x1_dc x2_dc

* refer the output noise to the differential input
noise v(outp, outn) vin lin 1 100e3 100e3
setplot noise1
let vn_nv = inoise_spectrum * 1e9
print vn_nv
.endc
