* ipmarg word-line driver bench ({{ view }}-layout): corner {{ corner }}
* The driver at column 0 drives one word line across {{ n_cols }} cells (row.sp: the cells' pass gates and the
* wire RC); bitlines held at VDD (precharged). The decoder's WLB falls at {{ t.in_fall }} ns (WL rises) and rises at
* {{ t.in_rise }} ns (WL falls), with {{ t.in_edge }} ns input edges. Ideal sources are bench elements.
{{ mos_lib }}
.include cells.sp
* 1 TOhm from every node to ground: a floating node (an opened plate) still has a DC solution
.option rshunt=1e12
.param vdd={{ runs[0].vdd | num }}
Vdd   vdd  0 {vdd}
Vvddc vddc 0 {vdd}
Vss   vss  0 0
Vbl   vbl  0 {vdd}
Vwlb  wlb  0 pwl(0 {vdd} {{ t.in_fall }}n {vdd} {{ t.in_fall + t.in_edge }}n 0 {{ t.in_rise }}n 0 {{ t.in_rise + t.in_edge }}n {vdd})
{{ driver_inst }}
.include row.sp

.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for r in runs %}
* ---- {{ corner }} {{ r.temp_c | num }} C, VDD {{ r.vdd | num }} V
alterparam vdd={{ r.vdd | num }}
reset
option temp={{ r.temp_c | num }}
tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
wrdata {{ r.file }} v(wlb) v(wl_0) v({{ far_wl }})
{% endfor %}
quit
.endc
.end
