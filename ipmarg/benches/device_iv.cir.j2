* ipmarg device I-V for the hand analysis: {{ corner }} {{ temp_c | num }} C
{{ mos_lib }}
.option temp={{ temp_c | num }}
Vd d 0 {{ vds | num }}
Vg g 0 0
Xn d g 0 0 sg13_lv_nmos w={{ wn | num }}u l={{ ln | num }}u
Vdp dp 0 {{ -vds | num }}
Vgp gp 0 0
Xp dp gp 0 0 sg13_lv_pmos w={{ wp | num }}u l={{ lp | num }}u
.control
set wr_vecnames
set wr_singlescale
dc vg 0 {{ vmax | num }} 0.005
wrdata n_sat.txt i(vd)
alter vd dc=0.05
dc vg 0 {{ vmax | num }} 0.005
wrdata n_lin.txt i(vd)
dc vgp 0 {{ -vmax | num }} -0.005
wrdata p_sat.txt i(vdp)
quit
.endc
.end
