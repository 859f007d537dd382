* harness test: pass-gate and pull-down stack with a divider beside it

{{ run.header() }}
.param pass_w=0.3 load_r=1000

vbitline bl 0 dc {vdd}
vwordline wl 0 dc {vdd}
xpass bl wl q 0 sg13_lv_nmos w={pass_w*1u} l=0.13u
xdown q wl 0 0 sg13_lv_nmos w=0.6u l=0.13u
rtop vdd half {load_r}
rbottom half 0 1000
vsupply vdd 0 dc {vdd}

{% call run.control() %}
op
let read_ua = -i(vbitline)*1e6
let half_v = v(half)
print read_ua
print half_v
{% endcall %}
.end
