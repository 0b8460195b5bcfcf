* ipmarg noise-source SNM cross-check: {{ cell_name }} {{ corner }} {{ temp_c | num }} C, VDD {{ vdd | num }} V, {{ mode }}
* Seevinck's definition: two series DC noise sources of equal value, placed at the inputs of the two inverters
* with the polarity that opposes the stored state; the SNM is the largest value the cell survives. Found by
* bisection in the .control block: each trial sweeps the noise from -0.3 V (reinforcing: the state is set) up to
* the trial value by DC continuation and checks whether the state survived at the last swept point.
{{ mos_lib }}
.option temp={{ temp_c | num }}
.include cell_split.sp
Vvddc vddc 0 {{ vdd | num }}
Vvss vss 0 0
Vwl wl 0 {{ wl | num }}
Vbl bl 0 {{ vdd | num }}
Vblb blb 0 {{ vdd | num }}
X0 bl blb wl vddc vss q qb qin qbin {{ cell_name }}
Vn nn 0 0
{% if state == "Q1" %}
* Q = 1 held: the right inverter sees Q - Vn, the left sees QB + Vn
En1 q qin nn 0 1
En2 qbin qb nn 0 1
{% else %}
* Q = 0 held: the right inverter sees Q + Vn, the left sees QB - Vn
En1 qin q nn 0 1
En2 qb qbin nn 0 1
{% endif %}
.control
set lo = 0
set hi = {{ vdd | num }}
repeat {{ iterations }}
  let mid = ($lo + $hi) / 2
  let st = (mid + 0.3) / {{ points }}
  dc vn -0.3 $&mid $&st
  let last = v(nn)[length(v(nn))-1]
{% if state == "Q1" %}
  let d = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
{% else %}
  let d = v(qb)[length(v(qb))-1] - v(q)[length(v(q))-1]
{% endif %}
  if d > 0
    set lo = "$&last"
  else
    set hi = "$&last"
  end
end
echo "NOISE_SNM {{ state }} $lo $hi"
.endc
.end
