* unit_caps: gate and drain capacitance and half-swing drive of 1 um devices

{{ run.header() }}

vsupply vdd 0 dc {vdd}
vhalf half 0 dc {vdd/2}

* gates on, channels at the rails
xgate_n 0 vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xgate_p vdd 0 vdd vdd sg13_lv_pmos w=1u l=0.13u

* a pass gate of a cell side that holds VDD, gate at three quarters of the supply
vthree three 0 dc {0.75*vdd}
xgate_off vdd three vdd 0 sg13_lv_nmos w=1u l=0.13u

* drains at half supply, devices off
xdrain_n half 0 0 0 sg13_lv_nmos w=1u l=0.13u
xdrain_p half vdd vdd vdd sg13_lv_pmos w=1u l=0.13u

* pull-up on, drain at half supply
vmeter half meter dc 0
xdrive_p meter 0 vdd vdd sg13_lv_pmos w=1u l=0.13u

{% call run.control() %}
op
let gate_nmos_ff_um = (@n.xgate_n.nsg13_lv_nmos[cgg] + @n.xgate_n.nsg13_lv_nmos[cgdol] + @n.xgate_n.nsg13_lv_nmos[cgsol])*1e15
let gate_pmos_ff_um = (@n.xgate_p.nsg13_lv_pmos[cgg] + @n.xgate_p.nsg13_lv_pmos[cgdol] + @n.xgate_p.nsg13_lv_pmos[cgsol])*1e15
let gate_off_nmos_ff_um = (@n.xgate_off.nsg13_lv_nmos[cgg] + @n.xgate_off.nsg13_lv_nmos[cgdol] + @n.xgate_off.nsg13_lv_nmos[cgsol])*1e15
let junction_nmos_ff_um = (@n.xdrain_n.nsg13_lv_nmos[cdd] + @n.xdrain_n.nsg13_lv_nmos[cgdol] + @n.xdrain_n.nsg13_lv_nmos[cjd])*1e15
let junction_pmos_ff_um = (@n.xdrain_p.nsg13_lv_pmos[cdd] + @n.xdrain_p.nsg13_lv_pmos[cgdol] + @n.xdrain_p.nsg13_lv_pmos[cjd])*1e15
let half_drive_pmos_ua_um = -i(vmeter)*1e6
print gate_nmos_ff_um
print gate_pmos_ff_um
print gate_off_nmos_ff_um
print junction_nmos_ff_um
print junction_pmos_ff_um
print half_drive_pmos_ua_um
{% endcall %}
.end
