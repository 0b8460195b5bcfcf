* ipmarg boost-timing bench ({{ view }}-layout): MOS corner {{ corner }}, cap_cmim {{ cap_corner }}
* The drawn boost_timing cell in its place: driven by the write enable WE (and the static NBLEN) as the block's
* control drives it, loaded by the column's write driver and {{ n_load }} more (the other columns, m={{ n_load }}),
* on the 16-row column of real cells with the precharge (column.sp, as the write-driver bench). Each temperature:
* a nominal write (WL = VDD) with NBLEN high, and the same cycle with NBLEN low (BOOST must stay low).
* Ideal sources and the state setters are bench elements. One line per transient in {{ out }}.
{{ mos_lib }}
{{ cap_lib }}
.include cells.sp
.option rshunt=1e12
.param vdd={{ vdd | num }} vwl={{ vdd | num }} dat=0 qsel=1 qun=1 nblen={{ vdd | num }}
Vdd   vdd  0 {vdd}
Vvddc vddc 0 {vdd}
Vss   vss  0 0
Vnblen nblen 0 {nblen}
Vpcb  pcb  0 pwl(0 0 {{ t.pre_off }}n 0 {{ t.pre_off + t.edge }}n {vdd} {{ t.pre_on }}n {vdd} {{ t.pre_on + t.edge }}n 0)
Vwe   we   0 pwl(0 0 {{ t.we_on }}n 0 {{ t.we_on + t.edge }}n {vdd} {{ t.we_off }}n {vdd} {{ t.we_off + t.edge }}n 0)
Vwls  wl_sel 0 pwl(0 0 {{ t.wl_on }}n 0 {{ t.wl_on + t.wl_edge }}n {vwl} {{ t.wl_off }}n {vwl} {{ t.wl_off + t.wl_edge }}n 0)
Vwlu  wl_off 0 0
Vd    d    0 {dat*vdd}
Vdb   db   0 {(1-dat)*vdd}
Vset  setctl 0 pwl(0 1 {{ t.set_end }}n 1 {{ t.set_end + 0.01 }}n 0)
Vsqs  sqs  0 {qsel*vdd}
Vsqbs sqbs 0 {(1-qsel)*vdd}
Vsqu  squ  0 {qun*vdd}
Vsqbu sqbu 0 {(1-qun)*vdd}
.model swset sw vt=0.5 vh=0 ron=100 roff=1e13
{{ boost_inst }}
{{ load_inst }}
Cldbl  ld_bl  0 {{ c_load_bl | num }}
Cldblb ld_blb 0 {{ c_load_bl | num }}
.include column.sp

.control
set noaskquit
echo "temp nblen tb trise tfall blkick bmax" > {{ out }}
{% for temp in temps %}
{% for nb in (1, 0) %}
alterparam nblen={{ (nb * vdd) | num }}
reset
option temp={{ temp | num }}
tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
meas tran bmax max v(boost) from={{ t.we_on }}n to={{ t.stop }}n
{% if nb %}
let tb = -1
let t10 = -1
let t90 = 0
let tf = -1
let blk = 0
meas tran tb when v(boost)={{ (vdd / 2) | num }} rise=1
meas tran t10 when v(boost)={{ (0.1 * vdd) | num }} rise=1
meas tran t90 when v(boost)={{ (0.9 * vdd) | num }} rise=1
meas tran tf when v(boost)={{ (vdd / 2) | num }} fall=1
meas tran blk find v({{ far }}) when v(boost)={{ (0.1 * vdd) | num }} rise=1
let trise = t90 - t10
echo "{{ temp | num }} 1 $&tb $&trise $&tf $&blk $&bmax" >> {{ out }}
{% else %}
echo "{{ temp | num }} 0 0 0 0 0 $&bmax" >> {{ out }}
{% endif %}
destroy all
{% endfor %}
{% endfor %}
quit
.endc
.end
