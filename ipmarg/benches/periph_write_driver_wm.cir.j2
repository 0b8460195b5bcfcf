* ipmarg write-driver bench, DC part ({{ view }}-layout): corner {{ corner }}, cap_cmim {{ cap_corner }}
* WL-sweep write margin (ipmarg/measure/write_margin.py) of the bitcell with the written bitline held at the
* negative level the real boost reached in this corner's transient (periph_write_driver.cir.j2), and at 0 V for
* reference. Ideal sources and the state setter are bench elements.
{{ mos_lib }}
.include bitcell.sp
Vvddc vddc 0 {{ runs[0].vdd | num }}
Vss   vss  0 0
Vwl   wl   0 0
Vbl   bl   0 {{ runs[0].vdd | num }}
Vblb  blb  0 {{ runs[0].vdd | num }}
{{ cell_inst }}
* state setter: closed only while v(wl) < -0.15 V; the sweep starts at -0.3 V and carries the state on
Vsetq  sq  0 0
Vsetqb sqb 0 0
Ssetq  q  sq  0 wl swset
Ssetqb qb sqb 0 wl swset
.model swset sw vt=0.15 vh=0 ron=10 roff=1e15

.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for r in runs %}
* ---- {{ r.temp_c | num }} C, VDD {{ r.vdd | num }} V: BL at {{ r.lvl_bl | num }} V, BLB at {{ r.lvl_blb | num }} V
option temp={{ r.temp_c | num }}
alter vvddc dc={{ r.vdd | num }}
alter vsetq dc={{ r.vdd | num }}
alter vsetqb dc=0
alter vbl dc={{ r.lvl_bl | num }}
alter vblb dc={{ r.vdd | num }}
dc vwl -0.3 {{ r.wl_max | num }} {{ wl_step }}
wrdata {{ r.file_q }} v(q) v(qb)
alter vsetq dc=0
alter vsetqb dc={{ r.vdd | num }}
alter vbl dc={{ r.vdd | num }}
alter vblb dc={{ r.lvl_blb | num }}
dc vwl -0.3 {{ r.wl_max | num }} {{ wl_step }}
wrdata {{ r.file_qb }} v(q) v(qb)
{% endfor %}
quit
.endc
.end
