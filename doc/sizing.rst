Sizing study
============

The multiplier mult4q is four quad nfets of W/L = 28/8 um, each with its source on its own fvf buffer. Each fvf is a flipped voltage follower with a level shift. The follower M1 (7/8 um) is a quarter of a quad device, so that the quad's gate-source voltage, and with it its bias, is set by the fvf current source M3 (20/2 um, 12 uA). The shunt M2 (20/1 um) sinks the quad current. An nfet follower M4 (10/1 um) with its sink M5 (5/4 um, 20 uA from VBN) places the shunt gate one gate-source voltage below the follower's drain, so that M1 and M2 both stay saturated. The loop is compensated by M6, a 10/10 um pfet whose gate is on the follower's drain X and whose well, source and drain are on OUT. X stays at least 0.5 V above OUT, so M6 works in accumulation at about 0.27 pF, where an inverted MOS capacitor would be off.

At tt 27 C the quad idles at 204 uA with 0.55 V of overdrive, its sources sit 0.87 V above VSS, and the gain of (I1 + I3) - (I2 + I4) is 311 uA/V^2. Through the current amplifier's gain of 10, V_DC = 0.32 V gives 1 mA p-p in the load and 0.58 V gives 1.8 mA p-p. Every figure on this page comes from one run of ``make sizing`` on 2026-12-22, and the generated tables at the end hold the full set.

The level shift was added because the provisional three-transistor fvf cannot keep both M1 and M2 saturated. The quad sources sit only 0.7 to 0.9 V above VSS, so M2 needs a gate voltage of about 1.5 V at the least current for M1 to stay saturated, and an overdrive below the source voltage at the largest current for itself. The provisional cell left M2 in triode at every point of the sine. Its output impedance then degenerated the quad, and in a run of the provisional schematics at tt 27 C the K_eff prediction read 16.6 % above the simulated gain. The level shift in turn removed the capacitance that had kept the loop stable, and without M6 the buffer oscillates at every corner (the design review, F1), which the DC decks cannot see. The study therefore measures the loop gain and a step response as well.

Running the study
-----------------

``make sizing`` installs matplotlib into build/venv and runs ``python -m sizing.study``. The decks are written from the templates in sizing/templates/ with the kit's model path taken from PDK_ROOT, and each deck runs in its own folder under build/sizing/ with one ngspice thread, in parallel over the cores (`make sizing` took 79 s on 8 cores, its pip step included). Each run starts from the kit's ngspice start-up file, as signoff's runs do, because without its HSPICE compatibility mode the ss and ff models read differently. Without it the study read a gain of 239.5 uA/V^2 at ss 70 C and 232.7 uA/V^2 at ff 70 C, where it now reads 232.9 and 243.0. The study rewrites doc/sizing/results.rst, doc/sizing/sqrt_id.png and doc/sizing/hd3_bias.png, and exits with status 1 when a proof fails or a choice no longer matches the drawn cells. The operating conditions are in sizing/design_point.toml.

CI runs the proofs in tests/test_sizing_proofs.py on 21 ngspice runs. They cover the gain at the chosen length at all eleven corners and at L = 4 um at tt 27 C, ss 70 C and ff 0 C, the HD3 proof point with the other strong-inversion points, the length criterion on the nfet sweep at tt 27 C, and the loop and step checks. A copy of the fvf without M6 must fail both of those checks, which shows that they can see an oscillating buffer. The small-signal gain at 1 kHz is held against the DC mixed derivative times V_DC within 3 %.

Device fits
-----------

Both 5 V devices are swept with W = 10 um at L = 0.5, 1, 2, 4, 8 and 16 um, with V_GS from 0 to 3 V in 5 mV steps at \|V_DS\| = 2.8 V and V_SB from 0 to 2 V in 0.1 V steps, at tt 27 C and at ss and ff at 0 and 70 C. Equation (6) of the current driver paper (Section III-A) is fitted to sqrt(I_D), and its window follows the fitted V_th until it stops moving. The window is the quad's overdrive range at the 1.8 mA p-p point, V_ov plus and minus (A + b V_DC)/2, with its lower end held at 0.2 V, because equation (6) does not describe moderate inversion. K, V_th and gamma at the quad's own source voltage are interpolated between the fits at the two neighbouring grid voltages, whose thresholds also give the body factor 1 + dV_th/dV_SB.

The raw K overstates the curvature that sets the multiplier gain. At the quad's bias K_eff = K/(1 + gamma V_ov)^3 is 0.91 K at L = 8 um and 0.84 K at L = 4 um for the nfet. The body effect is large. V_th rises from 0.77 to 1.08 V at the quad's source voltage, and 1 + dV_th/dV_SB is 1.30 there.

Length
------

L is chosen as in Fig. 3 of the paper, from the slope of the simulated sqrt(I_D) against V_GS. The criterion is that the slope may vary over the quad's overdrive window by no more than twice its variation at L = 16 um (nfet, tt 27 C, at the quad's source voltage), and the shortest length that meets it is taken. The paper's own figure of 0.5 % over 1 V cannot be reached with these devices, since mobility reduction alone leaves 3.4 % at L = 16 um, so the criterion measures the velocity-saturation part against that floor. L = 8 um varies by 4.5 % and L = 4 um by 7.7 %, against a limit of 6.8 %, so the quad and its followers are drawn at L = 8 um.

.. figure:: sizing/sqrt_id.png

   sqrt(I_D) against V_GS for each length, and its slope across the overdrive window normalised to the middle of the window. Generated by ``make sizing``.

Gain proof
----------

The gain is the mixed derivative of (I1 + I3) - (I2 + I4) over a 5 by 5 DC grid of V_AC and V_DC, 20 mV either side of zero, taken from a least-squares fit of a quadratic with both cubic cross terms. Equation (3) then predicts 2 K_eff b, where b is the body factor times the fvf's gain from V_DC to the quad source. The two nearly cancel, since the follower M1 sees the same body effect as the quad (b = 1.008 at tt 27 C). K, V_th and gamma come from a lone quad device in the same deck, with its drain at the quad's 3.7 V and its source swept from 0.4 to 1.6 V.

The K_eff prediction agrees within 5 % at tt 27 C for both L = 4 um (3.0 % high) and the chosen L = 8 um (3.1 % high), and at ten of the eleven corners. At ss 70 C it is 5.1 % high, and that case is a listed miss. The raw K prediction is 12 to 26 % high in every case, and the six raw-K cases at tt 27 C, ss 70 C and ff 0 C are listed misses. The residual error of K_eff comes from K and gamma rising with V_SB, which the body factor leaves out. Where their slopes are included the error falls to 0.1 to 1.7 %.

HD3 proof
---------

The HD3 is taken from a quasi-static sine. A DC sweep of the phase of a behavioural source gives 64 points over exactly one period, and the FFT of the output current is coherent. Equation (7) is evaluated with K and gamma fitted at each point's own source voltage, I_b the idle current of one quad device, A = 0.5 V, and b V_DC as the control that the quad sees. The bracket of the fundamental is taken with its linear term negated, 1 - 3 gamma sqrt(I_b/K) + 6 (I_b/K) gamma^2, which is the expansion of (1 + gamma V_ov)^-3. As printed it is 1 + 3 gamma sqrt(I_b/K) - 6 (I_b/K) gamma^2, which moves the prediction the wrong way. The remaining terms are used as printed.

The proof point is the lowest source current of the bias sweep at which the weakest quad device keeps 0.25 V of overdrive at the sine peak at the 1 mA p-p control (20 uA, V_DC = 0.32 V). There the FFT gives 0.0092 % and equation (7) 0.0113 %, a ratio of 0.82, so the proof holds. The comparison does not hold across strong inversion. The FFT HD3 passes through a null near 24 uA, where a compressive term cancels the expansive mobility term, and at 24 and 30 uA it is 0.02 to 0.42 times the prediction. These three points are listed misses. At the proof point the third harmonic opposes the fundamental, as the expansion of equation (6) gives, and from 30 uA upward it is in phase with it at both controls. Equation (7) as printed puts it in phase, so only magnitudes are compared.

Below the proof point the weakest device approaches threshold at the peak, and the FFT HD3 rises to 1.5 % at 6 uA and 1.8 mA p-p while equation (7) stays near 0.013 %. Those points are printed and not proved. The quad's THD budget is therefore taken from the FFT. The design source current is the lowest of the sweep at which the quad THD at 1.8 mA p-p stays below 0.25 % at tt 27 C, which is 12 uA (0.075 %, against 0.350 % at 10 uA). At 1 mA p-p the quad THD is 0.113 % there, and no more than 0.140 % at any of the eleven corners for either amplitude.

.. figure:: sizing/hd3_bias.png

   FFT HD3 and equation (7) HD3 against quad idle current at both control settings, with the design point and the proof point marked. Open circles are points where the weakest device has less than 0.25 V of overdrive at the peak. Generated by ``make sizing``.

Margins and supply
------------------

At the design point every fvf device stays saturated at both amplitudes at all eleven corners. The least V_DS - V_DSAT is 0.13 V for M1 (sf 70 C), 0.16 V for M2 (ss 70 C), 2.07 V for M3, 3.52 V for M4 and 0.25 V for M5, all at 1.8 mA p-p. The weakest quad device reaches -0.036 V of overdrive at that peak, so it enters moderate inversion but does not turn off.

The quad's average current is 239 uA at 1 mA p-p and 275 uA at 1.8 mA p-p, against 250 and 291 uA from 4K V_ov^2 + K(A^2/2 + V_DC^2) with the raw K. The four fvf buffers with their level shifts draw 131 uA. With the plan's estimates for the current amplifier, cmfb and bias, the transconductor's supply budget comes to 2.23 mA at 1 mA p-p, against the specification's 3.5 mA.

Stability and bandwidth
-----------------------

The fvf loop is opened between X and the gate of M4 and measured by double injection (voltage and current return ratios), with one quad device as load, at idle and with V_AC at its peak and V_DC = 0.8 V, where the quad device carries its most current (heavy) or is off (light). The phase margin is at least 48.9 degrees at every corner and load, least at light load at ff 0 C, against the 45 degrees that the study requires. The unity-gain frequency is 42 MHz or more. A 10 mV step on VACP at tt 27 C dies out within 150 ns. M6 was sized as the shortest of the lengths tried (9, 10, 11, 12 and 16 um at W = 10 um, in runs of the study's loop deck over the eleven corners outside ``make sizing``) that leaves a few degrees above 45. At 9 um the least margin was 45.8 degrees in those runs, which were made before the study's runs took the kit's ngspice start-up file, and at 10 um it is 48.9 now.

Compensation costs multiplier bandwidth. At 10 MHz the small-signal gain from V_AC is 0.926 to 0.949 of its low-frequency value over the corners, so the multiplier takes 0.4 to 0.7 dB of the transconductor's 3 dB at 10 MHz, and the current amplifier must leave the rest.

.. include:: sizing/results.rst
