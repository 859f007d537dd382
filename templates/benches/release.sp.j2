* release: input-stage gm/Id and gate-drain capacitance of a double-tail amplifier, and the first-stage level at
* which its latch is released

{%- set s = sizes[section] %}
{{ run.header() }}
.param common={vdd-0.05}

vsupply vdd 0 dc {vdd}
vinput in 0 dc {common}

* input stage as evaluation starts, first-stage outputs at VDD
xinput vdd in tail 0 sg13_lv_nmos w={{ um(s.input_w) }} l={{ um(s.input_l) }} ng=1
xinput_b vdd in tail 0 sg13_lv_nmos w={{ um(s.input_w) }} l={{ um(s.input_l) }} ng=1
xtail tail vdd 0 0 sg13_lv_nmos w={{ um(s.tail_w) }} l={{ um(s.tail_l) }} ng=1

* the same stage with its outputs held at the release level found below
vlate late 0 dc {vdd}
xinput_late late in tail_late 0 sg13_lv_nmos w={{ um(s.input_w) }} l={{ um(s.input_l) }} ng=1
xinput_late_b late in tail_late 0 sg13_lv_nmos w={{ um(s.input_w) }} l={{ um(s.input_l) }} ng=1
xtail_late tail_late vdd 0 0 sg13_lv_nmos w={{ um(s.tail_w) }} l={{ um(s.tail_l) }} ng=1

* latch tail and both latch pmos on, the outputs held low, so each side's pull-up current is known
vout out 0 dc 0.1
xlatch_tail ltail 0 vdd vdd sg13_lv_pmos w={{ um(s.latch_tail_w) }} l={{ um(s.latch_tail_l) }} ng=1
xlatch_a out 0 ltail vdd sg13_lv_pmos w={{ um(s.latch_pmos_w) }} l={{ um(s.latch_pmos_l) }} ng=1
xlatch_b out 0 ltail vdd sg13_lv_pmos w={{ um(s.latch_pmos_w) }} l={{ um(s.latch_pmos_l) }} ng=1

* the intermediate device, drain at half supply, swept by its gate
vgate gate 0 dc {vdd}
vhalf half 0 dc {vdd/2}
xintermediate half gate 0 0 sg13_lv_nmos w={{ um(s.intermediate_w) }} l={{ um(s.intermediate_l) }} ng=1

{% call run.control() %}
op
let supply = @vsupply[dc]
let gm_over_id = @n.xinput.nsg13_lv_nmos[gm] / @n.xinput.nsg13_lv_nmos[ids]
let pull_up = abs(i(vout)) / 2
let gm_start = gm_over_id
* the input device's gate-drain capacitance, overlap and intrinsic, through which its falling drain kicks its gate
let cgd_start = (@n.xinput.nsg13_lv_nmos[cgdol] + @n.xinput.nsg13_lv_nmos[cgd]) * 1e15
set pull_up = "$&pull_up"
set gm_start = "$&gm_start"
set cgd_start = "$&cgd_start"

* the intermediate device lets its output go once it sinks less than the latch's pull-up on that side
dc vgate 0 $&supply 0.002
let sink = abs(i(vhalf)) - $pull_up
meas dc crossing_v when sink=0 cross=1
if crossing_v > 0
  set release = "$&crossing_v"
  alter vlate dc = $release
  op
  let late_gm_over_id = @n.xinput_late.nsg13_lv_nmos[gm] / @n.xinput_late.nsg13_lv_nmos[ids]
  let gm_over_id = $gm_start
  let release_v = $release
  let input_cgd_ff = $cgd_start
  print gm_over_id
  print input_cgd_ff
  print late_gm_over_id
  print release_v
end
{% endcall %}
.end
