{#- the slice with its supplies and input drivers, for a list of cycles; imported with context by the slice
    benches #}
{%- macro slice_bench(cycles, hold_column=False, amplifier_mismatch=False) -%}
{%- set waves = waveforms(cycles, sizes, hold_column) %}
{%- set fixed = " mm_ok=0" if amplifier_mismatch else "" %}
* supplies: the slice's own, and one for the drivers, so that the slice's current is measured alone
vsupply vdd 0 dc {vdd}
vdrive vdrive 0 dc {vdd}

* every input through two inverters of kit devices
{%- if amplifier_mismatch %}
* Only SAE's last two inverters and the amplifier take the kit's mismatch (mm_ok=0 on every other device). They
* draw in the offset bench's order (SAE's four driver devices, then the amplifier), so one seed gives the
* amplifier the same devices in both benches.
{%- endif %}
{%- for signal in ["pre_n", "col0", "col1", "col2", "col3", "we", "din", "sae"] %}
{%- if signal == "sae" %}

* SAE's source edge lowers WL and COL on a read, and SAE itself passes four more inverters first, as the
* sequencer's delay would, because the mux leg must be off before SAE reaches half supply
vsae_src sae_delay0 0 pwl({{ waves[signal] }})
{%- for stage in range(4) %}
{%- set output = "sae_src" if loop.last else "sae_delay" ~ (stage + 1) %}
xsae_delay_p{{ stage }} {{ output }} sae_delay{{ stage }} vdrive vdrive sg13_lv_pmos w=1.2u l=0.13u{{ fixed }}
xsae_delay_n{{ stage }} {{ output }} sae_delay{{ stage }} 0 0 sg13_lv_nmos w=0.6u l=0.13u{{ fixed }}
{%- endfor %}
{%- else %}
v{{ signal }}_src {{ signal }}_src 0 pwl({{ waves[signal] }})
{%- endif %}
{%- set own = "" if signal == "sae" else fixed %}
x{{ signal }}_p1 {{ signal }}_n {{ signal }}_src vdrive vdrive sg13_lv_pmos w=1.2u l=0.13u{{ own }}
x{{ signal }}_n1 {{ signal }}_n {{ signal }}_src 0 0 sg13_lv_nmos w=0.6u l=0.13u{{ own }}
x{{ signal }}_p2 {{ signal }} {{ signal }}_n vdrive vdrive sg13_lv_pmos w=2.4u l=0.13u{{ own }}
x{{ signal }}_n2 {{ signal }} {{ signal }}_n 0 0 sg13_lv_nmos w=1.2u l=0.13u{{ own }}
{%- endfor %}

* wordlines: a buffer and the macro's wordline driver, loaded by the other 60 columns of the row (one pass gate
* per storage level, 60 of each) and their share of 30 fF of wire
{%- for row in range(8) %}
vwl{{ row }}_src wl{{ row }}_src 0 pwl({{ waves["wl" ~ row] }})
xwl{{ row }}_bp wl{{ row }}_n wl{{ row }}_src vdrive vdrive sg13_lv_pmos w=1.2u l=0.13u{{ fixed }}
xwl{{ row }}_bn wl{{ row }}_n wl{{ row }}_src 0 0 sg13_lv_nmos w=0.6u l=0.13u{{ fixed }}
xwl{{ row }}_dp wl{{ row }} wl{{ row }}_n vdrive vdrive sg13_lv_pmos w=4u l=0.13u{{ fixed }}
xwl{{ row }}_dn wl{{ row }} wl{{ row }}_n 0 0 sg13_lv_nmos w=2u l=0.13u{{ fixed }}
xwl{{ row }}_low vdrive wl{{ row }} 0 0 sg13_lv_nmos w={{ um(c.pass_gate_w) }} l={{ um(c.pass_gate_l) }} m=60{{ fixed }}
xwl{{ row }}_high vdrive wl{{ row }} vdrive 0 sg13_lv_nmos w={{ um(c.pass_gate_w) }} l={{ um(c.pass_gate_l) }} m=60{{ fixed }}
cwl{{ row }} wl{{ row }} 0 {{ "%.2f" | format(30 * 60 / 64) }}f
{%- endfor %}

xslice {% for row in range(8) %}wl{{ row }} {% endfor %}pre_n {% for column in range(4) %}col{{ column }} {% endfor %}sae we din dout vdd 0 slice
cdout dout 0 10f
{%- endmacro %}
