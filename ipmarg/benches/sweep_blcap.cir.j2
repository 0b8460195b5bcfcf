* ipmarg bitline / word-line load: small-signal capacitance of the array loads of ipmarg/bitline.py
* (accessed cell + unselected/half-selected kit devices + wire estimate). AC 1 V at 10 MHz, |I| / (2 pi f).
{{ mos_lib }}
{{ cell }}
Vvddc vddc 0 {{ vdd | num }}
Vhi hi 0 {{ vdd | num }}
Vlo lo 0 0
* the accessed cell holds Q = 0 (forced weakly so the operating point is unique)
Rq q lo 1e6
Vacbl bl 0 dc {{ vdd | num }} ac 1
Vblb blb 0 {{ vdd | num }}
Vacwl wl 0 dc 0 ac 1
X0 bl blb wl vddc lo q qb bitcell_probe
{{ load }}
.control
set wr_vecnames
set wr_singlescale
option temp={{ temp_c | num }}
ac lin 1 10meg 10meg
let ibl = imag(i(vacbl))
let iwl = imag(i(vacwl))
wrdata blcap.txt ibl iwl
quit
.endc
.end
