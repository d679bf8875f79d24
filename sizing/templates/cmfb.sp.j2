{% macro loop(name) %}
alter vinject ac = 1
alter iinject ac = 0
ac dec 40 1k 10g
let voltage_ratio = -v(voc) / v(vocg)
wrdata voltage_{{ name }}.txt real(voltage_ratio) imag(voltage_ratio)
alter vinject ac = 0
alter iinject ac = 1
ac dec 40 1k 10g
let forward = -i(vinject)
let current_ratio = (1 - forward) / forward
wrdata current_{{ name }}.txt real(current_ratio) imag(current_ratio)
alter iinject ac = 0
{% endmacro %}
{{ header }}

* the common-mode loop opened between VOC and the gates of the pair's VOC side
vinject vocg voc dc 0 ac 0
iinject 0 voc dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* idle
alter vac ac=0
op
let vcm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vref))
echo "vcm_mv_idle = $&vcm_mv"
{{ loop("idle") }}

* control setting for 1 mA p-p from the load current per volt of V_AC at 500 kHz, found as in the ac bench
alter vac ac=1
set control = {{ control }}
repeat {{ iterations }}
  alter vdc dc=$control
  ac lin 1 500k 500k
  let next = real($control * 1e-3 / abs(i(vload)))
  set control = "$&next"
end
alter vdc dc=$control
echo "control_v = $control"

* V_AC held at its positive peak
alter vac ac=0
alter vac dc={{ peak }}
op
let vcm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vref))
let load_ma = 1000 * i(vload)
echo "vcm_mv_peak = $&vcm_mv"
echo "load_ma_peak = $&load_ma"
{{ loop("peak") }}
.endc
.end
