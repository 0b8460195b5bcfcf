* ipmarg sense-amplifier bench ({{ view }}-layout): MOS corner {{ corner }}
* The sense amplifier between two ideal bitline sources: BLB (or BL) at VDD, the other VDD - dv with dv = {{ (1e3 * dv) | num }} mV,
* the bottom of the spec window of the BL swing at sense enable (spec row bl_swing); SE (and SEI, the isolation
* gates, tied to it here) rises at {{ t.se_on }} ns.
* Output load: one inverter-sized capacitance per output ({{ (1e15 * c_out) | num }} fF). Sources and the load
* capacitors are bench elements.
{{ mos_lib }}
.include cells.sp
.param vdd={{ runs[0].vdd | num }} dbl=0 dblb={{ dv | num }}
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vbl  bl  0 {vdd-dbl}
Vblb blb 0 {vdd-dblb}
Vse  se  0 pwl(0 0 {{ t.se_on }}n 0 {{ t.se_on + t.edge }}n {vdd})
{{ sa_inst }}
Cout  out  0 {{ c_out | num }}
Coutb outb 0 {{ c_out | num }}

.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for r in runs %}
* ---- {{ corner }} {{ r.temp_c | num }} C, VDD {{ r.vdd | num }} V, {{ r.low }} low by {{ (1e3 * dv) | num }} mV
alterparam vdd={{ r.vdd | num }}
alterparam dbl={{ r.dbl | num }}
alterparam dblb={{ r.dblb | num }}
reset
option temp={{ r.temp_c | num }}
tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
wrdata {{ r.file }} v(se) v(out) v(outb)
{% endfor %}
quit
.endc
.end
