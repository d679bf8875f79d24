ac bench: operating points, transconductance, output impedance and drive against sense
vdd vdd 0 {vdd}
vref vref 0 2.5
ibias 0 ibias 20u
vac ac_diff 0 dc 0 ac 1
vdc dc_diff 0 0
eacp vacp vref ac_diff 0 0.5
eacn vacn vref ac_diff 0 -0.5
edcp vdcp vref dc_diff 0 0.5
edcn vdcn vref dc_diff 0 -0.5
xdut vacp vacn vdcp vdcn outp outn snsp snsn vref ibias vdd 0 transconductor

* the load stays for every operating point, since the differential output has no other DC path
vload outp load 0
rload load outn 400 ac=400
izout outn outp dc 0 ac 0
vsensep snsp sensep 0
vsensen snsn sensen 0
xsense sensep sensen vref 0 rsense

.control
set num_threads=1

* idle
op
let idd_idle_ma = -1000 * i(vdd)
let vcm_idle_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vref))
let vout_idle_mv = 1000 * (v(outp) - v(outn))
echo "idd_idle_ma = $&idd_idle_ma"
echo "vcm_idle_mv = $&vcm_idle_mv"
echo "vout_idle_mv = $&vout_idle_mv"

* control setting for 1 mA p-p from the load current per volt of V_AC at 500 kHz, found twice
* because the quad's gain changes slightly with V_DC
set control = 0.32
repeat 2
  alter vdc dc=$control
  ac lin 1 500k 500k
  let next = real($control * 1e-3 / abs(i(vload)))
  set control = "$&next"
end
alter vdc dc=$control
echo "control_v = $control"

* V_AC held at its positive peak, 0.5 mA DC in the load
alter vac dc=0.5
op
let vcm_dc_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vref))
let load_dc_ma = 1000 * i(vload)
echo "vcm_dc_mv = $&vcm_dc_mv"
echo "load_dc_ma = $&load_dc_ma"
alter vac dc=0

* drive and sense gains at 500 kHz, each into its own load, with their sign
ac lin 1 500k 500k
let g_drive = i(vload)
let g_sense = (i(vsensep) - i(vsensen)) / 2
let g_drive_ua_per_v = 1e6 * real(g_drive)
let g_sense_ua_per_v = 1e6 * real(g_sense)
let drive_sense_pct = 100 * real(g_drive / g_sense - 1)
echo "g_drive_ua_per_v = $&g_drive_ua_per_v"
echo "g_sense_ua_per_v = $&g_sense_ua_per_v"
echo "drive_sense_pct = $&drive_sense_pct"

* transconductance from V_AC to the load current, and its -3 dB point against 1 kHz
ac dec 40 1k 1G
let gm_magnitude = abs(i(vload))
let gm_1k = gm_magnitude[0]
let gm_target = gm_1k / sqrt(2)
meas ac gm_f3db when gm_magnitude=gm_target fall=1
let gm_f3db_mhz = gm_f3db / 1e6
let gm_1k_ma_per_v = 1000 * gm_1k
echo "gm_1k_ma_per_v = $&gm_1k_ma_per_v"
echo "gm_f3db_mhz = $&gm_f3db_mhz"

* differential output impedance with the load opened for AC only
alter vac ac=0
alter izout ac=1
alter rload ac=1T
* one sweep holds both frequencies, 10 kHz and 1 MHz, so that the operating point is solved once
ac dec 1 10k 1Meg
let zout = abs(v(outp) - v(outn)) / 1000
let zout_10k_kohm = zout[0]
let zout_1meg_kohm = zout[2]
echo "zout_10k_kohm = $&zout_10k_kohm"
echo "zout_1meg_kohm = $&zout_1meg_kohm"
alter rload ac=400
alter izout ac=0
alter vac ac=1
.endc
.end
