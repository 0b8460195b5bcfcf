* ipmarg replica-bitline / self-timed sense-enable bench ({{ view }}-layout): MOS corner {{ corner }}
* Main column (column.sp): {{ n_rows }} real cells with the wire RC of ipmarg/bitline.py, precharge, idle write
* driver and the sense amplifier at row 0; the read cell at the far end (row {{ n_rows - 1 }}). The replica column
* shares the word-line source with the read row (RWL = WL) and the precharge signal; its SE/SEI drive the column's
* sense amplifier and {{ n_sa_load }} more sense-amplifier inputs (the other columns of the tile, one instance m={{ n_sa_load }}).
* Ideal sources, the state-setting switches and the pre-layout RBL wire capacitance are bench elements.
{{ mos_lib }}
{{ cap_lib }}
.include cells.sp
.param vdd={{ runs[0].vdd | num }} qsel=0 qun=1
Vdd   vdd  0 {vdd}
Vvddc vddc 0 {vdd}
Vss   vss  0 0
Vpcb  pcb  0 pwl(0 0 {{ t.pre_off }}n 0 {{ t.pre_off + t.edge }}n {vdd})
Vwl   wl   0 pwl(0 0 {{ t.wl_on }}n 0 {{ t.wl_on + t.wl_edge }}n {vdd})
Vwlu  wl_off 0 0
* write driver idle: D = DB = WE = BOOST = 0 (both data inputs on the 0 V source d)
Vd    d     0 0
Vwe   we    0 0
Vbst  boost 0 0
* state setters (closed until {{ t.set_end }} ns): read cell Q = qsel, the other cells Q = qun
Vset  setctl 0 pwl(0 1 {{ t.set_end }}n 1 {{ t.set_end + 0.01 }}n 0)
Vsqs  sqs  0 {qsel*vdd}
Vsqbs sqbs 0 {(1-qsel)*vdd}
Vsqu  squ  0 {qun*vdd}
Vsqbu sqbu 0 {(1-qun)*vdd}
.model swset sw vt=0.5 vh=0 ron=100 roff=1e13
.include column.sp
{{ replica_inst }}
{% if rbl_wire_f > 0 %}
* replica bitline wire (schematic replica only: the same wire per cell as the main column, ipmarg/periph/column.py)
Crblwire rbl 0 {{ rbl_wire_f | num }}
{% endif %}
{{ sa_inst }}
{{ sa_load_inst }}
* SE and SEI wires along the tile's row of sense amplifiers ({{ n_sa_load + 1 }} column pitches on Metal4, estimate: replica_column.SE_WIRE)
Csewire se 0 {{ se_wire_f | num }}
Cseiwire sei 0 {{ se_wire_f | num }}

.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for r in runs %}
* ---- {{ corner }} {{ r.temp_c | num }} C, VDD {{ r.vdd | num }} V, read cell Q = {{ r.qsel }}
alterparam vdd={{ r.vdd | num }}
alterparam qsel={{ r.qsel }}
alterparam qun={{ r.qun }}
reset
option temp={{ r.temp_c | num }}
tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
wrdata {{ r.file }} v(wl) v(rbl) v(se) v(sei) v(bl_0) v(blb_0) v(out) v(outb) v(q_sel) v(qb_sel)
{% endfor %}
quit
.endc
.end
