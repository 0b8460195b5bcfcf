* ipmarg setup/hold bench of the control's latches and cycle flop ({{ view }}-layout): corner {{ corner }}, VDD {{ vdd | num }} V
* The control (ctrl) and one data register (data_io), kit devices; the rest are bench elements: piecewise-linear
* sources, lumped loads (AQ {{ (1e15 * c_aq) | num }} fF, WLEN {{ (1e15 * c_wlen) | num }} fF, PCB {{ (1e15 * c_pcb) | num }} fF, WEN {{ (1e15 * c_wen) | num }} fF, LT/LE {{ (1e15 * c_bar) | num }} fF),
* and an ideal replica bitline (RBL falls while RWLB is low, SE when it is below 0.8 VDD; PCB low recharges it).
* Part 1 (CS = 0, no access): each clock cycle moves A0 and D (setup cycles: to the new value o ps before the edge;
* hold cycles: away from the captured value h ps after it); AQ0 and DW are sampled while CLK is high.
* Part 2 (reads): each cycle moves CS likewise; an access shows as PCB rising in that cycle.
{{ mos_lib }}
.include cells.sp
* (nets l_t, l_e: "lt"/"le" are operators in ngspice expressions)
.option rshunt=1e12
Vdd vdd 0 {{ vdd | num }}
Vss vss 0 0
{% for name, pwl in sources %}
V{{ name }} {{ name | lower }} 0 pwl({{ pwl }})
{% endfor %}
{{ ctrl_inst }}
{{ io_inst }}
{% for i in range(bits) %}
Caq{{ i }} aq{{ i }} 0 {{ c_aq | num }}
{% endfor %}
Cwlen wlen 0 {{ c_wlen | num }}
Cpcb pcb 0 {{ c_pcb | num }}
Cwen wen 0 {{ c_wen | num }}
Cdr droop 0 {{ c_wen | num }}
Cdrb droopb 0 {{ c_wen | num }}
Cboost boost 0 {{ c_wen | num }}
Clt l_t 0 {{ c_bar | num }}
Cle l_e 0 {{ c_bar | num }}
Crwlb rwlb 0 3f
* ideal replica: RBL discharged while RWLB is low, recharged while PCB is low; SE = RBL below 0.8 VDD (RC edge)
Crbl rbl 0 40f
Bdis rbl 0 I = {{ (80e-6 * vdd) | num }} * 0.5 * (1 - tanh((v(rwlb) - 0.5 * {{ vdd | num }}) / 0.05)) * v(rbl) / (abs(v(rbl)) + 0.05)
Bpre vdd rbl I = ({{ vdd | num }} - v(rbl)) / 2000 * 0.5 * (1 - tanh((v(pcb) - 0.5 * {{ vdd | num }}) / 0.05))
Bse se_i 0 V = {{ vdd | num }} * 0.5 * (1 - tanh((v(rbl) - 0.8 * {{ vdd | num }}) / 0.02))
Rse se_i se 1k
Cse se 0 {{ (tau_se / 1000) | num }}
.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for r in runs %}
* ---- {{ corner }} {{ r.temp_c | num }} C
reset
option temp={{ r.temp_c | num }}
tran {{ step }}n {{ stop | num }}n 0 {{ max_step }}n
wrdata {{ r.file }} v(clk) v(aq0) v(dw0) v(pcb) v(se) v(cs) v(wlen) v(rwlb) v(rbl) v(l_t) v(wen)
{% endfor %}
quit
.endc
.end
