iamp headroom at {{ corner }}
{{ models }}
.temp {{ temp }}
.include fvf.spice
.include mult4q.spice
.include rsense.spice
.include iamp.spice

vdd vdd 0 5
vref vref 0 2.5
ibias 0 ibias 20u

* mult4q and its bias diodes as in the iamp bench
vmult mult 0 5
xsource_diode vbp vbp mult mult sky130_fd_pr__pfet_g5v0d10v5 w={{ source.w }} l={{ source.l }}
isource vbp 0 {{ source_current }}
xshift_diode vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={{ shift.w }} l={{ shift.l }}
ishift mult vbn {{ shift_current }}
vac ac_diff 0 dc 0 ac 1
vdc dc_diff 0 {{ control }}
eacp vacp vref ac_diff 0 0.5
eacn vacn vref ac_diff 0 -0.5
edcp vdcp vref dc_diff 0 0.5
edcn vdcn vref dc_diff 0 -0.5
xmult vacp vacn vdcp vdcn vbp vbn inp inn inp inn mult 0 mult4q

xamp inp inn outp outn snsp snsn corp corn ibias vdd 0 iamp
vload outp load 0
rload load outn 400
xsense snsp snsn vref 0 rsense
bcorrectp corp 0 i = 1e-2 * ((v(outp) + v(outn)) / 2 - v(vref))
bcorrectn corn 0 i = 1e-2 * ((v(outp) + v(outn)) / 2 - v(vref))

.control
set num_threads=1

* control setting for 1 mA p-p, as the iamp bench finds it: {{ gain }} A of load current per volt of V_AC
set control = {{ control }}
repeat 2
  alter vdc dc=$control
  ac lin 1 500k 500k
  let next = real($control * {{ gain }} / abs(i(vload)))
  set control = "$&next"
end
echo "control_v = $control"

{% for amplitude in amplitudes %}
* setting for {{ amplitude.name }}, from the load current at the positive peak held quasi-statically,
* since the setting scaled from 1 mA p-p falls short once the legs leave class A
let setting = $control * {{ amplitude.scale }}
set setting_{{ amplitude.name }} = "$&setting"
alter vac dc={{ sine }}
repeat {{ iterations }}
  alter vdc dc=$setting_{{ amplitude.name }}
  op
  let next = $setting_{{ amplitude.name }} * {{ amplitude.load }} / i(vload)
  set setting_{{ amplitude.name }} = "$&next"
end
echo "setting_v_{{ amplitude.name }} = $setting_{{ amplitude.name }}"

{% endfor %}
{% for point in points %}
* {{ point.name }}
alter vdc dc={{ "$setting_" ~ point.amplitude if point.amplitude else 0 }}
alter vac dc={{ point.sine }}
op
let load_ma = 1000 * i(vload)
echo "load_ma_{{ point.name }} = $&load_ma"
{% for device in devices %}
let margin = abs(@m.{{ device.path }}[vds]) - abs(@m.{{ device.path }}[vdsat])
echo "margin_{{ point.name }}_{{ device.name }} = $&margin"
{% endfor %}

{% endfor %}
.endc
.end
