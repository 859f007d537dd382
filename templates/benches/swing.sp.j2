* swing: data-line differential of a read through one column-mux leg

{{ run.header("bitcell") }}

* widths in um, capacitances in fF; each line capacitor is its budget less the devices placed here,
* measured at tt with the lines at vdd
.param mux_nmos_w={{ sizes.column_mux.nmos_w }}
.param mux_pmos_w={{ sizes.column_mux.pmos_w }}
.param driver_nmos_w=2.0
.param driver_pmos_w=4.0
.param wordline_wire=30
.param bitline_budget=9.5
.param bitline_devices=3.64
.param dataline_budget=20
.param dataline_devices=1.57

vsupply vdd 0 dc {vdd}

* row 0 is read and holds q = 0; the other rows hold q = 1, so their off pass gates leak from blb
xcell0 bl blb wl q0 qb0 vdd 0 bitcell
{%- for row in range(1, 8) %}
xcell{{ row }} bl blb 0 q{{ row }} qb{{ row }} vdd 0 bitcell
{%- endfor %}
cbitline bl 0 {(bitline_budget - bitline_devices) * 1f}
cbitline_b blb 0 {(bitline_budget - bitline_devices) * 1f}

* one mux leg with col held high
vcolumn col 0 dc {vdd}
vcolumn_n col_n 0 dc 0
xmux_n bl col dl 0 sg13_lv_nmos w={mux_nmos_w * 1u} l={{ um(sizes.column_mux.nmos_l) }}
xmux_p bl col_n dl vdd sg13_lv_pmos w={mux_pmos_w * 1u} l={{ um(sizes.column_mux.pmos_l) }}
xmux_n_b blb col dlb 0 sg13_lv_nmos w={mux_nmos_w * 1u} l={{ um(sizes.column_mux.nmos_l) }}
xmux_p_b blb col_n dlb vdd sg13_lv_pmos w={mux_pmos_w * 1u} l={{ um(sizes.column_mux.pmos_l) }}
cdataline dl 0 {(dataline_budget - dataline_devices) * 1f}
cdataline_b dlb 0 {(dataline_budget - dataline_devices) * 1f}

* wordline driver of the 64-column macro; the other 63 cells of the row are two kit devices, one pass gate
* per storage level
vwordline_in wl_in 0 dc {vdd} pulse({vdd} 0 100p 40p 40p 2n 4n)
xdriver_p wl wl_in vdd vdd sg13_lv_pmos w={driver_pmos_w * 1u} l=0.13u
xdriver_n wl wl_in 0 0 sg13_lv_nmos w={driver_nmos_w * 1u} l=0.13u
xrow_low vdd wl 0 0 sg13_lv_nmos w={{ um(c.pass_gate_w) }} l={{ um(c.pass_gate_l) }} m=63
xrow_high vdd wl vdd 0 sg13_lv_nmos w={{ um(c.pass_gate_w) }} l={{ um(c.pass_gate_l) }} m=63
cwordline wl 0 {wordline_wire * 1f}

* forcing sources for the model inputs, open (1 tohm) during the read
{%- for node in ["bl", "blb", "dl", "dlb"] %}
vforce_{{ node }} force_{{ node }} 0 dc {vdd} ac 0
rforce_{{ node }} force_{{ node }} {{ node }} 1e12
{%- endfor %}
vforce_wl force_wl 0 dc 0 ac 0
rforce_wl force_wl wl 1e12

.nodeset v(q0)=0 v(qb0)={vdd}{% for row in range(1, 8) %} v(q{{ row }})={vdd} v(qb{{ row }})=0{% endfor %}
.ic v(q0)=0 v(qb0)={vdd}{% for row in range(1, 8) %} v(q{{ row }})={vdd} v(qb{{ row }})=0{% endfor %}
.ic v(bl)={vdd} v(blb)={vdd} v(dl)={vdd} v(dlb)={vdd}

{% call run.control() %}
set wr_singlescale
set wr_vecnames
option numdgt=7
let supply = @vsupply[dc]
let half = supply / 2

* model inputs, every line held at its precharged level
alter rforce_bl = 1e-3
alter rforce_blb = 1e-3
alter rforce_dl = 1e-3
alter rforce_dlb = 1e-3
alter rforce_wl = 1e-3

* read current and driver current against wordline
dc vforce_wl 0 $&supply 10m
let iread = -i(vforce_bl)
wrdata swing_current.txt iread
alter vwordline_in dc = 0
dc vforce_wl 0 $&supply 10m
let idrive = i(vforce_wl)
wrdata swing_driver.txt idrive
alter vwordline_in dc = $&supply

* mux resistance with 30 mV across the leg
let lowered = supply - 0.03
alter vforce_bl dc = $&lowered
op
let mux_ohm = 0.03 / -i(vforce_dl)
print mux_ohm

* loss of read current with both lines 300 mV down, wordline at vdd
alter vforce_wl dc = $&supply
alter vforce_bl dc = $&supply
op
let read_full = -i(vforce_bl)
set read_full = $&read_full
let lowered = supply - 0.3
alter vforce_bl dc = $&lowered
alter vforce_dl dc = $&lowered
op
let bitline_loss_per_v = (1 + i(vforce_bl) / $read_full) / 0.3
print bitline_loss_per_v
alter vforce_bl dc = $&supply
alter vforce_dl dc = $&supply
alter vforce_wl dc = 0

* node capacitances at 1 mhz
alter vforce_bl acmag = 1
ac lin 1 1meg 1meg
let bitline_ff = -imag(i(vforce_bl)) / (2 * pi * 1e6) * 1e15
print bitline_ff
alter vforce_bl acmag = 0
alter vforce_dl acmag = 1
ac lin 1 1meg 1meg
let dataline_ff = -imag(i(vforce_dl)) / (2 * pi * 1e6) * 1e15
print dataline_ff
alter vforce_dl acmag = 0

* wordline charge over the upper half of the swing, where the cell conducts, as the mean of six
* small-signal capacitances
alter vforce_wl acmag = 1
set charge = 0
set step = 0
repeat 6
  let level = (6.5 + $step) * supply / 12
  alter vforce_wl dc = $&level
  ac lin 1 1meg 1meg
  let total = $charge - imag(i(vforce_wl)) / (2 * pi * 1e6) * 1e15 / 6
  set charge = $&total
  let next = $step + 1
  set step = $&next
end
echo wordline_ff = $charge
alter vforce_wl acmag = 0
alter vforce_wl dc = 0

* read
alter rforce_bl = 1e12
alter rforce_blb = 1e12
alter rforce_dl = 1e12
alter rforce_dlb = 1e12
alter rforce_wl = 1e12
tran 1p 1n 0 1p
let diff = v(dlb) - v(dl)
wrdata swing_read.txt v(wl) v(bl) v(blb) v(dl) v(dlb)
let low = 0.1 * supply
let high = 0.9 * supply
meas tran t_low when v(wl)=$&low rise=1
meas tran t_half when v(wl)=$&half rise=1
meas tran t_high when v(wl)=$&high rise=1
let wordline_rise_ps = (t_high - t_low) * 1e12
print wordline_rise_ps
let at = t_half + 60p
meas tran diff_60 find diff at=$&at
let at = t_half + 100p
meas tran diff_100 find diff at=$&at
let at = t_half + 150p
meas tran diff_150 find diff at=$&at
meas tran t_65 when diff=0.065 rise=1
let diff_60ps_mv = diff_60 * 1e3
let diff_100ps_mv = diff_100 * 1e3
let diff_150ps_mv = diff_150 * 1e3
let time_65mv_ps = (t_65 - t_half) * 1e12
print diff_60ps_mv diff_100ps_mv diff_150ps_mv time_65mv_ps
{% endcall %}
.end
