{% macro nominal(r) -%}
meas tran vmin min v(vddc) from={{ t.we_on }}n to={{ t.wl_off }}n
meas tran vwl find v(vddc) at={{ t.wl_on + t.wl_edge }}n
meas tran vmax max v(vddc) from={{ t.we_off }}n to={{ t.stop }}n
meas tran tdr when v(droop)={{ (r.vdd / 2) | num }} fall=1
meas tran qz find v(q_sel) at={{ t.check_b }}n
meas tran qbz find v(qb_sel) at={{ t.check_b }}n
{% for i in range(n_rows - 1) %}
meas tran k{{ i }} find v(qb_{{ i }}) at={{ t.check_b }}n
meas tran kb{{ i }} find v(q_{{ i }}) at={{ t.check_b }}n
{% endfor %}
let dz = {{ r.sgn }} * (qbz - qz) / {{ r.vdd | num }}
let kept = 1
{% for i in range(n_rows - 1) %}
let kept = kept * ({{ r.sgn }} * (kb{{ i }} - k{{ i }}) / {{ r.vdd | num }} gt const.thr)
{% endfor %}
let okn = dz gt const.thr
wrdata {{ r.wave }} v(vddc) v(droop) v(q_sel) v(qb_sel) v({{ r.far }})
echo "{{ r.idx }} 0 $&vmin $&vwl $&vmax $&tdr $&okn $&kept" >> {{ out }}
set vminv = $&vmin
setplot const
destroy all
{%- endmacro %}
{% macro bisect(r, kind) -%}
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
echo "{{ r.idx }} {{ kind }} $&hi $&lo 0 0 0 0" >> {{ out }}
{%- endmacro %}
* ipmarg VDDc droop write-assist bench ({{ view }}-layout): MOS corner {{ corner }}
* One column of {{ n_rows }} real cells whose VDDC rail (node vddc) is the droop cell's VDDCOL; the droop cell joins it to
* the array's VDDC (vddg, the header's output: an ideal source at VDD here); the precharge (keepers on vddg) and the
* write driver (BOOST held low: the droop assist alone) at row 0; the written cell at the far end (row {{ n_rows - 1 }}).
* The cycle as the block's control gives it: WE and DROOP rise at {{ t.we_on }} ns, DROOPB falls a gate delay later, the word
* line is high {{ t.wl_on }}..{{ t.wl_off }} ns, WE and DROOP fall at {{ t.we_off }} ns, the precharge follows. Each (temperature, supply,
* side): one write at WL = VDD with the droop (levels, recovery, flags), the WL-level bisection with the droop and
* without it (DROOP held low), then the hold butterfly of an unselected cell of the drooped column at the lowest
* VDDCOL (second, static bench: WL = 0, its bitlines at the written column's levels).
{{ mos_lib }}
.include cells.sp
.option rshunt=1e12
.param vdd={{ runs[0].vdd | num }} vwl={{ runs[0].vdd | num }} dat=0 qsel=1 qun=1 den=1
Vdd   vdd  0 {vdd}
Vvddg vddg 0 {vdd}
Vss   vss  0 0
Vpcb  pcb  0 pwl(0 0 {{ t.pre_off }}n 0 {{ t.pre_off + t.edge }}n {vdd} {{ t.pre_on }}n {vdd} {{ t.pre_on + t.edge }}n 0)
Vwe   we   0 pwl(0 0 {{ t.we_on }}n 0 {{ t.we_on + t.edge }}n {vdd} {{ t.we_off }}n {vdd} {{ t.we_off + t.edge }}n 0)
Vdr   droop 0 pwl(0 0 {{ t.we_on }}n 0 {{ t.we_on + t.edge }}n {den*vdd} {{ t.we_off }}n {den*vdd} {{ t.we_off + t.edge }}n 0)
Vdrb  droopb 0 pwl(0 {vdd} {{ t.we_on + t.lag }}n {vdd} {{ t.we_on + t.lag + t.edge }}n {(1-den)*vdd} {{ t.we_off + t.lag }}n {(1-den)*vdd} {{ t.we_off + t.lag + t.edge }}n {vdd})
Vwls  wl_sel 0 pwl(0 0 {{ t.wl_on }}n 0 {{ t.wl_on + t.wl_edge }}n {vwl} {{ t.wl_off }}n {vwl} {{ t.wl_off + t.wl_edge }}n 0)
Vwlu  wl_off 0 0
Vd    d    0 {dat*vdd}
Vdb   db   0 {(1-dat)*vdd}
Vset  setctl 0 pwl(0 1 {{ t.set_end }}n 1 {{ t.set_end + 0.01 }}n 0)
Vsqs  sqs  0 {qsel*vdd}
Vsqbs sqbs 0 {(1-qsel)*vdd}
Vsqu  squ  0 {qun*vdd}
Vsqbu sqbu 0 {(1-qun)*vdd}
.model swset sw vt=0.5 vh=0 ron=100 roff=1e13
.include column.sp
* static bench: one unselected cell of the drooped column (hold butterfly, Q or QB forced through {{ r_on }} ohm)
Vhc  hvddc 0 {vdd}
Vhbl hbl 0 0
Vhblb hblb 0 {vdd}
Vhwl hwl 0 0
{{ hold_inst }}
Vfq  fq  0 0
Rfq  fq  hq  {{ r_off }}
Vfqb fqb 0 0
Rfqb fqb hqb {{ r_off }}

.control
set noaskquit
set wr_vecnames
set wr_singlescale
setplot const
let thr = {{ ok_frac }}
echo "run kind a b c d e f" > {{ out }}
{% for r in runs %}
* ---- {{ corner }} {{ r.temp_c | num }} C, VDD {{ r.vdd | num }} V, {{ r.side }} side (run {{ r.idx }})
alterparam vdd={{ r.vdd | num }}
alterparam dat={{ r.dat }}
alterparam qsel={{ r.qsel }}
alterparam qun={{ r.qun }}
alterparam den=1
alterparam vwl={{ r.vdd | num }}
reset
option temp={{ r.temp_c | num }}
tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
{{ nominal(r) }}
* hold butterfly of an unselected cell at the lowest VDDCOL (its BL at the written level 0 V, BLB at VDD)
alter vhc dc=$vminv
alter vhbl dc={{ r.bl_hold | num }}
alter vhblb dc={{ r.blb_hold | num }}
alter rfq = {{ r_on }}
dc vfq 0 $vminv {{ hold_step | num }}
wrdata {{ r.hold_a }} v(hqb)
alter rfq = {{ r_off }}
alter rfqb = {{ r_on }}
dc vfqb 0 $vminv {{ hold_step | num }}
wrdata {{ r.hold_b }} v(hq)
alter rfqb = {{ r_off }}
setplot const
{{ bisect(r, 1) }}
alterparam den=0
{{ bisect(r, 2) }}
{% endfor %}
quit
.endc
.end
