iamp bench: current gains of the drive and sense copies, driven by mult4q
vdd vdd 0 {vdd}
vref vref 0 2.5
ibias 0 ibias 20u

* mult4q on its own supply, so that i(vdd) is the current amplifier's alone
vmult mult 0 {vdd}
xsource_diode vbp vbp mult mult sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
isource vbp 0 12u
xshift_diode vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
ishift mult vbn 20u
vac ac_diff 0 dc 0 ac 1
vdc dc_diff 0 0.32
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

* idle
alter vdc dc=0
op
let idd_ma = -1000 * i(vdd)
let drain_v = v(inp)
let correction_ua = 1e6 * @bcorrectp[i]
echo "idd_ma = $&idd_ma"
echo "drain_v = $&drain_v"
echo "correction_ua = $&correction_ua"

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

* gains per unit of (I1 + I3) - (I2 + I4), with their sign
ac lin 1 500k 500k
let difference = i(v1) + i(v3) - i(v2) - i(v4)
let gain_drive = real(i(vload) / difference)
let gain_sense = real((i(vsensep) - i(vsensen)) / 2 / difference)
let drive_sense_pct = 100 * real((i(vload) / ((i(vsensep) - i(vsensen)) / 2)) - 1)
echo "gain_drive = $&gain_drive"
echo "gain_sense = $&gain_sense"
echo "drive_sense_pct = $&drive_sense_pct"

ac lin 1 1k 1k
let low = abs(i(vload) / (i(v1) + i(v3) - i(v2) - i(v4)))
set low = "$&low"
ac lin 1 10Meg 10Meg
let gain_10meg_ratio = abs(i(vload) / (i(v1) + i(v3) - i(v2) - i(v4))) / $low
echo "gain_10meg_ratio = $&gain_10meg_ratio"
.endc
.end
