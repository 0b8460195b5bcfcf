* ipmarg 8T read-port bench: {{ cell_name }} at corner {{ corner }} ({{ view }}), one deck for every temperature and supply.
* Probe-view port order: BL BLB WL RBL RWL VDDC VSS Q QB. Ideal sources, forcing resistors and the state setter are
* bench elements. The 6T-port figures (hold, write margin, DRV, leakage) come from ipmarg cell's own bench on the
* cell's 6T view; this deck measures what only the read port has:
*   disturb-free read butterflies (WL = 0, RWL = VDD, RBL precharged at VDD and discharged to 0 V),
*   read-stack current (selected cell, Q = 1, RBL held at VDD) and the selected '0' cell's current (Q = 0),
*   read-BL leakage of an unselected cell (RWL = 0, RBL at VDD) for Q = 1 and Q = 0.
{{ mos_lib }}
.include {{ cell_include }}

Vvddc vddc 0 {{ vdds[0] | num }}
Vvss  vss  0 0
Vwl   wl   0 0
Vrwl  rwl  0 0
Vbl   bl   0 {{ vdds[0] | num }}
Vblb  blb  0 {{ vdds[0] | num }}
Vrbl  rbl  0 {{ vdds[0] | num }}
X0 bl blb wl rbl rwl vddc vss q qb {{ cell_name }}
Vfq  fq  0 0
Rfq  fq  q  {{ r_off }}
Vfqb fqb 0 0
Rfqb fqb qb {{ r_off }}
* state setter: closed only while v(wl) < -0.15 V (a sweep of WL from -0.3 V to 0 sets the state, then opens)
Vsetq  sq  0 {{ vdds[0] | num }}
Vsetqb sqb 0 0
Ssetq  q  sq  0 wl swset
Ssetqb qb sqb 0 wl swset
.model swset sw vt=0.15 vh=0 ron=10 roff=1e15

.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for t in temps %}
option temp={{ t.temp_c | num }}
{% for v in t.supplies %}
* ---- {{ corner }} {{ t.temp_c | num }} C, VDD {{ v.vdd | num }} V
alter vvddc dc={{ v.vdd | num }}
alter vbl dc={{ v.vdd | num }}
alter vblb dc={{ v.vdd | num }}
alter vwl dc=0
alter vrwl dc={{ v.vdd | num }}
{% for rb, fa, fb in ((v.vdd, v.files.rd1_a, v.files.rd1_b), (0.0, v.files.rd0_a, v.files.rd0_b)) %}
* disturb-free read butterfly: WL = 0, RWL = VDD, RBL = {{ rb | num }} V
alter vrbl dc={{ rb | num }}
alter rfq = {{ r_on }}
dc vfq 0 {{ v.vdd | num }} {{ v.step | num }}
wrdata {{ fa }} v(qb) i(vfq)
alter rfq = {{ r_off }}
alter rfqb = {{ r_on }}
dc vfqb 0 {{ v.vdd | num }} {{ v.step | num }}
wrdata {{ fb }} v(q) i(vfqb)
alter rfqb = {{ r_off }}
{% endfor %}
alter vrbl dc={{ v.vdd | num }}
* read-stack current, selected cell (RWL = VDD, RBL held at VDD): Q = 1 (RPD on), then Q = 0 (RPD off)
alter vsetq dc={{ v.vdd | num }}
alter vsetqb dc=0
dc vwl -0.3 0 0.05
wrdata {{ v.files.sel_q1 }} v(q) v(qb) i(vrbl)
alter vsetq dc=0
alter vsetqb dc={{ v.vdd | num }}
dc vwl -0.3 0 0.05
wrdata {{ v.files.sel_q0 }} v(q) v(qb) i(vrbl)
* unselected cell (RWL = 0, RBL at VDD): read-BL leakage, Q = 1 (RPD on, RPG off) and Q = 0 (both off)
alter vrwl dc=0
alter vsetq dc={{ v.vdd | num }}
alter vsetqb dc=0
dc vwl -0.3 0 0.05
wrdata {{ v.files.uns_q1 }} v(q) v(qb) i(vrbl)
alter vsetq dc=0
alter vsetqb dc={{ v.vdd | num }}
dc vwl -0.3 0 0.05
wrdata {{ v.files.uns_q0 }} v(q) v(qb) i(vrbl)
{% endfor %}
{% endfor %}
quit
.endc
.end
