* ipmarg retention bench: VDDc header + retention clamp behind a {{ n }}x{{ n }} array ({{ view }}-layout): MOS corner {{ corner }}, VDD {{ vdd | num }} V
* array.sp: {{ n * n }} bitcell instances (no multipliers), the bitline RC of each column, and at each column's foot
* the precharge cell and the bitline sleep clamp (ipmarg/periph/retention_array.py).
{% if c_rail > 0 %}
* VDDC rail wire: {{ (1e15 * c_rail) | num }} fF (pre-layout estimate, ipmarg/bitline.py); the extracted cells carry their own.
{% endif %}
* Sleep: SLEEP = VDD (header off, bitlines clamped to VDDC by bl_sleep), PCB = VDD (precharge off), every WL = 0.
* Active: SLEEP = 0, PCB = 0 (bitlines precharged to VDD), every WL = 0.
* Sources, the write-driver stand-in switches and the rail capacitor are bench elements.
{{ mos_lib }}
.include cells.sp
.include array.sp
* 10 POhm from every node to ground (0.05 fA at 0.5 V: nothing against the pA leakages measured here): the
* extracted PMOS-only cells (precharge) carry their substrate as a node of
* their own with capacitance only; it gets a DC path
.option rshunt=1e16
.param vdd={{ vdd | num }}
* The DC operating points use each source's dc value (sleep: SLEEP = PCB = VDD; active: both 0, set by 'alter'),
* so one circuit serves all three analyses without a reset. The transient starts asleep (the pwl's value at 0),
* wakes at {{ t.wake }} ns (SLEEP and PCB fall together: PCB = PCB_logic OR SLEEP), then writes row 0.
Vdd   vdd 0 {vdd}
Vss   vss 0 0
Vsl   sleep 0 dc {vdd} pwl(0 {vdd} {{ t.wake }}n {vdd} {{ t.wake + t.edge }}n 0)
Vpcb  pcb 0 dc {vdd} pwl(0 {vdd} {{ t.wake }}n {vdd} {{ t.wake + t.edge }}n 0 {{ t.wbl }}n 0 {{ t.wbl + t.edge }}n {vdd} {{ t.pre_back }}n {vdd} {{ t.pre_back + t.edge }}n 0)
Vwen  wen 0 dc 0 pwl(0 0 {{ t.wbl }}n 0 {{ t.wbl + t.edge }}n {vdd} {{ t.wl_off + t.edge }}n {vdd} {{ t.wl_off + 2 * t.edge }}n 0)
Vwl0  wl0 0 dc 0 pwl(0 0 {{ t.wl_on }}n 0 {{ t.wl_on + t.edge }}n {vdd} {{ t.wl_off }}n {vdd} {{ t.wl_off + t.edge }}n 0)
Vwloff wloff 0 0
* state setters (array.sp): closed for the first points of each DC sweep and until {{ t.set_end }} ns of the transient
Vset  vset 0 dc 0 pwl(0 1 {{ t.set_end }}n 1 {{ t.set_end + 0.01 }}n 0)
.model swwr sw vt={{ (vdd / 2) | num }} vh=0 ron={{ r_write | num }} roff=1e12
{{ header_inst }}
{% if c_rail > 0 %}
Crail vddc 0 {{ c_rail | num }}
{% endif %}
{{ nodeset }}

.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for temp in temps %}
* ---- {{ corner }} {{ temp | num }} C
* sleep: DC equilibrium of the clamp against the array, bitlines at VDDC
alter vsl dc={{ vdd | num }}
alter vpcb dc={{ vdd | num }}
option temp={{ temp | num }}
dc vset 1 0 -1
let vret = v(vddc)
let vbl = v(bl0_16)
wrdata {{ files[temp].sleep }} vret vbl i(vdd) i(vsl) i(vpcb) i(vwen) i(vwl0) i(vwloff) {{ qs }}
* active standby at VDD: header on, bitlines precharged, WL = 0
alter vsl dc=0
alter vpcb dc=0
dc vset 1 0 -1
let vact = v(vddc)
wrdata {{ files[temp].active }} vact i(vdd) i(vsl) i(vpcb) i(vwen) i(vwl0) i(vwloff) {{ qs }}
* asleep -> wake at {{ t.wake }} ns -> row 0 written (BL of every column to 0, WL pulse {{ t.wl_on }}..{{ t.wl_off }} ns)
tran {{ t.out_step }}n {{ t.stop }}n 0 {{ t.max_step }}n
wrdata {{ files[temp].tran }} v(sleep) v(pcb) v(vddc) {% for c in range(n) %}v(bl{{ c }}_{{ n }}) v(blb{{ c }}_{{ n }}) {% endfor %}v(q0_0) v(qb0_0)
* every storage node on the tran's {{ t.out_step }} ns grid: the last sample is the state after the write
linearize {{ qs }}
wrdata {{ files[temp].fin }} {{ qs }}
{% endfor %}
quit
.endc
.end
