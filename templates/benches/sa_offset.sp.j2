* sa_offset: input offset of the sense amplifier, found by bisection inside one run

.lib cornerMOSlv.lib mos_tt
.include ../cells/sense_amp.spice
.param vdd=1.2
.param vdiff_uv=0
.param common={vdd-0.05}

* the first decision presets DOUT low with 100 mV the other way; the second one is the trial
.param preset=0.1
vsupply vdd 0 dc {vdd}
* a decision near the offset resolves slowly, so SAE stays high for 1 ns
vdl dl 0 pwl(0 {common-preset/2} 1500p {common-preset/2} 1520p {common+vdiff_uv*0.5e-6})
vdlb dlb 0 pwl(0 {common+preset/2} 1500p {common+preset/2} 1520p {common-vdiff_uv*0.5e-6})
vsae sae 0 pulse(0 {vdd} 300p 20p 20p 1000p 2000p)
xsa dl dlb sae dout vdd 0 sense_amp
cload dout 0 10f

.control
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
  tran 2p 3700p
  meas tran preset_dout find v(dout) at=2250p
  meas tran dout find v(dout) at=3600p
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
.endc
.end
