* snm: read and hold butterfly of one bitcell

{{ run.header("bitcell") }}

xcell bl blb wl q qb vdd 0 bitcell
vsupply vdd 0 dc {vdd}
vwordline wl 0 dc {vdd}
vbitline bl 0 dc {vdd}
vbitline_b blb 0 dc {vdd}

* each storage node is forced through its own resistor, altered between 1 mohm
* and 1 tohm, so that both halves of the butterfly come from the same instance
* and so from one mismatch sample
vforce_q force_q 0 dc 0
vforce_qb force_qb 0 dc 0
rforce_q force_q q 1e12
rforce_qb force_qb qb 1e12

{% call run.control() %}
set wr_singlescale
set wr_vecnames
option numdgt=7
let supply = @vsupply[dc]

* read butterfly, wordline and bitlines at vdd
alter rforce_q = 1e-3
alter rforce_qb = 1e12
dc vforce_q 0 $&supply 2m
wrdata {{ run.file("snm_read_q") }} v(q) v(qb)
alter rforce_q = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $&supply 2m
wrdata {{ run.file("snm_read_qb") }} v(qb) v(q)

* hold butterfly, wordline at vss
alter vwordline dc = 0
alter rforce_q = 1e-3
alter rforce_qb = 1e12
dc vforce_q 0 $&supply 2m
wrdata {{ run.file("snm_hold_q") }} v(q) v(qb)
alter rforce_q = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $&supply 2m
wrdata {{ run.file("snm_hold_qb") }} v(qb) v(q)
{% endcall %}
.end
