* ipmarg pattern bench ({{ view }}-layout): {{ block }} at {{ corner }} {{ temp | num }} C, VDD {{ vdd | num }} V, NBLEN {{ nblen }}
* pattern: {{ pattern_desc }}
* Only the supplies and the block's inputs are ideal sources; everything else is the block's own subcircuit.
{{ mos_lib }}
{{ cap_lib }}
.include block.sp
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
{% if control %}

.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% if snapshot_at %}
* run to the snapshot time, write what ran, save the state: later decks with other stimulus after this time
* resume from it (ngspice snload + resume)
stop when time > {{ snapshot_at | num }}
{% endif %}
run
rusage totiter traniter tranpoints
wrdata pattern.dat {{ saves }}
{% if snapshot_at %}
snsave snap.snp
{% endif %}
quit
.endc
{% endif %}
.end
