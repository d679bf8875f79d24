match bench of the primitive samples
* mirror: input current into the diode, output held at the input's voltage
vdd vdd 0 {vdd}
iin vdd in 20u
xmirror in out 0 0 sample_mirror
eout held 0 in 0 1
vsense held out 0

* the same mirror with its output 1 V above the diode
iin1v vdd in1v 20u
xmirror1v in1v out1v 0 0 sample_mirror
eout1v held1v 0 in1v 0 1
vsense1v held1v out1v -1

* cascoded mirror at PX's idle, 40 uA a unit: OUT1 held at the diode's voltage, OUT2 1 V below it, and the
* cascode gate from a diode at a high current density, as in the current amplifier
icascode cascode_in 0 80u
xcascode cascode_in cascode_out1 cascode_out2 cascode_gate vdd vdd sample_cascode_mirror
xgate cascode_gate cascode_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.15 l=4
igate cascode_gate 0 20u
ecascode1 cascode_held1 0 cascode_in 0 1
vcascode1 cascode_out1 cascode_held1 0
ecascode2 cascode_held2 0 cascode_in 0 1
vcascode2 cascode_out2 cascode_held2 -1

* the same mirror with its cascode gates at 0 V, where the cascodes are switches and the units a plain mirror's
ishorted shorted_in 0 80u
xshorted shorted_in shorted_out1 shorted_out2 0 vdd vdd sample_cascode_mirror
eshorted1 shorted_held1 0 shorted_in 0 1
vshorted1 shorted_out1 shorted_held1 0
eshorted2 shorted_held2 0 shorted_in 0 1
vshorted2 shorted_out2 shorted_held2 -1

* pair: both halves diode-connected, equal currents, sources on vdd
xpair da db da db vdd vdd sample_pair
ia da 0 10u
ib db 0 10u

* resistors: one volt across each of two neighbouring segments
xresistors ra 0 rb 0 0 sample_resistors
vra ra 0 1
vrb rb 0 1

.control
set num_threads=1
op
let mirror_ratio_pct = 100 * (i(vsense) / (10 * 20e-6) - 1)
let mirror_ratio_1v_pct = 100 * (i(vsense1v) / (10 * 20e-6) - 1)
let cascode_ratio_pct = 100 * (i(vcascode1) / (5 * 80e-6) - 1)
let cascode_ratio_1v_pct = 100 * (i(vcascode2) / (5 * 80e-6) - 1)
let shorted_ratio_pct = 100 * (i(vshorted1) / (5 * 80e-6) - 1)
let shorted_ratio_1v_pct = 100 * (i(vshorted2) / (5 * 80e-6) - 1)
let pair_offset_mv = 1000 * (v(da) - v(db))
let resistor_mismatch_pct = 100 * (i(vra) / i(vrb) - 1)
echo "mirror_ratio_pct = $&mirror_ratio_pct"
echo "mirror_ratio_1v_pct = $&mirror_ratio_1v_pct"
echo "cascode_ratio_pct = $&cascode_ratio_pct"
echo "cascode_ratio_1v_pct = $&cascode_ratio_1v_pct"
echo "shorted_ratio_pct = $&shorted_ratio_pct"
echo "shorted_ratio_1v_pct = $&shorted_ratio_1v_pct"
echo "pair_offset_mv = $&pair_offset_mv"
echo "resistor_mismatch_pct = $&resistor_mismatch_pct"
.endc
.end
