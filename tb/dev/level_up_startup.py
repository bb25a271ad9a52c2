import sys, subprocess
from calcomp_corners import CORNERS, header
corner, ramp = sys.argv[1], sys.argv[2]   # ramp in seconds, e.g. 1e-6
c = CORNERS[corner]
tr = float(ramp)
deck = header(corner) + f"""
vh vddh 0 pwl 0 0 {tr} 3.3 {tr*1.5} 3.3
vd vdd 0 0
vin in 0 0
* level_up loaded by the comparator clock inputs
xup in clk clkb vdd vddh 0 level_up
xcmp sense calref clk clkb cmp vddh 0 cal_comp
vs sense 0 0
vr calref 0 0
xdn cmp lvcmp vdd 0 level_down
.control
set num_threads=1
tran {tr/2000} {tr*1.5}
meas tran clk_max max v(clk)
meas tran clkb_end find v(clkb) at={tr*1.49}
meas tran clk_end find v(clk) at={tr*1.49}
meas tran i_end find i(vh) at={tr*1.49}
wrdata startup_{corner}_{ramp}.txt v(vddh) v(clk) v(clkb) v(xup.a) v(xup.b)
.endc
.end
"""
open(f"startup_{corner}_{ramp}.cir","w").write(deck)
out = subprocess.run(["ngspice","-b",f"startup_{corner}_{ramp}.cir"],capture_output=True,text=True)
for l in out.stdout.splitlines():
    if "=" in l and any(k in l for k in ("clk_max","clkb_end","clk_end","i_end")): print(corner, ramp, l.strip())
if out.returncode: print(out.stderr[-2000:])
