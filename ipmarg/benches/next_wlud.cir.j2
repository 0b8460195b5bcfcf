* ipmarg drawn WL-underdrive bench ({{ view }}-layout): corner {{ corner }}
* The wl_driver_ud cell drives one word line across {{ n_cols }} real cells (wire RC a cell); the far-end cell
* (column {{ n_cols - 1 }}) is read: its BL/BLB are a column of {{ n_rows }} real cells with wire RC (the other
* {{ n_rows - 1 }} with WL = 0 store the complement), precharged by a bench switch (R_PRECHARGE) released before
* the WL edge; the row's other cells sit on bitlines held at VDD. WLB (decoder) and UDEN are bench sources.
* Per point: UDEN = {{ 0 }} (plain driver) and UDEN = 1 (underdrive), a read of Q = 0 each; then static benches of one
* cell at the measured far-end WL level: read butterfly, drooped read butterfly, Iread, WL-sweep write flip.
{{ mos_lib }}
.include cells.sp
.include row.sp
.option rshunt=1e12
Vdd   vdd  0 {{ vdd | num }}
Vdrv  vdrv 0 {{ vdd | num }}
Vvddc vddc 0 {{ vdd | num }}
Vss   vss  0 0
Vbl   vbl  0 {{ vdd | num }}
Vud   uden 0 0
* decoder output WLB (bench switches): low from t_wl until the sense-enable model fires (self-timed WL, the replica
* column's job: the latch 'sen' sets when |BL - BLB| reaches {{ droop_dv | num }} V, the largest swing at sense enable)
Vwlbh wlbh 0 {{ vdd | num }}
Vctlwl ctlwl 0 PWL(0 0 {{ t.wl }} 0 {{ t.wl + t.edge }} 1 {{ t.wl_off }} 1 {{ t.wl_off + t.edge }} 0)
Swlbon wlb 0 ctlwl sen swdrv
Swlboff wlb wlbh sen ctlwl swdrvn
.model swdrv sw vt=0.5 vh=0 ron=50 roff=1e12
.model swdrvn sw vt=-0.5 vh=0 ron=50 roff=1e12
Cwlb wlb 0 1f
Vsenh senh 0 1
Ssen1 sen senh blb_{{ n_rows }} bl_{{ n_rows }} swsen
Ssen2 sen senh bl_{{ n_rows }} blb_{{ n_rows }} swsen
Csen sen 0 1p
Rsen sen 0 1e12
.model swsen sw vt={{ droop_dv | num }} vh=0 ron=100 roff=1e14
{{ driver_inst }}
Vtphase tphase 0 PWL(0 -0.3 {{ t.set_end }} -0.3 {{ t.set_rise }} 0)
.model swset sw vt=0.15 vh=0 ron=10 roff=1e15
Vdq  dq  0 0
Vdqb dqb 0 {{ vdd | num }}
Voq  oq  0 {{ vdd | num }}
Voqb oqb 0 0
Vpre tpre 0 {{ vdd | num }}
Vprec prec 0 PWL(0 1 {{ t.rel }} 1 {{ t.rel + 1e-12 }} 0 {{ t.pre_on }} 0 {{ t.pre_on + 1e-12 }} 1)
Spbl bl_0 tpre prec 0 swpre
Spblb blb_0 tpre prec 0 swpre
.model swpre sw vt=0.5 vh=0 ron={{ r_pre }} roff=1e12

* ---------------- static bench (one cell, ideal sources at the measured WL level)
Vsvddc svddc 0 {{ vdd | num }}
Vsvss  svss  0 0
Vswl   swl   0 0
Vsbl   sbl   0 {{ vdd | num }}
Vsblb  sblb  0 {{ vdd | num }}
X0 sbl sblb swl svddc svss q qb {{ cell_name }}
Vfq  fq  0 0
Rfq  fq  q  {{ r_off }}
Vfqb fqb 0 0
Rfqb fqb qb {{ r_off }}
Vssq  ssq  0 0
Vssqb ssqb 0 {{ vdd | num }}
Sssq  q  ssq  0 swl swset
Sssqb qb ssqb 0 swl swset

.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for r in runs %}
option temp={{ r.temp_c | num }}
{% for m in r.modes %}
* ==== {{ corner }} {{ r.temp_c | num }} C, VDD {{ vdd | num }} V, UDEN = {{ m.uden }}
alter vud dc={{ (vdd * m.uden) | num }}
tran {{ t.step }} {{ t.stop }} 0 {{ t.max_step }}
wrdata {{ m.tran }} v(wlb) v({{ far_wl }}) v(bl_{{ n_rows }}) v(blb_{{ n_rows }}) v(q_acc) v(qb_acc) i(vdrv) i(vpre) i(vud) {{ probes }}
let vdiff = v(blb_{{ n_rows }}) - v(bl_{{ n_rows }})
* end-of-window levels first: they stay when the read never reaches 300 mV (read_window_ok = 0 in the analysis)
meas tran m_wl find v({{ far_wl }}) at={{ t.wl_off - 1e-11 }}
meas tran m_bl find v(bl_{{ n_rows }}) at={{ t.wl_off - 1e-11 }}
meas tran m_blb find v(blb_{{ n_rows }}) at={{ t.wl_off - 1e-11 }}
meas tran m_wl find v({{ far_wl }}) when vdiff={{ droop_dv | num }} cross=1
meas tran m_bl find v(bl_{{ n_rows }}) when vdiff={{ droop_dv | num }} cross=1
meas tran m_blb find v(blb_{{ n_rows }}) when vdiff={{ droop_dv | num }} cross=1
meas tran m_wld find v({{ far_wl }}) when vdiff={{ droop_dv | num }} cross=1
set swlv = "$&m_wl"
* settled WL level of this mode (DC: WLB held low)
alter vctlwl dc=1
dc vss 0 0 0.1
wrdata {{ m.lvl }} v({{ far_wl }}) v(wl_0)
alter vctlwl dc=0
set sbl = "$&m_bl"
set sblb = "$&m_blb"
* read butterfly, bitlines clamped at VDD, WL at the settled far-end level
alter vswl dc=$swlv
alter vsbl dc={{ vdd | num }}
alter vsblb dc={{ vdd | num }}
alter rfq = {{ r_on }}
dc vfq 0 {{ vdd | num }} {{ step | num }}
wrdata {{ m.rd_a }} v(qb) i(vfq) v(swl)
alter rfq = {{ r_off }}
alter rfqb = {{ r_on }}
dc vfqb 0 {{ vdd | num }} {{ step | num }}
wrdata {{ m.rd_b }} v(q) i(vfqb) v(swl)
alter rfqb = {{ r_off }}
* read butterfly at the drooped bitlines
alter vsbl dc=$sbl
alter vsblb dc=$sblb
alter rfq = {{ r_on }}
dc vfq 0 {{ vdd | num }} {{ step | num }}
wrdata {{ m.dr_a }} v(qb) i(vfq)
alter rfq = {{ r_off }}
alter rfqb = {{ r_on }}
dc vfqb 0 {{ vdd | num }} {{ step | num }}
wrdata {{ m.dr_b }} v(q) i(vfqb)
alter rfqb = {{ r_off }}
* Iread at the WL level: Q = 0 set while WL < -0.15 V, WL swept up to the level, BL held at VDD
alter vsbl dc={{ vdd | num }}
alter vsblb dc={{ vdd | num }}
alter vssq dc=0
alter vssqb dc={{ vdd | num }}
dc vswl -0.3 $swlv 0.005
wrdata {{ m.ir }} v(q) v(qb) i(vsbl)
{% if m.uden == 0 %}
* WL-sweep write flip (Q = 1 written through BL = 0; the same with QB): WM = VWL,max - VWL,flip
alter vssq dc={{ vdd | num }}
alter vssqb dc=0
alter vsbl dc=0
dc vswl -0.3 {{ (vdd + 0.4) | num }} 0.002
wrdata {{ m.wq }} v(q) v(qb)
alter vsbl dc={{ vdd | num }}
alter vssq dc=0
alter vssqb dc={{ vdd | num }}
alter vsblb dc=0
dc vswl -0.3 {{ (vdd + 0.4) | num }} 0.002
wrdata {{ m.wqb }} v(q) v(qb)
alter vsblb dc={{ vdd | num }}
{% endif %}
{% endfor %}
{% endfor %}
quit
.endc
.end
