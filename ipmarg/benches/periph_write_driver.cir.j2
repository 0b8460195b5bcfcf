{% macro measure(idx, kind, vwl, r) -%}
meas tran qa find v(q_sel) at={{ t.check_a }}n
meas tran qba find v(qb_sel) at={{ t.check_a }}n
meas tran qz find v(q_sel) at={{ t.check_b }}n
meas tran qbz find v(qb_sel) at={{ t.check_b }}n
meas tran lvl min v({{ r.far }}) from={{ t.level_from }}n to={{ t.wl_off }}n
meas tran nblm min v(nbl) from={{ t.level_from }}n to={{ t.wl_off }}n
meas tran tb when v(boost)={{ (r.vdd / 2) | num }} rise=1
meas tran blk find v({{ r.far }}) when v(boost)={{ (0.1 * r.vdd) | num }} rise=1
let da = {{ r.sgn }} * (qba - qa) / {{ r.vdd | num }}
let dz = {{ r.sgn }} * (qbz - qz) / {{ r.vdd | num }}
let okb = (da gt const.thr) * (dz gt const.thr)
echo "{{ idx }} {{ kind }} {{ vwl | num }} $&okb $&lvl $&nblm $&tb $&blk $&dz" >> {{ out }}
setplot const
destroy all
{%- endmacro %}
* ipmarg write-driver bench ({{ view }}-layout): MOS corner {{ corner }}, cap_cmim {{ cap_corner }}
* Transient write margin with the negative bitline (docs/periphery.md, "Write driver"). One column of {{ n_rows }}
* real cells (column.sp), the precharge cell and the write driver at row 0, the written cell at the far end
* (row {{ n_rows - 1 }}). BOOST comes from the drawn boost_timing cell, driven by the write enable; it also drives
* {{ n_load }} more write drivers (the other columns, one instance m={{ n_load }}). The bench drives only the
* cycle's control signals (precharge PCB, write enable WE, the selected word line WL at level vwl), the data and
* the supplies; the state setters that start each run are bench switches, open before the cycle begins.
* Each (temperature, side): a write at WL = VDD (nominal), one at WL = VDD - {{ (1000 * wl_below) | round | int }} mV (the row's
* limit), then a bisection of the WL level: the lowest level at which the cell is written and stays written
* after the word line falls. One line per transient in {{ out }} (columns: see the header).
{{ mos_lib }}
{{ cap_lib }}
.include cells.sp
* 1 TOhm from every node to ground: a floating node (an opened plate) still has a DC solution
.option rshunt=1e12
.param vdd={{ runs[0].vdd | num }} vwl={{ runs[0].vdd | num }} dat=0 qsel=1 qun=1
Vdd   vdd  0 {vdd}
Vvddc vddc 0 {vdd}
Vss   vss  0 0
Vnblen nblen 0 {vdd}
Vpcb  pcb  0 pwl(0 0 {{ t.pre_off }}n 0 {{ t.pre_off + t.edge }}n {vdd} {{ t.pre_on }}n {vdd} {{ t.pre_on + t.edge }}n 0)
Vwe   we   0 pwl(0 0 {{ t.we_on }}n 0 {{ t.we_on + t.edge }}n {vdd} {{ t.we_off }}n {vdd} {{ t.we_off + t.edge }}n 0)
Vwls  wl_sel 0 pwl(0 0 {{ t.wl_on }}n 0 {{ t.wl_on + t.wl_edge }}n {vwl} {{ t.wl_off }}n {vwl} {{ t.wl_off + t.wl_edge }}n 0)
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
{{ boost_inst }}
* the other columns' write drivers on BOOST (their bitlines: a lumped {{ (1e15 * c_load_bl) | round(1) }} fF each)
{{ load_inst }}
Cldbl  ld_bl  0 {{ c_load_bl | num }}
Cldblb ld_blb 0 {{ c_load_bl | num }}
.include column.sp

.control
set noaskquit
setplot const
let thr = {{ ok_frac }}
echo "run kind vwl ok level nbl tboost blkick dq" > {{ out }}
{% for r in runs %}
* ---- {{ corner }}/{{ cap_corner }} {{ r.temp_c | num }} C, VDD {{ r.vdd | num }} V, {{ r.side }} side (run {{ r.idx }})
alterparam vdd={{ r.vdd | num }}
alterparam dat={{ r.dat }}
alterparam qsel={{ r.qsel }}
alterparam qun={{ r.qun }}
{% for kind, vwl in ((0, r.vdd), (1, r.vdd - wl_below)) %}
alterparam vwl={{ vwl | num }}
reset
option temp={{ r.temp_c | num }}
tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
{{ measure(r.idx, kind, vwl, r) }}
{% endfor %}
{% if r.bisect %}
let lo = {{ (r.vdd - wl_span) | num }}
let hi = {{ r.vdd | num }}
let k = 0
while k lt {{ n_bisect }}
  let mid = (lo + hi) / 2
  alterparam vwl = $&mid
  reset
  option temp={{ r.temp_c | num }}
  tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
  meas tran qa find v(q_sel) at={{ t.check_a }}n
  meas tran qba find v(qb_sel) at={{ t.check_a }}n
  meas tran qz find v(q_sel) at={{ t.check_b }}n
  meas tran qbz find v(qb_sel) at={{ t.check_b }}n
  let da = {{ r.sgn }} * (qba - qa) / {{ r.vdd | num }}
  let dz = {{ r.sgn }} * (qbz - qz) / {{ r.vdd | num }}
  let okb = (da gt const.thr) * (dz gt const.thr)
  set okv = $&okb
  setplot const
  destroy all
  if $okv > 0
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
echo "{{ r.idx }} 2 $&hi $&lo 0 0 0 0 0" >> {{ out }}
{% endif %}
{% endfor %}
quit
.endc
.end
