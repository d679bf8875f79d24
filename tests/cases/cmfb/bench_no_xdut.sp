ac bench without its device
vdd vdd 0 {vdd}
vref vref 0 2.5
xamp vacp vacn vdcp vdcn outp outn snsp snsn vref ibias vdd 0 transconductor
rload outp outn 400

.control
op
.endc
.end
