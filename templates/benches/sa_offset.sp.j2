* sa_offset: input offset of the sense amplifier with DOUT held low and held high, found by bisection inside one run

{{ run.header("sense_amp") }}
.param vdiff_uv=0
.param held_high=0
.param common={vdd-0.05}
* the same data-line load as the sense-delay bench
.param dataline={{ sizes.load.dataline_ff }}f

* Each trial follows a preset decision of 100 mV that leaves DOUT at the held value, so the trial must move DOUT
* the other way to flip. SAE stays high for 1 ns in the trial, because an input 0.2 mV past the threshold takes
* that long to decide at ss_hot after extraction, and DOUT is read 520 ps after SAE falls. SAE is low for 1 ns
* between the two decisions, because a shorter reset moves the extracted cell's thresholds towards the held value.
.param preset=0.1 direction={2*held_high-1}
.param first=100p second=1700p
vsupply vdd 0 dc {vdd}

* data lines set through switches onto their loads and released 50 ps before SAE rises
vset_dl set_dl 0 pwl(0 {common+direction*preset/2} {first+800p} {common+direction*preset/2} {first+820p} {common+vdiff_uv*0.5e-6})
vset_dlb set_dlb 0 pwl(0 {common-direction*preset/2} {first+800p} {common-direction*preset/2} {first+820p} {common-vdiff_uv*0.5e-6})
vrelease release 0 pwl(0 {vdd} {first-50p} {vdd} {first-40p} 0 {first+700p} 0 {first+710p} {vdd} {second-50p} {vdd} {second-40p} 0)
sset_dl set_dl dl release 0 line_switch
sset_dlb set_dlb dlb release 0 line_switch
.model line_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
cdl dl 0 {dataline}
cdlb dlb 0 {dataline}

* SAE through two inverters of kit devices
vsae_in sae_in 0 pwl(0 0 {first-40p} 0 {first-20p} {vdd} {first+560p} {vdd} {first+580p} 0
+ {second-40p} 0 {second-20p} {vdd} {second+960p} {vdd} {second+980p} 0)
xbuffer_p sae_n sae_in vdd vdd sg13_lv_pmos w=2u l=0.13u
xbuffer_n sae_n sae_in 0 0 sg13_lv_nmos w=1u l=0.13u
xdriver_p sae sae_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n sae sae_n 0 0 sg13_lv_nmos w=2u l=0.13u

xsa dl dlb sae dout vdd 0 sense_amp
cload dout 0 10f

{% call run.control() %}
* trials in uV on a 100 uV grid: ngspice prints six digits, which hold every trial exactly, and a window of
* 2^n x 100 uV halves down to the 100 uV resolution without leaving the grid
let resolution_uv = 100
let reach_low_uv = 51200
let reach_high_uv = 12800
let first_growth_uv = 6400
let limit_uv = 102400
let supply = @vsupply[dc]
let half = supply / 2
echo "supply_v $&supply" > sa_offset_trials.txt
echo "held vdiff_uv preset_dout_v dout_v" >> sa_offset_trials.txt
let centre_uv = 0
let failed = 0
foreach held_value 0 1
  alterparam held_high = $held_value
  if $held_value = 1
    set held = high
    let reach = reach_high_uv
  else
    set held = low
    let reach = reach_low_uv
  end
  let low = centre_uv - reach
  let high = centre_uv + reach
  let low_tried = 0
  let high_tried = 0
  let growth = first_growth_uv
  let count = 0
  let searching = 1 - failed
  if failed = 0
    echo window $held $&low $&high >> sa_offset_trials.txt
  end
  while searching = 1
    * an end of the window is tried only when the halvings have closed in on it
    let side = 0
    if high - low > resolution_uv * 1.001
      let trial = (low + high) / 2
    else
      if low_tried = 0
        let trial = low
        let side = -1
      else
        if high_tried = 0
          let trial = high
          let side = 1
        else
          let searching = 0
        end
      end
    end
    if searching = 1
      alterparam vdiff_uv = $&trial
      reset
      * the regenerating latch sets its own time step, so the print step can be coarse
      tran 20p 3300p
      meas tran preset_dout find v(dout) at=1600p
      meas tran dout find v(dout) at=3200p
      echo $held $&trial $&preset_dout $&dout >> sa_offset_trials.txt
      * destroy all removes the transient's vectors, so the outcome is kept in a string
      set outcome = "$&dout"
      destroy all
      let count = count + 1
      let above = $outcome gt half
      if side = 0
        if above
          let high = trial
          let high_tried = 1
        else
          let low = trial
          let low_tried = 1
        end
      end
      * an end that misses grows the window on its side, by 6.4 mV and then twice the last growth each time
      if side = -1
        if above
          if low lt -limit_uv
            echo unbracketed $held $&low >> sa_offset_trials.txt
            let searching = 0
            let failed = 1
          else
            let high = low
            let high_tried = 1
            let low = low - growth
            let growth = growth * 2
            echo widened $held $&low $&high >> sa_offset_trials.txt
          end
        else
          let low_tried = 1
        end
      end
      if side = 1
        if above
          let high_tried = 1
        else
          if high gt limit_uv
            echo unbracketed $held $&high >> sa_offset_trials.txt
            let searching = 0
            let failed = 1
          else
            let low = high
            let low_tried = 1
            let high = high + growth
            let growth = growth * 2
            echo widened $held $&low $&high >> sa_offset_trials.txt
          end
        end
      end
    end
  end
  if failed = 0
    echo trials $held $&count >> sa_offset_trials.txt
    let centre_uv = low
  end
end
{% endcall %}
.end
