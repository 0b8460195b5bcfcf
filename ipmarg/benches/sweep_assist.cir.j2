* ipmarg sweep bench: assist {{ assist.name }} ({{ assist.kind }}, moves {{ assist.terminal }}) on {{ cell_name }}
* corner {{ corner }} ({{ view }}). One deck for every temperature and bias point of this (assist, corner).
* Two benches share the deck, each with its own instance of the probe-view cell (ports BL BLB WL VDDC VSS Q QB):
*   X0  static bench: ideal terminal sources, forcing resistors for butterflies, state setter (as cell_char)
*   X1  transient bench: bitlines and word line loaded like a {{ load_desc }};
*       driven by ideal sources behind switches and resistors (precharge, write driver, WL driver)
* Everything except the cells and the kit devices of the array load is a bench element.
{{ mos_lib }}
.include {{ cell_include }}

* ---------------- static bench
Vvddc vddc 0 {{ vdd | num }}
Vvss  vss  0 0
Vwl   wl   0 0
Vbl   bl   0 {{ vdd | num }}
Vblb  blb  0 {{ vdd | num }}
X0 bl blb wl vddc vss q qb {{ cell_name }}
Vfq  fq  0 0
Rfq  fq  q  {{ r_off }}
Vfqb fqb 0 0
Rfqb fqb qb {{ r_off }}
* state setter: closed only while v(wl) < -0.15 V
Vsetq  sq  0 {{ vdd | num }}
Vsetqb sqb 0 0
Ssetq  q  sq  0 wl swset
Ssetqb qb sqb 0 wl swset
.model swset sw vt=0.15 vh=0 ron=10 roff=1e15

* ---------------- transient bench
Vtvddc tvddc 0 {{ vdd | num }}
Vtvss  tvss  0 0
X1 tbl tblb twl tvddc tvss tq tqb {{ cell_name }}
* unselected / half-selected cells' stored levels (other rows and columns are not assisted)
Vthi thi 0 {{ vdd | num }}
Vtlo tlo 0 0
{{ load_lines }}
* phase: -0.3 V (state setter closed) then 0 V before anything else moves
Vtphase tphase 0 PWL(0 -0.3 {{ t.set_end }} -0.3 {{ t.set_rise }} 0)
Stsetq  tq  tsq  0 tphase swset
Stsetqb tqb tsqb 0 tphase swset
Vtsetq  tsq  0 {{ vdd | num }}
Vtsetqb tsqb 0 0
* word-line driver: pulls WL to the phase node, then (at t_wl) up to the WL high level, through R_WL_DRIVER
Vtwlh twlh 0 {{ vdd | num }}
Vctlwl ctlwl 0 PULSE(0 1 {{ t.wl }} 1p 1p 1u 2u)
Stwlup twl twlh ctlwl 0 swdrv
Stwldn twl tphase 0 ctlwl swdrvn
.model swdrv sw vt=0.5 vh=0 ron={{ r_wl }} roff=1e12
.model swdrvn sw vt=-0.5 vh=0 ron={{ r_wl }} roff=1e12
* precharge: on until t_rel; a hold offset of 2 V keeps it on for the whole run (the written-'1' bitline)
Vtpre tpre 0 {{ vdd | num }}
Vprep prep 0 PULSE(1 0 {{ t.rel }} 1p 1p 1u 2u)
Vholdbl ctlpbl prep 0
Vholdblb ctlpblb prep 0
Stpbl tbl tpre ctlpbl 0 swpre
Stpblb tblb tpre ctlpblb 0 swpre
.model swpre sw vt=0.5 vh=0 ron={{ r_pre }} roff=1e12
* write driver: pulls the enabled bitline to the BL low level from t_wl on (enable offset 0 V; -2 V = off)
Vtwdl twdl 0 0
Vwdp wdp 0 PULSE(0 1 {{ t.wl }} 1p 1p 1u 2u)
Venbl ctlwdbl wdp -2
Venblb ctlwdblb wdp -2
Stwdbl tbl twdl ctlwdbl 0 swwd
Stwdblb tblb twdl ctlwdblb 0 swwd
.model swwd sw vt=0.5 vh=0 ron={{ r_wd }} roff=1e12

{% macro rails(v) %}
alter vvddc dc={{ v.vddc | num }}
alter vvss dc={{ v.vssc | num }}
{% endmacro %}
{% macro butterfly(v, fa, fb, cols) %}
alter rfq = {{ r_on }}
dc vfq {{ v.vssc | num }} {{ v.vddc | num }} {{ ((v.vddc - v.vssc) / 300) | num }}
wrdata {{ fa }} v(qb) i(vfq) {{ cols }}
alter rfq = {{ r_off }}
alter rfqb = {{ r_on }}
dc vfqb {{ v.vssc | num }} {{ v.vddc | num }} {{ ((v.vddc - v.vssc) / 300) | num }}
wrdata {{ fb }} v(q) i(vfqb) {{ cols }}
alter rfqb = {{ r_off }}
{% endmacro %}
{% macro tran_rails(v, q_high) %}
alter vtvddc dc={{ v.vddc | num }}
alter vtvss dc={{ v.vssc | num }}
alter vtwlh dc={{ v.wl_high | num }}
alter vtsetq dc={{ (v.vddc if q_high else v.vssc) | num }}
alter vtsetqb dc={{ (v.vssc if q_high else v.vddc) | num }}
{% endmacro %}
.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for tg in temps %}
option temp={{ tg.temp_c | num }}
{% for p in tg.points %}
* ==== point {{ p.key }}: {{ assist.name }} bias {{ p.bias | num }} V, {{ corner }} {{ tg.temp_c | num }} C
* terminals: VDDC={{ p.lv.vddc | num }} VSSC={{ p.lv.vssc | num }} WL={{ p.lv.wl_high | num }} BL_LOW={{ p.lv.bl_low | num }} BL_PRE={{ p.lv.bl_pre | num }}
{% if assist.kind == "read" %}
* -- read butterfly, bitlines clamped at the precharge level
{{ rails(p.lv) }}alter vwl dc={{ p.lv.wl_high | num }}
alter vbl dc={{ p.lv.bl_pre | num }}
alter vblb dc={{ p.lv.bl_pre | num }}
{{ butterfly(p.lv, p.f.read_a, p.f.read_b, "") }}* -- Iread: Q = 0 set while WL < -0.15 V, WL raised to its high level, BL held at the precharge level
alter vsetq dc={{ p.lv.vssc | num }}
alter vsetqb dc={{ p.lv.vddc | num }}
dc vwl -0.3 {{ p.lv.wl_high | num }} 0.01
wrdata {{ p.f.iread }} v(q) v(qb) i(vbl) i(vblb)
{% for s in p.reads %}
* -- read transient, stored Q = {{ s.q }}: bitlines precharged then floating on the array load, WL pulsed
{{ tran_rails(p.lv, s.q == 1) }}alter vholdbl dc=0
alter vholdblb dc=0
alter venbl dc=-2
alter venblb dc=-2
tran {{ t.step }} {{ t.stop_read }} 0 {{ t.max_step }}
wrdata {{ s.tran }} v(twl) v(tbl) v(tblb) v(tq) v(tqb)
* bitline levels when the differential reaches {{ droop_dv | num }} V (largest swing at sense enable); the static bench takes them
alter vbl dc={{ p.lv.bl_pre | num }}
alter vblb dc={{ p.lv.bl_pre | num }}
let vdiff = {{ s.diff }}
meas tran s_bl find v(tbl) when vdiff={{ droop_dv | num }} cross=1
meas tran s_blb find v(tblb) when vdiff={{ droop_dv | num }} cross=1
set sbl = "$&s_bl"
set sblb = "$&s_blb"
alter vbl dc=$sbl
alter vblb dc=$sblb
* -- read butterfly at those bitline levels (WL at its high level)
{{ butterfly(p.lv, s.droop_a, s.droop_b, "v(bl) v(blb) v(wl)") }}{% endfor %}
{% else %}
* -- WL-sweep write margin: Q = 1 written to 0 through BL at the BL low level
{{ rails(p.lv) }}alter vsetq dc={{ p.lv.vddc | num }}
alter vsetqb dc={{ p.lv.vssc | num }}
alter vbl dc={{ p.lv.bl_low | num }}
alter vblb dc={{ p.lv.bl_pre | num }}
dc vwl -0.3 {{ wl_sweep_max | num }} {{ wl_sweep_step | num }}
wrdata {{ p.f.write_q }} v(q) v(qb)
* -- WL-sweep write margin: QB = 1 written to 0 through BLB
alter vsetq dc={{ p.lv.vssc | num }}
alter vsetqb dc={{ p.lv.vddc | num }}
alter vbl dc={{ p.lv.bl_pre | num }}
alter vblb dc={{ p.lv.bl_low | num }}
dc vwl -0.3 {{ wl_sweep_max | num }} {{ wl_sweep_step | num }}
wrdata {{ p.f.write_qb }} v(q) v(qb)
* -- half-selected cell on the asserted WL (other column, bitlines precharged): read butterfly
{{ rails(p.hs) }}alter vwl dc={{ p.hs.wl_high | num }}
alter vbl dc={{ p.hs.bl_pre | num }}
alter vblb dc={{ p.hs.bl_pre | num }}
{{ butterfly(p.hs, p.f.hs_a, p.f.hs_b, "") }}* -- unselected cell of the written column (WL = 0, BL at the BL low level): hold butterfly
{{ rails(p.col) }}alter vwl dc=0
alter vbl dc={{ p.col.bl_low | num }}
alter vblb dc={{ p.col.bl_pre | num }}
{{ butterfly(p.col, p.f.col_a, p.f.col_b, "") }}{% for s in p.writes %}
* -- write transient, Q = {{ s.q_from }} written to {{ 1 - s.q_from }}: write driver pulls {{ s.low }} to the BL low level, WL pulsed
{{ tran_rails(p.lv, s.q_from == 1) }}alter vtwdl dc={{ p.lv.bl_low | num }}
alter vholdbl dc={{ 0 if s.low == "BL" else 2 }}
alter vholdblb dc={{ 0 if s.low == "BLB" else 2 }}
alter venbl dc={{ 0 if s.low == "BL" else -2 }}
alter venblb dc={{ 0 if s.low == "BLB" else -2 }}
tran {{ t.step }} {{ t.stop }} 0 {{ t.max_step }}
wrdata {{ s.tran }} v(twl) v(tbl) v(tblb) v(tq) v(tqb)
{% endfor %}
{% endif %}
{% endfor %}
{% endfor %}
quit
.endc
.end
