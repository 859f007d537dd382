* pattern: every word of the slice written and read back from a vector file, column select held between cycles
{%- from "benches/slice_drive.j2" import slice_bench with context %}
{%- set t = timing(sizes) %}
{%- set reads = vectors.reads %}
{%- set step_ps = 10 %}
{#- each read is sampled as the next cycle's precharge ends, long after SAE has fallen and before the next SAE
    rises, so DOUT is the value held by the set-reset latch #}
{%- macro sample(step) %}{{ (step + 1) * t.cycle + t.precharge_end }}{% endmacro %}

{{ run.header("slice") }}
{{ slice_bench(vectors.cycles, hold_column=True) }}

{% call run.control() %}
tran {{ step_ps }}p {{ vectors.cycles | length * t.cycle + t.access }}p
linearize v(dout)
let supply = @vsupply[dc]

* reads: step, word, expected DOUT and sample time in ps
compose steps values {{ reads | map(attribute=0) | join(" ") }}
compose words values {{ reads | map(attribute=1) | join(" ") }}
compose expected values {{ reads | map(attribute=2) | join(" ") }}
compose sample_ps values {% for step, word, data in reads %}{{ sample(step) }}{{ " " if not loop.last }}{% endfor %}

* a read counts when DOUT is within 10 % of the expected rail
let index = 0
let words_correct = 0
while index < length(steps)
  let level = v(dout)[floor(sample_ps[index] / {{ step_ps }})]
  let correct = expected[index] * (level gt 0.9 * supply) + (1 - expected[index]) * (level lt 0.1 * supply)
  if correct = 0
    let read_step = steps[index]
    let read_word = words[index]
    let read_data = expected[index]
    echo wrong read at step $&read_step of word $&read_word: dout $&level V where $&read_data was expected
  end
  let words_correct = words_correct + correct
  let index = index + 1
end
print words_correct
{% endcall %}
.end
