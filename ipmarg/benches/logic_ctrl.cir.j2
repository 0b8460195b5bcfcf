* ipmarg control + row decoder + data registers bench ({{ view }}-layout): corner {{ corner }}, VDD {{ vdd | num }} V
* The control (ctrl), the row decoder with its word-line drivers and {{ cols }} data registers (data_io), all
* kit devices; everything else is a bench element:
*   stimulus: CLK (period {{ period | num }} ns, high half), CS, WE, SLEEP, A<i>, D<c> as piecewise-linear sources;
*   word lines: each WL pin loaded by R {{ r_wl | num }} ohm + C {{ (1e15 * c_wl) | num }} fF (a 16-cell row, far end probed);
*   replica column: its own word-line driver (the wl_driver cell) on RWLB, a replica bitline RBL of
*     {{ (1e15 * c_rbl) | num }} fF discharged by {{ (1e6 * i_rbl) | num }} uA x VDD/1V while RWL is high and recharged while PCB is low, SE an
*     ideal comparator at 0.8 VDD with a {{ (1e12 * tau_se) | num }} ps edge;
*   sense amplifiers (columns 1..): column c's OUT = dsa<c> (the data the bench stores for that read), OUTB its
*     complement, once SE, delayed by a
*     {{ (1e12 * tau_sa) | num }} ps RC (the sense amplifier's resolve time), is high; 0 while SE is low;
*   lumped loads: PCB {{ (1e15 * c_pcb) | num }} fF, WEN {{ (1e15 * c_wen) | num }} fF, DW/DWB {{ (1e15 * c_dw) | num }} fF, Q {{ (1e15 * c_q) | num }} fF, DROOP {{ (1e15 * c_droop) | num }} fF, DROOPB {{ (1e15 * c_droopb) | num }} fF, BOOST {{ (1e15 * c_boost) | num }} fF,
*   latch-enable wires {{ (1e15 * c_bar) | num }} fF.
{{ mos_lib }}
.include cells.sp
* (nets l_t, l_e: "lt"/"le" are operators in ngspice expressions)
* 1 TOhm from every node to ground: the replica bitline floats in sleep (precharge off, RWL low)
.option rshunt=1e12
Vdd vdd 0 {{ vdd | num }}
Vss vss 0 0
{% for name, pwl in sources %}
V{{ name }} {{ name | lower }} 0 pwl({{ pwl }})
{% endfor %}
{{ ctrl_inst }}
{{ dec_inst }}
{% for line in io_insts %}
{{ line }}
{% endfor %}
{{ rwl_inst }}
* column 0: a real sense amplifier on ideal bitlines 100 mV apart (the bottom of the BL-swing window), the side
* that is low given by the bench's read data dsa0
{{ sa_inst }}
* (each behavioural source drives its node through 100 ohm: an ideal source straight onto gates and wiring made
* ngspice abort, "timestep too small" on the source's branch current, at ss and ff 0.9 V)
Bbl0 bl0_i 0 V = {{ vdd | num }} - 0.1 * (1 - v(dsa0) / {{ vdd | num }})
Rbl0 bl0_i bl0 100
Bblb0 blb0_i 0 V = {{ vdd | num }} - 0.1 * v(dsa0) / {{ vdd | num }}
Rblb0 blb0_i blb0 100
* loads
{% for r in range(rows) %}
Rwl{{ r }} wl{{ r }} wlf{{ r }} {{ r_wl | num }}
Cwl{{ r }} wlf{{ r }} 0 {{ c_wl | num }}
{% endfor %}
Cpcb pcb 0 {{ c_pcb | num }}
Cwen wen 0 {{ c_wen | num }}
Crwl rwl 0 {{ c_rwl | num }}
Cdr droop 0 {{ c_droop | num }}
Cdrb droopb 0 {{ c_droopb | num }}
Cboost boost 0 {{ c_boost | num }}
{% for n in ("l_t", "l_e") %}
Cb{{ n }} {{ n }} 0 {{ c_bar | num }}
{% endfor %}
{% for c in range(cols) %}
Cdw{{ c }} dw{{ c }} 0 {{ c_dw | num }}
Cdwb{{ c }} dwb{{ c }} 0 {{ c_dw | num }}
Cq{{ c }} q{{ c }} 0 {{ c_q | num }}
{% if c > 0 %}
Bsa{{ c }} sao{{ c }}_i 0 V = v(dsa{{ c }}) * 0.5 * (1 + tanh((v(sed) - 0.5 * {{ vdd | num }}) / 0.03))
Rsa{{ c }} sao{{ c }}_i sao{{ c }} 100
Bsab{{ c }} saob{{ c }}_i 0 V = ({{ vdd | num }} - v(dsa{{ c }})) * 0.5 * (1 + tanh((v(sed) - 0.5 * {{ vdd | num }}) / 0.03))
Rsab{{ c }} saob{{ c }}_i saob{{ c }} 100
{% endif %}
{% endfor %}
* replica bitline and SE (ideal)
Crbl rbl 0 {{ c_rbl | num }}
Bdis rbl 0 I = {{ i_rbl | num }} * {{ vdd | num }} * 0.5 * (1 + tanh((v(rwl) - 0.5 * {{ vdd | num }}) / 0.05)) * v(rbl) / (abs(v(rbl)) + 0.05)
Bpre vdd rbl I = ({{ vdd | num }} - v(rbl)) / 2000 * 0.5 * (1 - tanh((v(pcb) - 0.5 * {{ vdd | num }}) / 0.05))
Bse se_i 0 V = {{ vdd | num }} * 0.5 * (1 - tanh((v(rbl) - 0.8 * {{ vdd | num }}) / 0.02))
Rse se_i se 1k
Cse se 0 {{ (tau_se / 1000) | num }}
Bsd sed_i 0 V = v(se)
Rsd sed_i sed 1k
Csd sed 0 {{ (tau_sa / 1000) | num }}

.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for r in runs %}
* ---- {{ corner }} {{ r.temp_c | num }} C
reset
option temp={{ r.temp_c | num }}
tran {{ step }}n {{ stop | num }}n 0 {{ max_step }}n
wrdata {{ r.file }} {{ probes }}
{% endfor %}
quit
.endc
.end
