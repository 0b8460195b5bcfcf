* ipmarg mismatch Monte Carlo bench: {{ cell_name }} at {{ corner }}, {{ temp_c | num }} C, {{ samples | length }} samples
* mismatch source: {{ source }}
{% if source == "kit" %}
*   kit: every sample re-draws the kit's per-instance mismatch (agauss in the _mismatch library) with
*   'setseed <seed of this sample>' then 'mc_source'. mc_source runs before the first analysis too: without it the
*   first sample would use the draws made at load time, before any seed (TOOLFLOW.md, "Seeds").
{% else %}
*   explicit: the nominal library (delvto = 0, factuo = 1) and the standard-normal draws of ipmarg.mc.variables,
*   scaled by the kit's own coefficients and applied per instance with 'alter' (importance sampling needs to know
*   and to choose each draw). Same instances, same parameters as the kit's agauss.
{% endif %}
* One cell instance X0 for every analysis of a sample: all analyses see the same device draws.
* Probe-view port order: BL BLB WL VDDC VSS Q QB. Sources, forcing resistors and state switches are bench elements.
{{ mos_lib }}
.include {{ cell_include }}

Vvddc vddc 0 {{ vdd | num }}
Vvss  vss  0 0
Vwl   wl   0 0
Vbl   bl   0 {{ vdd | num }}
Vblb  blb  0 {{ vdd | num }}
X0 bl blb wl vddc vss q qb {{ cell_name }}

* butterfly forcing: a source behind a resistor switched by 'alter' between {{ r_on }} and {{ r_off }}
Vfq  fq  0 0
Rfq  fq  q  {{ r_off }}
Vfqb fqb 0 0
Rfqb fqb qb {{ r_off }}

* state setter, closed only while v(wl) < v(wlctl): -0.15 V for sweeps that start at WL = {{ wl_start | num }} V; a fine
* write sweep moves wlctl just above its first point, so the state is set there and carried by DC continuation
Vsetq  sq  0 0
Vsetqb sqb 0 0
Vwlctl wlctl 0 -0.15
Ssetq  q  sq  wlctl wl swset
Ssetqb qb sqb wlctl wl swset
.model swset sw vt=0 vh=0 ron=10 roff=1e15
* DRV state setter: closed only while v(vddc) > v(drvref), i.e. at the first point of a falling VDDc sweep
Vdrvref drvref 0 100
Sdrvq  q  sq  vddc drvref swdrv
Sdrvqb qb sqb vddc drvref swdrv
.model swdrv sw vt=0 vh=0 ron=10 roff=1e15

.control
set wr_vecnames
set wr_singlescale
set appendwrite
set noaskquit
{% if source == "kit" %}
* (one padding value at the end: a one-value compose is a scalar, and a scalar cannot be indexed)
compose seeds values {% for s in samples %}{{ s }} {% endfor %}1

{% else %}
{% for name, vals in explicit.items() %}
compose {{ name }} values {% for x in vals %}({{ x }}) {% endfor %}(0)

{% endfor %}
{% endif %}
* loop variables live in the const plot, where every later analysis plot still finds them
let k = 0
let val = 0
let lo = 0
let hi = 0
let ctl = 0
let mflip = 0
let coarse = 0
{% for st in (0, 1) %}
let wflip{{ st }} = 0
let drvloss{{ st }} = 0
{% endfor %}
while k < {{ samples | length }}
{% if source == "kit" %}
  let s = seeds[k]
  setseed $&s
  mc_source
{% else %}
{% for name, inst, par in explicit_targets %}
  let val = {{ name }}[k]
  alter @{{ inst }}[{{ par }}] = $&val
{% endfor %}
{% endif %}
  option temp={{ temp_c | num }}
  op
  let sample = k
{% for name, inst, par in param_probes %}
  let {{ name }} = @{{ inst }}[{{ par }}]
{% endfor %}
  wrdata {{ files.params }} sample {% for name, inst, par in param_probes %}{{ name }} {% endfor %}

{% if "hold" in analyses %}
* hold butterfly (WL = 0, VDDc = {{ hold.vdd | num }} V, BL = BLB = {{ hold.bl | num }} V)
  alter vvddc dc={{ hold.vdd | num }}
  alter vbl dc={{ hold.bl | num }}
  alter vblb dc={{ hold.bl | num }}
  alter vwl dc=0
  alter rfq = {{ r_on }}
  dc vfq 0 {{ hold.vdd | num }} {{ hold.step | num }}
  wrdata {{ files.hold_a }} v(qb)
  alter rfq = {{ r_off }}
  alter rfqb = {{ r_on }}
  dc vfqb 0 {{ hold.vdd | num }} {{ hold.step | num }}
  wrdata {{ files.hold_b }} v(q)
  alter rfqb = {{ r_off }}
{% endif %}
{% if "read" in analyses %}
* read butterfly (WL = BL = BLB = {{ vdd | num }} V, VDDc = {{ read.vddc | num }} V)
  alter vvddc dc={{ read.vddc | num }}
  alter vbl dc={{ vdd | num }}
  alter vblb dc={{ vdd | num }}
  alter vwl dc={{ vdd | num }}
  alter rfq = {{ r_on }}
  dc vfq 0 {{ read.vddc | num }} {{ read.step | num }}
  wrdata {{ files.read_a }} v(qb)
  alter rfq = {{ r_off }}
  alter rfqb = {{ r_on }}
  dc vfqb 0 {{ read.vddc | num }} {{ read.step | num }}
  wrdata {{ files.read_b }} v(q)
  alter rfqb = {{ r_off }}
{% endif %}
{% if "iread" in analyses %}
* Iread per state (VDDc = {{ read.vddc | num }} V): Q = 0 read through BL, Q = 1 read through BLB; bitlines held at {{ vdd | num }} V
  alter vvddc dc={{ read.vddc | num }}
  alter vbl dc={{ vdd | num }}
  alter vblb dc={{ vdd | num }}
  alter vsetq dc=0
  alter vsetqb dc={{ read.vddc | num }}
  dc vwl {{ wl_start | num }} {{ vdd | num }} 0.02
  wrdata {{ files.iread_0 }} v(q) v(qb) i(vbl)
  alter vsetq dc={{ read.vddc | num }}
  alter vsetqb dc=0
  dc vwl {{ wl_start | num }} {{ vdd | num }} 0.02
  wrdata {{ files.iread_1 }} v(q) v(qb) i(vblb)
{% endif %}
{% if "write" in analyses %}
* WL-sweep write margin (VDDc = {{ write.vddc | num }} V, low bitline at {{ write.bl_low | num }} V, WM = {{ write.wl_max | num }} V - VWL at flip).
* Coarse sweep ({{ write.coarse | num }} V steps) finds the flip; a fine sweep ({{ write.fine | num }} V) from {{ write.back | num }} V below it
* measures it: the flip is a fold of the held state, so a sweep resolves it to its step, and interpolating across
* the jump does not help. No flip up to {{ write.wl_end | num }} V leaves wflip at the sentinel {{ sentinel | num }}.
{% for st, one, zero, blone, blzero in ((0, "q", "qb", "vbl", "vblb"), (1, "qb", "q", "vblb", "vbl")) %}
* state {{ st }}: write 0 into {{ one | upper }} ({{ one | upper }} held 1, {{ blone[1:] | upper }} low)
  alter vvddc dc={{ write.vddc | num }}
  alter vset{{ one }} dc={{ write.vddc | num }}
  alter vset{{ zero }} dc=0
  alter {{ blone }} dc={{ write.bl_low | num }}
  alter {{ blzero }} dc={{ vdd | num }}
  alter vwlctl dc=-0.15
  dc vwl {{ wl_start | num }} {{ write.wl_end | num }} {{ write.coarse | num }}
  let mflip = {{ sentinel | num }}
  meas dc mflip when v(q)=v(qb) cross=1
  let wflip{{ st }} = mflip
  if wflip{{ st }} < {{ (sentinel / 2) | num }}
    let lo = wflip{{ st }} - {{ write.back | num }}
    let hi = wflip{{ st }} + {{ write.ahead | num }}
    let ctl = lo + {{ (write.fine / 2) | num }}
    alter vwlctl dc=$&ctl
    dc vwl $&lo $&hi {{ write.fine | num }}
    let coarse = wflip{{ st }}
    let mflip = coarse
    meas dc mflip when v(q)=v(qb) cross=1
    let wflip{{ st }} = mflip
  end
  alter vwlctl dc=-0.15
{% endfor %}
  alter vbl dc={{ vdd | num }}
  alter vblb dc={{ vdd | num }}
{% endif %}
{% if "drv" in analyses %}
* DRV per state (sleep: WL = 0, BL = BLB = 0 V): the state is set at the top of a falling VDDc sweep by the
* vddc-controlled setter and carried by DC continuation; it is lost where its butterfly lobe vanishes (a fold),
* where Q - QB changes sign. Coarse ({{ drv.coarse | num }} V) from {{ drv.top | num }} V, then fine ({{ drv.fine | num }} V) from {{ drv.ahead | num }} V above the loss.
* Never lost down to {{ drv.bottom | num }} V leaves drvloss at 0.
  alter vwl dc=0
  alter vbl dc=0
  alter vblb dc=0
{% for st, one, zero in ((0, "qb", "q"), (1, "q", "qb")) %}
* state {{ st }} ({{ one | upper }} held 1)
  alter vset{{ one }} dc={{ drv.top | num }}
  alter vset{{ zero }} dc=0
  alter vdrvref dc={{ (drv.top - drv.coarse / 2) | num }}
  dc vvddc {{ drv.top | num }} {{ drv.bottom | num }} {{ (-drv.coarse) | num }}
  let mflip = 0
  meas dc mflip when v(q)=v(qb) cross=1
  let drvloss{{ st }} = mflip
  if drvloss{{ st }} > 0
    let hi = drvloss{{ st }} + {{ drv.ahead | num }}
    let lo = drvloss{{ st }} - {{ drv.back | num }}
    let ctl = hi - {{ (drv.fine / 2) | num }}
    alter vset{{ one }} dc=$&hi
    alter vdrvref dc=$&ctl
    dc vvddc $&hi $&lo -{{ drv.fine | num }}
    let coarse = drvloss{{ st }}
    let mflip = coarse
    meas dc mflip when v(q)=v(qb) cross=1
    let drvloss{{ st }} = mflip
  end
  alter vdrvref dc=100
{% endfor %}
{% endif %}
* the draws must not have changed within the sample: read them again after the last analysis
  op
  let sample = k
{% for name, inst, par in param_probes %}
  let {{ name }} = @{{ inst }}[{{ par }}]
{% endfor %}
  if k = 0
    set wr_vecnames
  end
  wrdata {{ files.params_end }} sample {% for name, inst, par in param_probes %}{{ name }} {% endfor %}

  wrdata {{ files.scalars }} sample wflip0 wflip1 drvloss0 drvloss1

  let k = k + 1
* one header line per file (the first sample's); later samples append bare rows
  unset wr_vecnames
end
quit
.endc
.end
