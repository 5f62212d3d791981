# Design notes

Each entry is a failure met while hohsigmadelta was brought up, with its cause and the fix that is now in the design. The first sections cover the first transistor cut, and the last ones the SNDR repair and the drawn core.

## Loop and coefficients

**Integrator lag left the excess-loop-delay compensation short.** The OTAs in their integrators measured 1.50 ns (OTA1) and 0.88 ns (OTA2) of closed-loop lag at tt, and up to 1.86 ns and 1.10 ns at ss_hot (ota1 and ota2 benches, `lag_ns`). The plan's coefficients cover only the pulse delay d, and a behavioural loop script used during design (ideal blocks with these lags as first-order delays on the integrator outputs, 8192 bits, five tones near 100 kHz, kept outside the project) gave 64 dB at ff_cold with k0 = 0.25. The direct-path weight was raised to k0 = 0.65 (R_b from 160 kohm to 61.5 kohm), and k1 = 2 and k2 = 3.57 were kept. The pulse bench now measures the sampled pulse response of the assembled transistors, sampled at the comparator's own clock edge, and its residual lies between 0.12 (ff_cold) and 0.41 (ss corners). The same behavioural loop gives 0.12 to 0.36 at its best setting (k0 = 0.5, about 69 dB at the worst corner), and the transistor loop reads about 0.15 lower in k0 than the behavioural one. The sndr row on the real-number model, still pending, is the check that counts. OTA2 was made a cell of its own with small input devices for the same reason.

**DAC2 and the direct path charged the integrator from the floating switch node.** Both first used the DAC1 switch cell (PMOS W = 60 um). Between RZ pulses the switch node floats, and the charge left on its 40 fF (junction plus gate overlap) reaches the virtual ground through the DAC resistor. For the 75 kohm DAC2 that charge was 38 % of the pulse, so k2 acted as about 5 instead of 3.57 and the pulse bench showed samples 2 and 3 about 37 mV high. DAC2 and the direct path now use `dac_switch_small` (PMOS W = 2 um, NMOS W = 1 um, about 2 kohm), and R_dac2 was cut to 73 kohm so that the branch stays at 75 kohm.

**The same charge set the full scale of DAC1 about 4 % high.** With PMOS W = 60 um and NMOS W = 20 um switches, the switch-node charge added about 20 fC to each 0.49 pC pulse (`loop.qdac_pc` = 0.508 pC at tt), and the mean for a 0.25 FS input read 0.225 to 0.240 over the corners. The input resistor plus the source still equals the DAC branch, so the switches were made smaller instead (PMOS W = 20 um, NMOS W = 8 um). Their resistance, 187 ohm at tt, moves by about 0.7 % of the branch over the corners, and R_dac1 was cut to 7.81 kohm to keep the branch at 8 kohm. The loop bench now gives `qdac_pc` = 0.490 pC at tt and means of 0.245 to 0.255 at the four corners.

**The loop bench's reset state kicked the integrators at ff_cold.** The first bench forced both integrator outputs to 0.9 V in the operating point while the DC input and an RZ pulse were already flowing, so the OTAs started from railed internal nodes. At ff_cold integrator 1 still sat at -0.89 V after the 50 settling cycles, and the 400-bit mean read 0.23. The bench now starts with the clock high and the input at zero, which leaves both integrators empty without any forcing, and the input steps to 0.25 FS at 10 ns.

## OTAs

**OTA1's noise was 44.7 nV/rtHz at ss_hot with 200 um2 input devices.** Flicker noise of the input pair was the largest term. The devices were doubled to 400 um2 each (W/L = 200/2), which gives 40.3 nV/rtHz at ss_hot. The larger gate capacitance costs some bandwidth, and OTA1's unity-gain frequency is 112 MHz at ss_hot.

**CMFB mirrored into all first-stage loads had 3 degrees of margin.** The mirror node's pole sat near 30 MHz behind the large load gates. The load was split into a fixed part and a controlled part.

**The split load latched with its outputs at VDD at the ss corners.** A high CMI lifted the CMFB tail, so the PMOS control could no longer turn on. The CMFB now bleeds current from the first-stage outputs: the fixed PMOS loads carry a few microamperes more than half the tail, and the reference side of the CMFB pair takes the excess. Outputs stuck high turn the bleed off, so there is no latched state. The loads must stay above half the tail current at every corner.

**A nulling resistor of 1.3 kohm and more pushed the crossover past 300 MHz.** The loop gain flattened above 60 MHz and the phase margin fell to 14 to 28 degrees at ss_cold, where res_high_po is high. The resistor is now about 970 ohm.

**OTA2's CM loop inside integrator 2 had an open-loop pole in the right half-plane.** An inner positive CM loop through C2 and the tail's output resistance had a gain above one with Cc at 0.25 pF and a short-channel tail. The mirrors were lengthened to L = 2, the pair widened and Cc raised to 0.59 pF. After the tail change the stage latched once more, because the tail exceeded the fixed load, and the load current was centred again with a 30 uA CMFB tail.

**Zero-volt probes inside the integrators.** The first integrators carried zero-volt sources as loop-break probes, which are ideal elements inside the IP. The amplifier outputs and the CM sense node are now ports of the integrators, the loop filter joins each pair, and the ota1 and ota2 testbenches place their probes between them.

## Comparator and timing

**The comparator repeated its last decision at 5 mV.** The NAND latch hung directly on the StrongARM's internal nodes loaded them by a different amount in each latch state. Inverters now sit between the StrongARM and the latch.

**The first CKD was in phase with CLK.** The delay chain had an odd number of inversions. The count is now even.

**A plain inverter chain for CKD gave -120 ps of margin at tt.** It could not follow the flip-flop's PMOS stacks over corners. CKD is now taken from a replica of the flip-flop's second and third stages and Q driver on CKT, so the margin moves only between 66 ps (ff_cold) and 121 ps (ss_hot).

**The TSPC flip-flop glitched with D held high.** Charge stored between the stacked PMOS reached the internal node Z at each falling edge, up to 44 % of VDD. The clocked PMOS of the third stage was moved to the rail, which leaves under 50 mV on Q.

**The RZ pulse came out 96 ps too wide.** A PMOS-stacked third stage in the CKD replica delayed the falling edge more than the rising one. It became a plain inverter, and the margin stages keep a 2:1 ratio with one weak stage (a 3:1 ratio gave -52 ps of margin at ss_cold).

## Testbenches

**The comparator bench applied 4.9 mV instead of 5 mV after R_b changed.** Its drive was scaled for the summing divider with R_b = 160 kohm. Both inputs of each summing side are now driven alike, so the comparator sees exactly 5 mV through R_a and R_b in parallel whatever their ratio.

**The pulse bench first sampled 50 ps ahead of the bench clock edge,** about 150 ps before the comparator's own clock edge. It now samples at the comparator clock (CKC) of the loop core.

**The poly resistors' noise in .noise was checked once.** A lone 7 kohm res_high_po gave 10.77 nV/rtHz in `.noise` at 27 C, which is 4kTR, so the noise bench counts the input and DAC resistors. The kit gives them no flicker term.

**Forcing Q by an initial condition fought the flip-flop.** `.ic` on Q drew 343 uA in the operating point. Only the SR latch is set now.

**The pulse bench saturated its open-loop integrators.** With the integrators forced while an RZ pulse flowed at t = 0, the OTAs started from railed internal nodes and both integrators ran into the rails. The bench now starts with the clock high, so no pulse flows in the operating point, and uses the pattern +1 -1 -1 +1, which keeps both states centred with the loop open.

**ngspice's `linearize` changes the current plot.** Vectors made before it, such as the supply voltage, are not visible afterwards, so the loop and startup benches print every figure that needs them before they resample DOUT.

**The startup bench was thought to sample DOUT at the falling clock edge.** Its clock starts low, unlike the loop bench's, so its rising edges lie at (k + 0.5) T. A waveform of the bench at tt shows DOUT changing 0.03 T after each falling edge and the samples taken half a period later, at the rising edges. The sampling was kept, and a comment in the bench now says where its edges lie.

**The timing bench could count a stale measurement.** It steps through eight periods with the same `meas` names, and a measure that fails keeps the value of an earlier period, which the bench's check on the vectors' length let through. Each time must now lie after the start of its own period, and the figures are printed only when all 20 measurements are fresh. The figures did not change.

**Simulations stopped with "timestep too small" at the clock's falling breakpoint.** Clock, input and data breakpoints lay close together. The comparator and timing decks cap the step at 10 ps.

## SNDR on transistors

**The whole modulator read 66.3 dB at tt and 64.6 dB at ss_hot, with a second harmonic near -70 dBc.** Those figures came from the first cut's own tone runs at ngspice's default tolerance. Three attempts found the cause.

1. The DAC charge was suspected first, because each DAC switch node floats between pulses. The transition-charge bench (`transition`) opens the loop at the flip-flop, drives the bits -1 +1 +1 -1 over and over, and integrates the differential current through R_dac1, R_dac2 and R_b over each period from k + 0.5 to k + 1.5. It splits the charge as c0 + c1 y[k] + c2 y[k-1] + c3 y[k] y[k-1]. Only c3 is a nonlinearity, because no linear filter of the bits gives it. DAC1 and DAC2 give c3 of 0.0002 % to 0.003 % of the pulse at the four corners. At ss_hot, DAC1 loses 0.027 % after a change of bit in both directions alike, which is linear. The switch node is pulled to the virtual ground through R_dac within about 0.3 ns, so every pulse already starts from the same state, and the DAC was left as it was. The bench stays as the dac_isi row (at most 0.02 %).
2. The direct-path weight was suspected next. The pulse bench was extended to 16 samples (a scratch copy outside the project), and the sampled responses of the four corners were run as discrete-time loops, five tones near 100 kHz at -6 dBFS, measured by `model/measure.tcl`. With k0 = 0.65 they give 69.8 dB (tt), 68.2 dB (ss_hot), 67.9 dB (ss_cold) and 69.1 dB (ff_cold). Lowering k0 by 0.1 to 0.3 moves ss_hot by under 1 dB but costs ff_cold 4 dB at -0.1 and 7 dB at -0.2, because the fast corner's integrators carry the smallest share of the direct path. k0 was kept at 0.65.
3. The simulator was suspected last, because the linear loops sat 3 dB above the transistors and a fully differential loop with no mismatch gave a second harmonic. The same circuit, tone and record (4096 bits, tone at bin 7, 109.375 kHz) gave 67.6 dB at tt and 65.5 dB at ss_hot with the default reltol of 1e-3, with HD2 at -74 and -71 dBc. With reltol = 1e-4 it gave 68.1 dB at tt (HD2 -88 dBc, HD3 -74 dBc) and 71.5 dB at ss_hot (HD2 -89 dBc, HD3 -79 dBc). The tt figure lies within the spread of single tones that the discrete-time loop shows (69.8 dB averaged over five tones, 68.1 dB for the lowest). A likely mechanism, not checked further, is that ngspice's relative tolerance scales with each node's voltage, so the mirror-image UP and DN pulses are integrated with unequal errors. The tone run (`make sine`) is therefore simulated at reltol = 1e-4, and takes about twice as long.

## Drawn core

**The RZ gates opened 43 ps after Q settled at ff_cold, against 50 ps.** Drawing the flip-flop and the RZ gates added wire on Q, and the schematic's wire estimates inside rz_gates had stood for the wires between blocks. Those estimates now sit in the loop core and in the timing bench, and CKD's replica of the flip-flop drove only 2 fF where Q drives about 30 fF. The replica now carries half of Q's gate load (PMOS 2.5 um and NMOS 4 um of gates) and half its wire (7 fF). The margin is 92.5 ps at ff_cold and 155 ps at ss_cold, and the pulse delay d grew by 50 ps to 130 ps (rz_delay at most 0.91 ns).

**The StrongARM's first floorplan gave 0.935 ns at ss_cold.** The buffers sat above the core, and the long X and first-buffer wires added 0.26 ns to the schematic's 0.67 ns. The first inverter of each chain now sits in the latch rows beside the cross-coupled pair, which gives 0.896 ns extracted.

## Model

**The model's first pulse response missed the transistors' by 11 % in h1.** Its parameters were first the capacitors' replicas, each integrator's lag from the phase of its AC response at 16 MHz, and the pulse edges d from the timing bench, which reads them at the switch gates. At tt it gave h1 = 112.7 mV, h2 = 145.3 mV and h3 = 193.9 mV against 101.6, 139.0 and 185.2 mV on the pulse bench, a residual of 0.331 against 0.189 and a step 5.3 % large. Three attempts closed the gap.

1. Both integrators were too fast in the model. The transition bench's waveforms, opened at the flip-flop, show x1 stepping by 2.1 % less per DAC1 pulse than C1's replica gives, and x2 by 3 to 4 % less. The model now takes C1, C2 and the time constant of x1 into x2 from those steps, fitted over 24 periods. The step and h2 then agreed within 1 %, but h1 was still 4 % high and the residual 0.259.
2. The DAC pulses were placed by the charge centroid of each DAC's current (0.78 ns and 1.03 ns after the pulse's ideal centre at tt). That moved h1 only to 105.7 mV, because DAC2's current is flat at 13.25 uA from 0.66 ns after the falling edge and then decays for about 0.2 ns after its end, so a rectangle of the full charge runs 8 % too high while the comparator samples.
3. Each DAC pulse is now a flat part between the current's half-amplitude edges plus an exponential tail, which together carry the measured charge of each bit pair. At tt this gives h1 = 103.3 mV, h2 = 139.0 mV and h3 = 185.3 mV, and the residual differs by 0.038. The other corners differ by 0.040 (ss_hot), 0.013 (ss_cold) and 0.005 (ff_cold), and the step and h1 agree within 2.6 % everywhere (sign-off run of d1560d0).

The first integrator's output also kicks against each DAC edge by about 30 mV for a fraction of a nanosecond, because the OTA cannot hold its virtual ground while the current steps. The model leaves this out. Its effect on x2, and so on the comparator input, is under 1 mV in the pulse bench.

**The transistors' first decision is not the reset latch's.** The benches start with the clock high, so the comparator decides at once and overwrites the latch's -1 (with the direct path at -1 its input sits 30 mV positive, so the first decision is +1). The model's first decision is now its comparator's own as well, and the loop bench's comment says so.

**A mean over the window's closing decision carried up to 0.0025 FS of error.** x1 at decision k already holds every decision before k, so the agreement bench sums decisions 51 to the closing one less one, and mean plus drift then equals the input for an ideal loop.

**One record's SNDR scattered by about 1 dB.** Ten records of the model at tt, differing only in seed or by 0.2 % in amplitude, read from 66.7 to 69.7 dB, and even noiseless records moved by 3.5 dB for a 0.2 % change of amplitude. The in-band noise of a second-order loop piles up in the few dozen bins below 500 kHz, so one record estimates its power poorly. The model bench now averages the noise power of four records (sign-off run of d1560d0: 67.3 dB at ss_hot, the lowest corner, from records of 66.5 to 68.2 dB). The noise budget's first row compared its parts' sum with a single noisy record and failed by chance at 1.8 dB (tt) and 2.3 dB (ff_cold) in the run of 472fb39; it now holds the budget's own SNDR to the limit.

**The modulator is limited by quantization.** The noise budget puts the quantization part at 61 to 89 nV/rtHz equivalent over the corners, against 32 to 41 nV/rtHz from the resistors and OTAs. No decision was left unresolved at the retiming edge at any corner, because the comparator's regeneration time constant is 27 ps to 77 ps over the corners and its delay at 5 mV 0.4 ns to 0.9 ns of the 7.8 ns available.

**The model reads 2.5 dB below the transistors at ss_hot with its noise off.** `make sine` gave 70.2 dB at tt and 70.3 dB at ss_hot on one record each, and the model on the same record gave 71.7 dB and 67.3 dB, or 69.8 dB and 67.8 dB averaged over eight records at amplitudes within 0.3 % of -6 dBFS. The tt figures agree. At ss_hot the model errs on the low side, so the sndr row does not overstate the circuit there, but the cause is not found and the item was put on `signoff/pending`. The model's pulse-response residual at ss_hot lies 0.040 above the transistors', the most of the four corners, and the transistors' single record may sit high in its own scatter. With the chopper running, `make sine` on 4096 bits at three amplitudes within 0.2 % of -6 dBFS gave 67.7 dB on the transistors' average noise power at ss_hot and 67.1 dB on the model's over the same records (revision dbcc87c for the transistors, block decks of 34fa687 for the model), 0.6 dB apart, so the item is closed; single records moved by up to 4 dB with the amplitude, which a single record at each corner could not show.

## Chopped first integrator

**The kit's well-diode models carry no usable current in ngspice.** The isolated p-wells of the chopper switches and their deep n-well were first netlisted with the kit's pw2dn and ps2dn diodes, which gave no conduction in forward bias in ngspice. The junctions are left out of the chopper's netlist, as its schematic says, and the stress bench prints the largest forward bias of every well junction and the current that a forward-biased junction would carry instead.

**The reversal bench first halved both integrators' OTA currents.** Its two integrators shared one bias output, so each OTA took half its current. Each copy now has its own bias current, as OTA1 and OTA2 do in the loop.

**A servo on x1 confounded the reversal fit.** The first reversal bench held x1 near zero with a slow servo at the input. The servo's input current left a virtual-ground error that followed x1, and so the last bit, and each reversal moved it as if it were the bit's own. The bench now drives bits in pairs of opposite sign, which return x1 to where it started, with a slip of one period at 3 us so that reversals fall both between and inside pairs.

**The reversal bench ended with "timestep too small" at ss_hot, and at tt in some runs.** The bit source was a behavioural source that compared random and square-wave sources, so it stepped at each bit without a breakpoint. Every failure fell exactly 1 ns after a rising clock edge, where the bits change (282.25 ns at ss_hot is 18 periods and 1 ns; a 1 TOhm shunt moved the failure to tt at 172.875 ns, 11 periods and 1 ns, and Gear integration to 79.125 ns). The bits are now a PWL source with 100 ps edges, written by `scripts/reversal_bits.tcl` from a fixed-seed generator, and the bench runs at all four corners (run of dbcc87c).

**The first chopper left OTA1's inputs floating over the supply ramp.** A bootstrapped switch conducts only after its capacitor has charged while it was off, and the phase that was on from power-up had never been off, so no input switch conducted until the first reversal, about 0.96 us into the ramp. OTA1's gates then floated up to 2.65 V at tt, and the stress bench read 2.70 V across an off switch. Holding both phases low until the divider runs (a ready flip-flop on the first CLK edge that the logic acts on) did not help alone (2.68 V at tt), and a hold sense on each plate without the ready flip-flop still read 2.07 V at ss_cold. With both, every device stays under 1.92 V at tt, ss_cold and ss_hot. See Chopper stress below.

**Each reversal kicks OTA1's output common mode by 25 to 35 mV.** The startup bench took the last clock edge with a common mode over 10 mV from its final mean, and read 2.6 to 2.8 us at every corner, because the chopped steady state itself never stays within 10 mV: the common mode rises at each reversal, every 16 periods, and the common-mode loop takes it back within about four periods. Holding each edge to the mean of the same edge of the chopper cycle did not help with the hold-sense chopper (2.38 us at tt), because the kick changes from one reversal to the next by up to 17 mV (sample spread at tt). The common mode that the bench judges is now the mean over one whole chopper cycle, the 32 edges up to each edge, against the final mean; in the final window that mean stays within 2.8 mV at tt, and the start-up reads 0.73 us there (scratch run of fdf79ab, measured on its waveforms). The bench prints the kick as cm_ripple_mv beside it (33 mV at tt). The kick is a common mode, which the second integrator and the comparator reject; the reversal bench holds the differential part.

**The reversal bench's stopped copy never conducted at ss_cold.** Its divider was clocked for 8 periods and then stopped. A bootstrapped switch conducts only once its capacitor has charged while it was off, and the operating point may start a phase already on, with its capacitors at whatever level the DC solution gives (a gate at VDD - |Vtp|, 1.39 V at ss_cold). With 8 periods the divider never reversed, so the stopped copy's switches stayed as the operating point left them: at ss_cold its DAC step read 3 mV instead of 120 mV, and the fit gave c0 = -11.9 steps, which broke the model at that corner. Which state the operating point picks changes with the order of devices in the netlist, so a scratch run with the same circuit had passed. The stopped divider is now clocked for 48 periods, three reversals, before it stops.

**The transition bench read 0.17 % of bit-pair charge at ss_cold.** The same operating point left OTA1 without a conducting input switch until the chopper's first reversal, 21 periods in at ss_cold, and the bench summed periods 8 to 35. It now runs 68 periods and sums periods 40 to 67, after the first reversal (0.0013 % at ss_cold, 0.0026 % at tt, as before the change at tt; runs of fdf79ab). Both this fix and the reversal bench's 48 periods work around one cause, which stays open: a bench that starts the running chopper from a DC operating point may find the ready flip-flop already high and a phase on with uncharged capacitors, which the supply ramp of a real power-up never gives. A start that holds the ready flip-flop low in every such bench (a nodeset on it did not hold at ss_cold) would mend it at its root; until then each bench that runs the chopper from its operating point must measure only after the first reversal, as the loop, start-up, agreement, offset and tone benches already do by their settling.

**The static chopper benches could run the wrong chopper state.** The noise, ota1, ota2 and swing decks select a chopper state for each operating point by the DC values of the phase sources, which also carry a PWL for the transient that charges the bootstrap capacitors. Where the operating point fails, ngspice falls back to a transient operating point, which takes each source's value at time 0 and so ignores the DC value. At ss_cold the noise bench's operating point failed, because the node between the new sense devices MSP and MSC floats while its switch is on, and the bench read 500000 nV/rtHz with both integrators at a rail. Each sense node now starts at VDD (a nodeset in the shared hold file), and each state sets both the DC values and the PWL of both phase sources. A 1 TOhm shunt on every node instead repaired ss_cold but sent a top plate to 7.7 V at ss_hot, and was not kept. The noise bench now reads 26.1 to 35.6 nV/rtHz over the corners (runs of 34fa687).

**With the first chopper the reversal bench's floor at tt was 20 times that of the other corners.** Windows away from any reversal changed a - b by plus or minus 0.003 DAC steps with the sign of the last bit, so the chopping copy settled differently in its two states, and c1 read 0.0017 at tt. With the hold sense, the 7 x 7 um bootstrap capacitors and the 5.5 um switches the floor at tt is 0.00011 and the largest of |c0| and |c1| over the corners is 0.00069 (tt, sign-off run of d9b7e4b), so the row's bound is now the design target of 0.001.

## Chopper stress

The row chopper_stress holds every gate-source, gate-drain, gate-body and drain-source voltage of the chopper's switches, their drivers and the divider to 1.98 V, over a 1 us supply ramp with the references present and 2 us of chopping. Four designs were run at the four corners with `signoff sim signoff/hohsigmadelta.toml stress`:

| Design | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| rework of 3d9e5b1 (bootstrap 11 x 11 um, hold inverter per phase), CI run of e24457c | 2.695 V | under 2.695 V | under 2.695 V | 2.111 V |
| the same with the ready flip-flop (scratch run of e24457c) | 2.677 V | 2.098 V | 2.541 V | 2.110 V |
| hold sense per plate, 7 x 7 um, 5.5 um switch, no ready (scratch run of e24457c) | 1.903 V | 2.071 V | 1.812 V | 2.096 V |
| hold sense and ready, now in the design (dbcc87c) | 1.906 V | 1.919 V | 1.853 V | 2.091 V |

Nine more variants of drive strength, capacitor size, presets and delay, run on scratch copies of e24457c, gave 2.082 to 2.128 V at ff_cold. At ff_cold the supply is 1.98 V, the limit itself, as it is at any 1.98 V supply, hot or cold; the stress bench runs no hot fast corner. Any device whose terminals span the rails reaches it, and the overshoot of a CMOS output over the rail while its input switches (0.08 to 0.11 V here, through the gate-drain capacitance) exceeds it. The largest figures sit on plain inverters of the divider (2.077 V) as much as on the switch drivers (2.091 V), so no resizing of the chopper alone brings the row under 1.98 V. The row stays on `signoff/pending` with its best figure. The next step is to run the divider and the switch drivers from a local supply that stays some 0.1 V under VDD when VDD is 1.98 V.

## CI time

**The clean-clone run of d7da5e4 took 2678 s and 260 minutes of user time, over the 30 minutes and 240 minutes aimed at.** The same run of 32b2930, whose benches are those of d7da5e4, on an otherwise idle machine took 2773 s and 273 minutes of user time (spec 1709 s, faults 1016 s), so the load of the first run's last minutes did not set its time. Its own stages read: the main configuration's spec check 1624 s, its planted faults 1006 s (the last 10 minutes shared with four resumed tone runs), and the six drawn cells' configurations, the netlists, the layouts and the short tests the rest. Two changes of this issue cut work: the model and agreement benches share each corner's block decks through a folder named by the hash of what each deck reads, and the reversal and transition decks run once a corner, inside the model bench, instead of also as benches of their own. Two others added work that the chopper needs: the transition deck now runs 68 periods instead of 36, so that its sums start after the chopper's first reversal, and the offset bench's 30 samples each run a 2.5 us transient with the chopper. In the spec stage signoff starts the benches in the order of the rows, so the start-up benches began only after 1216 s, behind the offset samples, and ended at 1622 s; the model benches, whose block decks gate the agreement benches, took 844 to 1038 s. The planted fault that halves C1 reruns the whole model bench at four corners in a copy of the project, which shares nothing with the main run. What is left to try: shorter offset transients over one chopper cycle, fewer periods in the transition deck, and block decks keyed by the content of their includes rather than their paths, so that a planted fault reuses the decks it does not touch. The clean-clone run of 14afbb4, with the same benches, took 4165 s (spec 2759 s, faults 1332 s) on an 8-core machine where only a lock comparison of a few seconds ran beside it; its user time was not recorded.
