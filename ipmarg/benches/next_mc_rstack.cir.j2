* ipmarg Monte Carlo of the 8T read-stack current: {{ cell_name }} at {{ corner }}, {{ temp_c | num }} C, VDD {{ vdd | num }} V,
* {{ seeds | length }} samples of the kit's mismatch ('setseed' + 'mc_source' per sample; seeds from
* ipmarg.mc.bench.sample_seeds). Selected cell, Q = 1 (set while WL < -0.15 V), RWL = VDD, RBL held at VDD: the
* current RBL delivers; and the unselected cell's RBL leakage (RWL = 0, Q = 1). Sources are bench elements.
{{ mos_lib }}
.include cell.sp
Vvddc vddc 0 {{ vdd | num }}
Vwl   wl   0 0
Vrwl  rwl  0 {{ vdd | num }}
Vbl   bl   0 {{ vdd | num }}
Vrbl  rbl  0 {{ vdd | num }}
X0 bl bl wl rbl rwl vddc 0 q qb {{ cell_name }}
Vsq  sq  0 {{ vdd | num }}
Vsqb sqb 0 0
Ssq  q  sq  0 wl swset
Ssqb qb sqb 0 wl swset
.model swset sw vt=0.15 vh=0 ron=10 roff=1e15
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
  alter vrwl dc={{ vdd | num }}
  dc vwl -0.3 0 0.05
  wrdata on.txt v(q) v(qb) i(vrbl)
  alter vrwl dc=0
  dc vwl -0.3 0 0.05
  wrdata off.txt v(q) v(qb) i(vrbl)
* one header line per file (the first sample's); later samples append bare rows
  unset wr_vecnames
  let k = k + 1
end
quit
.endc
.end
