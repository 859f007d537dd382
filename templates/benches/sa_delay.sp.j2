* sa_delay: sense delay and kickback of the sense amplifier with 100 mV, or the caller's swing_v, on loaded data lines

{{ run.header("sense_amp") }}
.param swing={{ swing_v | default(0.1) }}
* the data-line load less the amplifier's own input, which the cell brings
.param dataline={{ sizes.load.dataline_ff }}f

* three decisions, 2 ns apart: the first presets DOUT low, the second reads DL high (DOUT rises) and the
* third reads DLB high (DOUT falls). Each line is set while SAE is low and released 50 ps before SAE rises.
.param first=300p period=2n
vsupply vdd 0 dc {vdd}
vset_dl set_dl 0 pwl(0 {vdd-swing} {first+period-400p} {vdd-swing} {first+period-380p} {vdd} {first+2*period-400p} {vdd} {first+2*period-380p} {vdd-swing})
vset_dlb set_dlb 0 pwl(0 {vdd} {first+period-400p} {vdd} {first+period-380p} {vdd-swing} {first+2*period-400p} {vdd-swing} {first+2*period-380p} {vdd})
vrelease release 0 pulse({vdd} 0 {first-50p} 10p 10p {period/2} {period})
sset_dl set_dl dl release 0 line_switch
sset_dlb set_dlb dlb release 0 line_switch
.model line_switch sw vt={vdd/2} vh=0.1 ron=10 roff=1e12
cdl dl 0 {dataline}
cdlb dlb 0 {dataline}

* SAE through two inverters of kit devices
vsae_in sae_in 0 pulse(0 {vdd} {first-40p} 20p 20p {period/2} {period})
xbuffer_p sae_n sae_in vdd vdd sg13_lv_pmos w=2u l=0.13u
xbuffer_n sae_n sae_in 0 0 sg13_lv_nmos w=1u l=0.13u
xdriver_p sae sae_n vdd vdd sg13_lv_pmos w=4u l=0.13u
xdriver_n sae sae_n 0 0 sg13_lv_nmos w=2u l=0.13u

xsa dl dlb sae dout vdd 0 sense_amp
cload dout 0 10f

{% call run.control() %}
tran 1p 6200p
let supply = @vsupply[dc]
let half = supply / 2
let low = supply / 10
let high = supply * 9 / 10

* times of SAE at 50 %: the preset, the rising read and the falling read
meas tran sae_rise_1 when v(sae)=half rise=2
meas tran sae_rise_2 when v(sae)=half rise=3
meas tran dout_before_rise find v(dout) when v(sae)=half rise=2
meas tran dout_before_fall find v(dout) when v(sae)=half rise=3

* each decision must have moved DOUT before the next SAE, or it has no delay; the output latch holds DOUT after
* SAE falls, so a decision slower than SAE's high time is still seen
let settled_rise = sae_rise_1 + 1800p
let settled_fall = sae_rise_2 + 1800p
meas tran dout_after_rise find v(dout) at=$&settled_rise
meas tran dout_after_fall find v(dout) at=$&settled_fall
let decided = dout_after_rise gt high and dout_after_fall lt low
let ready = dout_before_rise lt low and dout_before_fall gt high
let dout_ok = decided and ready
print dout_ok
if dout_ok
  meas tran delay_rise trig v(sae) val=half rise=2 targ v(dout) val=half rise=1 td=sae_rise_1
  meas tran delay_fall trig v(sae) val=half rise=3 targ v(dout) val=half fall=1 td=sae_rise_2
end
if not decided
  echo "sa_delay: DOUT is at $&dout_after_rise V and $&dout_after_fall V after the rising and falling reads"
end

* kickback: the largest excursion of either line within 200 ps after SAE rises
let kick = 0
foreach line dl dlb
  foreach edge 2 3
    meas tran start find v($line) when v(sae)=half rise=$edge
    meas tran at when v(sae)=half rise=$edge
    let stop = at + 200p
    meas tran most max v($line) from=$&at to=$&stop
    meas tran least min v($line) from=$&at to=$&stop
    let kick = max(kick, max(most - start, start - least))
  end
end

* each timed decision must start from the opposite value
if dout_ok
  let sense_delay_ps = max(delay_rise, delay_fall) * 1e12
  let kickback_mv = kick * 1e3
  print sense_delay_ps
  print kickback_mv
end
if dout_before_rise >= low
  echo "sa_delay: DOUT is at $&dout_before_rise V, not low, before the rising read"
end
if dout_before_fall <= high
  echo "sa_delay: DOUT is at $&dout_before_fall V, not high, before the falling read"
end
{% endcall %}
.end
