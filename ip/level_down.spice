* level_down vddh to 1.2 V buffer
.subckt level_down in out vdd vss

* hv-gate inverter on vdd
* The gates take the full vddh swing even when vdd is absent, so they are hv.
xhvp mid in vdd vdd sg13_hv_pmos w=2u l=0.4u $ only 1.08 V of gate drive at ss
xhvn mid in vss vss sg13_hv_nmos w=1u l=0.45u $ minimum hv, fast enough

* lv output inverter
xlvp out mid vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives 10 fF and one lv gate
xlvn out mid vss vss sg13_lv_nmos w=1u l=0.13u $ drives 10 fF and one lv gate
.ends level_down
