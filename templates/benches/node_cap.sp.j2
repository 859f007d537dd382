* node_cap: small-signal capacitance of each probed node, from the current of its source at {{ frequency }} Hz
{%- if tile is defined %}

{{ run.header() }}
.include {{ tile.netlist }}

xtile {{ tile.ports | join(" ") }} {{ tile.cell }}
{%- for port in tile.ports %}
v{{ port | lower }} {{ port }} 0 dc {{ tile.levels[port] }}{% if port == tile.probe %} ac 1{% endif %}
{%- endfor %}
{%- if tile.nodesets %}

* storage nodes start from a held state, never from the balanced point
.nodeset {% for node, level in tile.nodesets.items() %}v(xtile.{{ node }})={{ level }} {% endfor %}
{%- endif %}
{%- else %}
{%- from "benches/device_caps.sp.j2" import circuit, probes with context %}

{{ run.header() }}
{{ circuit(pinned) }}
{%- endif %}

{% call run.control() %}
ac lin 1 {{ frequency }} {{ frequency }}
{%- if tile is defined %}
let {{ tile.probe | lower }} = -imag(i(v{{ tile.probe | lower }}))/(2*pi*{{ frequency }})*1e15
print {{ tile.probe | lower }}
{%- else %}
{%- for name in probes %}
let {{ name }} = -imag(i(vprobe_{{ name }}))/(2*pi*{{ frequency }})*1e15
print {{ name }}
{%- endfor %}
{%- endif %}
{% endcall %}
.end
