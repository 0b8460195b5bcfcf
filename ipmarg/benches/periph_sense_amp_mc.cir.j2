* ipmarg sense-amplifier offset Monte Carlo ({{ view }}-layout): {{ corner }}, {{ temp_c | num }} C, VDD {{ vdd | num }} V,
* {{ seeds | length }} samples of the kit's per-instance mismatch ({{ mos_lib }}).
* Per sample: 'setseed <seed>' then 'mc_source' re-draws every device (TOOLFLOW.md, "Seeds"); then a bisection of
* {{ steps }} transients on the input differential d = BL - BLB (common mode VDD - {{ (1e3 * cm_drop) | num }} mV) finds the
* d at which the decision flips: the input-referred offset. 'alter' and 'tran' do not re-draw the mismatch.
{{ mos_lib }}
.include cells.sp
Vdd  vdd 0 {{ vdd | num }}
Vss  vss 0 0
Vd   dd  0 0
Bbl  bl  0 v={{ (vdd - cm_drop) | num }} + v(dd)/2
Bblb blb 0 v={{ (vdd - cm_drop) | num }} - v(dd)/2
Vse  se  0 pwl(0 0 {{ t.se_on }}n 0 {{ t.se_on + t.edge }}n {{ vdd | num }})
{{ sa_inst }}
Cout  out  0 {{ c_out | num }}
Coutb outb 0 {{ c_out | num }}

.control
set wr_vecnames
* const-plot vectors have no scale: wrdata without the single-scale option, appended per sample
set appendwrite
set noaskquit
option temp={{ temp_c | num }}
compose seeds values {% for s in seeds %}{{ s }} {% endfor %}

* loop variables in the const plot (every analysis plot still finds them)
let k = 0
let lo = 0
let hi = 0
let mid = 0
let j = 0
let sample = 0
let offset_v = 0
let decided_high = 0
while k < {{ seeds | length }}
  let s = seeds[k]
  setseed $&s
  mc_source
  let lo = {{ -d_max | num }}
  let hi = {{ d_max | num }}
  let j = 0
  while j < {{ steps }}
    let mid = (lo + hi) / 2
    alter vd dc=$&mid
    tran {{ t.step }}n {{ t.stop }}n 0 {{ t.max_step }}n
    meas tran vo find v(out) at={{ t.stop - 0.01 }}n
    meas tran vob find v(outb) at={{ t.stop - 0.01 }}n
    let decided_high = vo gt vob
    set dhigh = $&decided_high
    setplot const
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
* one line per sample appended; the column names only above the first
  if k gt 0
    unset wr_vecnames
  end
  wrdata {{ out_file }} sample offset_v
  let k = k + 1
end
quit
.endc
.end
