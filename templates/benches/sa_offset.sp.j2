* sa_offset: input offset of the sense amplifier with DOUT held low and held high, found by bisection inside one run

{{ run.header("sense_amp") }}
.param vdiff_uv=0
.param held_high=0
.param common={vdd-0.05}
* the same data-line load as the sense-delay bench
.param dataline={{ sizes.load.dataline_ff }}f

* Each trial follows a preset decision of 100 mV that leaves DOUT at the held value, so the trial must move DOUT
* the other way to flip. The preset has 600 ps; the trial has 1 ns, because a decision near the offset resolves
* slowly.
.param preset=0.1 direction={2*held_high-1}
.param first=300p second=1900p
vsupply vdd 0 dc {vdd}

* data lines set through switches onto their loads and released 50 ps before SAE rises
vset_dl set_dl 0 pwl(0 {common+direction*preset/2} 1100p {common+direction*preset/2} 1120p {common+vdiff_uv*0.5e-6})
vset_dlb set_dlb 0 pwl(0 {common-direction*preset/2} 1100p {common-direction*preset/2} 1120p {common-vdiff_uv*0.5e-6})
vrelease release 0 pwl(0 {vdd} {first-50p} {vdd} {first-40p} 0 1000p 0 1010p {vdd} {second-50p} {vdd} {second-40p} 0)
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
* search range in uV, which keeps the six digits that ngspice prints, and count of halvings: 200 mV over
* 2^11 leaves an interval under 0.1 mV
let full_halvings = 11
* the search with DOUT held high starts from 24 mV around the threshold held low, which 2^8 halvings bring under
* 0.1 mV, wide enough for the thresholds of the extracted cell, up to 12 mV apart; where they lie farther apart,
* its end trials are written as a probe and the full range is searched
let near_halvings = 8
let near_uv = 12000
let supply = @vsupply[dc]
let half = supply / 2
echo "supply_v $&supply" > sa_offset_trials.txt
echo "held vdiff_uv preset_dout_v dout_v" >> sa_offset_trials.txt
let found_uv = 0
foreach held_value 0 1
  alterparam held_high = $held_value
  if $held_value = 1
    set held = high
    let from_uv = found_uv - near_uv
    let to_uv = found_uv + near_uv
    set low = $&from_uv
    set high = $&to_uv
    let halvings = near_halvings
  else
    set held = low
    set low = -100000
    set high = 100000
    let halvings = full_halvings
  end
  let index = 0
  while index < halvings + 2
    if index = 0
      set trial = $low
    else
      if index = 1
        set trial = $high
      else
        let middle = ($low + $high) / 2
        set trial = $&middle
      end
    end
    alterparam vdiff_uv = $trial
    reset
    * the regenerating latch sets its own time step, so the print step can be coarse
    tran 20p 3500p
    * DOUT is read 520 ps after SAE falls, because the output latch holds it and a slow corner after extraction
    * is still slewing 200 ps after SAE falls
    meas tran preset_dout find v(dout) at=1800p
    meas tran dout find v(dout) at=3400p
    * the first end trial is kept in strings, because destroy all removes the vectors of each transient
    if index = 0
      set first_trial = $trial
      set first_preset = "$&preset_dout"
      set first_dout = "$&dout"
    end
    if index = 1
      * both ends are written once it is known whether they bracket the flip
      let bracketed = $first_dout lt half and dout gt half
      if halvings = near_halvings and not bracketed
        echo probe $first_trial $first_preset $first_dout >> sa_offset_trials.txt
        echo probe $trial $&preset_dout $&dout >> sa_offset_trials.txt
        set low = -100000
        set high = 100000
        let halvings = full_halvings
        let index = -1
      else
        echo $held $first_trial $first_preset $first_dout >> sa_offset_trials.txt
        echo $held $trial $&preset_dout $&dout >> sa_offset_trials.txt
      end
    end
    if index > 1
      echo $held $trial $&preset_dout $&dout >> sa_offset_trials.txt
      if dout > half
        set high = $trial
      else
        set low = $trial
      end
    end
    destroy all
    let index = index + 1
  end
  let found_uv = ($low + $high) / 2
end
{% endcall %}
.end
