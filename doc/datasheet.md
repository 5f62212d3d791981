# hohsigmadelta datasheet

hohsigmadelta is a second-order continuous-time delta-sigma modulator for a MEMS inertial-sensor readout on SKY130. It converts a differential input in a 500 kHz band into a one-bit bitstream at 64 MHz (OSR 64). Two active-RC integrators in a feedback structure form the loop filter. A StrongARM comparator decides on the rising clock edge and a TSPC flip-flop retimes the decision on the falling edge, so the loop delay is a fixed half period. Return-to-zero resistor DACs feed both integrators during the clock-low half, and the part of each pulse that runs past the next sampling instant is compensated by a direct DAC path into the comparator input through a resistor summing network. A sinc3 decimator in logic turns the bitstream into 14-bit words at 4 MS/s.

The clock, the bias current and the references come from outside the IP. The modulator contains no trim and no calibration.

OTA1, the first integrator's amplifier, is chopped. One 2 x 2 chopper sits between the virtual grounds and OTA1's input pair and one between its two stages, inside the Miller loop, so the input pair's flicker noise and offset are moved to 2 MHz and out of the band. An on-chip divider (cell chopclk) divides CLK by 32 and reverses the chopper every 16 clock periods, late in the clock-high half, after the virtual-ground error of the last DAC pulse has decayed. It always runs; there is no pin to stop it.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | common mode 0.90 V, full scale 0.5 V differential (0 dBFS is a sine of 0.5 V peak), 7 kohm on chip per side; drive through 1 kohm per side |
| VREFP, VREFN | input | 1.40 V and 0.40 V through at most 10 ohm each, may be present before VDD |
| IBIAS | input | 10 uA sourced into the bias diode |
| CLK | input | 64 MHz, 50 % duty, edges near 100 ps |
| DOUT | output | bitstream, high for +1, changes after the falling clock edge; drives 50 fF |

The full scale is set by the DAC resistors and the clock's low time, so a duty-cycle error of 1 % moves it by 2 %. The input resistors are matched to the DAC resistors with the 1 kohm source included, so a source of another impedance changes the gain.

### Decimator

| Port | Direction | Description |
|---|---|---|
| clk | input | the modulator's clock |
| rst_n | input | synchronous reset, active low |
| dout | input | DOUT of the modulator, sampled on the rising edge, half a period after it changes |
| data[13:0] | output | two's-complement word, sinc3 of 16 bits |
| valid | output | high for one clock with each new word |

The ratio is a parameter (16, 32 or 64, with registers of 2 + 3 log2 R bits). The combs run on a clock enable of the one 64 MHz clock.

## Chopper

Figures from the block benches on the schematic, in the sign-off run of revision d7da5e4.

| Figure | Value | Bench |
|---|---|---|
| chopping frequency | 2 MHz (CLK / 32), a reversal every 16 periods | chopclk |
| reversal after the rising CLK edge | 3.9 ns (ff_cold) to 7.4 ns (ss_hot) | reversal deck in the model bench, rev_delay_ns |
| switch on-resistance, both chopper states | 89 ohm (ff_cold), 149 to 151 ohm (tt and ss_cold), 276 ohm (ss_hot) | ota1, switch_*_ohm |
| x1 change at a reversal, larger of c0 and c1 | 0.00024 (ss_cold) to 0.00069 (tt) DAC steps | reversal deck in the model bench, reversal_error |
| OTA1 output common-mode kick at each reversal | 23 mV (ss_cold) to 33 mV (tt), taken back within about four periods | startup, cm_ripple_mv |
| largest device voltage, supply ramp and operation | 1.91 V (tt), 1.92 V (ss_cold), 1.85 V (ss_hot), 2.09 V (ff_cold) | stress, chopper_stress_v |

At power-up both phases stay low until the divider's first clock edge, so every bootstrap capacitor charges while its switch is off. Every chopper switch is then off, so OTA1's inputs and second-stage gates float until CLK runs. With VDD at 1.98 V, the limit itself, the edges of the chopper's drivers and divider overshoot the rails through their gate-drain capacitance, so their devices see more than 1.98 V for a fraction of a nanosecond at each edge. The overshoot needs only the 1.98 V supply and fast CMOS edges, so the project's 1.98 V row is missed at a 1.98 V supply, hot as well as cold. The stress bench runs one corner at 1.98 V, ff_cold, where the overshoot is up to 0.11 V and devices see up to 2.09 V; it runs no hot fast corner. The row is listed as open with that figure; the design notes keep the four attempts.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | -40 C to 85 C |
| Clock | 64 MHz |
| Input | DC to 500 kHz, up to -1 dBFS |

The corners that every figure below is held at are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, resistors and capacitors high) and ff_cold (1.98 V, -40 C, resistors and capacitors low).

## Performance

At -6 dBFS and 101.5625 kHz the model gives an SNDR of 69.6 dB at tt, 68.5 dB at ss_cold, 67.9 dB at ss_hot and 69.2 dB at ff_cold, each the average noise power of four records of 16384 bits with the model's thermal noise on and the chopper's reversal errors and offset applied. The modulator is limited by quantization noise. The noise budget at tt splits the in-band noise into quantization (70.5 nV/rtHz equivalent, from the model with its noise off), OTA1 chopped (19.8 nV/rtHz), the input and source resistors (16.3 nV/rtHz), the DAC resistors (16.3 nV/rtHz), OTA2 (3.4 nV/rtHz) and the rest (6.5 nV/rtHz), and no decision was left unresolved at the retiming edge, so comparator metastability adds nothing. The thermal parts are an estimate from .noise about a static operating point with OTA1's first stage chopped, because ngspice has no periodic noise analysis. The supply power is 2.56 mW at tt, the chopper and its divider included.

The decimator's flow rows hold two values each, one for the slow corner (ss, 100 C, 1.60 V) and one for the fast corner (ff, -40 C, 1.95 V) of the routed block, which the sign-off tool files under tt. The least setup slack (4.30 ns) is the slow corner's and the least hold slack (0.22 ns) the fast corner's.

The table is made by `scripts/results.tcl` from the sign-off run's `spec/values.csv` and report (`bash .ci/run` on a clean clone of revision 14afbb4, which took 4165 s on 8 cores and ended in SIGNOFF OPEN, its one open item chopper_stress; its circuit and benches are those of revision d7da5e4, and every figure equals that revision's sign-off run). Each row names its bench figure and the netlist that gave it. "Model" figures come from the real-number model, whose parameters are taken at each corner from block simulations with the drawn cells extracted. Stretch rows gate nothing. The startup row is the time from the end of a 1 us supply ramp, with the references, bias and input present and the clock running, its swing following the supply, from the ramp's start, until both OTA output common modes, each averaged over one chopper cycle of 32 clock periods, stay within 10 mV of their final values. No faster ramp was run, so the figure holds for a 1 us ramp only; a faster supply ramp may take longer to settle.

<!-- results: made by scripts/results.tcl from the sign-off run, do not edit -->
| Figure | Least | Typical (tt) | Greatest | Limit | Worst at | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| dc_mean_typical | 0.25 | 0.25 | 0.25 | at least 0.23, at most 0.27 FS | tt | loop.mean | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted |
| dc_mean | 0.24 | 0.25 | 0.25 | at least 0.23, at most 0.27 FS | ff_cold | loop.mean | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted |
| supply_power | 2.555 | 2.555 | 2.555 | at most 7.2 mW | tt | loop.power_mw | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted |
| sndr | 67.87 | 69.57 | 69.57 | at least 66 dB | ss_hot | model.sndr_db | model, from block benches with the drawn cells extracted |
| noise | 26.07 | 30.86 | 35.61 | at most 45 nV/rtHz | ss_hot | noise.vn_nv | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted |
| model_agreement | 0.002503 | 0.002503 | 0.007491 | at most 0.01 FS | ff_cold | agreement.mean_error_fs | model against the whole modulator, drawn cells extracted |
| comparator_delay | 0.3994 | 0.5266 | 0.896 | at most 3.0 ns | ss_cold | comparator.delay_ns | schematic, with strongarm, tspc_dff, sum_network extracted |
| ota1_gain | 73.14 | 73.71 | 75.44 | at least 55 dB | ss_hot | ota1.gain_db | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted |
| ota1_gbw | 124 |  | 204.6 | at least 80 MHz | ss_hot | ota1.gbw_mhz | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted |
| ota1_pm | 85.95 |  | 92.44 | at least 55 deg | ff_cold | ota1.pm_deg | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted |
| offset | -0.2301 |  | 0.2346 | at least -15, at most 15 mV | tt, 3sigma of 30 samples | offset.vos_mv | schematic, with dac_switch extracted |
| ota1_cm_pm | 56.98 |  | 58.33 | at least 45 deg | ss_cold | ota1.cm_pm_deg | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted |
| ota2_pm | 83.23 | 85.49 | 93.06 | at least 55 deg | ff_cold | ota2.pm_deg | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted |
| ota2_cm_pm | 65.01 | 68.82 | 71.29 | at least 45 deg | ff_cold | ota2.cm_pm_deg | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted |
| startup | 0.7266 | 0.7266 | 0.9453 | at most 2.0 us | ff_cold | startup.settle_us | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted |
| decimator_bench | 0 | 0 | 0 | at most 0  | tt | decimator.failures | RTL in Icarus |
| decimator_words | 1216 | 1216 | 1216 | at least 1000  | tt | decimator.words | RTL in Icarus |
| decimator_reset | 0 | 0 | 0 | at most 0  | tt | decimator.unknown_bits | RTL in Icarus |
| decimator_setup_slack | 4.302 |  | 6.58 | at least 0 ns | tt | flow.setup_slack_ns | routed layout |
| decimator_hold_slack | 0.223 |  | 0.641 | at least 0 ns | tt | flow.hold_slack_ns | routed layout |
| decimator_route | 0 | 0 | 0 | at most 0  | tt | flow.drc_violations | routed layout |
| startup_mean | 0.24 | 0.245 | 0.25 | at least 0.23, at most 0.27 FS | ff_cold | startup.mean | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted |
| startup_cm | 7.352 | 14.19 | 26.62 | at most 60 mV | ff_cold | startup.cm_error_mv | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted |
| reversal_error | 0.000244 | 0.0006871 | 0.0006871 | at most 0.001  | tt | model.reversal_error | schematic deck benches/reversal.sp, run by the model bench, with tspc_dff, rz_gates, dac_switch extracted |
| chopper_stress | 1.853 | 1.906 | 2.091 | at most 1.98 V | ff_cold | stress.chopper_stress_v | schematic |
| eld_residual | 0.08852 | 0.1816 | 0.3384 | at least 0, at most 0.6  | ff_cold | pulse.eld_residual | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted |
| model_pulse_residual | 0.0231 | 0.0338 | 0.036 | at most 0.05  | ss_hot | model.pulse_residual_error | model, from block benches with the drawn cells extracted |
| model_pulse_step | 0.319 | 0.319 | 1.508 | at most 5 % | ss_hot | model.pulse_step_error_pct | model, from block benches with the drawn cells extracted |
| model_pulse_h1 | 0.121 | 1.217 | 2.246 | at most 5 % | ff_cold | model.pulse_h1_error_pct | model, from block benches with the drawn cells extracted |
| noise_budget_sndr | 67.11 | 70.22 | 70.22 | at least 66 dB | ss_cold | model.budget_sndr_db | model, from block benches with the drawn cells extracted |
| dac_isi | 0.0007855 | 0.002558 | 0.002558 | at most 0.02 % | tt | model.isi_pct | schematic deck benches/transition.sp, run by the model bench, with the drawn cells extracted |
| rz_delay | 0.4786 | 0.6282 | 0.9082 | at most 1.25 ns | ss_cold | timing.d_ns | schematic, with strongarm, tspc_dff, rz_gates, dac_switch, dac_switch_small extracted |
| rz_margin | 92.5 | 121.5 | 168.6 | at least 50 ps | ff_cold | timing.dclk_margin_ps | schematic, with strongarm, tspc_dff, rz_gates, dac_switch, dac_switch_small extracted |
| direct_bbm | 89.2 | 120.6 | 179.3 | at least 0 ps | ff_cold | timing.bbm_ps | schematic, with strongarm, tspc_dff, rz_gates, dac_switch, dac_switch_small extracted |
<!-- end of results -->

Every binding row of the specification is met at every corner. The project's own row chopper_stress is missed and stays open (see Chopper above). Two stretch rows are missed and gate nothing. SNDR of 72 dB is missed at every corner (67.9 dB to 69.6 dB), because a second-order loop with a one-bit quantizer at OSR 64 is near 70 dB before any noise. A resonator that moves the noise transfer function's zeros into the band would add about 3.5 dB and is not built. Noise of 32 nV/rtHz is met at tt, ss_cold and ff_cold with the chopper (26.1 to 30.9 nV/rtHz) and missed at ss_hot (35.6 nV/rtHz), where the input and DAC resistors alone give 26.9 nV/rtHz.

The model's SNDR at ss_hot (67.9 dB) lies just below the design target of 68 dB, 1.9 dB above the limit.

### Model beside the transistors

The whole modulator on transistors, with the drawn cells extracted and the chopper running, was run with a -6 dBFS tone at 109.375 kHz over 4096 bits at tt and, at three amplitudes within 0.2 %, at ss_hot (`make sine`, revision dbcc87c, circuit as in d7da5e4, reltol = 1e-4). Its transient holds no device noise, so the model is compared with its noise off on the same records and measurement, with its parameters from the block benches of revision 34fa687 at the same corner.

| Corner | Transistors | Model, same records |
|---|---|---|
| tt, one record | 70.9 dB | 69.3 dB |
| ss_hot, three records averaged | 67.7 dB (66.0 to 69.2 dB) | 67.1 dB (65.6 to 69.8 dB) |

At ss_hot the model lies 0.6 dB below the transistors on the average, within the 1.5 dB that it is allowed, so its sndr figure there is on the safe side. One noiseless record moves by up to 4 dB for a 0.2 % change of amplitude, so single records say little; at tt the one record gives the model 1.6 dB below the transistors. The transistors' record at 0.499 of full scale reads 66.0 dB, under the tone run's 68 dB design target and still above the 66 dB limit. The runs are in doc/corners.md. At -1 dBFS the model reads 63.4 dB, so the 66 dB figure holds for inputs up to about -3 dBFS, not for full scale.

## Sensitivity

`make sweep` runs the model at tt with one parameter moved at a time (revision d1560d0, one record of 16384 bits each, noise on, so each figure scatters by about 1 dB). k0 is the direct path's weight at the comparator input in units of x2, 0.631 at tt.

| Change | SNDR |
|---|---|
| none | 69.1 dB |
| k0 - 0.1 | 69.3 dB |
| k0 + 0.1 | 69.2 dB |
| both integrator gains x 0.7 | 65.8 dB |
| both integrator gains x 0.85 | 68.7 dB |
| both integrator gains x 1.2 | 68.5 dB |
| both integrator gains x 1.4 | 67.1 dB |

The corners move the integrator gains by 0.77 (ss_hot) to 1.35 (ff_cold) of tt's, inside the range where the loop holds 66 dB. A gain of 0.7, beyond the slow corner, falls 0.2 dB short.

## Curves

The spectrum below is one record of the model at tt with its noise on (16384 bits, -6 dBFS at 101.5625 kHz, from `make sweep`). It is the lowest of ten single records at tt, so it shows the noise floor at its worst. The noise rises at 40 dB per decade beyond the band, as a second-order loop shapes it, and the third harmonic stays below -78 dBc.

![Output spectrum](img/spectrum.png)

SNDR rises by 20 dB per decade of input level up to -6 dBFS. At -1 dBFS the second integrator's swing grows and the loop begins to overload, which costs about 7 dB against -3 dBFS, so you should keep the input at -3 dBFS or below. The model points are single records at tt from `make sweep`, and one record scatters by about 1 dB. The transistor points are the noiseless transient of `make sine`, where it has finished (doc/corners.md).

![SNDR against input amplitude](img/sndr_amplitude.png)

The input-referred noise comes from `.noise` of the loop filter with its DAC resistors connected, summing network and comparator as loads. ngspice has no periodic noise analysis, so this is an estimate for a clocked circuit. The plot below is the static density of the sign-off run of f267ed3, before the chopper, where flicker noise of OTA1's input pair sets the rise below about 100 kHz; it has not been redrawn since. With the chopper the noise bench's estimate at 100 kHz is 30.9 nV/rtHz at tt against 52.6 nV/rtHz in either static chopper state, and 26.1 to 35.6 nV/rtHz over the corners (sign-off run of d7da5e4).

![Input-referred noise density](img/noise_density.png)

The pulse response shows the comparator input at the three clock edges after one flipped decision, with the loop opened at the flip-flop. Filled markers are the transistors (`pulse` deck, drawn cells extracted) and open markers the model with its parameters from the block benches at the same corner. The first sample carries the direct path, which compensates the part of each RZ pulse that runs past the next sampling instant.

![Pulse response](img/pulse_response.png)

## Drawn cells

The comparator, the flip-flop, the RZ gates, both DAC switch cells and the summing network are drawn in Magic and are simulated from their extracted layouts in every bench. The OTAs, the bias and the clock buffer are schematics.

| Cell | Layout |
|---|---|
| strongarm | ![strongarm](img/layout_strongarm.png) |
| tspc_dff | ![tspc_dff](img/layout_tspc_dff.png) |
| rz_gates | ![rz_gates](img/layout_rz_gates.png) |
| dac_switch | ![dac_switch](img/layout_dac_switch.png) |
| dac_switch_small | ![dac_switch_small](img/layout_dac_switch_small.png) |
| sum_network | ![sum_network](img/layout_sum_network.png) |
