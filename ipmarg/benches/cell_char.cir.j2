* ipmarg cell characterization bench: {{ cell_name }} at corner {{ corner }} ({{ view }})
* One deck for every temperature and supply of this corner. Ideal sources, forcing resistors and the
* state-setting switches below are bench elements, outside the cell's subcircuit.
* Probe-view port order: BL BLB WL VDDC VSS Q QB
{{ mos_lib }}
.include {{ cell_include }}

Vvddc vddc 0 {{ vdds[0] | num }}
Vvss  vss  0 0
Vwl   wl   0 0
Vbl   bl   0 {{ vdds[0] | num }}
Vblb  blb  0 {{ vdds[0] | num }}
X0 bl blb wl vddc vss q qb {{ cell_name }}

* Forcing of Q or QB for the butterfly/N-curve: a source behind a resistor switched by 'alter'
* between {{ r_on }} (forced) and {{ r_off }} (free).
Vfq  fq  0 0
Rfq  fq  q  {{ r_off }}
Vfqb fqb 0 0
Rfqb fqb qb {{ r_off }}

* State setter: closed only while v(wl) < -0.15 V. Sweeps that need a known state start WL at -0.3 V,
* set the state, and carry it by DC continuation once the switch opens.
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
* hold butterfly (WL = 0, BL = BLB = VDD)
alter vwl dc=0
alter rfq = {{ r_on }}
dc vfq 0 {{ v.vdd | num }} {{ v.step | num }}
wrdata {{ v.files.hold_a }} v(qb) i(vfq)
alter rfq = {{ r_off }}
alter rfqb = {{ r_on }}
dc vfqb 0 {{ v.vdd | num }} {{ v.step | num }}
wrdata {{ v.files.hold_b }} v(q) i(vfqb)
alter rfqb = {{ r_off }}
* read butterfly and N-curves (WL = BL = BLB = VDD)
alter vwl dc={{ v.vdd | num }}
alter rfq = {{ r_on }}
dc vfq 0 {{ v.vdd | num }} {{ v.step | num }}
wrdata {{ v.files.read_a }} v(qb) i(vfq)
alter rfq = {{ r_off }}
alter rfqb = {{ r_on }}
dc vfqb 0 {{ v.vdd | num }} {{ v.step | num }}
wrdata {{ v.files.read_b }} v(q) i(vfqb)
alter rfqb = {{ r_off }}
* WL-sweep write margin, state Q=1 written to 0 through BL = {{ write_bl_low | num }} V
alter vsetq dc={{ v.vdd | num }}
alter vsetqb dc=0
alter vbl dc={{ write_bl_low | num }}
dc vwl -0.3 {{ v.wl_max | num }} {{ v.wl_step | num }}
wrdata {{ v.files.write_q }} v(q) v(qb)
alter vbl dc={{ v.vdd | num }}
* WL-sweep write margin, state QB=1 written to 0 through BLB = {{ write_bl_low | num }} V
alter vsetq dc=0
alter vsetqb dc={{ v.vdd | num }}
alter vblb dc={{ write_bl_low | num }}
dc vwl -0.3 {{ v.wl_max | num }} {{ v.wl_step | num }}
wrdata {{ v.files.write_qb }} v(q) v(qb)
alter vblb dc={{ v.vdd | num }}
* Iread: state Q=0, WL raised to VDD, BL held at VDD (read current flows out of BL into the cell)
alter vsetq dc=0
alter vsetqb dc={{ v.vdd | num }}
dc vwl -0.3 {{ v.vdd | num }} 0.01
wrdata {{ v.files.iread }} v(q) v(qb) i(vbl) i(vblb)
* standby leakage at this supply: WL = 0, BL = BLB = VDD, both states
dc vwl -0.3 0 0.05
wrdata {{ v.files.leak_q0 }} v(q) v(qb) i(vvddc) i(vbl) i(vblb)
alter vsetq dc={{ v.vdd | num }}
alter vsetqb dc=0
dc vwl -0.3 0 0.05
wrdata {{ v.files.leak_q1 }} v(q) v(qb) i(vvddc) i(vbl) i(vblb)
{% endfor %}
{% if with_retention %}
* ---- {{ corner }} {{ t.temp_c | num }} C: leakage in active standby (VDDc = BL = BLB = 1.2 V) and in
* retention (sleep: VDDc lowered, precharge off, BL = BLB = VDDc as the drawn bl_sleep clamps hold them), WL = 0
alter vwl dc=0
{% for r in t.retention %}
alter vvddc dc={{ r.vddc | num }}
alter vbl dc={{ r.vbl | num }}
alter vblb dc={{ r.vbl | num }}
alter vsetq dc=0
alter vsetqb dc={{ r.vddc | num }}
dc vwl -0.3 0 0.05
wrdata {{ r.file_q0 }} v(q) v(qb) i(vvddc) i(vbl) i(vblb)
alter vsetq dc={{ r.vddc | num }}
alter vsetqb dc=0
dc vwl -0.3 0 0.05
wrdata {{ r.file_q1 }} v(q) v(qb) i(vvddc) i(vbl) i(vblb)
{% endfor %}
alter vbl dc=0
alter vblb dc=0
* DRV (WL = 0, BL = BLB = 0 V: the off pass gates leak the stored high node toward the bitlines; in the drawn sleep
* state, BL = BLB = VDDc, they leak into the low node instead; the array bench checks that state): hold butterflies at every VDDc of the grid (nested sweep; points above VDDc are discarded)
alter rfq = {{ r_on }}
dc vfq 0 {{ drv.vmax | num }} {{ drv.vstep | num }} vvddc {{ drv.dmin | num }} {{ drv.vmax | num }} {{ drv.dstep | num }}
wrdata {{ t.drv_a }} v(qb) v(vddc)
alter rfq = {{ r_off }}
alter rfqb = {{ r_on }}
dc vfqb 0 {{ drv.vmax | num }} {{ drv.vstep | num }} vvddc {{ drv.dmin | num }} {{ drv.vmax | num }} {{ drv.dstep | num }}
wrdata {{ t.drv_b }} v(q) v(vddc)
alter rfqb = {{ r_off }}
{% endif %}
{% endfor %}
quit
.endc
.end
