* write_trip: highest bitline voltage that flips a bitcell holding 1, with WL and BLB at VDD

{{ run.header("bitcell") }}

xcell bl blb wl q qb vdd 0 bitcell
vsupply vdd 0 dc {vdd}
vwordline wl 0 dc {vdd}
vbitline bl 0 dc {vdd}
vbitline_b blb 0 dc {vdd}
.nodeset v(q)={vdd} v(qb)=0

{% call run.control() %}
let supply = @vsupply[dc]
let half = supply / 2
let high = supply * 9 / 10

* BL from VDD down, each point starting from the last, so the cell holds 1 until it flips
dc vbitline $&supply 0 -1m
meas dc q_start find v(q) at=$&supply
meas dc q_least min v(q)

if q_start <= high
  echo "write_trip: Q is at $&q_start V, not high, at the start of the sweep"
else
  if q_least >= half
    echo "write_trip: Q is still at $&q_least V with BL at 0 V, so the cell never flips"
  else
    meas dc trip find v(bl) when v(q)=half fall=1
    let write_margin_mv = trip * 1e3
    print write_margin_mv
  end
end
{% endcall %}
.end
