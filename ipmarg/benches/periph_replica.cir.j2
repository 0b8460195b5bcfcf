* ipmarg replica-bitline / self-timed sense-enable bench ({{ view }}-layout): MOS corner {{ corner }}
* The read path of the 16x16 tile around the far-end cell (row {{ n_rows - 1 }} of column {{ n_cols - 1 }}):
*  - control model (bench gates of kit devices, ipmarg/periph/replica_column.py control_lines): EN rises; WLEN =
*    EN AND NOT SE; from WLEN the decoder's gates (NAND3, INV loaded by 4 row gates, NAND2) make WLB for the row's
*    word-line driver and the control's copy (NAND3, NAND2 with NOT SLEEP high, NAND2) makes RWLB for the replica
*    column: both word lines rise with WLEN and fall when SE rises (self-timed word line);
*  - the row: the word-line driver cell and {{ n_cols }} cells with the wire RC of ipmarg/bitline.py (row.sp); its
*    far-end cell is the read cell of the main column (column.sp: {{ n_rows }} cells, wire RC, and the column
*    periphery at row 0: {{ periph | join(', ') }});
*  - the replica column (RWLB, PCB in; SE, SEI out) drives SE/SEI of the column's sense amplifier, {{ n_sa_load }} more
*    (the tile's other columns, one instance m={{ n_sa_load }}) and a Metal4 wire from the replica column along the row of
*    sense amplifiers.
* Ideal sources, the state-setting switches and the pre-layout wire capacitances are bench elements.
{{ mos_lib }}
{{ cap_lib }}
.include cells.sp
* numerical aid only: 1 TOhm from every node to ground, so that a node an extraction leaves floating (a well
* joined to its net only by capacitors, seen in the R+C view of the precharge cell) has a DC path (<= 1 pA)
.option rshunt=1e12
.param vdd={{ runs[0].vdd | num }} qsel={{ runs[0].qsel }} qun={{ runs[0].qun }}
Vdd   vdd  0 {vdd}
Vvddc vddc 0 {vdd}
Vss   vss  0 0
Vpcb  pcb  0 pwl(0 0 {{ t.pre_off }}n 0 {{ t.pre_off + t.edge }}n {vdd})
Ven   en   0 pwl(0 0 {{ t.wl_on }}n 0 {{ t.wl_on + t.en_edge }}n {vdd})
Vwlu  wl_off 0 0
* write driver idle: D = DB = WE = BOOST = 0; sleep clamp off
Vd    d     0 0
Vwe   we    0 0
Vbst  boost 0 0
Vslp  sleep 0 0
* state setters (closed until {{ t.set_end }} ns): read cell Q = qsel, the other cells Q = qun
Vset  setctl 0 pwl(0 1 {{ t.set_end }}n 1 {{ t.set_end + 0.01 }}n 0)
Vsqs  sqs  0 {qsel*vdd}
Vsqbs sqbs 0 {(1-qsel)*vdd}
Vsqu  squ  0 {qun*vdd}
Vsqbu sqbu 0 {(1-qun)*vdd}
.model swset sw vt=0.5 vh=0 ron=100 roff=1e13
* control model: SEB = NOT SE; WLEN = NOT NAND2(EN, SEB); WLB = NAND2(INV(NAND3(WLEN)), 1) for the row; RWLB =
* NAND2(x, x), x = NAND2(NAND3(WLEN), 1) for the replica
{% for line in control %}
{{ line }}
{% endfor %}
{{ wld_inst }}
.include row.sp
.include column.sp
{{ replica_inst }}
{% if rbl_wire_f > 0 %}
* replica bitline wire (schematic replica only: the same wire per cell as the main column, ipmarg/periph/column.py)
Crblwire rbl 0 {{ rbl_wire_f | num }}
{% endif %}
{{ sa_inst }}
{{ sa_load_inst }}
* SE and SEI wires in the tile: down the replica column and along the row of {{ n_sa_load + 1 }} sense amplifiers on Metal4 (estimate:
* replica_column.se_wire_cap)
Csewire se 0 {{ se_wire_f | num }}
Cseiwire sei 0 {{ se_wire_f | num }}

.control
set noaskquit
{% if mc %}
* ---- Monte Carlo (kit mismatch, {{ mc.seeds | length }} samples): read cell Q = {{ runs[0].qsel }}, {{ corner }} {{ runs[0].temp_c | num }} C,
* VDD {{ runs[0].vdd | num }} V. Per sample: setseed + mc_source re-draw every device (TOOLFLOW.md "Seeds"), one transient,
* the figures by meas; a figure whose meas fails stays at -1 (flagged by the reader).
option temp={{ runs[0].temp_c | num }}
compose seeds values {% for sd in mc.seeds %}{{ sd }} {% endfor %}

* the column names above the first sample only
set wr_vecnames
let k = 0
{% for v in mc.names %}
let {{ v }} = -1
{% endfor %}
while k < {{ mc.seeds | length }}
  setplot const
{% for v in mc.names %}
  let {{ v }} = -1
  unset s_{{ v }}
{% endfor %}
  let sd = seeds[k]
  setseed $&sd
  mc_source
  tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
{% for v, m in mc.meas %}
  meas tran m_{{ v }} {{ m }}
  set s_{{ v }} = $&m_{{ v }}
{% endfor %}
  setplot const
{% for v in mc.names %}
  let {{ v }} = $s_{{ v }}
{% endfor %}
  let sample = k
  set appendwrite
  wrdata {{ mc.file }} sample {{ mc.names | join(' ') }}
  unset wr_vecnames
  destroy all
  let k = k + 1
end
{% else %}
set wr_vecnames
set wr_singlescale
{% for r in runs %}
* ---- {{ corner }} {{ r.temp_c | num }} C, VDD {{ r.vdd | num }} V, read cell Q = {{ r.qsel }}
alterparam vdd={{ r.vdd | num }}
alterparam qsel={{ r.qsel }}
alterparam qun={{ r.qun }}
reset
option temp={{ r.temp_c | num }}
tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
wrdata {{ r.file }} v(en) v({{ far_wl }}) v(rwl) v(rbl) v(se) v(sei) v(bl_0) v(blb_0) v(out) v(outb) v(q_sel) v(qb_sel)
{% endfor %}
{% endif %}
quit
.endc
.end
