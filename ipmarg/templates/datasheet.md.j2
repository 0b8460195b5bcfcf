# {{ title }} — datasheet

Written by `ipmarg datasheet` on {{ date }} from `{{ spec_path }}` and the results under `{{ results }}/`.
Every number below can be rerun with the command in its row. Conditions: {{ temperature_note }}.
Cell: {{ cell }}.

## Specification

Measured = post-layout where the extracted cell has been simulated (`make pex`), else pre-layout; the other view
is printed beside it. A row that fails in either view shows the failing one and its verdict (as `ipmarg check`). `*` = limit revised once at milestone 1 from hand analysis (docs/hand_analysis.md); the brief's
figure stays printed beside it.

| figure | brief | limit in force | measured | other view | worst condition | margin | verdict | rerun with |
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

{% if read_path is defined and read_path %}
## Read yield: sense-amplifier offset against the BL swing at sense enable

**{{ read_path.headline }}** (`{{ read_path.command }}`). {{ read_path.method }}

| view | condition | BL swing at SE, Q=0 / Q=1 (mV, mean ± σ) | sense-amp offset in situ (mV, mean ± σ) | read yield (σ, per bit) | 256-bit tile (σ) |
|---|---|---|---|---|---|
{% for r in read_path.rows %}
| {{ r.view }} | {{ r.condition }} | {{ r.swing }} | {{ r.offset }} | {{ r.z }} | {{ r.z_tile }} |
{% endfor %}

{% endif %}
{% if next_release is defined and next_release %}
## Next-release blocks (issue 14: docs/next_release.md, docs/cell_comparison.md)

Worst value over the rows measured (post-layout where extracted); rerun with the command in the row.

| block | figure | value | condition | view | rows | command |
|---|---|---|---|---|---|---|
{% for r in next_release %}
| {{ r.block }} | {{ r.label }} | {{ r.value }} | {{ r.condition }} | {{ r.view }} | {{ r.n }} | `{{ r.command }}` |
{% endfor %}

{% endif %}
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
