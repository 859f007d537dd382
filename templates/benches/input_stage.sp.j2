* input_stage: bias of the sense amplifier's input stage as evaluation starts, first-stage outputs still at VDD

{%- set s = sizes.sense_amp %}
{{ run.header() }}
.param common={vdd-0.05}

vsupply vdd 0 dc {vdd}
vinput in 0 dc {common}
xinput vdd in tail 0 sg13_lv_nmos w={{ um(s.input_w) }} l={{ um(s.input_l) }} ng=1
xinput_b vdd in tail 0 sg13_lv_nmos w={{ um(s.input_w) }} l={{ um(s.input_l) }} ng=1
xtail tail vdd 0 0 sg13_lv_nmos w={{ um(s.tail_w) }} l={{ um(s.tail_l) }} ng=1

* the same device once the tail has pulled its source to VSS
xinput_late vdd in 0 0 sg13_lv_nmos w={{ um(s.input_w) }} l={{ um(s.input_l) }} ng=1

* the intermediate device at its release, drain low
vlow low 0 dc 0.05
xintermediate low vdd 0 0 sg13_lv_nmos w={{ um(s.intermediate_w) }} l={{ um(s.intermediate_l) }} ng=1

{% call run.control() %}
op
let gm_over_id = @n.xinput.nsg13_lv_nmos[gm] / @n.xinput.nsg13_lv_nmos[ids]
let late_gm_over_id = @n.xinput_late.nsg13_lv_nmos[gm] / @n.xinput_late.nsg13_lv_nmos[ids]
let tail_v = v(tail)
let intermediate_vth = @n.xintermediate.nsg13_lv_nmos[vth]
print gm_over_id
print late_gm_over_id
print tail_v
print intermediate_vth
{% endcall %}
.end
