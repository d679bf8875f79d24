.control
set num_threads=1

{% if settings %}
* the settings that the schematic's run found, so that the extracted run takes no search
set control = {{ settings.control }}
echo "control_v = $control"
{% for amplitude in amplitudes %}
set setting_{{ amplitude.name }} = {{ settings[amplitude.name] }}
echo "setting_v_{{ amplitude.name }} = $setting_{{ amplitude.name }}"
{% endfor %}

{% else %}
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
{% endif %}
{% for point in points %}
* {{ point.name }}
alter vdc dc={{ "$setting_" ~ point.amplitude if point.amplitude else 0 }}
alter vac dc={{ point.sine }}
op
let load_ma = 1000 * i(vload)
echo "load_ma_{{ point.name }} = $&load_ma"
{% for device in devices %}
{% if probes %}
let margin = abs(@m.{{ device.path }}[vds]) - abs(@m.{{ device.path }}[vdsat])
echo "margin_{{ point.name }}_{{ device.name }} = $&margin"
{% endif %}
let vds = {{ device.vds }}
echo "vds_{{ point.name }}_{{ device.name }} = $&vds"
{% endfor %}

{% endfor %}
.endc
.end
