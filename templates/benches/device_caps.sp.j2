* device_caps: every device that loads BL or DL, each at its bias during a read
{%- set probes = {
    "pass_off": ("nmos", "drain"),
    "pass_on": ("nmos", "drain"),
    "precharge_pull_up": ("pmos", "drain"),
    "precharge_equaliser": ("pmos", "drain"),
    "mux_nmos_on_bl": ("nmos", "drain"),
    "mux_pmos_on_bl": ("pmos", "drain"),
    "mux_nmos_on_dl": ("nmos", "source"),
    "mux_pmos_on_dl": ("pmos", "source"),
    "mux_nmos_off_dl": ("nmos", "source"),
    "mux_pmos_off_dl": ("pmos", "source"),
    "write_enable": ("nmos", "drain"),
    "sense_input": ("nmos", "gate"),
} %}
{%- macro circuit(pinned) %}
.param bitcell_pass_gate_w={{ sizes.bitcell.pass_gate_w }} bitcell_pass_gate_l={{ sizes.bitcell.pass_gate_l }}
.param bitcell_pull_down_w={{ sizes.bitcell.pull_down_w }} bitcell_pull_down_l={{ sizes.bitcell.pull_down_l }}
.param precharge_pull_up_w={{ sizes.precharge.pull_up_w }} precharge_pull_up_l={{ sizes.precharge.pull_up_l }}
.param precharge_equaliser_w={{ sizes.precharge.equaliser_w }} precharge_equaliser_l={{ sizes.precharge.equaliser_l }}
.param column_mux_nmos_w={{ sizes.column_mux.nmos_w }} column_mux_nmos_l={{ sizes.column_mux.nmos_l }}
.param column_mux_pmos_w={{ sizes.column_mux.pmos_w }} column_mux_pmos_l={{ sizes.column_mux.pmos_l }}
.param write_driver_enable_w={{ sizes.write_driver.enable_w }} write_driver_enable_l={{ sizes.write_driver.enable_l }}
.param write_driver_data_w={{ sizes.write_driver.data_w }} write_driver_data_l={{ sizes.write_driver.data_l }}
.param sense_amp_input_w={{ sizes.sense_amp.input_w }} sense_amp_input_l={{ sizes.sense_amp.input_l }}
.param sense_amp_tail_w={{ sizes.sense_amp.tail_w }} sense_amp_tail_l={{ sizes.sense_amp.tail_l }}

* each measured terminal has its own net, held at VDD by vprobe_<name>
vsupply vdd 0 dc {vdd}
{%- for name in probes %}
vprobe_{{ name }} {{ name }} 0 dc {vdd}{% if pinned %} ac 1{% endif %}
{%- endfor %}

* bitcells: seven on unselected rows holding VDD on the BL side, one selected holding Q low
xpass_off pass_off 0 vdd 0 sg13_lv_nmos w={bitcell_pass_gate_w*1u} l={bitcell_pass_gate_l*1u}
xpass_on pass_on vdd cell_low 0 sg13_lv_nmos w={bitcell_pass_gate_w*1u} l={bitcell_pass_gate_l*1u}

* precharge, off with PRE_N high
xprecharge_pull_up precharge_pull_up vdd vdd vdd sg13_lv_pmos w={precharge_pull_up_w*1u} l={precharge_pull_up_l*1u}
xprecharge_equaliser precharge_equaliser vdd vdd vdd sg13_lv_pmos w={precharge_equaliser_w*1u} l={precharge_equaliser_l*1u}

* column mux, drain on the bitline and source on the data line; the selected leg is measured from each side
xmux_nmos_on_bl mux_nmos_on_bl vdd vdd 0 sg13_lv_nmos w={column_mux_nmos_w*1u} l={column_mux_nmos_l*1u}
xmux_pmos_on_bl mux_pmos_on_bl 0 vdd vdd sg13_lv_pmos w={column_mux_pmos_w*1u} l={column_mux_pmos_l*1u}
xmux_nmos_on_dl vdd vdd mux_nmos_on_dl 0 sg13_lv_nmos w={column_mux_nmos_w*1u} l={column_mux_nmos_l*1u}
xmux_pmos_on_dl vdd 0 mux_pmos_on_dl vdd sg13_lv_pmos w={column_mux_pmos_w*1u} l={column_mux_pmos_l*1u}
xmux_nmos_off_dl vdd 0 mux_nmos_off_dl 0 sg13_lv_nmos w={column_mux_nmos_w*1u} l={column_mux_nmos_l*1u}
xmux_pmos_off_dl vdd vdd mux_pmos_off_dl vdd sg13_lv_pmos w={column_mux_pmos_w*1u} l={column_mux_pmos_l*1u}

* write driver, WE low, DIN high
xwrite_enable write_enable 0 write_middle 0 sg13_lv_nmos w={write_driver_enable_w*1u} l={write_driver_enable_l*1u}

* sense-amplifier input, drain held at VDD by the reset devices, SAE low
xsense_input vdd sense_input sense_tail 0 sg13_lv_nmos w={sense_amp_input_w*1u} l={sense_amp_input_l*1u}
{%- if pinned %}

* levels of the inner nodes from the operating point, held so that each probe sees only its own device
vcell_low cell_low 0 dc {{ pinned.cell_low_v }}
vwrite_middle write_middle 0 dc {{ pinned.write_middle_v }}
vsense_tail sense_tail 0 dc {{ pinned.sense_tail_v }}
{%- else %}

* inner nodes, left to the operating point
xpull_down cell_low vdd 0 0 sg13_lv_nmos w={bitcell_pull_down_w*1u} l={bitcell_pull_down_l*1u}
xwrite_data write_middle vdd 0 0 sg13_lv_nmos w={write_driver_data_w*1u} l={write_driver_data_l*1u}
xsense_tail sense_tail 0 0 0 sg13_lv_nmos w={sense_amp_tail_w*1u} l={sense_amp_tail_l*1u}
{%- endif %}
{%- endmacro %}

{{ run.header() }}
{{ circuit(none) }}

{% call run.control() %}
op
{%- for name, (kind, terminal) in probes.items() %}
{%- set device = "@n.x" ~ name ~ ".nsg13_lv_" ~ kind %}
{%- if terminal == "drain" %}
let {{ name }} = ({{ device }}[cdd] + {{ device }}[cgdol] + {{ device }}[cjd])*1e15
{%- elif terminal == "source" %}
let {{ name }} = ({{ device }}[css] + {{ device }}[cgsol] + {{ device }}[cjs])*1e15
{%- else %}
let {{ name }} = ({{ device }}[cgg] + {{ device }}[cgdol] + {{ device }}[cgsol])*1e15
{%- endif %}
print {{ name }}
{%- endfor %}
let cell_low_v = v(cell_low)
let write_middle_v = v(write_middle)
let sense_tail_v = v(sense_tail)
print cell_low_v write_middle_v sense_tail_v
{% endcall %}
.end
