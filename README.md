# hohsigmadelta

hohsigmadelta is a second-order continuous-time low-pass delta-sigma modulator for a MEMS inertial-sensor readout on SKY130. It converts a differential signal in a 500 kHz band into a one-bit bitstream at 64 MHz (OSR 64), and it runs from 1.62 V to 1.98 V and from -40 C to 85 C. Two active-RC integrators form the loop filter, a StrongARM comparator decides on the rising clock edge, and a TSPC flip-flop retimes the decision on the falling edge, so the loop delay is a fixed half period. Return-to-zero resistor DACs feed both integrators, and the part of each RZ pulse that runs past the next sampling instant is compensated by a direct DAC path into the comparator input. The first integrator's OTA is chopped at 2 MHz, at its input and between its two stages, by bootstrapped switches and an on-chip divider that always runs, which moves its flicker noise out of the band.

```
make         # netlists, drawn cells, then the whole modulator at tt: about 4 min
make test    # what CI runs: every configuration in signoff/ at every corner: 45 to 70 min on 8 cores
```

`make` prints the transient's progress each simulated microsecond and ends with the bitstream mean and the supply power, each against its limit. Only a last line of SIGNOFF PASS from `make test` is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

```
          R_in 7k         C1 6.5p            R2 40k        C2 1.17p
 INP/INN ---/\/\--+---||---+        +---/\/\--+---||---+
                  |        |        |         |        |        R_a 2k
                  +-[OTA1]-+--------+         +-[OTA2]-+---/\/\---+----> StrongARM --> SR latch
                  |                           |                   |       (CLK rise)       |
      R_dac1 8k --+               R_dac2 75k -+          R_b 61.5k+                        v
          |                           |                    |                        TSPC (CLK fall)
     [dac_switch]               [dac_switch_small]   [dac_switch_small]                    |
          |                           |                    |                               Q, QB
   UP/DN (RZ, clock-low half)  UP/DN (RZ)            Q held a period,                      |
          ^                           ^              break-before-make      DOUT <---------+
          +-------------+-------------+--------------------+                               |
                        |                                                                  |
                     rz_gates  <---- delayed inverted clock (clkbuf) <---------------------+

 OTA1 = two-stage OTA with a chopper at its input and one between its stages (cells chopper, chopclk)
```

## Results

The figures below are from the sign-off run (`make test`, here `bash .ci/run` with an empty HOME on a clean clone of revision 14afbb4, which took 4165 s on 8 cores and ended in SIGNOFF OPEN with every configuration at PASS or OPEN). Its circuit and benches are those of revision d7da5e4, and every figure equals that revision's sign-off run. The one open item is chopper_stress, listed in `signoff/pending` with its reason, which the table's row repeats, and its four recorded attempts. Each figure names its bench, the corner that sets it and the netlist kind. The startup figure counts from the end of a 1 us supply ramp, and the datasheet gives its definition. The StrongARM comparator, the flip-flop, the RZ gates, both DAC switch cells and the summing network are drawn in Magic, and every bench that holds them simulates their extracted netlists (capacitance only). The OTAs, bias, clock buffer, chopper and chopper divider are still schematics.

<!-- results: made by scripts/results.tcl from the sign-off run, do not edit -->
| Row | Bench figure | Worst figure and corner | Netlist | Status |
|---|---|---|---|---|
| dc_mean_typical | loop.mean | 0.25 FS (at least 0.23, at most 0.27) at tt | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted | met |
| dc_mean | loop.mean | 0.24 FS (at least 0.23, at most 0.27) at ff_cold; 4 values from 0.24 to 0.25 | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted | met |
| supply_power | loop.power_mw | 2.55511 mW (at most 7.2) at tt | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted | met |
| sndr | model.sndr_db | 67.869 dB (at least 66) at ss_hot; 4 values from 67.869 to 69.57 | model, from block benches with the drawn cells extracted | met |
| noise | noise.vn_nv | 35.6108 nV/rtHz (at most 45) at ss_hot; 4 values from 26.069 to 35.611 | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted | met |
| model_agreement | agreement.mean_error_fs | 0.007491 FS (at most 0.01) at ff_cold; 4 values from 0.002503 to 0.007491 | model against the whole modulator, drawn cells extracted | met |
| comparator_delay | comparator.delay_ns | 0.89604 ns (at most 3) at ss_cold; 4 values from 0.39943 to 0.89604 | schematic, with strongarm, tspc_dff, sum_network extracted | met |
| ota1_gain | ota1.gain_db | 73.14027 dB (at least 55) at ss_hot; 4 values from 73.14 to 75.437 | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted | met |
| ota1_gbw | ota1.gbw_mhz | 124.038 MHz (at least 80) at ss_hot; 8 values from 124.04 to 204.65 | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted | met |
| ota1_pm | ota1.pm_deg | 85.9514 deg (at least 55) at ff_cold; 8 values from 85.951 to 92.439 | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted | met |
| offset | offset.vos_mv | 0.2345927 mV (at least -15, at most 15) at tt, 3sigma of 30 samples; 2 values from -0.23011 to 0.23459 | schematic, with dac_switch extracted | met |
| ota1_cm_pm | ota1.cm_pm_deg | 56.9764 deg (at least 45) at ss_cold; 6 values from 56.976 to 58.326 | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted | met |
| ota2_pm | ota2.pm_deg | 83.2313 deg (at least 55) at ff_cold; 4 values from 83.231 to 93.062 | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted | met |
| ota2_cm_pm | ota2.cm_pm_deg | 65.0077 deg (at least 45) at ff_cold; 4 values from 65.008 to 71.289 | schematic, with strongarm, sum_network, dac_switch, dac_switch_small extracted | met |
| startup | startup.settle_us | 0.945313 us (at most 2) at ff_cold; 4 values from 0.72656 to 0.94531 | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted | met |
| decimator_bench | decimator.failures | 0 (at most 0) at tt | RTL in Icarus | met |
| decimator_words | decimator.words | 1216 (at least 1000) at tt | RTL in Icarus | met |
| decimator_reset | decimator.unknown_bits | 0 (at most 0) at tt | RTL in Icarus | met |
| decimator_setup_slack | flow.setup_slack_ns | 4.302 ns (at least 0) at tt; 2 values from 4.302 to 6.58 | routed layout | met |
| decimator_hold_slack | flow.hold_slack_ns | 0.223 ns (at least 0) at tt; 2 values from 0.223 to 0.641 | routed layout | met |
| decimator_route | flow.drc_violations | 0 (at most 0) at tt | routed layout | met |
| startup_mean | startup.mean | 0.24 FS (at least 0.23, at most 0.27) at ff_cold; 4 values from 0.24 to 0.25 | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted | met |
| startup_cm | startup.cm_error_mv | 26.6238 mV (at most 60) at ff_cold; 4 values from 7.352 to 26.624 | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted | met |
| reversal_error | model.reversal_error | 0.00068715 (at most 0.001) at tt; 4 values from 0.00024405 to 0.00068715 | schematic deck benches/reversal.sp, run by the model bench, with tspc_dff, rz_gates, dac_switch extracted | met |
| chopper_stress | stress.chopper_stress_v | 2.0911 V (at most 1.98) at ff_cold; 4 values from 1.8525 to 2.0911, 1 outside | schematic | open: unmet at a 1.98 V supply, hot as well as cold; best 2.091 V at ff_cold, the stress bench's one corner at 1.98 V (it runs no hot fast corner), after four recorded attempts (design notes, section "Chopper stress"); with VDD at 1.98 V, the limit itself, the 0.08 to 0.11 V overshoot of CMOS edges in the switch drivers and the divider exceeds it; a local supply under VDD for both is the next step |
| eld_residual | pulse.eld_residual | 0.0885215 (at least 0, at most 0.6) at ff_cold; 4 values from 0.088522 to 0.33844 | schematic, with strongarm, tspc_dff, sum_network, rz_gates, dac_switch, dac_switch_small extracted | met |
| model_pulse_residual | model.pulse_residual_error | 0.036 (at most 0.05) at ss_hot; 4 values from 0.0231 to 0.036 | model, from block benches with the drawn cells extracted | met |
| model_pulse_step | model.pulse_step_error_pct | 1.508 % (at most 5) at ss_hot; 4 values from 0.319 to 1.508 | model, from block benches with the drawn cells extracted | met |
| model_pulse_h1 | model.pulse_h1_error_pct | 2.246 % (at most 5) at ff_cold; 4 values from 0.121 to 2.246 | model, from block benches with the drawn cells extracted | met |
| noise_budget_sndr | model.budget_sndr_db | 67.106 dB (at least 66) at ss_cold; 4 values from 67.106 to 70.218 | model, from block benches with the drawn cells extracted | met |
| dac_isi | model.isi_pct | 0.00255779 % (at most 0.02) at tt; 4 values from 0.00078553 to 0.0025578 | schematic deck benches/transition.sp, run by the model bench, with the drawn cells extracted | met |
| rz_delay | timing.d_ns | 0.9082 ns (at most 1.25) at ss_cold; 4 values from 0.4786 to 0.9082 | schematic, with strongarm, tspc_dff, rz_gates, dac_switch, dac_switch_small extracted | met |
| rz_margin | timing.dclk_margin_ps | 92.5 ps (at least 50) at ff_cold; 4 values from 92.5 to 168.6 | schematic, with strongarm, tspc_dff, rz_gates, dac_switch, dac_switch_small extracted | met |
| direct_bbm | timing.bbm_ps | 89.2 ps (at least 0) at ff_cold; 4 values from 89.2 to 179.3 | schematic, with strongarm, tspc_dff, rz_gates, dac_switch, dac_switch_small extracted | met |

Verdict of the run: OPEN.
<!-- end of results -->

The stretch rows are printed and gate nothing. In the same run noise_stretch (32 nV/rtHz) is missed at 35.6 nV/rtHz at ss_hot with the chopper running (26.1 to 30.9 nV/rtHz at the other corners), and sndr_stretch (72 dB) is missed at 67.9 dB at ss_hot, which needs a resonator in the loop filter. The three planted faults (direct path reversed, caught by eld_residual; C1 drawn at half its value, caught by sndr; a comb that subtracts the wrong delayed value, caught by decimator_bench) and the layout fault of the summing network were caught in the same run. Rows not yet met or not yet built are listed in `signoff/pending`, with their reasons. In the Netlist column, signoff calls a figure "schematic" whenever any cell of its bench is still a schematic, and the drawn cells that the same bench simulates from their extracted layouts are named beside it. Each drawn cell's own row, with DRC and LVS, is signed off by its own configuration in `signoff/` and ended in SIGNOFF PASS in the same run.

The SNDR row stands on the real-number model (`model/hohsigmadelta_model.sv`, run in Icarus), whose parameters are taken at each corner from block simulations with the drawn cells extracted (`model/params.tcl`). Its pulse response is held to the transistors' at every corner, and its bitstream mean to theirs on two DC inputs. The transistor tone runs of `make sine` with the chopper running (noiseless transient, -6 dBFS at 109.375 kHz, 4096 bits at reltol = 1e-4) gave 70.9 dB at tt and 66.0 to 69.2 dB at ss_hot over three amplitudes within 0.2 % (67.7 dB on their average noise power), and are recorded in `doc/corners.md` beside the model's on the same records with its noise off (69.3 dB at tt, 67.1 dB on the ss_hot average, 0.6 dB below the transistors). The datasheet, `doc/datasheet.md`, lists every figure with its least, typical and greatest value over the corners.

## Drawn core

| Cell | Size (um) | Own row | Picture |
|---|---|---|---|
| strongarm | 13.45 x 19.71 | delay at 5 mV, at most 3.0 ns | doc/img/layout_strongarm.png |
| tspc_dff | 9.55 x 9.95 | clock-to-Q, at most 0.4 ns | doc/img/layout_tspc_dff.png |
| rz_gates | 25.0 x 11.65 | break-before-make dead time, at least 40 ps | doc/img/layout_rz_gates.png |
| dac_switch | 3.4 x 17.49 | on-resistance, at most 350 ohm | doc/img/layout_dac_switch.png |
| dac_switch_small | 2.8 x 6.49 | on-resistance, at most 3.5 kohm | doc/img/layout_dac_switch_small.png |
| sum_network | 9.51 x 67.37 | direct-path weight k0 within 5 % of 0.6515 | doc/img/layout_sum_network.png |

Each cell is drawn by a short Magic script in `layout/` with the PDK's device generators and hand-drawn wiring, and has its own configuration `signoff/CELL.toml` (DRC, LVS, extraction and its own row at tt and two extreme corners). The StrongARM's input pair, latch pairs and reset devices are mirrored about the cell's axis with dummies at the ends, the summing network's four resistors lie in one array between two dummies, and each DAC switch cell is mirrored between its P and N sides. The wires between blocks are still estimates in `src/loop_core.spice`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | common mode 0.90 V, full scale 0.5 V differential, 7 kohm on chip per side; drive through 1 kohm per side |
| VREFP, VREFN | input | 1.40 V and 0.40 V, may be present before VDD |
| IBIAS | input | 10 uA sourced into the bias diode |
| CLK | input | 64 MHz, 50 % duty |
| DOUT | output | bitstream, high for +1, changes after the falling clock edge; drives 50 fF |

The full scale is proportional to the clock's low time, so a duty-cycle error of 1 % moves it by 2 %. The DAC switches are kept small because the charge left on their node between pulses reaches the integrator with the next pulse.

## Using the project

You need the SKY130 PDK under `PDK_ROOT`, xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (in `FLOW_HOME`, /opt/orfs/flow on the project's machines) and the sign-off tool `signoff`, which the project relies on for every check. `make` writes the cell netlists from the schematics and simulates the whole modulator at the typical corner, printing its bitstream mean and supply power. `make test` runs what CI runs: the short tests of the SNDR measurement, the agreement window, the noise budget and the chopped noise estimate, then `signoff run` on each drawn cell's configuration and on `signoff/hohsigmadelta.toml` at every corner, which also runs the model, the decimator's testbench and its OpenROAD flow. `make layout` writes the GDS of the drawn cells into `build/layout`, and `make pictures` renders them. Four longer runs stay outside CI, and their results are recorded in `doc/corners.md`: `make sine` runs the whole modulator and the model with a -6 dBFS tone at tt and ss_hot (`BITS`, `BIN`, `AMP` and `CORNER` set the record, the tone's bin, its amplitude and the corner; 8192 bits take about four hours at reltol = 1e-4 with the core extracted), `make crossings` runs the block benches at the crossed corners and the mismatch samples at the extreme corners (among them 200 samples of OTA1 at ss_cold and ss_hot), `make overload` drives the transistors and the model with 1.2 FS for 3 us and counts the decisions until they recover, and `make sweep` runs the model over k0, integrator gain and input level. `make plots` installs matplotlib from PyPI into `build/venv` and draws the datasheet's curves from those runs, and `make datasheet` refreshes the datasheet's table from the last sign-off run. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics and symbols |
| src | SPICE levels above the leaves: integrators, loop filter, loop core, top level |
| benches | ngspice testbenches |
| layout | Magic scripts of the drawn cells |
| model | real-number model and its parameter benches, SNDR measurement of a bitstream, agreement window, noise budget and sweep |
| rtl | sinc3 decimator |
| flow | OpenROAD-flow-scripts configuration and constraints of the decimator |
| signoff | sign-off configurations, the specification's limits and the list of open items |
| scripts | the README's and the datasheet's results tables, the datasheet's plots, the layout pictures, the scripts that draw the chopper's two schematics (`make schematics`) and the reversal bench's bit sequence |
| sweeps | configurations of the runs outside CI: the tone run, the crossed corners, the mismatch runs and the model sweep |
| doc | design review, design notes, corner runs and layout pictures |
| tests | tests of the SNDR measurement, the agreement window, the noise budget and the chopped noise estimate, the decimator's testbench, and planted faults |
