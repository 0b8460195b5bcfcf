* ipmarg VDDc header / retention clamp bench ({{ view }}-layout): MOS corner {{ corner }}, VDD {{ vdd | num }} V
* The header feeds the VDDC rail of a {{ n_rows }}x{{ n_cols }} array: {{ n_write }} cells of one row that the transient
* writes (instance m={{ n_write }}) and the other {{ n_hold }} cells, half storing Q = 0, half Q = 1 (two instances m={{ n_hold // 2 }}).
* VDDC rail wire: {{ (1e15 * c_rail) | num }} fF (pre-layout estimate, ipmarg/bitline.py: one word-line-long rail per row).
* Sleep: SLEEP = VDD, bitlines at 0 V (precharge off, as the cell bench's retention condition).
* Active: SLEEP = 0, bitlines at VDD (precharged). Sources, the bitline resistors and the rail capacitor are bench elements.
{{ mos_lib }}
.include cells.sp
.param vdd={{ vdd | num }} sl={{ vdd | num }} blv=0
* each source starts at its sleep (sl = VDD, blv = 0) or active (sl = 0, blv = VDD) level: the DC operating
* points read t = 0; the transient then wakes at {{ t.wake }} ns (SLEEP falls, bitlines precharge) and writes.
Vdd   vdd 0 {vdd}
Vss   vss 0 0
Vsl   sleep 0 pwl(0 {sl} {{ t.wake }}n {sl} {{ t.wake + t.edge }}n 0)
Vbl   blsrc 0 pwl(0 {blv} {{ t.wake }}n {blv} {{ t.wake + t.edge }}n {vdd})
* the array's bitlines (all columns together) behind the precharge resistance
Rbl   blsrc bl {{ r_pre | num }}
Vwbl  wbl  0 pwl(0 {blv} {{ t.wake }}n {blv} {{ t.wake + t.edge }}n {vdd} {{ t.wbl }}n {vdd} {{ t.wbl + t.edge }}n 0)
Vwblb wblb 0 pwl(0 {blv} {{ t.wake }}n {blv} {{ t.wake + t.edge }}n {vdd})
Vwl   wl   0 pwl(0 0 {{ t.wl_on }}n 0 {{ t.wl_on + t.edge }}n {vdd} {{ t.wl_off }}n {vdd} {{ t.wl_off + t.edge }}n 0)
{{ header_inst }}
Crail vddc 0 {{ c_rail | num }}
{{ cell_w }} m={{ n_write }}
{{ cell_a0 }} m={{ n_hold // 2 }}
{{ cell_a1 }} m={{ n_hold // 2 }}
* state hints for the DC solutions, near the sleep levels (the active solution follows by continuation)
.nodeset v(vddc)=0.5 v(qw)=0.5 v(qbw)=0 v(q0)=0 v(qb0)=0.5 v(q1)=0.5 v(qb1)=0

.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for temp in temps %}
* ---- {{ corner }} {{ temp | num }} C
* sleep: DC equilibrium of the clamp against the array leakage
alterparam sl={{ vdd | num }}
alterparam blv=0
reset
option temp={{ temp | num }}
op
let vret = v(vddc)
let qs0 = v(qb0) - v(q0)
let qs1 = v(q1) - v(qb1)
let qsw = v(qw) - v(qbw)
wrdata {{ files[temp].sleep }} vret qs0 qs1 qsw i(vdd) i(vbl) i(vwbl) i(vwblb)
* active standby at VDD: header on, bitlines precharged, WL = 0
alterparam sl=0
alterparam blv={{ vdd | num }}
reset
option temp={{ temp | num }}
op
let vact = v(vddc)
wrdata {{ files[temp].active }} vact i(vdd) i(vbl) i(vwbl) i(vwblb)
* wake then write: SLEEP falls at {{ t.wake }} ns (bitlines precharged from then on); at {{ t.wl_on }} ns the row's
* {{ n_write }} cells are written from Q = 1 to Q = 0 (BL = 0, BLB = VDD, WL pulse)
alterparam sl={{ vdd | num }}
alterparam blv=0
reset
option temp={{ temp | num }}
tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
wrdata {{ files[temp].tran }} v(sleep) v(vddc) v(wl) v(qw) v(qbw) v(q0) v(qb0) v(q1) v(qb1)
{% endfor %}
quit
.endc
.end
