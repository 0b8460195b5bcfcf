* ipmarg Monte Carlo of the read butterfly at given terminal levels: {{ cell_name }} at {{ corner }}, {{ temp_c | num }} C,
* {{ seeds | length }} samples of the kit's mismatch ('setseed <seed>' then 'mc_source' per sample, seeds from
* ipmarg.mc.bench.sample_seeds). Levels: VDDC {{ lv.vddc | num }} V, VSS {{ lv.vss | num }} V, WL {{ lv.wl | num }} V,
* BL = BLB {{ lv.bl | num }} V (the reached levels of a drawn assist; ipmarg mc's read bench has WL = BL = VDDc
* fixed). Probe-view port order: BL BLB WL VDDC VSS Q QB. Sources and forcing resistors are bench elements.
{{ mos_lib }}
.include cell.sp
Vvddc vddc 0 {{ lv.vddc | num }}
Vvss  vss  0 {{ lv.vss | num }}
Vwl   wl   0 {{ lv.wl | num }}
Vbl   bl   0 {{ lv.bl | num }}
Vblb  blb  0 {{ lv.bl | num }}
X0 bl blb wl vddc vss q qb {{ cell_name }}
Vfq  fq  0 0
Rfq  fq  q  1e15
Vfqb fqb 0 0
Rfqb fqb qb 1e15
.control
set wr_vecnames
set wr_singlescale
set appendwrite
set noaskquit
option temp={{ temp_c | num }}
compose seeds values {% for s in seeds %}{{ s }} {% endfor %}1
let k = 0
while k < {{ seeds | length }}
  let s = seeds[k]
  setseed $&s
  mc_source
  alter rfq = 1e-3
  dc vfq {{ lv.vss | num }} {{ lv.vddc | num }} {{ step | num }}
  wrdata {{ fa }} v(qb)
  alter rfq = 1e15
  alter rfqb = 1e-3
  dc vfqb {{ lv.vss | num }} {{ lv.vddc | num }} {{ step | num }}
  wrdata {{ fb }} v(q)
  alter rfqb = 1e15
* one header line per file (the first sample's); later samples append bare rows
  unset wr_vecnames
  let k = k + 1
end
quit
.endc
.end
