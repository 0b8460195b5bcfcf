* ipmarg pattern bench ({{ view }}-layout): {{ block }} at {{ corner }} {{ temp | num }} C, VDD {{ vdd | num }} V, NBLEN {{ nblen }}
* pattern: {{ pattern_desc }}
* Only the supplies and the block's inputs are ideal sources; everything else is the block's own subcircuit.
{{ mos_lib }}
{{ cap_lib }}
.include block.sp
* power-up state of the bitcells (held for the operating point only; ipmarg.pattern.bench.ic_lines)
{{ ics }}
.temp {{ temp | num }}
.options {{ options }}
VVDD VDD 0 {{ vdd | num }}
VVSS VSS 0 0
{{ sources }}
XDUT {{ ports }} {{ block }}
{% for i in range(cols) %}
CQ{{ i }} Q{{ i }} 0 {{ cload | num }}
{% endfor %}
.save {{ saves }}
.tran {{ tstep | num }} {{ tstop | num }} 0 {{ tmax | num }}

.control
set wr_vecnames
set wr_singlescale
set noaskquit
run
rusage totiter traniter tranpoints
wrdata pattern.dat {{ saves }}
quit
.endc
.end
