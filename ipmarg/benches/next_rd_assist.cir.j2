* ipmarg drawn VDDc/VSSc read-assist bench ({{ view }}-layout): corner {{ corner }}
* One column of {{ n_rows }} real cells (bitcell probe view) on BL/BLB with wire RC; the cells' VDDC and VSS ports on
* the column rails VDDC/VSSC (Metal2 wire R and C a cell), driven by the rd_assist cell at the rails' far end
* from the accessed cell (row {{ n_rows - 1 }}, also the far end of the bitline from the precharge): the worst cell.
* The cells' NMOS bodies are their VSS port (the drawn cell ties them in every cell): VSSC moves the array's
* p-well, which the kit's isolbox (nBuLay + NWell ring at VDD) isolates from the substrate; this column's share of
* the array's isolbox (1/{{ n_cols }}) loads VSSC. Precharge, WL driver and the RA/RAB control are bench sources
* behind switches/resistors as in ipmarg sweep (R_PRECHARGE, R_WL_DRIVER).
* Timeline: state set until {{ t.set_rise }} s; RA rises at {{ t.ra }} s; precharge released at {{ t.rel }} s; WL up at
* {{ t.wl }} s, down when |dBL| = {{ droop_dv | num }} V (self-timed; at {{ t.wl_off }} s at the latest); precharge on again at {{ t.pre_on }} s; RA falls at {{ t.ra_off }} s.
{{ mos_lib }}
.lib cornerDIO.lib dio_tt
.include cells.sp
.include column.sp

* ---------------- supplies (VDDH = VDD + b/2, VSSL = -b/2 at each bias point b)
Vvdd  vdd  0 {{ vdd | num }}
Vvddh vddh 0 {{ vdd | num }}
Vvssl vssl 0 0
* stored data (set while the phase node is below -0.15 V): accessed cell dq/dqb, the others oq/oqb
Vdq  dq  0 0
Vdqb dqb 0 {{ vdd | num }}
Voq  oq  0 {{ vdd | num }}
Voqb oqb 0 0
* RA / RAB (control, bench sources; 50 ps edges)
Vra  ra  0 PWL(0 0 {{ t.ra }} 0 {{ t.ra + t.edge }} {{ vdd | num }} {{ t.ra_off }} {{ vdd | num }} {{ t.ra_off + t.edge }} 0)
Vrab rab 0 PWL(0 {{ vdd | num }} {{ t.ra }} {{ vdd | num }} {{ t.ra + t.edge }} 0 {{ t.ra_off }} 0 {{ t.ra_off + t.edge }} {{ vdd | num }})
{{ assist_inst }}
* isolated p-well share of this column (kit isolbox: isosub NWell bn)
Xiso vssc_{{ n_rows // 2 }} vdd 0 isolbox w={{ iso_w_um }}u l={{ iso_l_um }}u mf={{ iso_mf }}
* phase: -0.3 V (state setters closed) then 0 V
Vtphase tphase 0 PWL(0 -0.3 {{ t.set_end }} -0.3 {{ t.set_rise }} 0)
.model swset sw vt=0.15 vh=0 ron=10 roff=1e15
* precharge (bench): on until t_rel and again from t_pre_on
Vpre tpre 0 {{ vdd | num }}
Vprec prec 0 PWL(0 1 {{ t.rel }} 1 {{ t.rel + 1e-12 }} 0 {{ t.pre_on }} 0 {{ t.pre_on + 1e-12 }} 1)
Spbl bl_0 tpre prec 0 swpre
Spblb blb_0 tpre prec 0 swpre
.model swpre sw vt=0.5 vh=0 ron={{ r_pre }} roff=1e12
* sense-enable model (the replica column's job): the latch 'sen' sets when |BL - BLB| at the accessed cell reaches
* {{ droop_dv | num }} V (the largest BL swing at sense enable, spec row bl_swing); the WL is self-timed off by it
Vsenh senh 0 1
Ssen1 sen senh blb_{{ n_rows }} bl_{{ n_rows }} swsen
Ssen2 sen senh bl_{{ n_rows }} blb_{{ n_rows }} swsen
Csen sen 0 1p
Rsen sen 0 1e12
.model swsen sw vt={{ droop_dv | num }} vh=0 ron=100 roff=1e14
* WL driver (bench) of the accessed row: WL high from t_wl until sense (or t_wl_off) through R_WL_DRIVER
Vwlh twlh 0 {{ vdd | num }}
Vctlwl ctlwl 0 PWL(0 0 {{ t.wl }} 0 {{ t.wl + 1e-12 }} 1 {{ t.wl_off }} 1 {{ t.wl_off + 1e-12 }} 0)
Swlup wlacc twlh ctlwl sen swdrv
Swldn wlacc 0 sen ctlwl swdrvn
.model swdrv sw vt=0.5 vh=0 ron={{ r_wl }} roff=1e12
.model swdrvn sw vt=-0.5 vh=0 ron={{ r_wl }} roff=1e12

* ---------------- static bench (one cell, ideal terminal sources at the levels the transient reached)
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
{% for tg in temps %}
option temp={{ tg.temp_c | num }}
{% for p in tg.points %}
* ==== point {{ p.key }}: bias {{ p.bias | num }} V (VDDH {{ p.vddh | num }} V, VSSL {{ p.vssl | num }} V), {{ corner }} {{ tg.temp_c | num }} C
alter vvddh dc={{ p.vddh | num }}
alter vvssl dc={{ p.vssl | num }}
* standby (t = 0 of the transient: RA = 0, WL = 0, precharge on): the rails' currents, the assist cell's leakage
op
wrdata {{ p.leak }} i(vvddh) i(vvssl) i(vvdd) i(vpre)
{% for s in p.reads %}
* -- read transient, accessed cell stores Q = {{ s.q }} (the other {{ n_rows - 1 }} cells store Q = {{ 1 - s.q }})
alter vdq dc={{ (vdd if s.q == 1 else 0) | num }}
alter vdqb dc={{ (0 if s.q == 1 else vdd) | num }}
alter voq dc={{ (0 if s.q == 1 else vdd) | num }}
alter voqb dc={{ (vdd if s.q == 1 else 0) | num }}
tran {{ t.step }} {{ t.stop }} 0 {{ t.max_step }}
wrdata {{ s.tran }} v(wlacc) v(bl_{{ n_rows }}) v(blb_{{ n_rows }}) v(q_{{ acc }}) v(qb_{{ acc }}) v(vddc_{{ n_rows }}) v(vssc_{{ n_rows }}) v(vddc_0) v(vssc_0) v(ra) i(vvdd) i(vvddh) i(vvssl) i(vpre) i(vwlh) {{ unacc_probes }}
let vdiff = {{ s.diff }}
* levels at the end of the WL window first: they stay when the read never reaches the 300 mV point (a failed meas
* leaves the vector as it was); the analysis flags such a read (read_window_ok = 0)
meas tran m_bl find v(bl_{{ n_rows }}) at={{ t.wl_off - 1e-11 }}
meas tran m_blb find v(blb_{{ n_rows }}) at={{ t.wl_off - 1e-11 }}
meas tran m_vd find v(vddc_{{ n_rows }}) at={{ t.wl_off - 1e-11 }}
meas tran m_vs find v(vssc_{{ n_rows }}) at={{ t.wl_off - 1e-11 }}
meas tran m_bl find v(bl_{{ n_rows }}) when vdiff={{ droop_dv | num }} cross=1
meas tran m_blb find v(blb_{{ n_rows }}) when vdiff={{ droop_dv | num }} cross=1
meas tran m_vd find v(vddc_{{ n_rows }}) when vdiff={{ droop_dv | num }} cross=1
meas tran m_vs find v(vssc_{{ n_rows }}) when vdiff={{ droop_dv | num }} cross=1
set sbl = "$&m_bl"
set sblb = "$&m_blb"
set svd = "$&m_vd"
set svs = "$&m_vs"
alter vsvddc dc=$svd
alter vsvss dc=$svs
* static: read butterfly, bitlines clamped at VDD, rails at the reached levels
alter vswl dc={{ vdd | num }}
alter vsbl dc={{ vdd | num }}
alter vsblb dc={{ vdd | num }}
alter rfq = {{ r_on }}
dc vfq $svs $svd {{ step | num }}
wrdata {{ s.rd_a }} v(qb) i(vfq) v(svddc) v(svss)
alter rfq = {{ r_off }}
alter rfqb = {{ r_on }}
dc vfqb $svs $svd {{ step | num }}
wrdata {{ s.rd_b }} v(q) i(vfqb) v(svddc) v(svss)
alter rfqb = {{ r_off }}
* static: read butterfly at the drooped bitline levels
alter vsbl dc=$sbl
alter vsblb dc=$sblb
alter rfq = {{ r_on }}
dc vfq $svs $svd {{ step | num }}
wrdata {{ s.dr_a }} v(qb) i(vfq) v(sbl) v(sblb)
alter rfq = {{ r_off }}
alter rfqb = {{ r_on }}
dc vfqb $svs $svd {{ step | num }}
wrdata {{ s.dr_b }} v(q) i(vfqb) v(sbl) v(sblb)
alter rfqb = {{ r_off }}
* static: hold butterfly of an unaccessed cell of the column (WL = 0) on the drooped bitlines and the same rails
alter vswl dc=0
alter rfq = {{ r_on }}
dc vfq $svs $svd {{ step | num }}
wrdata {{ s.hs_a }} v(qb) i(vfq)
alter rfq = {{ r_off }}
alter rfqb = {{ r_on }}
dc vfqb $svs $svd {{ step | num }}
wrdata {{ s.hs_b }} v(q) i(vfqb)
alter rfqb = {{ r_off }}
{% if s.q == 0 %}
* static: Iread at the reached rails (Q = 0 set while WL < -0.15 V, WL to VDD, BL held at VDD)
alter vsbl dc={{ vdd | num }}
alter vsblb dc={{ vdd | num }}
alter vssq dc=$svs
alter vssqb dc=$svd
dc vswl -0.3 {{ vdd | num }} 0.01
wrdata {{ s.ir }} v(q) v(qb) i(vsbl)
{% endif %}
{% endfor %}
{% endfor %}
{% endfor %}
quit
.endc
.end
