* read_current: pass gate and pull-down of one bitcell, BL and WL at VDD{% if characterise %}, with the drive and on-resistance devices{% endif %}

{{ run.header() }}
.param pass_gate_w={{ c.pass_gate_w }} pass_gate_l={{ c.pass_gate_l }}
.param pull_down_w={{ c.pull_down_w }} pull_down_l={{ c.pull_down_l }}

* the cell holds Q low, so the pull-down gate sits at VDD
xpass_gate bl wl q 0 sg13_lv_nmos w={pass_gate_w*1u} l={pass_gate_l*1u}
xpull_down q vdd 0 0 sg13_lv_nmos w={pull_down_w*1u} l={pull_down_l*1u}
vsupply vdd 0 dc {vdd}
vwordline wl 0 dc {vdd}
vbitline bl 0 dc {vdd}
{% if characterise %}

* saturated drive, 1 um wide, gate and drain at VDD
xdrive_nmos drive_n vdd 0 0 sg13_lv_nmos w=1u l=0.13u
vdrive_nmos drive_n 0 dc {vdd}
xdrive_pmos drive_p 0 vdd vdd sg13_lv_pmos w=1u l=0.13u
vdrive_pmos drive_p 0 dc 0

* pass devices, 1 um wide, with {{ step_mv }} mV across the channel; the source level is swept
xpass_nmos pass_nd vdd pass_ns 0 sg13_lv_nmos w=1u l=0.13u
vlevel_nmos pass_ns 0 dc 0
vstep_nmos pass_nd pass_ns dc {{ step_mv }}m
xpass_pmos pass_pd 0 pass_ps vdd sg13_lv_pmos w=1u l=0.13u
vlevel_pmos pass_ps 0 dc {vdd}
vstep_pmos pass_ps pass_pd dc {{ step_mv }}m
{% endif %}

{% call run.control() %}
option numdgt=7
op
let iread = -i(vbitline)*1e6
print iread
{% if characterise %}
let drive_nmos = -i(vdrive_nmos)*1e6
let drive_pmos = i(vdrive_pmos)*1e6
print drive_nmos
print drive_pmos
let supply = @vsupply[dc]
let step = supply/{{ points - 1 }}
set supply = $&supply
set step = $&step

* read current against wordline voltage
dc vwordline 0 $supply $step
let current = -i(vbitline)*1e6
let index = 0
while index < length(current)
  let point = current[index]
  echo "wordline_$&index = $&point"
  let index = index + 1
end

* on-resistance times width against source level
dc vlevel_nmos 0 $supply $step
let resistance = {{ step_mv }}e-3/(-i(vstep_nmos))
let index = 0
while index < length(resistance)
  let point = resistance[index]
  echo "ron_nmos_$&index = $&point"
  let index = index + 1
end
dc vlevel_pmos 0 $supply $step
let resistance = {{ step_mv }}e-3/(-i(vstep_pmos))
let index = 0
while index < length(resistance)
  let point = resistance[index]
  echo "ron_pmos_$&index = $&point"
  let index = index + 1
end
{% endif %}
{% endcall %}
.end
