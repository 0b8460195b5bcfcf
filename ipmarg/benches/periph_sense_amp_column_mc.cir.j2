* ipmarg sense-amplifier offset in situ ({{ view }}-layout): {{ corner }}, {{ temp_c | num }} C, VDD {{ vdd | num }} V, {{ seeds | length }} samples of the
* kit's per-instance mismatch ({{ mos_lib }}), every device of the read path drawn (sense amplifiers, replica column
* with its SE/SEI drivers, column cells and periphery).
* The column's bitlines (column.sp: {{ n_rows }} cells, none selected, wire RC and the column periphery at row 0) are forced
* to VDD - {{ (1e3 * cm_drop) | num }} mV +- d/2 through bench switches that open when the replica word line RWL rises: from there
* the bitlines float on their own capacitance, the replica column fires SE/SEI into this sense amplifier and
* {{ n_sa_load }} more (m={{ n_sa_load }}) and a Metal4 wire estimate, and the sense amplifier's kick-back moves the floating bitlines
* as in a read. Per sample: 'setseed' + 'mc_source' (TOOLFLOW.md "Seeds"), then a bisection of {{ steps }} transients on d
* (+-{{ (1e3 * d_max) | num }} mV) for the d at which the decision flips: the input-referred offset with the real SE edge.
{{ mos_lib }}
{{ cap_lib }}
.include cells.sp
* numerical aid only: 1 TOhm from every node to ground, so that a node an extraction leaves floating (a well
* joined to its net only by capacitors, seen in the R+C view of the precharge cell) has a DC path (<= 1 pA)
.option rshunt=1e12
.param vdd={{ vdd | num }}
Vdd   vdd  0 {{ vdd | num }}
Vvddc vddc 0 {{ vdd | num }}
Vss   vss  0 0
Vpcb  pcb  0 pwl(0 0 {{ t.pre_off }}n 0 {{ t.pre_off + t.edge }}n {{ vdd | num }})
Ven   en   0 pwl(0 0 {{ t.wl_on }}n 0 {{ t.wl_on + t.en_edge }}n {{ vdd | num }})
Vwlu  wl_off 0 0
Vd    d     0 0
Vwe   we    0 0
Vbst  boost 0 0
Vslp  sleep 0 0
Vset  setctl 0 pwl(0 1 {{ t.set_end }}n 1 {{ t.set_end + 0.01 }}n 0)
Vsqu  squ  0 {{ vdd | num }}
Vsqbu sqbu 0 0
Vsqs  sqs  0 0
Vsqbs sqbs 0 {{ vdd | num }}
.model swset sw vt=0.5 vh=0 ron=100 roff=1e13
* the bitline forcing: BL = VDD - cm + dd/2, BLB = VDD - cm - dd/2 until RWL rises (control relc = VDD - v(rwl))
Vdd_d dd 0 0
Bbl   blsrc  0 v={{ (vdd - cm_drop) | num }} + v(dd)/2
Bblb  blbsrc 0 v={{ (vdd - cm_drop) | num }} - v(dd)/2
Brel  relc   0 v={{ vdd | num }} - v(rwl)
.model swrel sw vt={{ (vdd / 2) | num }} vh=0 ron=50 roff=1e13
Sbl   bl_0  blsrc  relc 0 swrel
Sblb  blb_0 blbsrc relc 0 swrel
* control model: RWLB = NAND2(EN, NOT SE) (ipmarg/periph/replica_column.py CONTROL)
{% for line in control %}
{{ line }}
{% endfor %}
.include column.sp
{{ replica_inst }}
{% if rbl_wire_f > 0 %}
Crblwire rbl 0 {{ rbl_wire_f | num }}
{% endif %}
{{ sa_inst }}
{{ sa_load_inst }}
Csewire se 0 {{ se_wire_f | num }}
Cseiwire sei 0 {{ se_wire_f | num }}

.control
set noaskquit
option temp={{ temp_c | num }}
compose seeds values {% for s in seeds %}{{ s }} {% endfor %}

set wr_vecnames
let k = 0
let lo = 0
let hi = 0
let mid = 0
let j = 0
let sample = 0
let offset_v = 0
let tse = -1
let decided_high = 0
while k < {{ seeds | length }}
  let sd = seeds[k]
  setseed $&sd
  mc_source
  let lo = {{ -d_max | num }}
  let hi = {{ d_max | num }}
  let j = 0
  let tse = -1
  while j < {{ steps }}
    let mid = (lo + hi) / 2
    alter vdd_d dc=$&mid
    tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
    meas tran vo find v(out) at={{ t.stop - 0.01 }}n
    meas tran vob find v(outb) at={{ t.stop - 0.01 }}n
    meas tran mtse when v(se)={{ (vdd / 2) | num }} rise=1
    set s_tse = $&mtse
    let decided_high = vo gt vob
    set dhigh = $&decided_high
    setplot const
    let tse = $s_tse
    if $dhigh
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let j = j + 1
  end
  let offset_v = (lo + hi) / 2
  let sample = k
  set appendwrite
  wrdata {{ out_file }} sample offset_v tse
  unset wr_vecnames
  let k = k + 1
end
quit
.endc
.end
