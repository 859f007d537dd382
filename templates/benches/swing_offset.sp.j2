* swing_offset: the least data-line differential at SAE that the slice reads correctly, found by bisection on t_sae
{%- from "benches/slice_drive.j2" import slice_bench with context %}
{%- set t = timing(sizes) %}
{%- set row, column, other_row = 5, 2, 2 %}
{#- one write of the opposite data to another cell of the column leaves the data lines leaning against the read,
    then the timed read comes, and read_one picks the data, so one deck serves both reads #}
{%- set cycles = [("write", other_row, column, 1), ("read", row, column, 0)] %}
{%- set start = t.cycle %}
{%- set sweep = sweep | default(none) %}
{%- set select = "v(col" ~ column ~ ")" %}
{%- set select_n = "v(xslice.xmux" ~ column ~ ".col_n)" %}

{{ run.header("slice") }}
.param read_one=0
{{ slice_bench(cycles, amplifier_mismatch=True) }}

* start state: the read cell at the data of the read, DOUT at the other value, the rest of the column at 0 and
* the other columns in a checkerboard
.ic v(dout)={vdd*(1-read_one)}
{%- for cell_row in range(8) %}
{%- for cell_column in range(4) %}
{%- if cell_row == row and cell_column == column %}
.ic v(xslice.q_{{ cell_row }}_{{ cell_column }})={vdd*read_one} v(xslice.qb_{{ cell_row }}_{{ cell_column }})={vdd*(1-read_one)}
{%- else %}
{%- set high = cell_column != column and (cell_row + cell_column) % 2 == 1 %}
.ic v(xslice.q_{{ cell_row }}_{{ cell_column }})={{ "{vdd}" if high else "0" }} v(xslice.qb_{{ cell_row }}_{{ cell_column }})={{ "0" if high else "{vdd}" }}
{%- endif %}
{%- endfor %}
{%- endfor %}

{% call run.control() %}
let supply = @vsupply[dc]
let half = supply / 2
let low = supply / 10
let high = supply * 9 / 10
echo "supply_v $&supply" > swing_offset_trials.txt
echo "read t_sae_ps dout_before_v dout_after_v diff_mv isolated" >> swing_offset_trials.txt
{%- if sweep is not none %}
foreach read_value 0 1
  alterparam read_one = $read_value
  foreach trial {{ sweep | join(" ") }}
    alterparam {{ t_sae }} = $trial
    reset
    tran 2p {{ 2 * t.cycle }}p 0 {{ run.step(step) }}
    let split = v(xslice.dl) - v(xslice.dlb)
    meas tran dout_before find v(dout) at={{ start + t.precharge_end }}p
    meas tran dout_after find v(dout) at={{ 2 * t.cycle }}p
    meas tran split_at_sae find split when v(sae)=half rise=1 td={{ start }}p
    meas tran sae_at when v(sae)=half rise=1 td={{ start }}p
    meas tran select_at find {{ select }} at=$&sae_at
    meas tran select_n_at find {{ select_n }} at=$&sae_at
    let isolated = select_at lt low and select_n_at gt high
    let diff_mv = (2 * $read_value - 1) * split_at_sae * 1e3
    echo $read_value $trial $&dout_before $&dout_after $&diff_mv $&isolated >> swing_offset_trials.txt
    destroy all
  end
end
{%- else %}
* t_sae in ps. The search stops once the differentials of its bracket lie within the resolution, and an end of
* the window is tried only when the halvings have closed in on it.
let resolution_mv = {{ resolution_mv }}
let floor_ps = {{ floor_ps }}
let reach_ps = {{ reach_ps }}
let limit_ps = {{ limit_ps }}
let close_ps = 1
let failed = 0
foreach read_value 0 1
  alterparam read_one = $read_value
  let lower = floor_ps
  let upper = reach_ps
  let low_tried = 0
  let high_tried = 0
  let low_diff = 0
  let high_diff = 0
  let growth = reach_ps - floor_ps
  let count = 0
  let searching = 1 - failed
  if failed = 0
    echo window $read_value $&lower $&upper >> swing_offset_trials.txt
  end
  while searching = 1
    let side = 0
    if low_tried = 0
      let trial = lower
      let side = -1
    else
      if high_tried = 0
        if upper - lower > close_ps
          let trial = (lower + upper) / 2
        else
          let trial = upper
          let side = 1
        end
      else
        if high_diff - low_diff > resolution_mv and upper - lower > 0.01
          let trial = (lower + upper) / 2
        else
          let searching = 0
        end
      end
    end
    if searching = 1
      alterparam {{ t_sae }} = $&trial
      reset
      tran 2p {{ 2 * t.cycle }}p 0 {{ run.step(step) }}
      let split = v(xslice.dl) - v(xslice.dlb)
      meas tran dout_before find v(dout) at={{ start + t.precharge_end }}p
      meas tran dout_after find v(dout) at={{ 2 * t.cycle }}p
      meas tran split_at_sae find split when v(sae)=half rise=1 td={{ start }}p
      meas tran sae_at when v(sae)=half rise=1 td={{ start }}p
      meas tran select_at find {{ select }} at=$&sae_at
      meas tran select_n_at find {{ select_n }} at=$&sae_at
      let isolated = select_at lt low and select_n_at gt high
      let diff_mv = (2 * $read_value - 1) * split_at_sae * 1e3
      echo $read_value $&trial $&dout_before $&dout_after $&diff_mv $&isolated >> swing_offset_trials.txt
      * destroy all removes the transient's vectors, so the outcome is kept in strings
      if $read_value = 1
        let right = dout_after gt high
      else
        let right = dout_after lt low
      end
      set outcome = "$&right"
      set reached = "$&diff_mv"
      destroy all
      let count = count + 1
      let passed = $outcome
      * a read that passes at the floor needs less differential than the floor gives, so its search ends there
      if side = -1
        if passed
          let searching = 0
          echo floor $read_value $reached >> swing_offset_trials.txt
        else
          let low_tried = 1
          let low_diff = $reached
        end
      end
      if side = 0
        if passed
          let upper = trial
          let high_tried = 1
          let high_diff = $reached
        else
          let lower = trial
          let low_diff = $reached
        end
      end
      * an end that misses grows the window, each time by twice the last growth
      if side = 1
        if passed
          let high_tried = 1
          let high_diff = $reached
        else
          if upper ge limit_ps
            echo unbracketed $read_value $&upper >> swing_offset_trials.txt
            let searching = 0
            let failed = 1
          else
            let lower = upper
            let low_diff = $reached
            let upper = upper + growth
            if upper gt limit_ps
              let upper = limit_ps
            end
            let growth = growth * 2
            echo widened $read_value $&lower $&upper >> swing_offset_trials.txt
          end
        end
      end
    end
  end
  if failed = 0
    echo trials $read_value $&count >> swing_offset_trials.txt
  end
end
{%- endif %}
{% endcall %}
.end
