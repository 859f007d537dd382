* read: access time, data-line differential, energy and kickback of one cell of the slice
{%- from "benches/slice_drive.j2" import slice_bench with context %}
{%- set t = timing(sizes) %}
{%- set row, column, other_row = 5, 2, 2 %}
{#- the read cell is set and read back untimed, then each timed read follows a write of the opposite data to
    another cell of its column, so the precharge must first undo data lines that lean the other way #}
{%- set cycles = [
    ("write", row, column, 1), ("read", row, column, 0),
    ("write", row, column, 0), ("write", other_row, column, 1), ("read", row, column, 0),
    ("write", row, column, 1), ("write", other_row, column, 0), ("read", row, column, 0),
    ("idle", 0, 0, 0)] %}
{%- set reads = [(0, 4 * t.cycle), (1, 7 * t.cycle)] %}
{%- set idle = 8 * t.cycle %}
{%- set wordline = "v(wl" ~ row ~ ")" %}
{%- set lines = {0: "v(xslice.blb" ~ column ~ ")", 1: "v(xslice.bl" ~ column ~ ")"} %}
{%- set data_lines = {0: "v(xslice.dlb)", 1: "v(xslice.dl)"} %}
{%- set select = "v(col" ~ column ~ ")" %}
{%- set select_n = "v(xslice.xmux" ~ column ~ ".col_n)" %}

{{ run.header("slice") }}
{{ slice_bench(cycles) }}

* start state: the read cell at 0, so that the first write flips it, the rest of its column at 0 and the other
* columns in a checkerboard
{%- for cell_row in range(8) %}
{%- for cell_column in range(4) %}
{%- set high = cell_column != column and (cell_row + cell_column) % 2 == 1 %}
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
let split = v(xslice.dl) - v(xslice.dlb)
{%- for data, start in reads %}

* read of {{ data }}: levels before and after
meas tran wl_before_{{ data }} find {{ wordline }} at={{ start + t.precharge_end }}p
meas tran sae_before_{{ data }} find v(sae) at={{ start + t.precharge_end }}p
meas tran dout_before_{{ data }} find v(dout) at={{ start + t.precharge_end }}p
meas tran dout_after_{{ data }} find v(dout) at={{ start + t.cycle }}p
let quiet_{{ data }} = wl_before_{{ data }} lt low and sae_before_{{ data }} lt low
{%- if data %}
let ready_{{ data }} = quiet_{{ data }} and dout_before_{{ data }} lt low
let read_{{ data }} = ready_{{ data }} and dout_after_{{ data }} gt high
{%- else %}
let ready_{{ data }} = quiet_{{ data }} and dout_before_{{ data }} gt high
let read_{{ data }} = ready_{{ data }} and dout_after_{{ data }} lt low
{%- endif %}

* differential when SAE reaches half, measured on its own so that a read without a decision is still judged
meas tran sae_at_{{ data }} when v(sae)=half rise=1 td={{ start }}p
meas tran split_{{ data }} find split when v(sae)=half rise=1 td={{ start }}p
let bl_diff_{{ data }} = {{ "" if data else "-" }}split_{{ data }}

* an access shorter than the wordline's rise (t_sae moved early) leaves no crossing to time, and a measure that
* finds none would void the run before the differential is judged
meas tran wl_peak_{{ data }} max {{ wordline }} from={{ start }}p to=$&sae_at_{{ data }}
meas tran select_peak_{{ data }} max {{ select }} from={{ start }}p to=$&sae_at_{{ data }}
meas tran select_n_dip_{{ data }} min {{ select_n }} from={{ start }}p to=$&sae_at_{{ data }}
let rose_{{ data }} = wl_peak_{{ data }} gt half
if rose_{{ data }}
  meas tran wl_to_sae_{{ data }} trig {{ wordline }} val=half rise=1 td={{ start }}p targ v(sae) val=half rise=1 td={{ start }}p
end

* the selected mux leg is off when SAE reaches half, its NMOS gate low and its PMOS gate high
meas tran select_at_{{ data }} find {{ select }} at=$&sae_at_{{ data }}
meas tran select_n_at_{{ data }} find {{ select_n }} at=$&sae_at_{{ data }}
let isolated_{{ data }} = select_at_{{ data }} lt low and select_n_at_{{ data }} gt high
let leg_timed_{{ data }} = isolated_{{ data }} and select_peak_{{ data }} gt high and select_n_dip_{{ data }} lt low
if leg_timed_{{ data }}
  meas tran select_low_{{ data }} when {{ select }}=low fall=1 td={{ start }}p
  meas tran select_n_high_{{ data }} when {{ select_n }}=high rise=1 td={{ start }}p
  let leg_off_{{ data }} = sae_at_{{ data }} - max(select_low_{{ data }}, select_n_high_{{ data }})
end

* access, measured only when DOUT has moved
if read_{{ data }} and rose_{{ data }}
  meas tran access_{{ data }} trig {{ wordline }} val=half rise=1 td={{ start }}p targ v(dout) val=half {{ "rise" if data else "fall" }}=1 td={{ start }}p
end

* kickback on the line that the cell leaves high
meas tran kick_start_{{ data }} find {{ lines[data] }} at=$&sae_at_{{ data }}
let kick_stop_{{ data }} = sae_at_{{ data }} + 200p
meas tran kick_most_{{ data }} max {{ lines[data] }} from=$&sae_at_{{ data }} to=$&kick_stop_{{ data }}
meas tran kick_least_{{ data }} min {{ lines[data] }} from=$&sae_at_{{ data }} to=$&kick_stop_{{ data }}
let kick_{{ data }} = max(kick_most_{{ data }} - kick_start_{{ data }}, kick_start_{{ data }} - kick_least_{{ data }})
meas tran dl_kick_start_{{ data }} find {{ data_lines[data] }} at=$&sae_at_{{ data }}
meas tran dl_kick_most_{{ data }} max {{ data_lines[data] }} from=$&sae_at_{{ data }} to=$&kick_stop_{{ data }}
meas tran dl_kick_least_{{ data }} min {{ data_lines[data] }} from=$&sae_at_{{ data }} to=$&kick_stop_{{ data }}
let dl_kick_{{ data }} = max(dl_kick_most_{{ data }} - dl_kick_start_{{ data }}, dl_kick_start_{{ data }} - dl_kick_least_{{ data }})

* charge from the end of precharge to the end of the next cycle's precharge, which restores this read's lines
meas tran charge_{{ data }} integ i(vsupply) from={{ start + t.precharge_end }}p to={{ start + t.cycle + t.precharge_end }}p
{%- endfor %}

* leakage over the last quarter of the idle cycle
meas tran idle_current avg i(vsupply) from={{ idle + (t.cycle * 3 / 4) | round | int }}p to={{ idle + t.cycle }}p
let leak_charge = -idle_current * {{ t.cycle }}p

* levels before and after each timed read
{%- for data, start in reads %}
if wl_before_{{ data }} >= low
  echo "read: WL{{ row }} is at $&wl_before_{{ data }} V, not low, before the read of {{ data }}"
end
if sae_before_{{ data }} >= low
  echo "read: SAE is at $&sae_before_{{ data }} V, not low, before the read of {{ data }}"
end
{%- if data %}
if dout_before_{{ data }} >= low
  echo "read: DOUT is at $&dout_before_{{ data }} V, not low, before the read of {{ data }}"
end
{%- else %}
if dout_before_{{ data }} <= high
  echo "read: DOUT is at $&dout_before_{{ data }} V, not high, before the read of {{ data }}"
end
{%- endif %}
if ready_{{ data }} and not read_{{ data }}
  echo "read: DOUT is at $&dout_after_{{ data }} V after the read of {{ data }}"
end
if not isolated_{{ data }}
  echo "read: the mux leg of column {{ column }} is on when SAE reaches half in the read of {{ data }}, COL{{ column }} at $&select_at_{{ data }} V and its inverse at $&select_n_at_{{ data }} V"
end
{%- endfor %}

* figures, none of them from a read that decides with a bitline attached
let dout_ok = read_0 and read_1
print dout_ok
let isolated = isolated_0 and isolated_1
if read_0 and read_1 and rose_0 and rose_1 and isolated
  let access_ps = max(access_0, access_1) * 1e12
  print access_ps
end
if quiet_0 and quiet_1 and isolated
  let bl_diff_mv = min(bl_diff_0, bl_diff_1) * 1e3
  let kickback_mv = max(kick_0, kick_1) * 1e3
  let dl_kickback_mv = max(dl_kick_0, dl_kick_1) * 1e3
  print bl_diff_mv
  print kickback_mv
  print dl_kickback_mv
  if rose_0 and rose_1
    let wl_to_sae_ps = min(wl_to_sae_0, wl_to_sae_1) * 1e12
    print wl_to_sae_ps
  end
  if leg_timed_0 and leg_timed_1
    let leg_off_ps = min(leg_off_0, leg_off_1) * 1e12
    print leg_off_ps
  end
end
if isolated
  let energy_fj = (max(-charge_0, -charge_1) - leak_charge) * supply * 1e15
  print energy_fj
end
{% endcall %}
.end
