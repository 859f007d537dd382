* leakage: standby power of the slice, drawn from its own supply with every input idle
{%- from "benches/slice_drive.j2" import slice_bench with context %}
{%- set t = timing(sizes) %}
{#- a write in every column against the start state and a read that sets the amplifier's latch. After the idle
    cycle every input holds its last level. #}
{%- set cycles = [
    ("write", 1, 0, 0), ("write", 6, 1, 0), ("write", 2, 2, 1), ("write", 4, 3, 0), ("read", 2, 2, 0),
    ("idle", 0, 0, 0)] %}
{%- set settled = (cycles | length + 90) * t.cycle %}
{%- set stop = settled + 10 * t.cycle %}

{{ run.header("slice") }}
{{ slice_bench(cycles) }}

* start state: a checkerboard
{%- for cell_row in range(8) %}
{%- for cell_column in range(4) %}
{%- set high = (cell_row + cell_column) % 2 == 1 %}
.ic v(xslice.q_{{ cell_row }}_{{ cell_column }})={{ "{vdd}" if high else "0" }} v(xslice.qb_{{ cell_row }}_{{ cell_column }})={{ "0" if high else "{vdd}" }}
{%- endfor %}
{%- endfor %}

{% call run.control() %}
* the amplifier's input tail, and the lines that PRE_N lifts above VDD as it rises, settle through subthreshold
* current for hundreds of ns, so the stretch is 100 cycles long and its last 10 are measured. The step limit is
* kept off the 1 ps grid of the input edges, because a step of a whole number of ps can stop a rounding error
* short of an edge, and ngspice then aborts with timestep too small.
tran 2p {{ stop }}p 0 19.7p
let supply = @vsupply[dc]
let low = supply / 10
let high = supply * 9 / 10

* inputs at the start of the measured stretch
let idle = 1
foreach net {% for row in range(8) %}wl{{ row }} {% endfor %}sae we
  meas tran level find v($net) at={{ settled }}p
  if level >= low
    echo "leakage: $net is at $&level V, not low, in the idle stretch"
    let idle = 0
  end
end
meas tran level find v(pre_n) at={{ settled }}p
if level <= high
  echo "leakage: PRE_N is at $&level V, not high, in the idle stretch"
  let idle = 0
end

meas tran standby avg i(vsupply) from={{ settled }}p to={{ stop }}p
if idle
  let leakage_nw = -standby * supply * 1e9
  print leakage_nw
end
{% endcall %}
.end
