* ipmarg write-driver bench ({{ view }}-layout): MOS corner {{ corner }}, cap_cmim {{ cap_corner }}
* One column of {{ n_rows }} cells (column.sp): precharge and write driver at row 0, the written cell at the far
* end (row {{ n_rows - 1 }}). Ideal sources and the state-setting switches are bench elements, outside every
* cell's subcircuit. Each run: precharge, write (BL side: D = 0 writes Q = 0; BLB side: D = 1 writes QB = 0) with
* the selected word line at vwl, the boost kicked at {{ t.boost }} ns, word line off, precharge again.
{{ mos_lib }}
{{ cap_lib }}
.include cells.sp
* 1 TOhm from every node to ground: a floating node (an opened plate) still has a DC solution
.option rshunt=1e12
.param vdd={{ runs[0].vdd | num }} vwl={{ runs[0].vwl | num }} dat=0 qsel=1 qun=1
Vdd   vdd  0 {vdd}
Vvddc vddc 0 {vdd}
Vss   vss  0 0
Vpcb  pcb  0 pwl(0 0 {{ t.pre_off }}n 0 {{ t.pre_off + t.edge }}n {vdd} {{ t.pre_on }}n {vdd} {{ t.pre_on + t.edge }}n 0)
Vwe   we   0 pwl(0 0 {{ t.we_on }}n 0 {{ t.we_on + t.edge }}n {vdd} {{ t.we_off }}n {vdd} {{ t.we_off + t.edge }}n 0)
Vbst  boost 0 pwl(0 0 {{ t.boost }}n 0 {{ t.boost + t.edge }}n {vdd} {{ t.boost_off }}n {vdd} {{ t.boost_off + t.edge }}n 0)
Vwls  wl_sel 0 pwl(0 0 {{ t.wl_on }}n 0 {{ t.wl_on + t.edge }}n {vwl} {{ t.wl_off }}n {vwl} {{ t.wl_off + t.edge }}n 0)
Vwlu  wl_off 0 0
Vd    d    0 {dat*vdd}
Vdb   db   0 {(1-dat)*vdd}
* state setters (closed until {{ t.set_end }} ns): selected cell Q = qsel, unselected cells Q = qun
Vset  setctl 0 pwl(0 1 {{ t.set_end }}n 1 {{ t.set_end + 0.01 }}n 0)
Vsqs  sqs  0 {qsel*vdd}
Vsqbs sqbs 0 {(1-qsel)*vdd}
Vsqu  squ  0 {qun*vdd}
Vsqbu sqbu 0 {(1-qun)*vdd}
.model swset sw vt=0.5 vh=0 ron=100 roff=1e13
.include column.sp

.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for r in runs %}
* ---- {{ corner }}/{{ cap_corner }} {{ r.temp_c | num }} C, VDD {{ r.vdd | num }} V, {{ r.side }} side
alterparam vdd={{ r.vdd | num }}
alterparam vwl={{ r.vwl | num }}
alterparam dat={{ r.dat }}
alterparam qsel={{ r.qsel }}
alterparam qun={{ r.qun }}
reset
option temp={{ r.temp_c | num }}
tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
wrdata {{ r.file }} v({{ far_bl }}) v({{ far_blb }}) v(nbl) v(kick) v(q_sel) v(qb_sel) v(bl_0) v(blb_0)
{% endfor %}
quit
.endc
.end
