# hohsigmadelta datasheet

hohsigmadelta is a second-order continuous-time delta-sigma modulator for a MEMS inertial-sensor readout on SKY130. It converts a differential input in a 500 kHz band into a one-bit bitstream at 64 MHz (OSR 64). Two active-RC integrators in a feedback structure form the loop filter. A StrongARM comparator decides on the rising clock edge and a TSPC flip-flop retimes the decision on the falling edge, so the loop delay is a fixed half period. Return-to-zero resistor DACs feed both integrators during the clock-low half, and the part of each pulse that runs past the next sampling instant is compensated by a direct DAC path into the comparator input through a resistor summing network. A sinc3 decimator in logic turns the bitstream into 14-bit words at 4 MS/s.

The clock, the bias current and the references come from outside the IP. The modulator contains no trim and no calibration.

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

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | -40 C to 85 C |
| Clock | 64 MHz |
| Input | DC to 500 kHz, up to -1 dBFS |

The corners that every figure below is held at are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, resistors and capacitors high) and ff_cold (1.98 V, -40 C, resistors and capacitors low).

## Performance

FIGURES_TEXT

The table is made by `scripts/results.tcl` from the sign-off run's `spec/values.csv` and report (RUN_NAME). Each row names its bench figure and the netlist that gave it. "Model" figures come from the real-number model, whose parameters are taken at each corner from block simulations with the drawn cells extracted. Stretch rows gate nothing.

<!-- results: made by scripts/results.tcl from the sign-off run, do not edit -->
<!-- end of results -->

UNMET_TEXT

## Curves

SPECTRUM_TEXT

![Output spectrum](img/spectrum.png)

AMPLITUDE_TEXT

![SNDR against input amplitude](img/sndr_amplitude.png)

NOISE_TEXT

![Input-referred noise density](img/noise_density.png)

PULSE_TEXT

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
