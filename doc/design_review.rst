Design review
=============

The oshmirror architecture was reviewed before any design work began, by reviewers who had only the request and the plan. Each fault they report is shown by a concrete case, worked by hand calculation or by a short ngspice run of a single device on the kit's models. Findings R1 to R9 come from that review. Cases S1 and S2 come from a second review of the plan that was made by reading it, with nothing simulated, and P1 from a reading of the sign-off configuration after the first cells were drawn.

Where the test or run that covers a finding is not built yet, the table names the step of the plan's order of work that adds it (the oshmirror architecture, Order of work). In order, the steps are the skeleton with fvf and mult4q (1), the sizing study (2), the remaining primitives and the structural check (3), the transconductor schematics and benches (4), the transconductor layout and extraction with the spec faults (5), dac4 (6), and characterisation with the crossing runs (7).

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 27 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1, supply current of the current amplifier
     - Because each quad device must stay on, an amplifier that copies each quad sum by 10 idles at 5K(A + V_DC)^2 or more, which is above the 0.5 mA peak that 1 mA p-p needs. The block then draws at least 3.18 mA before fvf and cascode bias, and 4.5 mA at 1 mA p-p once the quad is biased for 1.8 mA p-p.
     - High
     - The difference (I1+I3) - (I2+I4) is formed at unit scale with a fixed bias added, and only this is amplified by 10 into class A push-pull legs that idle at a fixed current. The quad can then be biased for 1.8 mA p-p, and the budget estimate falls to about 2.15 mA at 1 mA p-p.
     - Not built yet. The sizing study (step 2) prints the quad's average current against 4K V_ov^2 + K(A^2/2 + V_DC^2) and the predicted supply current. The ac and tran benches run on the schematic at tt_27C, ss_70C and ff_0C in step 4, before layout.
   * - R2, bandwidth and headroom of the current amplifier
     - The drive and sense copies share the input diodes, so each input node carries 1 + 10 + 10 unit gates, and with 5/4 um units the poles at 10.3, 9.8 and 19.6 MHz give 8.7 MHz at tt_27C and 7.8 MHz at ss_70C before parasitics. A 50/4 um pfet at 0.5 mA needs V_SG = 2.68 V and V_DSAT = 1.35 V, while only 2.0 V is left for the mirror device and its cascode at the sense peak.
     - High
     - All gates on each node and both poles of the nfet path are counted. The current amplifier starts at L near 2 um (10/2 um units gave about 20 MHz before parasitics and 0.43 % drive/sense 3 sigma), and each output stack is sized for the peak of the sense copy.
     - Not built yet. In step 4 an iamp bench prints V_DS - V_DSAT of each output and cascode device at idle and at both peaks, which must be at least 0.1 V at each corner. ``ac.gm_f3db_mhz`` at tt_27C and ss_70C and the 40-sample drive/sense run follow on the schematic, before layout.
   * - R3, output impedance bench and the cascode fault
     - Without the 400 ohm load the differential output has no DC path, and about 3 uA of imbalance drives OUTP and OUTN to the rails. At 1 MHz, with 0.1 to 1.6 pF a node, shorting all four drive cascodes still leaves 125 to 205 kohm, which the 100 kohm row cannot tell from a working stage.
     - High
     - The 400 ohm load is kept for the operating point and opened for the AC analyses by giving it ac=1T, which was tried in ngspice 45. A binding row ``zout_10k`` asks for at least 1 Mohm at 10 kHz, and ``output_cascode_shorted`` shorts all four drive cascodes and must fail it.
     - Not built yet. ``zout_10k_kohm`` and ``zout_1meg_kohm`` run at tt_27C on the clean and the patched schematic beside the hand figure ``2 (r_o,p || r_o,n || 1/wC)`` at the final sizes, with V(OUTP) - V(OUTN) printed within 50 mV. The ac bench comes in step 4 and the fault entry in step 5.
   * - R4, the cmfb midpoint fault
     - Cutting the midpoint leaves the pair gate driven by the OUTP follower alone, and the loop then centres OUTP on VREF. Both averaged rows pass, at V_DC = 0 and with the tran common mode of VREF - 0.1 V sin(wt), whose mean is zero, and a floating gate instead settles anywhere (0.73 V in a one-transistor test) or stops the solver, which is no catch.
     - High
     - ``tran.vcm_err_mv`` is the signed largest deviation of the instantaneous common mode from VREF. A binding row ``cm_error_dc`` reads the common mode with V_AC held at its positive peak at 1 mA p-p (0.5 mA DC in the load), where the fault reads about -100 mV. The patch keeps the pair gate on the OUTP resistor, which gives it a DC path.
     - Not built yet. ``ac.vcm_dc_mv`` runs with and without the patch at tt_27C and ss_0C, on the schematic in step 4 and on the extracted netlist in step 5.
   * - R5, gain proof of the sizing study
     - A fit of equation (6) to a 10/4 um nfet_g5v0d10v5 gave K = 133 uA/V^2 and gamma = 0.13 /V. The gain follows K/(1 + gamma V_ov)^3, which is 0.837 K at V_ov = 0.47 V, so equation (3) with the raw K reads about 20 % high (6 to 18 % even at L = 16 um), and the quad's sources sit about 1.3 V above the substrate, which a grounded-source sweep does not see.
     - Medium
     - The gain prediction of equation (3) uses K_eff = K/(1 + gamma V_ov)^3, fitted over the overdrive range of the quad and at its source-to-body voltage, and both predictions are printed. A raw-K case that misses stays in the suite as a listed miss. The study states the sign it takes for the fundamental term of equation (7), because the printed term moves the prediction the wrong way.
     - Not built yet. In the sizing study (step 2) a test at L = 4 um compares the mult4q gain, taken as the mixed derivative of a two-dimensional DC sweep, with both predictions, and K_eff must agree within 5 %.
   * - R6, HD3 proof outside strong inversion
     - With K = 141 uA/V^2 and gamma = 0.124 /V, equation (7) predicts 0.042 % HD3 at A = 0.5 V, but where the weakest device falls to 0.16 uA at the sine peak the FFT reads 0.26 %, 6.3 times as much. Agreement within a factor of 2 starts only at 259 uA of quad current.
     - Medium
     - The HD3 proof is taken at a named strong-inversion point, where the weakest quad device still has 0.25 V or more of overdrive at the sine peak, and the full bias sweep is printed beside it. The THD budget of the design point comes from the swept FFT and not from equation (7).
     - Not built yet. The sizing study (step 2) prints the FFT HD3 and the equation (7) HD3 against quad bias, with the proof point and the design point marked.
   * - R7, CI time budget
     - Separate op, ac and match decks, a transient search for the 1 mA p-p setting, 11 corners, 40 samples, a stretch amplitude and three faults came to 157 ngspice runs for the transconductor. At about 6 s of model loading a run and 40 s for a transient of the extracted block, that is about 93 core-minutes and about 70 minutes for the whole CI on 2 cores, against the 60 minutes allowed.
     - Medium
     - One ac deck carries all operating-point and small-signal figures, the control setting is taken from the small-signal transconductance, and the tran deck runs a second transient only when the amplitude falls outside 0.98 to 1.02. The short form settles for two periods and transforms four, the cmfb fault uses the ac deck, and the primitives share one match deck. The estimate is now about 45 core-minutes.
     - The README keeps a table of measured CI times, on all cores and on two, for ``make``, the tests, each ``signoff run`` and the whole of .ci/run. One extracted ac run and one tran run join it with those benches in step 5.
   * - R8, coarse rows in the pending list
     - When the spec stood as one locked row (``transconductor:spec``), that row stayed open as long as any spec item failed. With zout still failing at ss_0C, a later change that raised ``tran.idd_ma`` to 3.8 mA would end in SIGNOFF OPEN with exit status 0 and pass CI, and the faults had the same weakness.
     - Medium
     - The locked list has one row per item (each spec row, each cell's DRC, LVS and extraction, and each fault), and the project's copy keeps only the items that fail now. A cell missing from the locked list joins a configuration only once it is clean.
     - The per-item rows are in signoff/pending. The test, a patch that raises IBIAS by 30 % and must end in SIGNOFF FAIL rather than SIGNOFF OPEN, is not built yet and needs the supply rows met on the extracted netlist in step 5.
   * - R9, monotonic row of the DAC
     - The old limit on ``dac.dnl_min_lsb`` was -1 LSB. A unit that never reaches the output makes a step of zero, a DNL of -1.0000 within 3e-5 of solver tolerance, and the only binding DAC row then passed or failed on noise.
     - Medium
     - The limit is now -0.9 LSB, which demands a step of at least 0.1 LSB. The planted fault ``dac_unit_open`` removes the switch contact of one unit and must fail the row.
     - Not built yet. The dac4 step (6) adds the ``[[fault]]`` entry and runs the DAC bench once at tt_27C with and without the patch.
   * - S1, DAC resistors and R_S
     - The request wants the DAC currents to flow into resistors matched to R_S, so that resistor spread cancels in I_peak = pi V_cont / R_S (the current driver paper, Section II, equation (1)), but the plan's sense resistors are ideal 1 kohm bench elements outside any signed-off cell. With poly 15 % high, code 15 gives V_cont = 0.329 V in place of 0.286 V and I_peak = 1.03 mA in place of 0.90 mA, and no row notices.
     - Medium
     - The two sense resistors are drawn from the same res_high_po unit segments as the DAC resistors, in a signed-off cell. That cell is the sense load in the benches, and the resistor corners are included.
     - The cell rsense is listed in the transconductor configuration, where drc, lvs and pex will check it once it is drawn by the resistor array of step 3 (pending row ``unbuilt:transconductor:rsense``). Every transconductor bench of step 4 loads SNSP and SNSN with it, and the crossing runs of step 7 put the resistor corners high and low against the transistor corners.
   * - S2, signal polarity at OUTP and SNSP
     - The port table does not give the direction of the current at OUTP and SNSP for positive V_AC and V_DC. A sense copy with SNSP and SNSN crossed passes all rows, because ``drive_sense_pct`` formed from magnitudes reads 0 %, while the loop it is meant for would run away.
     - High
     - The port table of the plan states that, for positive V_AC and V_DC, current flows out of OUTP into the load and out of SNSP into its sense resistor. The ac bench forms both gains with their sign (the real part at 500 kHz), and the binding rows ``drive_polarity`` and ``sense_polarity`` require each to be at least 0 at the positive control setting.
     - Both rows are in the locked transconductor limits and open in signoff/pending until the ac bench of step 4 measures them. With the ac bench comes a run on a copy of the schematic with SNSP and SNSN crossed, which must fail ``sense_polarity`` and ``drive_sense_corners``.
   * - P1, the primitives configuration with stretch rows only
     - Every locked row of the primitives configuration was a stretch row, and signoff's spec check ends in error when no binding row is measured, so that configuration could never pass even with its match bench written.
     - Medium
     - The mirror ratio row ``mirror_ratio`` is binding, within 1 % at every corner, because a mirror drawn at 1:N must deliver N before any block relies on it.
     - The row is in the locked primitives limits and open in signoff/pending (``primitives:spec:mirror_ratio``) until the sample mirror and its match bench are built in step 3.

Later work that changes the architecture gets the same kind of review, and its findings are added to this table.
