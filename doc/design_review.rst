Design review
=============

The oshmirror architecture was reviewed before any design work began, by reviewers who had only the request and the plan. Each fault they report is shown by a concrete case, worked by hand calculation or by a short ngspice run of a single device on the kit's models. Findings R1 to R9 come from that review. Cases S1 and S2 come from a second review of the plan that was made by reading it, with nothing simulated, and P1 from a reading of the sign-off configuration after the first cells were drawn. F1 to F3 come from a review of the level-shifted fvf buffer that the sizing study introduced, by a reviewer who had only the plan, the request and the cell, and who ran the cell in ngspice at all eleven corners. C1 to C3 come from a review of the current amplifier and the cmfb at the operating point that the sizing study fixed, by a reviewer who had only the request, the plan and the built cells and who ran single devices and small cells at tt, ss, sf and ff. L1 to L5 come from a review of the landed primitives, which drew random parameter sets that the tests never saw, ran them through signoff's DRC and LVS, and probed the structural check with edited copies of the built cells. L6 was found while mending L1, by a second random draw. The layout plan's L1 to L4, written with the words layout plan to keep them apart from those, come from a review of the transconductor's layout plan before any layout, by a reviewer who had only the request, the plan with its Transconductor layout section and the schematics, who solved the mirrors' source networks as drawn, timed runs of a finger-level copy of the schematic and measured the drawn cells. The whole block's T1 to T5 come from a review of the solver option, the netlist reduction, the cmfb layout and the stacked floorplan, by a reviewer who had only the request, the plan and the project, who extracted the stacked block and solved its supply and output networks at idle and at the peaks. The cases that held there were rshunt, which hid no floating node and gave the default solver's ac figures of the whole block to six digits (zout_10k_kohm 4003.53 against 4003.43 kohm), the cmfb's matching and range, and the area and aspect.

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
     - The sizing study prints the quad's average current, 240 uA at 1 mA p-p and 276 uA at 1.8 mA p-p at tt_27C, against 251 and 291 uA from 4K V_ov^2 + K(A^2/2 + V_DC^2), and recomputes the budget to 2.17 mA at 1 mA p-p (the sizing report, Margins and supply). On the schematic the ac bench reads 2.80 to 2.86 mA at idle over the eleven corners (``signoff run signoff/transconductor.toml``), and the README lists the measured branch currents. At 1 mA p-p the tran bench reads 2.879 to 2.933 mA averaged over its window (ss_70C), and 2.988 to 3.082 mA at 1.8 mA p-p.
   * - R2, bandwidth and headroom of the current amplifier
     - The drive and sense copies share the input diodes, so each input node carries 1 + 10 + 10 unit gates, and with 5/4 um units the poles at 10.3, 9.8 and 19.6 MHz give 8.7 MHz at tt_27C and 7.8 MHz at ss_70C before parasitics. A 50/4 um pfet at 0.5 mA needs V_SG = 2.68 V and V_DSAT = 1.35 V, while only 2.0 V is left for the mirror device and its cascode at the sense peak.
     - High
     - All gates on each node and both poles of the nfet path are counted. The current amplifier starts at L near 2 um (10/2 um units gave about 20 MHz before parasitics and 0.43 % drive/sense 3 sigma), and each output stack is sized for the peak of the sense copy.
     - ``make headroom`` prints V_DS - V_DSAT of every iamp device at idle and at both peaks at every corner and holds idle and 1 mA p-p to 0.1 V (see C1). The iamp bench holds the gain at 10 MHz to at least 0.85 of the gain at 1 kHz, 0.905 at worst (fs_70C), and drive_sense_pct over 40 samples to 1 %, 0.311 % 3 sigma, on the schematic in ``make schematic``. ``ac.gm_f3db_mhz`` of the whole block reads at least 14.87 MHz (fs_70C) on the schematic.
   * - R3, output impedance bench and the cascode fault
     - Without the 400 ohm load the differential output has no DC path, and about 3 uA of imbalance drives OUTP and OUTN to the rails. At 1 MHz, with 0.1 to 1.6 pF a node, shorting all four drive cascodes still leaves 125 to 205 kohm, which the 100 kohm row cannot tell from a working stage.
     - High
     - The 400 ohm load is kept for the operating point and opened for the AC analyses by giving it ac=1T, which was tried in ngspice 45. A binding row ``zout_10k`` asks for at least 1 Mohm at 10 kHz, and ``output_cascode_shorted`` shorts all four drive cascodes and must fail it.
     - ``tests/test_transconductor_hand.py`` holds ``zout_10k_kohm`` and ``zout_1meg_kohm`` at tt_27C to the hand figure ``2 (R_p || R_n || 1/wC)``, worked from the operating values of the output legs and the capacitance at OUTP: 4164 against 4178 kohm at 10 kHz and 455 against 451 kohm at 1 MHz. V(OUTP) - V(OUTN) at idle reads 0 mV, and -34.3 to 22.4 mV over 40 samples. On the schematic zout_10k reads at least 3983 kohm (ff_70C). The run with the cascodes shorted comes with the fault entry in step 5.
   * - R4, the cmfb midpoint fault
     - Cutting the midpoint leaves the pair gate driven by the OUTP follower alone, and the loop then centres OUTP on VREF. Both averaged rows pass, at V_DC = 0 and with the tran common mode of VREF - 0.1 V sin(wt), whose mean is zero, and a floating gate instead settles anywhere (0.73 V in a one-transistor test) or stops the solver, which is no catch.
     - High
     - ``tran.vcm_err_mv`` is the signed largest deviation of the instantaneous common mode from VREF. A binding row ``cm_error_dc`` reads the common mode with V_AC held at its positive peak at 1 mA p-p (0.5 mA DC in the load), where the fault reads about -100 mV. The patch keeps the pair gate on the OUTP resistor, which gives it a DC path.
     - ``tests/test_transconductor_cases.py`` applies tests/faults/cmfb_midpoint_open.patch to a copy of the schematic. ``ac.vcm_dc_mv`` then reads -102.2 mV at tt_27C and -102.3 mV at ss_0C, against -2.9 mV without it, and ``cm_error_dc`` is missed. On the tran bench at tt_27C the same copy reads ``tran.vcm_err_mv`` of -102.1 mV against -3.2 mV without it, and ``cm_error`` is missed too (``test_cmfb_midpoint_open_tran``). The extracted netlist follows in step 5, with the same patch as the fault's schematic half.
   * - R5, gain proof of the sizing study
     - A fit of equation (6) to a 10/4 um nfet_g5v0d10v5 gave K = 133 uA/V^2 and gamma = 0.13 /V. The gain follows K/(1 + gamma V_ov)^3, which is 0.837 K at V_ov = 0.47 V, so equation (3) with the raw K reads about 20 % high (6 to 18 % even at L = 16 um), and the quad's sources sit about 1.3 V above the substrate, which a grounded-source sweep does not see.
     - Medium
     - The gain prediction of equation (3) uses K_eff = K/(1 + gamma V_ov)^3, fitted over the overdrive range of the quad and at its source-to-body voltage, and both predictions are printed. A raw-K case that misses stays in the suite as a listed miss. The study states the sign it takes for the fundamental term of equation (7), because the printed term moves the prediction the wrong way.
     - ``tests/test_sizing_proofs.py`` compares the mult4q gain, the mixed derivative of a two-dimensional DC sweep, with both predictions at L = 4 um and at the chosen L = 8 um, at tt_27C, ss_70C and ff_0C, in CI. K_eff agrees within 5 % at tt_27C for both lengths (3.0 and 3.1 % high). At ss_70C and L = 8 um it is 5.1 % high, and that case and the six raw-K cases (13 to 26 % high) are listed misses.
   * - R6, HD3 proof outside strong inversion
     - With K = 141 uA/V^2 and gamma = 0.124 /V, equation (7) predicts 0.042 % HD3 at A = 0.5 V, but where the weakest device falls to 0.16 uA at the sine peak the FFT reads 0.26 %, 6.3 times as much. Agreement within a factor of 2 starts only at 259 uA of quad current.
     - Medium
     - The HD3 proof is taken at a named strong-inversion point, where the weakest quad device still has 0.25 V or more of overdrive at the sine peak, and the full bias sweep is printed beside it. The THD budget of the design point comes from the swept FFT and not from equation (7).
     - The sizing study prints the FFT HD3 and the equation (7) HD3 against quad bias, with the proof point and the design point marked (the sizing report, HD3 proof). At the proof point, 20 uA in each fvf source, the FFT reads 0.78 times the prediction, and CI repeats that comparison. Three further strong-inversion points near a null of the FFT HD3 miss by more than a factor of 2 and are listed misses.
   * - R7, CI time budget
     - Separate op, ac and match decks, a transient search for the 1 mA p-p setting, 11 corners, 40 samples, a stretch amplitude and three faults came to 157 ngspice runs for the transconductor. At about 6 s of model loading a run and 40 s for a transient of the extracted block, that is about 93 core-minutes and about 70 minutes for the whole CI on 2 cores, against the 60 minutes allowed.
     - Medium
     - One ac deck carries all operating-point and small-signal figures, the control setting is taken from the small-signal transconductance, and the tran deck runs a second transient only when the amplitude falls outside 0.98 to 1.02. The short form settles for two periods and transforms four, the cmfb fault uses the ac deck, and the primitives share one match deck. The estimate is now about 45 core-minutes.
     - The README keeps a table of measured CI times, on all cores and on two, for ``make``, the tests, each ``signoff run`` and the whole of .ci/run. One tran run on the schematic at tt_27C takes 5.7 s on one core at 1 mA p-p and 8.8 s at 1.8 mA p-p, where it runs two transients (ngspice alone, timed once). The tran bench, 22 runs at eleven corners and both amplitudes, takes 35 s on 8 cores and 113 s on two, and the whole .ci/run 1335 s on two cores. One extracted ac run and one extracted tran run join the table in step 5.
   * - R8, coarse rows in the pending list
     - When the spec stood as one locked row (``transconductor:spec``), that row stayed open as long as any spec item failed. With zout still failing at ss_0C, a later change that raised ``tran.idd_ma`` to 3.8 mA would end in SIGNOFF OPEN with exit status 0 and pass CI, and the faults had the same weakness.
     - Medium
     - The locked list has one row per item (each spec row, each cell's DRC, LVS and extraction, and each fault), and the project's copy keeps only the items that fail now. A cell missing from the locked list joins a configuration only once it is clean.
     - The per-item rows are in signoff/pending. ``tests/test_transconductor_cases.py`` raises IBIAS by 30 % in the ac bench of a copy, and ``signoff run signoff/transconductor.toml --only spec`` ends in SIGNOFF FAIL with exit status 1, on ``supply_current_idle/schematic`` alone (3.642 to 3.706 mA against 3.5 mA). Only the spec check runs there, because the copy has no locked folder beside it and the patch touches no drawn cell. The same test on the extracted netlist follows in step 5.
   * - R9, monotonic row of the DAC
     - The old limit on ``dac.dnl_min_lsb`` was -1 LSB. A unit that never reaches the output makes a step of zero, a DNL of -1.0000 within 3e-5 of solver tolerance, and the only binding DAC row then passed or failed on noise.
     - Medium
     - The limit is now -0.9 LSB, which demands a step of at least 0.1 LSB. The planted fault ``dac_unit_open`` removes the switch contact of one unit and must fail the row.
     - Not built yet. The dac4 step (6) adds the ``[[fault]]`` entry and runs the DAC bench once at tt_27C with and without the patch.
   * - S1, DAC resistors and R_S
     - The request wants the DAC currents to flow into resistors matched to R_S, so that resistor spread cancels in I_peak = pi V_cont / R_S (the current driver paper, Section II, equation (1)), but the plan's sense resistors are ideal 1 kohm bench elements outside any signed-off cell. With poly 15 % high, code 15 gives V_cont = 0.329 V in place of 0.286 V and I_peak = 1.03 mA in place of 0.90 mA, and no row notices.
     - Medium
     - The two sense resistors are drawn from the same res_high_po unit segments as the DAC resistors, in a signed-off cell. That cell is the sense load in the benches, and the resistor corners are included.
     - rsense is drawn by the resistor array from the 2.85 by 7.52 um unit segment and passes drc, lvs and pex in the transconductor configuration. ``tests/test_rsense.py`` reads its extracted resistors at the kit's ll, tt and hh corners (854.7, 999.8 and 1136.6 ohm). Every transconductor bench of step 4 loads SNSP and SNSN with it, and the crossing runs of step 7 put the resistor corners high and low against the transistor corners.
   * - S2, signal polarity at OUTP and SNSP
     - The port table does not give the direction of the current at OUTP and SNSP for positive V_AC and V_DC. A sense copy with SNSP and SNSN crossed passes all rows, because ``drive_sense_pct`` formed from magnitudes reads 0 %, while the loop it is meant for would run away.
     - High
     - The port table of the plan states that, for positive V_AC and V_DC, current flows out of OUTP into the load and out of SNSP into its sense resistor. The ac bench forms both gains with their sign (the real part at 500 kHz), and the binding rows ``drive_polarity`` and ``sense_polarity`` require each to be at least 0 at the positive control setting.
     - Both rows are met on the schematic at every corner (999.12 and 998.87 uA/V at worst) and stay open in signoff/pending for the extracted netlist. ``tests/test_transconductor_cases.py`` crosses SNSP and SNSN at iamp in a copy of the schematic, where ``g_sense_ua_per_v`` reads -999.09 uA/V and ``drive_sense_pct`` -200.02 %, and both ``sense_polarity`` and ``drive_sense_corners`` are missed.
   * - P1, the primitives configuration with stretch rows only
     - Every locked row of the primitives configuration was a stretch row, and signoff's spec check ends in error when no binding row is measured, so that configuration could never pass even with its match bench written.
     - Medium
     - The mirror ratio row ``mirror_ratio`` is binding, within 1 % at every corner, because a mirror drawn at 1:N must deliver N before any block relies on it.
     - The match bench measures the extracted sample_mirror at all eleven corners in ``signoff run signoff/primitives.toml``, where the row is met (the error is below 1e-9 %, since the units are identical), and ``tests/test_match_bench.py`` runs the same deck on mirrors drawn 1:10 and 1:9 and on one with input and output swapped, which must read 0 %, -10 % and -99 %.
   * - F1, stability of the level-shifted fvf
     - The loop, opened between X and the gate of M4 and measured by double injection with a quad device as load, had 31 to 52 dB of gain at DC, unity gain at 97 to 424 MHz and a phase margin of -30 to -90 degrees at all eleven corners. With no input, mult4q at tt 27 C grew from its operating point into a 28.7 MHz limit cycle with X swinging from 0.18 to 5.0 V, and a 500 kHz sine at 1.8 mA p-p came out with 73 % THD. The three-transistor cell had 87 degrees because its large shunt gate sat on X. The DC and quasi-static decks of the study see only the unstable equilibrium.
     - High
     - M6 compensates the loop from X to OUT. It is a 10/10 um pfet with its well, source and drain on OUT, working in accumulation at about 0.27 pF, because X stays at least 0.5 V above OUT (an inverted MOS capacitor would be off at sf 70 C, and the library draws no MIM capacitor). The level-shift follower M4 is 10/1 um at 20 uA. The phase margin is now at least 48.9 degrees at every corner and load.
     - The sizing study prints the phase margin at idle, heavy and light load at all eleven corners and a step response at tt_27C (the sizing report, Stability and bandwidth). In CI, ``tests/test_sizing_proofs.py`` requires 45 degrees at tt_27C and tt_0C and a settled step, and a copy of the fvf without M6 must fail both checks.
   * - F2, multiplier bandwidth missing from the budget
     - The plan's bandwidth budget counts only the current amplifier's poles. With 0.5 pF of compensation the fvf's output impedance reached 0.83 to 1.31 kohm at 10 MHz, and the multiplier kept 0.834 to 0.858 of its DC gain there. With the plan's current amplifier (0.829 at 10 MHz) the chain would reach only 0.711, or -2.96 dB, at 10 MHz before parasitics.
     - Medium
     - M4 carries 20 uA in place of 5 uA and M6 is about half the reviewer's 0.5 pF. The multiplier keeps 0.926 to 0.949 of its low-frequency gain at 10 MHz over the corners, which leaves about 2.3 dB of the 3 dB for the current amplifier. The reviewer's target of 0.95 is not reached at every corner, because the compensation was sized for phase margin first. The fvf current rises from 71 to 131 uA, and the supply budget to 2.23 mA.
     - The sizing study prints the ratio of the gain at 10 MHz to the low-frequency gain at every corner, and CI holds the low-frequency gain against the DC mixed derivative times V_DC within 3 %. The whole chain is measured by ``ac.gm_f3db_mhz`` on the schematic in step 4.
   * - F3, headroom of the follower at sf 70 C
     - At sf 70 C, a corner that the first study did not run, the least V_DS - V_DSAT of the follower M1 was 0.059 V at 1.8 mA p-p and 0.033 V at V_DC = 0.8 V, and the margins of M4 and M5 were not printed.
     - Low
     - The larger M4 current raises X, and the study runs the quasi-static sine at all eleven corners with the margins of all five fvf devices. The least margin of M1 is 0.13 V at sf 70 C and 1.8 mA p-p.
     - The margins table of the sizing report, at both amplitudes and all eleven corners.
   * - C1, headroom of the sense copy
     - R_S reads 990 ohm at tt_27C and 1152 ohm at hh 70 C, so SNSP peaks at 3.08 V at 1 mA p-p and 3.54 V at 1.8 mA p-p. A 10/2 um pfet unit under a 10/2 um cascode keeps 0.1 V on each only up to 3.07 V at ss_70C with 0.45 mA legs, and up to 2.79 V at the 1.8 mA p-p peak current. The best fixed cascode gate, 2.0 V at tt, is too high at ss and sf 70 C.
     - High
     - The pfet legs use 20/1 um units for mirror and cascode, and the pfet diodes PX and PY sit under a cascode of their own, so that the legs hold their current at a low V_SD. The cascode gates come from diodes at a high current density fed from IBIAS, so they move with the corner. The legs idle at 0.4 mA, which leaves the 1.8 mA p-p point out of class A at its peaks.
     - ``make headroom`` at every corner: the least margin at idle and 1 mA p-p is 0.129 V (the cascode of PY at fs_70C), and the pfet sense cascodes keep at least 1.00 V at 1 mA p-p and 0.55 V at 1.8 mA p-p, both at ss_70C. At 1.8 mA p-p the cascodes of PX and PY leave saturation, the pfet leg devices keep 0.019 V and the nfet sense cascodes fall to -0.193 V at ss_70C, and the check lists these. In the tran bench (``make datasheet``) ``tran.sense_drive_pct`` reads -0.036 to -0.069 % at 1 mA p-p and -0.139 to -0.310 % at 1.8 mA p-p, both at worst at ss_70C, so the sense copy tracks the drive copy at full swing within both rows, although the legs leave class A at 1.8 mA p-p and the THD there reads 4.05 to 4.71 %.
   * - C2, open load in the ac bench
     - With the 400 ohm load written as ac=1T for every AC analysis, a Norton output of 2 Mohm and 0.8 pF a side puts 2.0 nA/V through the load, and reading V(OUTP,OUTN)/400 instead gives 5 A/V with a -3 dB point at 99.5 kHz.
     - Medium
     - The ac deck opens the load for the output impedance only and puts it back with ``alter`` for the transconductance and the drive/sense gains. The iamp bench never opens the load.
     - ``tests/test_transconductor_hand.py`` holds the ac bench's transconductance at 1 kHz, 1.0004 mA/V at tt_27C, to 10 times the mult4q gain from four DC points of mult4q alone (311.18 uA/V^2) times V_DC (0.32318 V), 1.0057 mA/V, within 5 %. A copy of the bench that left the load open for the gains failed it, in one run that was not kept.
   * - C3, no correction path for the cmfb
     - The floating load carries no common-mode current, so the cmfb must take up the drive copy's whole quiescent imbalance, 23.8 uA at worst over 40 samples for bare output copies. A correction through the shared input diodes moves the sense copy too, and one through the drive mirror's gates halves that copy's gain.
     - Medium
     - iamp brings out CORP and CORN, the sources of the drive legs' nfet cascodes, where the cmfb's correction source adds or takes its current, so that the correction is cascoded by the legs and touches no mirror gate. The cmfb sinks 0 to 160 uA from each against a fixed 80 uA, so the correction spans about plus and minus 80 uA.
     - The iamp bench holds the output common mode with a bench source at CORP and CORN and prints its current: 0.74 to 1.18 uA over the corners and -8.1 to 9.6 uA over 40 samples at tt_27C (``make schematic``). With the cmfb, ``make schematic`` (signoff/cmfb.toml) reads a range of at least 80.5 uA either way over the corners and 77.8 uA over the 40 samples, and a correction at idle of 0.74 to 1.19 uA over the corners and -10.5 to 11.0 uA over the samples, each held within 30 uA. drive_sense_pct moves by -0.018 % at every corner with the cmfb in place of the stand-in, and vcm_idle_mv stays within -25.1 to 16.7 mV over the samples (``tests/test_transconductor_cases.py`` and the ac bench).
   * - L1, latch-up reach in large mirrors
     - 6 of 12 randomly drawn mirrors failed Magic's LU.2 or LU.3, among them ``mirror(kind="nfet", w=9.76, l=2.78, ratio=(1, 10, 10))`` with 24 errors, which is the current amplifier's own shape. The outer ring alone cannot keep the middle rows of a large array within 15 um of a tap contact.
     - High
     - Where the ring would leave a row out of reach, the mirror puts a tap strip across the ring between two rows, abutting the ring at both ends, so the subcircuit is unchanged. Every primitive computes the reach from its tap contacts after drawing (the channel counted as diffusion, which makes the limit a little tighter than Magic's) and refuses, with nothing left in the layout, a w that no strip can reach. LU.2 and LU.3 are in oshmirror/tech.py.
     - ``tests/test_mirror.py`` draws a 1:10 nfet mirror at units of 4.32 um (no strip) and 4.33 um (one strip, out of reach without it), four large mirrors, and checks that a strip leaves the subcircuit alone and joins the ring. ``tests/test_guard_ring.py`` holds the reach against the hand figure of a contact and a diffusion 15.000 and 15.005 um away. mirror_copies (nfet 1:10:10 of 10/2 um units, two strips) and mirror_pfet (pfet 1:10 of 7/2 um units) pass drc, lvs and pex in ``signoff run signoff/primitives.toml``. A draw of 28 mirrors, 12 devices and 12 pairs (24 of the mirrors random with seeds 7 and 11, the script not kept) passed signoff's drc and lvs once, outside CI.
   * - L2, wide metal 1 in the resistor array
     - ``resistor_array(width=5.73, length=34.8, count=6, dummies=1)`` failed KLayout's m1.3ab and Magic's met1.3b, because its straps are metal 1 wider than 3 um and the ring stood 0.14 um from them.
     - Medium
     - For the 5.73 um class the ring keeps m1.3a and m1.3b (0.28 um) from the array's metal 1. Metal 2 and 3 of the array are never huge.
     - ``tests/test_resistor.py`` builds the case and checks the spacing of huge metal 1 from the drawn shapes, with synthetic cases at and inside 0.28 um. The case is resistor_wide in the primitives configuration, clean in drc, lvs and pex.
   * - L3, structural check misses
     - Edited copies of the built cells passed when they should fail: a mirror's top dummy row cut to two gates, a tap ring joined only at its corner points, a closed tap ring with no contact, and a mirror with its top dummy row removed and one output finger cut from the gate strap. A correct cell placed at R90 failed.
     - Medium
     - The check judges rows in any orientation, closes a ring only along an edge, wants a contact beyond every side of each hole, treats a ring and its strips as one ring, and calls a ring with two or more active rows an array that needs spanning dummy rows at both ends.
     - ``tests/test_structure.py``, one edited copy for each miss, the correct cells in all eight orientations, synthetic rings with strips, and the stripped mirror_copies with its top dummy row removed. ``make structure`` runs on every drawn cell with devices.
   * - L4, mirror ratio blind to wiring
     - With only capacitance extracted, identical units at equal drain voltage copy exactly, and ``mirror_ratio`` read between -1.1e-10 and 4.2e-10 % at the eleven corners. It caught a miscounted ratio but not the layout's own error.
     - Medium
     - sample_mirror is extracted with ``parasitics = "rc"``.
     - ``mirror_ratio`` in ``signoff run signoff/primitives.toml`` read 0.347 to 0.425 % over the eleven corners with one metal 1 bar a row, and reads 0.216 to 0.264 % with the source straps of the layout plan's L2, within its 1 %.
   * - L5, import circle in the sizing study
     - sizing/study.py and sizing/report.py imported each other.
     - Low
     - The corners and cell netlists that both use moved to sizing/bench.py. study still imports report, whose write is the study's output, and report no longer imports study.
     - ``tests/test_sizing.py`` and ``tests/test_sizing_proofs.py`` import the moved names from sizing.bench. The study was run once after the move, as ``make sizing`` runs it, and rewrote doc/sizing/ with identical files.
   * - L6, gate contacts off the grid
     - A gate length that is an odd multiple of 5 nm (l = 1.485 um, for example) put the dummy tie and gate pad contacts 2.5 nm off the 5 nm grid, which KLayout's x.1b flags on licon and npc. 8 of the 16 mirrors of the first draw of L1 failed.
     - Medium
     - The contacts are centred on the grid point next to the gate's middle.
     - ``tests/test_mos_finger.py`` draws a device, a pair and a mirror at such lengths and checks every merged vertex against the grid.
   * - Layout plan L1, CI time with extracted netlists
     - Magic's netlist keeps every finger and dummy, so iamp, cmfb and mult4q extract to about 1470 devices against 384 in the schematic. A finger-level copy of the schematic with the dummies took 4.3 times the schematic's time for an ac run and 5.5 times for a tran run, and the planned extracted runs came to at least 81 core-minutes before dac4, against 76 on two cores.
     - High
     - Three levers that cut no row, corner or sample: KLU in every deck that runs on an extracted netlist, no test that repeats the whole sign-off (the R8 case becomes a ``[[fault]]`` entry on supply_current_idle), and the sign-off simulating Magic's netlist less the dummies whose every terminal is on a supply, through signoff's ``extracted`` key, with the filter as tested product code.
     - Not closed. With iamp laid out, ``python -m sizing.timing`` timed the iamp bench on one core: an ac run takes 1.4 s on the schematic, 103.2 s on the extracted iamp, 33.1 s with KLU and 17.2 s with KLU on the netlist less its 579 supply dummies (``make filtered``, which agrees with Magic's netlist to four digits), and a tran run 1.7, 90.7, 25.6 and 21.2 s. The R8 case is the fault ibias_raised, which signoff counts on supply_current_idle, and no test repeats the whole sign-off. The filtered netlist holds 480 devices against the schematic's 240 and 26133 wire resistors, and takes 12.6 times as long. The transconductor's ac bench with the extracted iamp and mult4q takes 104.5 s and its tran bench about 58 minutes a run, so the extracted runs before dac4 still come to about 2150 core-minutes, and the cmfb and top layout step (5) needs a further lever. With the iamp bench on the extracted iamp, the extracted headroom check and the budget cases, the whole .ci/run took 1542 s on two cores at 53a8fba. A fourth lever followed: KLU alone needed about 48 Newton iterations a time point on the extracted block, and ``rshunt=1e16`` beside KLU brings that to 3 and the extracted tran run from about 58 minutes to 83 s (1 mA p-p) and 109 s (1.8 mA p-p), with the default solver's figures in every printed digit. The ac run takes 79 s, and the extracted runs before dac4 come to about 217 core-minutes, still past the 120 that two cores give in 60 minutes, so the resistor mesh, which makes each operating point about 7 times slower than the netlist without wire resistance, is the next lever. The figures are in the README (CI time, Extracted netlists).
   * - Layout plan L2, supply drop inside the mirror cells
     - Each row of a mirror joined its sources through a 0.32 um metal 1 bar and single vias to a 0.33 um metal 3 bus. PX's shape sat up to 24.3 mV from the S port at idle and 39 mV at its 1 mA p-p peak, which would leave the PX diode and legs about 0.10 V at ss 0 C with R_S high.
     - Medium
     - Every mirror joins its sources through a metal 1 bar and a metal 2 strap of the same size below each row, with a column of vias at every source column, and a metal 3 bus with via 2 arrays, all sized from the unit current that the call gives, for about 1 mV each. The aim is 5 mV at idle and 10 mV at 65 uA a unit from the S port to any source, with the drive and sense branches within 0.3 mV.
     - ``make drop`` (``python -m sizing.drop``) on the extracted sample_cascode_mirror, in ``make check``: 2.420 mV at idle and 3.931 mV at 65 uA a unit at worst, with the OUT1 and OUT2 means 0.003 and 0.005 mV apart. The same shape drawn without cascodes by the library before the straps reads 25.0 and 40.7 mV. ``tests/test_drop.py`` holds the script to each aim and compares the drop along cascode_input's strap with a hand calculation (0.708 against 0.805 mV). On the extracted iamp, ``make budgets`` (``python -m sizing.budgets``) reads 4.30 mV on VDD and 3.73 mV on VSS at idle and 6.53 and 4.51 mV at the 1 mA p-p peaks from the pin to any source, and the drive and sense sources of X and Y 0.009 mV apart. ``tests/test_budgets.py`` holds each budget of the drawn iamp as its own case.
   * - Layout plan L3, no check sees headroom after extraction
     - zout_10k is taken at idle, THD only in the load, and sense_tracking moves by 1 % only after a stack has lost 1 to 2 % at one peak, so a PX stack pushed to about 0.10 V at ss 0 C by wiring moves no locked row.
     - Medium
     - The headroom check gains an extracted mode: both peaks held quasi-statically on the extracted netlist, every stack's node voltages read by their schematic names, and each margin taken as the schematic margin less the change of V_DS, at least 0.1 V at every corner.
     - ``make headroom`` runs ``python -m sizing.headroom --extracted`` on Magic's netlist of the drawn iamp at every corner, in ``make check``. The least extracted margin is 0.114 V, on the PY diode's cascode at the positive 1 mA p-p peak at fs 70 C (0.129 V on the schematic). ``tests/test_headroom.py`` holds the limit at 0.0999 and 0.1 V, picks the least in both orders, fails on a net that the extracted netlist lacks, and moves a margin by the hand-calculated drop of a resistor placed in one source.
   * - Layout plan L4, area
     - As drawn before the cascoded mirror, iamp's rows were 300 to 324 um (pfet) and 209 um (nfet) wide and cmfb's 261 and 292 um, 0.102 to 0.118 mm2 with their channels before the cascodes' own area, against the plan's 0.1 mm2.
     - Medium
     - The budget is 0.15 mm2 with an aspect ratio of at most 3 to 1, and the floorplan is fixed again from the drawn cells once the library additions land.
     - ``pytest -s tests/test_cascode_mirror.py`` draws every cascoded mirror of iamp and prints its size: INP and INN 51.17 by 36.84 um, PX and PY 69.39 by 53.91 um, X and Y 61.21 by 53.78 um and PB 49.45 by 60.88 um, 0.0208 mm2 together. iamp as laid out is 332.80 by 130.11 um (iamp.area_um2 = 43300 in ``signoff run signoff/transconductor.toml``), an aspect of 2.56. The whole block, stacked as mult4q, the top's bias, iamp and cmfb, is 349.60 by 337.85 um (transconductor.area_um2 = 1.1811e+05 in ``make signoff``'s run of drc, lvs and pex), 0.118 mm2 at an aspect of 1.03.
   * - Whole block T1, supply drop from the block's pins to iamp
     - On Magic's netlist of the stacked block at 67c3a21, at idle at tt 27 C, the largest drop from the VDD pin to a source of iamp is 6.02 mV, against 4.30 mV from iamp's own pin and the 5 mV budget. The pin sat at the foot of the left metal 5 strap, and the VDD straps stood at plus and minus 159 um, so the mirrors at the centre were fed through up to 160 um of 12 um metal 4 rail. The peaks read 8.15 and 8.25 mV and VSS 4.75 mV at idle, within their budgets.
     - Medium
     - ``route.stack`` draws a third VDD strap on the centre line. The supply pins stay at the bottom edge.
     - Not closed. The drop was not measured again after the centre strap, and ``make budgets`` reads iamp alone, so no check holds the whole block to the budget yet.
   * - Whole block T2, output columns from the bottom edge
     - With the output ports labelled at the stack's bottom edge, the 1 um metal 2 columns of OUTP, OUTN, SNSP and SNSN ran about 150 um past mult4q and the bias block. At the 0.487 mA peak the drop from the pin to the farthest cascode drain was 33.5 mV on OUTP against 30 mV, and OUTP carried 335 fF of wiring and junction against the 0.3 pF budget. zout_1meg_kohm read 217.9 kohm at tt 27 C, which still meets 100 kohm.
     - Medium
     - Every port of the stack is labelled at its column's lowest end, so the output columns span iamp and cmfb only.
     - Not closed. Drop and capacitance were not measured again, and the 0.24 um space between the OUTP and SNSP columns is unchanged.
   * - Whole block T3, drops at typical metal only
     - signoff extracts with Magic's typical style at every corner. The same stack extracted with the kit's hrhc style reads 10.14 mV from the VDD pin to iamp's sources at idle and 13.98 mV at the peaks, against 6.02 and 8.25 mV with the typical style.
     - Medium
     - None yet.
     - Not closed. An hrhc extraction of iamp and of the block, with ``make budgets`` and the extracted headroom check at the slow corners, is still to be built.
   * - Whole block T4 and T5, the netlist reduction
     - Dropping wire resistors alone keeps every node, so it saved at most 27 % of an iamp bench run, and four significant digits are too tight a test for figures near zero: K = 1000 already moved drive_sense_pct from 0.0388134 to 0.0387999 %.
     - High
     - A reduction that also eliminates inner nodes exactly (K = 1e5, where every figure of the iamp and ac benches agreed in five or six digits) was built and timed outside main: an ac run of the transconductor on the extracted iamp went from 64.7 to 46.7 s. It did not land, because that cannot bring the extracted runs under the two cores' 120 core-minutes and one reduced netlist with its resistor lines reordered failed its operating point.
     - Not closed. The extracted benches of the whole block stay outside the whole run (see the README, CI time).

Later work that changes the architecture gets the same kind of review, and its findings are added to this table.
