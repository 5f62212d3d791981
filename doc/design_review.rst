Design review
=============

The plan of hohsigmadelta was reviewed before design work by reviewers who had no part in it and who saw only the requirements and the plan. They worked concrete cases by hand and with behavioural loop scripts, and reported only faults they could show. A second reading of the plan and the specification added three cases (11 to 13 below), which were checked here against the first transistor cut. The table keeps each failing case, its severity, the fix or the reason for none, and the bench or run that covers it. Figures come from ``signoff run signoff/hohsigmadelta.toml`` unless a row names another run.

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
     - model_agreement row, pending with the model.
   * - 5
     - Resistor corners, switch resistance, OTA bandwidth and switch-node charge together could take the dc_mean of a 0.25 FS input to the edge of its window at ss_hot.
     - likely costs dc_mean
     - The switch counts inside the 8 kohm DAC branch, and its variation stays under 1 %. Charge on the floating switch node raised the DAC charge by 4 % with the first switches, so the switches were made smaller. The mean now reads 0.245 to 0.255.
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

No fault was reported in the timing within a period, the common-mode currents, the offset and power budgets, the passive area, overload recovery or the aliasing of the sinc3 decimator.
