* ipmarg 8T read-bitline bench ({{ view }}-layout): corner {{ corner }}, VDD {{ vdd | num }} V
* A column of {{ n_rows }} real 8T cells on RBL (Metal2 wire RC over the 8T pitch); the accessed cell is the far end
* (row {{ n_rows - 1 }}); the other {{ n_rows - 1 }} (RWL = 0) store Q = 1, the state that leaks RBL most. BL/BLB and
* WL idle (BL = BLB = VDD, WL = 0). RBL precharge and the RWL driver are bench switches/resistors (R_PRECHARGE,
* R_WL_DRIVER) with the row's other cells' RPG gates and the RWL wire as its load. RWL is self-timed off when RBL has
* fallen by {{ droop_dv | num }} V (a latch on the RBL drop stands for the sense enable), as in the 6T benches.
{{ mos_lib }}
.include cells.sp
.include column.sp
Vvdd  vdd  0 {{ vdd | num }}
Vvddc vddc 0 {{ vdd | num }}
Vbl   vbl  0 {{ vdd | num }}
Vdq  dq  0 {{ vdd | num }}
Vdqb dqb 0 0
Voq  oq  0 {{ vdd | num }}
Voqb oqb 0 0
Vtphase tphase 0 PWL(0 -0.3 {{ t.set_end }} -0.3 {{ t.set_rise }} 0)
.model swset sw vt=0.15 vh=0 ron=10 roff=1e15
Vpre tpre 0 {{ vdd | num }}
Vprec prec 0 PWL(0 1 {{ t.rel }} 1 {{ t.rel + 1e-12 }} 0 {{ t.pre_on }} 0 {{ t.pre_on + 1e-12 }} 1)
Sprbl rbl_0 tpre prec 0 swpre
.model swpre sw vt=0.5 vh=0 ron={{ r_pre }} roff=1e12
* sense-enable model: latch 'sen' set when RBL has fallen {{ droop_dv | num }} V below VDD
Vref rref 0 {{ (vdd - droop_dv) | num }}
Vsenh senh 0 1
Ssen sen senh rref rbl_{{ n_rows }} swsen
Csen sen 0 1p
Rsen sen 0 1e12
.model swsen sw vt=0 vh=0 ron=100 roff=1e14
Vwlh twlh 0 {{ vdd | num }}
Vctlwl ctlwl 0 PWL(0 0 {{ t.wl }} 0 {{ t.wl + 1e-12 }} 1 {{ t.wl_off }} 1 {{ t.wl_off + 1e-12 }} 0)
Swlup rwlacc twlh ctlwl sen swdrv
Swldn rwlacc 0 sen ctlwl swdrvn
.model swdrv sw vt=0.5 vh=0 ron={{ r_wl }} roff=1e12
.model swdrvn sw vt=-0.5 vh=0 ron={{ r_wl }} roff=1e12

.control
set wr_vecnames
set wr_singlescale
set noaskquit
{% for r in runs %}
option temp={{ r.temp_c | num }}
* ---- {{ corner }} {{ r.temp_c | num }} C: read of Q = 1 (RBL discharges), then of Q = 0 (RBL must hold)
alter vdq dc={{ vdd | num }}
alter vdqb dc=0
tran {{ t.step }} {{ t.stop }} 0 {{ t.max_step }}
wrdata {{ r.f1 }} v(rwlacc) v(rbl_{{ n_rows }}) v(q_acc) v(qb_acc) i(vpre) i(vwlh) i(vvddc) i(vbl)
alter vdq dc=0
alter vdqb dc={{ vdd | num }}
tran {{ t.step }} {{ t.stop }} 0 {{ t.max_step }}
wrdata {{ r.f0 }} v(rwlacc) v(rbl_{{ n_rows }}) v(q_acc) v(qb_acc) i(vpre) i(vwlh) i(vvddc) i(vbl)
{% endfor %}
quit
.endc
.end
