* ipmarg mismatch self-test: matched device pairs at the cell's sizes, corner {{ corner }}, {{ temp_c | num }} C
* Each device is diode-connected and carries the same constant current ({{ i_per_square | num }} A x W/L), so
* delta-Vgs of a pair measures delta-Vt (factuo, W and L mismatch add well under 1 mV at this current).
* Every sample re-draws the kit's mismatch: 'setseed <sample seed>' then 'mc_source' (also before the first one).
{{ mos_lib }}

Vdd vdd 0 {{ vdd | num }}
{% for p in pairs %}
* {{ p.role }}: {{ p.kind }} W/L = {{ p.w_um }}/{{ p.l_um }} um
{% for side in ("a", "b") %}
{% if p.kind == "nmos" %}
I{{ p.tag }}{{ side }} vdd g{{ p.tag }}{{ side }} {{ p.current | num }}
X{{ p.tag }}{{ side }} g{{ p.tag }}{{ side }} g{{ p.tag }}{{ side }} 0 0 sg13_lv_nmos w={{ p.w_um }}u l={{ p.l_um }}u
{% else %}
I{{ p.tag }}{{ side }} g{{ p.tag }}{{ side }} 0 {{ p.current | num }}
X{{ p.tag }}{{ side }} g{{ p.tag }}{{ side }} g{{ p.tag }}{{ side }} vdd vdd sg13_lv_pmos w={{ p.w_um }}u l={{ p.l_um }}u
{% endif %}
{% endfor %}
{% endfor %}

.control
set wr_vecnames
set wr_singlescale
set appendwrite
set noaskquit
* (one padding value at the end: a one-value compose is a scalar, and a scalar cannot be indexed)
compose seeds values {% for s in seeds %}{{ s }} {% endfor %}1
let k = 0
while k < {{ seeds | length }}
  let s = seeds[k]
  setseed $&s
  mc_source
  option temp={{ temp_c | num }}
  op
  let sample = k
{% for p in pairs %}
{% for side in ("a", "b") %}
{% if p.kind == "nmos" %}
  let vgs_{{ p.tag }}{{ side }} = v(g{{ p.tag }}{{ side }})
{% else %}
  let vgs_{{ p.tag }}{{ side }} = v(vdd) - v(g{{ p.tag }}{{ side }})
{% endif %}
  let dvt_{{ p.tag }}{{ side }} = @n.x{{ p.tag }}{{ side }}.nsg13_lv_{{ p.kind }}[delvto]
{% endfor %}
{% endfor %}
  wrdata {{ outfile }} sample {% for p in pairs %}vgs_{{ p.tag }}a vgs_{{ p.tag }}b dvt_{{ p.tag }}a dvt_{{ p.tag }}b {% endfor %}

  unset wr_vecnames
  let k = k + 1
end
quit
.endc
.end
