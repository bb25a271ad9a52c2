* hfcs_switches: HFCS output stage power path, the electrode guard and two branches

.subckt hfcs_switches el out con_a rst_a con_b rst_b vddh vss

* Gate on vddh, as the sink's own guard. A reversed electrode lifts el to vddh + 1.0 V and
* g then stays below vddh, so every device behind it is an nMOS in the substrate.
xguard el vddh g vss sg13_hv_nmos w=200u l=0.45u ng=20 $ deep triode, about 20 mV at 1 mA

xa g out con_a rst_a vddh vss hfcs_branch
xb g out con_b rst_b vddh vss hfcs_branch

* Routes from the guard to both top switches and from both bottom switches to the sink
xcw_g g vss cparasitic c=200f
xcw_out out vss cparasitic c=100f

.ends hfcs_switches
