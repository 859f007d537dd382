* leakage: standby power of the slice, drawn from its own supply with every input idle
{#- the array holds a checkerboard and the output latch holds 1. Every latch node is listed with the side it is
    set to, so that the nodesets and the checks come from one place. #}
{%- set state = namespace(high=[], low=[]) %}
{%- for cell_row in range(8) %}
{%- for cell_column in range(4) %}
{%- set cell = cell_row ~ "_" ~ cell_column %}
{%- set sides = ["xslice.q_" ~ cell, "xslice.qb_" ~ cell] %}
{%- if (cell_row + cell_column) % 2 == 1 %}
{%- set state.high = state.high + [sides[0]] %}{% set state.low = state.low + [sides[1]] %}
{%- else %}
{%- set state.high = state.high + [sides[1]] %}{% set state.low = state.low + [sides[0]] %}
{%- endif %}
{%- endfor %}
{%- endfor %}
{#- the amplifier study's candidates hold DOUT with a keeper and name its nodes themselves #}
{%- set latch = output_latch | default({"high": ["xslice.xsense.hold", "dout"], "low": ["xslice.xsense.holdb"]}) %}
{%- set latch_high = latch.high %}
{%- set latch_low = latch.low %}

{{ run.header("slice") }}
vsupply vdd 0 dc {vdd}

* idle inputs
vpre_n pre_n 0 dc {vdd}
{%- for row in range(8) %}
vwl{{ row }} wl{{ row }} 0 dc 0
{%- endfor %}
{%- for column in range(4) %}
vcol{{ column }} col{{ column }} 0 dc 0
{%- endfor %}
vsae sae 0 dc 0
vwe we 0 dc 0
vdin din 0 dc 0

xslice {% for row in range(8) %}wl{{ row }} {% endfor %}pre_n {% for column in range(4) %}col{{ column }} {% endfor %}sae we din dout vdd 0 slice

* stored state
{%- for cell_row in range(8) %}
{%- for cell_column in range(4) %}
{%- set cell = cell_row ~ "_" ~ cell_column %}
{%- set high = ("xslice.q_" ~ cell) in state.high %}
.nodeset v(xslice.q_{{ cell }})={{ "{vdd}" if high else "0" }} v(xslice.qb_{{ cell }})={{ "0" if high else "{vdd}" }}
{%- endfor %}
{%- endfor %}
.nodeset {% for net in latch_high %}v({{ net }})={vdd} {% endfor %}{% for net in latch_low %}v({{ net }})=0{% endfor %}

{% call run.control() %}
* with PRE_N high the bitlines, the data lines and the amplifier's input tail float, so they take the levels at
* which their leakage balances, which a transient reaches only after hundreds of ns
op
let supply = @vsupply[dc]
let low = supply / 10
let high = supply * 9 / 10
let valid = 1

foreach net {% for row in range(8) %}wl{{ row }} {% endfor %}sae we
  let level = v($net)
  if level >= low
    echo "leakage: $net is at $&level V, not low"
    let valid = 0
  end
end
let level = v(pre_n)
if level <= high
  echo "leakage: PRE_N is at $&level V, not high"
  let valid = 0
end

* the nodesets are released once the operating point converges, so a latch may still settle at its balanced
* point or on the other side, and the figure would then be that of another state
foreach net {{ (state.high + latch_high) | join(" ") }}
  let level = v($net)
  if level <= high
    echo "leakage: $net is at $&level V, not high as it was set"
    let valid = 0
  end
end
foreach net {{ (state.low + latch_low) | join(" ") }}
  let level = v($net)
  if level >= low
    echo "leakage: $net is at $&level V, not low as it was set"
    let valid = 0
  end
end

if valid
  let leakage_nw = -i(vsupply) * supply * 1e9
  print leakage_nw
end
{% endcall %}
.end
