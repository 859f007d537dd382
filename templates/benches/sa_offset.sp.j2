* sa_offset: input offset of the sense amplifier, found by bisection inside one run

{{ run.header("sense_amp") }}
.param vdiff_uv=0
.param common={vdd-0.05}

* the first decision presets DOUT low with 100 mV the other way; the second one is the trial
.param preset=0.1
vsupply vdd 0 dc {vdd}
* the preset decision has 600 ps; the trial has 1 ns, because a decision near the offset resolves slowly
vdl dl 0 pwl(0 {common-preset/2} 1100p {common-preset/2} 1120p {common+vdiff_uv*0.5e-6})
vdlb dlb 0 pwl(0 {common+preset/2} 1100p {common+preset/2} 1120p {common-vdiff_uv*0.5e-6})
vsae sae 0 pwl(0 0 300p 0 320p {vdd} 900p {vdd} 920p 0 1900p 0 1920p {vdd} 2920p {vdd} 2940p 0)
xsa dl dlb sae dout vdd 0 sense_amp
cload dout 0 10f

{% call run.control() %}
* search range in uV, which keeps the six digits that ngspice prints, and count of halvings: 200 mV over
* 2^11 leaves an interval under 0.1 mV
set low = -100000
set high = 100000
let halvings = 11
let index = 0
let supply = @vsupply[dc]
echo "supply_v $&supply" > sa_offset_trials.txt
echo "vdiff_uv preset_dout_v dout_v" >> sa_offset_trials.txt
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
  tran 20p 3200p
  meas tran preset_dout find v(dout) at=1850p
  meas tran dout find v(dout) at=3100p
  echo $trial $&preset_dout $&dout >> sa_offset_trials.txt
  let half = @vsupply[dc] / 2
  if index > 1
    if dout > half
      set high = $trial
    else
      set low = $trial
    end
  end
  destroy all
  let index = index + 1
end
{% endcall %}
.end
