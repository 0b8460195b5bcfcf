* ipmarg precharge bench ({{ view }}-layout): corner {{ corner }}
* One column of {{ n_rows }} cells (column.sp) with the precharge cell and an idle write driver at row 0. The run
* starts from the worst state a write leaves: the written bitline at {{ start_bl | num }} V (the most negative
* allowed boost level) and the other at VDD; PCB falls at {{ t.pre_on }} ns and both must return to VDD.
* Ideal sources and the start-state switches are bench elements, outside every cell's subcircuit.
{{ mos_lib }}
{{ cap_lib }}
.include cells.sp
* 1 TOhm from every node to ground: a floating node (an opened plate) still has a DC solution
.option rshunt=1e12
.param vdd={{ runs[0].vdd | num }}
Vdd   vdd  0 {vdd}
Vvddc vddc 0 {vdd}
Vss   vss  0 0
Vpcb  pcb  0 pwl(0 {vdd} {{ t.pre_on }}n {vdd} {{ t.pre_on + t.edge }}n 0)
Vwe   we   0 0
Vbst  boost 0 0
Vd    d    0 0
Vdb   db   0 0
Vwlu  wl_off 0 0
* start state, released at {{ t.set_end }} ns: BL = {{ start_bl | num }} V, BLB = VDD, cells alternate Q = 1 / Q = 0
Vset  setctl 0 pwl(0 1 {{ t.set_end }}n 1 {{ t.set_end + 0.01 }}n 0)
Vsbl  sbl  0 {{ start_bl | num }}
Vsblb sblb 0 {vdd}
Vs1   s1   0 {vdd}
Vs0   s0   0 0
.model swset sw vt=0.5 vh=0 ron=100 roff=1e13
.include column.sp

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
wrdata {{ r.file }} v({{ far_bl }}) v({{ far_blb }}) v(bl_0) v(blb_0) v(pcb)
{% endfor %}
quit
.endc
.end
