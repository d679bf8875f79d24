Transconductor
==============

The transconductor is the output stage of the bioimpedance current driver. A square-law four-quadrant multiplier, mult4q, takes the product of the sine V_AC and the control voltage V_DC. The current amplifier iamp forms the difference of the quad sums at unit scale and copies it by 10 into two class A push-pull copies: the drive copy at OUTP and OUTN into the floating load, and the sense copy at SNSP and SNSN into the two sense resistors R_S. The common-mode feedback cmfb holds the middle of OUTP and OUTN at VREF. All biases are mirrored from the 20 uA that enters IBIAS, and the block holds no ideal element. It runs from 5.0 V at 1 mA p-p into 400 ohm at 500 kHz, with V_AC at 0.5 V differential peak.

This page is the start of the datasheet. Every figure on it comes from the schematic, and every binding row stays open in signoff/pending until it is met on the extracted block.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - description
   * - VACP, VACN
     - sine input about VREF, 0.5 V differential peak
   * - VDCP, VDCN
     - DC control input about VREF; the bench sets it from the small-signal transconductance at 500 kHz
   * - OUTP, OUTN
     - drive copy into the floating load; positive V_AC and V_DC drive current out of OUTP
   * - SNSP, SNSN
     - sense copy into the two R_S resistors to VREF, positive in the same sense as OUTP
   * - VREF
     - 2.5 V mid-rail reference, drawing no DC current
   * - IBIAS
     - 20 uA into iamp's bias diode. Every row is specified with IBIAS at 20 uA. Every bias current of the block, and with it the supply current, scales with IBIAS, and with IBIAS 30 % high the idle supply current reads 3.642 to 3.706 mA on the schematic and misses the 3.5 mA row (design review, R8).
   * - VDD, VSS
     - 5.0 V and 0 V; VSS is the substrate

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures
   * - ac (designs/transconductor/benches/ac.sp)
     - operating points at idle and with V_AC held at its positive peak, AC analyses at the control setting of 1 mA p-p, and the output impedance with the load opened for AC only
     - idd_idle_ma, vcm_idle_mv, vcm_dc_mv, g_drive_ua_per_v, g_sense_ua_per_v, drive_sense_pct, gm_f3db_mhz, zout_10k_kohm, zout_1meg_kohm
   * - tran (designs/transconductor/benches/tran.sp)
     - one transient at 500 kHz and {ipp} mA p-p, 1.0 by default and 1.8 for the stretch rows, settling for two periods and writing four more at 200 points a period
     - thd_pct, iout_pp_ma, idd_ma, vcm_err_mv, sense_drive_pct

Both benches take the control setting from the load current per volt of V_AC in an AC analysis at 500 kHz, found twice. The tran bench runs a second transient, with the setting scaled by the amplitude it missed by, only when the load current's peak-to-peak falls outside 0.98 to 1.02 of {ipp}.

The tran bench's post script (designs/transconductor/benches/tran.py) reads the window that the deck writes on its fixed grid, and refuses a window that is not a whole number of periods, an uneven grid, fewer than 20 points a period or any garbled line. Its figures are:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - thd_pct
     - harmonics 2 to 9 of the differential load current against its fundamental, each taken as the DFT bin at its multiple of the four periods, so the transform is coherent and needs no window function
   * - iout_pp_ma
     - the load current's peak-to-peak over the window
   * - idd_ma
     - the VDD current averaged over the window
   * - vcm_err_mv
     - the signed largest deviation of (V(OUTP) + V(OUTN))/2 from VREF over the window
   * - sense_drive_pct
     - 100 times the peak-to-peak of half the difference of the SNSP and SNSN currents over the load current's, minus 100

tests/test_tran_post.py holds the post script to a sum of known sines (1 % third and 0.5 % fifth harmonic give 1.118 %), to each of its limits from both sides, and to both orders of every pick. tests/test_tran_hand.py runs the bench at tt 27 C with ngspice's own ``fourier`` of the load current and its own vector picks added after the transient. The THD agrees to 0.001 % of its value (0.12032 against 0.120321 %), the third and fifth harmonics to 0.02 % of theirs, and the picks within the sampling of the 200-a-period grid.

Results on the schematic
------------------------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst over the eleven corners
   * - thd
     - at most 1 % at 1 mA p-p
     - 0.129 % (fs 70 C)
   * - thd_amplitude
     - 0.98 to 1.02 mA p-p
     - 1.0015 to 1.0030 mA
   * - supply_current
     - at most 3.5 mA
     - 2.933 mA (ss 70 C)
   * - cm_error
     - within 50 mV
     - -3.82 mV (sf 70 C)
   * - sense_tracking
     - within 1 % at 1 mA p-p
     - -0.069 % (ss 70 C)
   * - thd_1p8, stretch
     - at most 1 % at 1.8 mA p-p
     - 4.71 % (fs 0 C), missed
   * - sense_tracking_1p8, stretch
     - within 1 % at 1.8 mA p-p
     - -0.310 % (ss 70 C)

These are the tran rows from ``make datasheet`` on 2026-12-23; the tables below hold every figure, and the ac rows. At 1.8 mA p-p the legs, which idle at 0.4 mA, leave class A at the peaks: the load current compresses to 1.75 mA p-p even after the second transient, the odd harmonics up to the 19th rise to -28 to -54 dBc, and the common mode dips by about 60 mV at the crossings. The 200-point grid samples that dip coarsely, and at 800 points a period vcm_err_mv read -69.9 mV at tt 27 C against -60.2 mV. No row holds the common mode at 1.8 mA p-p. At 1 mA p-p the THD changed by 0.00003 % between 200 and 800 points a period and not at all between the short form and eight periods after four, in exploration runs that were not kept.

.. figure:: transconductor/spectrum.png

   The differential load current at tt 27 C at both amplitudes, harmonics 1 to 20 (``make datasheet``).

.. figure:: transconductor/drive_sense.png

   ac.drive_sense_pct over the 40 mismatch samples at tt 27 C (``make datasheet``).

Running it
----------

``make datasheet`` runs ``signoff sim signoff/transconductor.toml ac --schematic`` (eleven corners and 40 samples) and ``signoff sim signoff/transconductor.toml tran --schematic`` (eleven corners at both amplitudes), then ``python -m sizing.datasheet``, which reads their run folders and rewrites doc/transconductor/figures.rst and the two plots. The same decks run in ``signoff run signoff/transconductor.toml``, which judges the rows.

.. include:: transconductor/figures.rst
