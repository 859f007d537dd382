* write: wordline to cell flip of one cell of the slice, for both data values
{%- from "benches/slice_drive.j2" import slice_bench with context %}
{%- set t = timing(sizes) %}
{%- set row, column = 5, 2 %}
{#- each timed write finds the cell holding the opposite value, written and read back in the cycles before it #}
{%- set cycles = [
    ("write", row, column, 1), ("read", row, column, 0),
    ("write", row, column, 0), ("read", row, column, 0),
    ("write", row, column, 1), ("read", row, column, 0)] %}
{%- set writes = [(0, 2 * t.cycle), (1, 4 * t.cycle)] %}
{%- set wordline = "v(wl" ~ row ~ ")" %}
{%- set q = "v(xslice.q_" ~ row ~ "_" ~ column ~ ")" %}
{%- set qb = "v(xslice.qb_" ~ row ~ "_" ~ column ~ ")" %}

{{ run.header("slice") }}
{{ slice_bench(cycles) }}

* start state: the written cell at 0, so that the first write flips it, the other cells in a checkerboard
{%- for cell_row in range(8) %}
{%- for cell_column in range(4) %}
{%- set high = (cell_row, cell_column) != (row, column) and (cell_row + cell_column) % 2 == 1 %}
.ic v(xslice.q_{{ cell_row }}_{{ cell_column }})={{ "{vdd}" if high else "0" }} v(xslice.qb_{{ cell_row }}_{{ cell_column }})={{ "0" if high else "{vdd}" }}
{%- endfor %}
{%- endfor %}

{% call run.control() %}
* the step limit is kept off the 1 ps grid of the input edges, because steps of exactly 2 ps can stop a rounding
* error short of an edge, and ngspice then aborts with timestep too small
tran 2p {{ cycles | length * t.cycle }}p 0 {{ run.step("1.97p") }}
let supply = @vsupply[dc]
let half = supply / 2
let low = supply / 10
let high = supply * 9 / 10
let flip = {{ q }} - {{ qb }}
{%- for data, start in writes %}

* write of {{ data }}
meas tran wl_before_{{ data }} find {{ wordline }} at={{ start + t.precharge_end }}p
meas tran q_before_{{ data }} find {{ q }} at={{ start + t.precharge_end }}p
meas tran qb_before_{{ data }} find {{ qb }} at={{ start + t.precharge_end }}p
meas tran q_after_{{ data }} find {{ q }} at={{ start + t.cycle }}p
meas tran qb_after_{{ data }} find {{ qb }} at={{ start + t.cycle }}p
{%- if data %}
let ready_{{ data }} = wl_before_{{ data }} lt low and q_before_{{ data }} lt low and qb_before_{{ data }} gt high
let written_{{ data }} = ready_{{ data }} and q_after_{{ data }} gt high and qb_after_{{ data }} lt low
{%- else %}
let ready_{{ data }} = wl_before_{{ data }} lt low and q_before_{{ data }} gt high and qb_before_{{ data }} lt low
let written_{{ data }} = ready_{{ data }} and q_after_{{ data }} lt low and qb_after_{{ data }} gt high
{%- endif %}

* a flip that comes after WL has fallen through half is no write of this access, so it gives no figure
let timely_{{ data }} = 0
if written_{{ data }}
  meas tran write_{{ data }} trig {{ wordline }} val=half rise=1 td={{ start }}p targ flip val=0 {{ "rise" if data else "fall" }}=1 td={{ start }}p
  meas tran flip_at_{{ data }} when flip=0 {{ "rise" if data else "fall" }}=1 td={{ start }}p
  meas tran wl_fall_{{ data }} when {{ wordline }}=half fall=1 td={{ start }}p
  let timely_{{ data }} = flip_at_{{ data }} lt wl_fall_{{ data }}
end
{%- endfor %}

* levels before and after each timed write
{%- for data, start in writes %}
if wl_before_{{ data }} >= low
  echo "write: WL{{ row }} is at $&wl_before_{{ data }} V, not low, before the write of {{ data }}"
end
{%- if data %}
if q_before_{{ data }} >= low or qb_before_{{ data }} <= high
{%- else %}
if q_before_{{ data }} <= high or qb_before_{{ data }} >= low
{%- endif %}
  echo "write: Q and QB of cell {{ row }},{{ column }} are at $&q_before_{{ data }} V and $&qb_before_{{ data }} V before the write of {{ data }}"
end
if ready_{{ data }} and not written_{{ data }}
  echo "write: Q and QB of cell {{ row }},{{ column }} are at $&q_after_{{ data }} V and $&qb_after_{{ data }} V after the write of {{ data }}"
end
if written_{{ data }} and not timely_{{ data }}
  let flip_ns = flip_at_{{ data }} * 1e9
  let fall_ns = wl_fall_{{ data }} * 1e9
  echo "write: cell {{ row }},{{ column }} flips at $&flip_ns ns, after WL{{ row }} falls through half at $&fall_ns ns, in the write of {{ data }}"
end
{%- endfor %}

if timely_0 and timely_1
  let write_ps = max(write_0, write_1) * 1e12
  print write_ps
end
{% endcall %}
.end
