Design review
=============

The plan of hohsigmadelta was reviewed before design work by reviewers who had no part in it and who saw only the requirements and the plan. They worked concrete cases by hand and with behavioural loop scripts, and reported only faults they could show. A second reading of the plan and the specification added three cases (11 to 13 below), which were checked here against the first transistor cut. A review of the model, measurement and decimator plan added cases 14 to 18, and the review of the first transistor cut added case 19. The review of the chopped first integrator's plan added cases 20 to 24, and the review of the model, decimator and drawn core as built added cases 25 to 27. Cases 28 and 29 were found here while the model was brought up. The table keeps each failing case, its severity, the fix or the reason for none, and the bench or run that covers it. Figures come from ``signoff run signoff/hohsigmadelta.toml`` unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - An RZ pulse placed a full period late needs a large fixed direct path (k0 = 3) that cannot follow the RC spread of 0.77 to 1.35. The ideal loop then gives 56.6 dB at ss_hot and 58.7 dB at ss_cold.
     - breaks the design
     - The pulse sits in the clock-low half right after retiming, on [k + 0.5 + d, k + 1 + d], gated by the inverted clock delayed past the flip-flop's clock-to-Q. k1 = 2, k2 = 3.57, with k0 set from the measured loop (case 11).
     - ``timing`` bench (``d_ns``, ``dclk_margin_ps``), ``pulse`` bench (``eld_residual``); the sndr row on the model is pending.
   * - 2
     - Flicker noise of an OTA1 input pair of 40 um2 gives 42 to 52 nV/rtHz from the pair alone, against the 45 nV/rtHz limit.
     - costs the noise row
     - Input devices of 400 um2 each (200/2), gm1 about 1.06 mS. The first cut with 200 um2 gave 44.7 nV/rtHz at ss_hot, too close to the limit.
     - ``noise`` bench at every corner; the Tcl noise budget is pending.
   * - 3
     - With a PMOS second stage the OTA1 pair keeps only 0.03 V to 0.15 V of Vds at 1.62 V and -40 C.
     - costs ota1_gain at ss_cold
     - NMOS common-source second stage with PMOS loads. The first-stage output sits near 0.8 V.
     - ``ota1`` bench: ``gain_db`` and ``vds_margin_mv`` at ss_cold.
   * - 4
     - A 400-bit mean moves in steps of 0.005 and carries up to 0.008 of start-state error, as much as the 0.01 agreement limit. The 1 kohm source does not track the kit's resistor corners.
     - costs model_agreement at random
     - Both the model and the transistors start from a reset state, and the model takes the input weight apart from the DAC charge. Agreement is judged on the bits alone over a record longer than 400 bits, because a state-corrected mean hides a reversed direct path (case 12).
     - model_agreement row at every corner; ``tests/window_test.tcl`` (run by ``make test``).
   * - 5
     - Resistor corners, switch resistance, OTA bandwidth and switch-node charge together could take the dc_mean of a 0.25 FS input to the edge of its window at ss_hot.
     - likely costs dc_mean
     - The switch counts inside the 8 kohm DAC branch. Charge on the floating switch node raised the DAC charge by 4 % with the first switches, so the switches were made smaller, and their mean on-resistance moves by 100 ohm (1.25 %) over the corners (case 26). The mean now reads 0.245 to 0.255.
     - dc_mean row at every corner; the ``loop`` bench prints ``qdac_pc``.
   * - 6
     - A loop-break probe cannot read the DC gain of an OTA inside a capacitor-feedback integrator, because the feedback factor falls to zero at DC.
     - costs ota1_gain as benched
     - ``gain_db`` is the OTA's own differential gain at 10 Hz with the integrator's loads. Phase margins come from the loop gains by Tian's double injection.
     - ``ota1`` and ``ota2`` benches.
   * - 7
     - With the switch n-well at VDD, references present before VDD forward-bias the PMOS switches during the supply ramp (about 60 mA from VREFP).
     - silicon hazard
     - The PMOS switches of both DAC switch cells sit in an n-well tied to VREFP.
     - ``startup`` bench, which ramps VDD with references and input present and prints ``irefp_peak_ma``.
   * - 8
     - 8 kohm on chip plus the 1 kohm source puts the mean at 0.222.
     - fails dc_mean
     - R_in is 7 kohm on chip.
     - dc_mean_typical row.
   * - 9
     - Without non-overlap the direct-path PMOS and NMOS switches of one side conduct together at each change of Q.
     - reference glitch
     - Break-before-make drive in ``rz_gates``: each switch drive waits for the other side's gate.
     - ``timing`` bench (``bbm_ps``); the ``loop`` bench prints ``iref_peak_ma``.
   * - 10
     - pfet_01v8 needs about 1.15 V of Vsg at ss and -40 C, not 1.05 V.
     - minor once 3 is fixed
     - Levels were set with the higher value.
     - ``ota1`` bench at ss_cold.
   * - 11
     - OTA2 lags in its integrator, and neither the coefficients nor the model's bandwidth figure include it. With 0.19 T of lag in integrator 2 a behavioural loop script used during design (outside the project) falls to 52 to 65 dB.
     - costs the sndr row
     - OTA2 is its own cell with small input devices, and its lag is 0.88 ns at tt. Each integrator's lag is measured at every corner (``lag_ns``). With the measured lags, k0 was raised from 0.25 to 0.65, which the pulse response of the assembled transistors confirms.
     - ``ota1`` and ``ota2`` benches (``lag_ns``); ``pulse`` bench (``eld_residual``); the model's use of the lags is pending.
   * - 12
     - A reversed or open direct path passes every row, because both mean checks only test charge balance.
     - ships the technique inverted
     - The ``pulse`` bench opens the loop at the flip-flop of the assembled transistors, flips one decision and reads the comparator input at the next three samples. A reversed path drives ``eld_residual`` far below zero and an open one below zero. Model agreement will be judged on bits alone over a longer record.
     - eld_residual row at every corner, and the planted fault ``direct_path_reversed``.
   * - 13
     - No bench shows the modulator converting after power-up, and the start-up row accepts a wrong final state.
     - dead part with all rows met
     - The ``startup`` bench runs on after settling. It prints the distance of both OTA output common modes from 0.90 V and the mean of 400 bits taken after start-up.
     - startup, startup_cm and startup_mean rows at every corner.
   * - 14
     - The model's direct-path weight taken from the DC resistor ratio does not stand for the loop, which acts about 0.15 lower in k0. A 10 % band on each pulse sample cannot see that, and lets the step h3 - h2 be 70 % wrong.
     - costs the sndr row
     - The model takes k0 from a transient of the summing network, direct-path switch and comparator input sampled at the comparator clock, and its pulse response is held to the ``pulse`` bench by the residual (within 0.05), the step h3 - h2 and h1 (each within 5 %). Its SNDR at k0 - 0.1 and k0 + 0.1 is recorded.
     - model_pulse_residual, model_pulse_step and model_pulse_h1 rows at every corner (the ``model`` bench runs the ``pulse`` deck beside the model); ``make sweep`` records k0 - 0.1 and k0 + 0.1.
   * - 15
     - An 800-bit raw mean carries the change of x1 over its window divided by its length, up to 0.0075 FS, and the model and the transistors lose step in the settling cycles, so two correct runs can differ by 0.013 to 0.015 FS against a 0.01 limit.
     - costs a check
     - Each run's window starts at decision 51 and ends at the first decision from 850 on where x1 is back within 1.5 units of its start value. A run whose x1 does not return within 100 more decisions prints no figure, and the bench prints the change of x1 over the window beside each mean.
     - model_agreement row at every corner; ``tests/window_test.tcl`` (run by ``make test``).
   * - 16
     - A bitstream cut at a frame boundary keeps a coherent tone (16384 bits cut to 8192 leave the tone at bin 13), so a measurement that only reads the bits prints a normal SNDR.
     - costs a check
     - The bitstream file carries a header with its bit count and tone bin and an end line, and ``model/measure.tcl`` refuses any other count.
     - ``tests/measure_test.tcl`` (run by ``make test``): a stream truncated at a frame boundary, a garbled one and a missing file each fail.
   * - 17
     - Synthetic streams built from seeded noise have no SNDR known to 0.5 dB, because one record's in-band power scatters by 0.37 dB and the sinc3 droop reads f^4-shaped noise 0.3 dB low.
     - costs a check
     - Known answers come from an exact second in-band tone at -50 dBc and -60 dBc on the quantization floor of an ideal second-order modulator, and the measurement divides the residual spectrum by the sinc3 response before it integrates.
     - ``tests/measure_test.tcl``: both known answers within 0.3 dB (a second case at bin 121 catches a missing droop correction), inverted bits, a wrong tone bin, the tone level of -6 and -12 dBFS streams.
   * - 18
     - With CORNERS = slow fast the stock flow reads SLOW_LIB_FILES and FAST_LIB_FILES, which the sky130hd platform does not set, and the platform has no derate file. A comb on a divided clock mixes the corners' latencies.
     - costs the logic rows
     - The flow configuration sets both library lists and a hold margin, the SDC sets a 5 % early and late derate, and the combs run on a clock enable of the one 64 MHz clock.
     - decimator_setup_slack, decimator_hold_slack and decimator_route rows (``flow`` bench).
   * - 19
     - The whole modulator on transistors read 66.3 dB at tt and 64.6 dB at ss_hot in a noiseless tone run, with the second harmonic at -77 and -70 dBc. The DAC switch nodes, floating between pulses, were suspected of a charge that depends on the bit before.
     - costs the sndr row
     - The transition-charge bench shows no such charge: its product term is at most 0.003 % of a pulse at the four corners. The shortfall was the simulator's tolerance. With reltol = 1e-4 the same circuit reads 71.5 dB at ss_hot with HD2 at -89 dBc (4096 bits), against 65.5 dB and -71 dBc at the default 1e-3. Discrete-time loops on the sampled pulse responses showed that a smaller k0 costs ff_cold 4 dB, so k0 stays at 0.65. The design notes keep the three attempts.
     - ``transition`` deck, run among the model bench's block decks (dac_isi row) at every corner; ``make sine`` at tt and ss_hot at reltol = 1e-4; the sndr row on the model at every corner.
   * - 20
     - OTA1's first-stage outputs sit near 0.82 V at ss_cold, so an output-chopper NMOS switch driven to VDD has about -0.1 V of overdrive and some 70 kohm, a pole near 23 MHz in OTA1's forward path, under the 80 MHz GBW row.
     - breaks the design
     - Every one of the eight chopper switches has its own bootstrap, which holds its gate about three quarters of VDD above its source when on (overdrive 0.53 V at ss_hot to 0.85 V at ff_cold). The switches read 89 ohm (ff_cold) to 276 ohm (ss_hot) in both chopper states (``ota1`` bench, sign-off run of d7da5e4).
     - ``ota1`` bench in both static chopper states at every corner, printing each switch's on-resistance and overdrive (``switch_*_ohm``, ``switch_*_vov_mv``); ota1_gbw and ota1_pm rows.
   * - 21
     - A reversal swaps the input pair's gate capacitance between the virtual grounds and moves a charge that follows the virtual-ground error left by the last DAC pulse, so it depends on the last bit. A bench with a fixed pattern whose period divides 16 sees it only as an offset.
     - costs the sndr row
     - OTA1's input pair is 140/0.5 (about 0.3 pF per side), and the reversal falls late in the clock-high half, 3.9 ns (ff_cold) to 7.4 ns (ss_hot) after the rising edge. The ``reversal`` bench drives two copies of integrator 1 with the same fixed-seed bits in pairs of opposite sign, one chopping and one with its divider stopped, and fits the change of x1 at each reversal as c0 + c1 y[k-1] + c2 x1; the model applies all three terms. The larger of abs(c0) and abs(c1) is at most 0.00069 DAC steps over the corners (tt, sign-off run of d7da5e4), and the row's bound is the design target, 0.001. The reversal deck runs among the model bench's block decks, so it runs once a corner.
     - reversal_error row at every corner; sndr row on the model, which takes c0, c1 and c2 from the ``reversal`` deck at the corner; ``make sine`` with the chopper running.
   * - 22
     - A pair small enough for a clean reversal gives about 52 nV/rtHz unchopped at ss_hot, so an unchopped mode cannot meet the noise row.
     - costs the noise row
     - There is no CHOP pin; the chopper always runs. The static chopper states appear only inside the benches.
     - noise row on the chopped estimate at every corner; the ``noise`` bench prints the static figures of both chopper states beside it.
   * - 23
     - A boosted gate at VCM + VDD over a p-well at VSS, an uncascoded pull-down in a driver, or a boost PMOS with its well on the top plate and its gate at 0 V puts up to 2.88 V across a 1.8 V device at ff_cold.
     - breaks the design (device stress)
     - Each main switch sits in an isolated p-well tied to its source, the bottom-plate switch in one tied to the bottom plate, the gate pull-downs are cascoded by an NMOS with its gate at VDD, and the top-plate PMOS devices keep their wells on the top plate. Each bottom-plate hold rises only once its gate is down, and both phases stay low until the divider runs, so every bootstrap capacitor has charged before its switch turns on; until CLK runs every chopper switch is off, and OTA1's inputs and second-stage gates float. Every device stays under 1.92 V at tt, ss_cold and ss_hot. At a 1.98 V supply, VDD itself, the overshoot of CMOS edges in the drivers and the divider exceeds the row, hot as well as cold; at ff_cold, the stress bench's one corner at 1.98 V, it reaches 2.09 V. The row is on ``signoff/pending`` with four recorded attempts (design notes, Chopper stress).
     - chopper_stress row at every corner, unmet at ff_cold, its one 1.98 V corner (``stress`` bench, every transistor of the chopper and its divider over the supply ramp with the references present and in operation); the bench prints the forward bias and current of every isolated well's junctions.
   * - 24
     - Translating the loop filter's closed-loop noise contributions by the chopper carries the noise gain at f - n fchop and the second stage, and reads 0.93 to 3.9 times the right power depending on where the sum stops.
     - costs a check
     - The estimate takes the output noise of OTA1's first-stage devices, divides it by the transfer from a differential current at the first-stage outputs (before the output chopper), translates that current spectrum by square-wave chopping, and carries it back at 100 kHz. The second stage, OTA2 and the resistors stay as .noise gives them.
     - noise row; ``tests/chopped_noise_test.tcl`` (run by ``make test``): a white spectrum comes back unchanged, a 1/f spectrum gives its closed form at two frequencies, bad and missing input fails.
   * - 25
     - OTA1's common-mode feedback bled an excess of only 9 % of the pair current, through 4 um2 mirrors, and latched both outputs at VDD with its load mirror 10 % low at ss_cold.
     - silicon yield
     - Every mirror that sets a current ratio in OTA1, OTA2 and the bias cell is 20 um2 or more per device, OTA1's loads carry about 20 % more than each input device, and the CMFB tail is twice the bleed. With the load 10 % off either way nothing latches.
     - startup_cm row at every corner; 200 fixed-seed mismatch samples of the ``ota1`` bench at ss_cold and ss_hot in ``make crossings`` (``doc/corners.md``).
   * - 26
     - The mean of the DAC switch's PMOS and NMOS on-resistance moves by 100 ohm over the corners, 1.25 % of the 8 kohm branch against a claimed 1 %, and the cells' own configurations never ran at ss_cold.
     - misleads (budget)
     - The budget is restated where it was claimed: the switch's variation is a full-scale change that dc_mean covers at every corner, and widening the switches would add the node charge that case 5 removed. Both DAC switch configurations run at ss_cold, and their benches print the mean on-resistance.
     - switch_ron rows at ss_cold in ``signoff/dac_switch.toml`` and ``signoff/dac_switch_small.toml``; dc_mean at every corner.
   * - 27
     - ``make`` on a clean clone stopped after 2.4 s, because the loop bench needs every drawn cell's GDS and ``loop`` did not depend on ``layout``.
     - the main job fails for a new user
     - ``loop`` depends on ``layout``. ``make`` shows the transient's progress each simulated microsecond and ends with the mean and the supply power against their limits.
     - ``make`` on a clean clone.
   * - 28
     - One 16384-bit record's SNDR on the model scatters by about 1 dB at -6 dBFS. Ten records at tt (seeds and amplitudes 0.5 to 0.5012) read from 66.7 to 69.7 dB, because the shaped noise near the band edge, which dominates the in-band power, is only a few dozen bins. A single record can put a corner on the wrong side of 66 dB by chance.
     - costs the sndr row
     - The ``model`` bench runs four records with their own seeds and averages their noise power, which is a record four times as long, and prints each record's own figure beside the average.
     - sndr row at every corner.
   * - 29
     - The agreement window summed its closing decision, and x1 at decision k already holds every decision before k. An ideal loop then reads mean plus drift off the input by up to 2/800, a quarter of the 0.01 limit, and the transistor benches' first decision is the comparator's own, not the reset latch's, because their clock starts high.
     - costs a check
     - The window sums decisions 51 to its closing decision less one. The model's first decision is its comparator's own, as in the transistors.
     - ``tests/window_test.tcl``; model_agreement row.
   * - 30
     - The documents said OTA1's inputs never float, tied chopper_stress to ff_cold alone, and gave startup without its 1 us ramp.
     - misleads
     - Each statement restated.
     - Read against the chopper's schematic script and the startup bench.

No fault was reported in the timing within a period, the common-mode currents, the offset and power budgets, the passive area, overload recovery or the aliasing of the sinc3 decimator.
