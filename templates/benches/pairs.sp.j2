* pairs: {{ pairs }} pairs of {{ device }} at w={{ um(width) }} l={{ um(length) }}, threshold and current factor of each device

{{ run.header() }}
.param width={{ width }}
.param length={{ length }}

vsupply supply 0 dc {vdd}
{% if device == "sg13_lv_nmos" -%}
vgate gate 0 dc 0
vdrain drain 0 dc {vdd}
{% for index in range(2 * pairs) -%}
vsense{{ index }} drain d{{ index }} dc 0
x{{ index }} d{{ index }} gate 0 0 sg13_lv_nmos w={width*1u} l={length*1u}
{% endfor -%}
{% else -%}
* gate and drain sources are referred to the supply, so the sweep runs over vsg and vsd
vgate supply gate dc 0
vdrain supply drain dc {vdd}
{% for index in range(2 * pairs) -%}
vsense{{ index }} d{{ index }} drain dc 0
x{{ index }} d{{ index }} gate supply supply sg13_lv_pmos w={width*1u} l={length*1u}
{% endfor -%}
{% endif %}
{% call run.control() %}
* ngspice sets its own openmp thread count over OMP_NUM_THREADS, so one thread is asked for here
set num_threads=1
let sweep_end = @vsupply[dc]
let vds_linear = 0.05

* threshold at constant current in saturation
dc vgate 0 $&sweep_end {{ step }}
let vgs = {{ "v(gate)" if device == "sg13_lv_nmos" else "v(supply) - v(gate)" }}
{% for index in range(2 * pairs) -%}
meas dc vt{{ index }} find vgs when i(vsense{{ index }})={{ "%.6g" % threshold_current }}
{% endfor %}
* peak transconductance at low drain voltage
alter vdrain dc = $&vds_linear
dc vgate 0 $&sweep_end {{ step }}
{% for index in range(2 * pairs) -%}
let gm{{ index }} = deriv(i(vsense{{ index }}))
meas dc gm_peak{{ index }} max gm{{ index }}
{% endfor -%}
{% endcall %}
.end
