* level_down vddh to 1.2 V buffer
.subckt level_down in out vdd vss

* hv-gate inverter on vdd
xhvp mid in vdd vdd sg13_hv_pmos w=2u l=0.4u
xhvn mid in vss vss sg13_hv_nmos w=1u l=0.45u

* lv output inverter
xlvp out mid vdd vdd sg13_lv_pmos w=2u l=0.13u
xlvn out mid vss vss sg13_lv_nmos w=1u l=0.13u
.ends level_down
