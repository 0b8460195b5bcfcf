# {{ title }} — datasheet

Written by `ipmarg datasheet` on {{ date }} from `{{ spec_path }}` and the results under `{{ results }}/`.
Every number below can be rerun with the command in its row. Conditions: {{ temperature_note }}.
Cell: {{ cell }}.

## Specification

Measured = post-layout where the extracted cell has been simulated (`make pex`), else pre-layout; the other is
printed beside it. `*` = limit revised once at milestone 1 from hand analysis (docs/hand_analysis.md); the brief's
figure stays printed beside it.

| figure | brief | limit in force | measured | pre-layout | worst condition | margin | verdict | rerun with |
|---|---|---|---|---|---|---|---|---|
{% for v in verdicts %}
| {{ v.figure }} | {{ v.brief }} | {{ v.limit }} | {{ v.measured }} | {{ v.pre }} | {{ v.condition }} | {{ v.margin }} | {{ v.status }} | `{{ v.command }}` |
{% endfor %}

Reasons for the limits:
{% for v in verdicts %}
- **{{ v.figure }}**: {{ v.reason }}
{% endfor %}

## Cell figures per corner (pre-layout, `ipmarg cell`)

Worst value over −40/27/125 °C for each corner; supply as given.

| figure | unit | supply | {% for c in corners %}{{ c }} | {% endfor %}

|---|---|---|{% for c in corners %}---|{% endfor %}

{% for f in corner_table %}
| {{ f.name }} | {{ f.unit }} | {{ f.vdd }} | {% for c in corners %}{{ f.vals[c] }} | {% endfor %}

{% endfor %}

{% if plots %}
## Plots
{% for p in plots %}
![{{ p }}]({{ p }})
{% endfor %}
{% endif %}

## Not yet measured
{% if todo %}
{% for t in todo %}
- {{ t }}
{% endfor %}
{% else %}
Every row is measured.
{% endif %}
