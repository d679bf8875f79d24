iamp tran bench: the iamp bench's circuit at 500 kHz and 1 mA p-p, for solver timing only
vdd vdd 0 {vdd}
vref vref 0 2.5
ibias 0 ibias 20u

* mult4q on its own supply, so that i(vdd) is the current amplifier's alone
vmult mult 0 {vdd}
xsource_diode vbp vbp mult mult sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
isource vbp 0 12u
xshift_diode vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
ishift mult vbn 20u

* V_AC of 0.5 V peak at the control setting that the iamp bench finds at tt 27 C
vac ac_diff 0 dc 0 sin(0 0.5 500k)
vdc dc_diff 0 0.325
eacp vacp vref ac_diff 0 0.5
eacn vacn vref ac_diff 0 -0.5
edcp vdcp vref dc_diff 0 0.5
edcn vdcn vref dc_diff 0 -0.5
xmult vacp vacn vdcp vdcn vbp vbn i1 i2 i3 i4 mult 0 mult4q

* quad drain currents, summed at the input diodes
v1 inp i1 0
v3 inp i3 0
v2 inn i2 0
v4 inn i4 0

xamp inp inn outp outn snsp snsn corp corn ibias vdd 0 iamp
vload outp load 0
rload load outn 400
vsensep snsp sensep 0
vsensen snsn sensen 0
xsense sensep sensen vref 0 rsense

* stands in for the cmfb's correction source: it holds the output common mode at VREF
bcorrectp corp 0 i = 1e-2 * ((v(outp) + v(outn)) / 2 - v(vref))
bcorrectn corn 0 i = 1e-2 * ((v(outp) + v(outn)) / 2 - v(vref))

.control
set num_threads=1
save i(vload) i(vsensep) i(vsensen) i(vdd)

* one period to settle and two to measure, 200 points a period
tran 10n 6u 0 10n
let sense = (i(vsensep) - i(vsensen)) / 2
meas tran load_pp pp i(vload) from=2u to=6u
meas tran sense_pp pp sense from=2u to=6u
meas tran idd_avg avg i(vdd) from=2u to=6u
let load_pp_ma = 1000 * load_pp
let sense_pp_ma = 1000 * sense_pp
let idd_ma = -1000 * idd_avg
echo "load_pp_ma = $&load_pp_ma"
echo "sense_pp_ma = $&sense_pp_ma"
echo "idd_ma = $&idd_ma"
.endc
.end
