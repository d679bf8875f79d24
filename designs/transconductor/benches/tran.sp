tran bench: THD, amplitude, supply, common mode and sense tracking at 500 kHz and {ipp} mA p-p
.param ipp = 1.0
vdd vdd 0 {vdd}
vref vref 0 2.5
ibias 0 ibias 20u
vipp ipp 0 {ipp}
vac ac_diff 0 dc 0 ac 1 sin(0 0.5 500k)
vdc dc_diff 0 0
eacp vacp vref ac_diff 0 0.5
eacn vacn vref ac_diff 0 -0.5
edcp vdcp vref dc_diff 0 0.5
edcn vdcn vref dc_diff 0 -0.5
xdut vacp vacn vdcp vdcn outp outn snsp snsn vref ibias vdd 0 transconductor

vload outp load 0
rload load outn 400
vsensep snsp sensep 0
vsensen snsn sensen 0
xsense sensep sensen vref 0 rsense

.control
set num_threads=1
save i(vload) i(vdd) i(vsensep) i(vsensen) outp outn vref ipp

* control setting from the load current per volt of V_AC at 500 kHz, found twice as in the ac bench;
* V_AC is 0.5 V peak, so ipp mA p-p needs ipp mA/V
op
let target = 1e-3 * v(ipp)
set target = "$&target"
set control = 0.32
repeat 2
  alter vdc dc=$control
  ac lin 1 500k 500k
  let next = real($control * $target / abs(i(vload)))
  set control = "$&next"
end
alter vdc dc=$control

* two periods to settle, four in the window, 200 points a period
set runs = 1
tran 10n 12u 4u 10n
let amplitude = (vecmax(i(vload)) - vecmin(i(vload))) / $target
if abs(amplitude - 1) > 0.02
  let next = $control / amplitude
  set control = "$&next"
  alter vdc dc=$control
  set runs = 2
  tran 10n 12u 4u 10n
end
echo "control_v = $control"
echo "tran_runs = $runs"

* the window on a fixed grid from its start to its end, both included, for the post script
linearize i(vload) i(vdd) i(vsensep) i(vsensen) outp outn vref
let drive = i(vload)
let sense_p = i(vsensep)
let sense_n = i(vsensen)
let supply = i(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tran_window.txt drive sense_p sense_n supply outp outn vref
.endc
.end
