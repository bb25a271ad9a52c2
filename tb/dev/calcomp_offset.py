import sys, subprocess, re
import numpy as np
from calcomp_corners import CORNERS, header
# usage: offset.py corner cm rsense [seed]
corner, cm, rs = sys.argv[1], float(sys.argv[2]), sys.argv[3]
seed = int(sys.argv[4]) if len(sys.argv) > 4 and sys.argv[4] != "-" else None
pad = len(sys.argv) > 5
c = CORNERS[corner]; vdd, vddh = c["vdd"], c["vddh"]
span, per, n = 8e-3, 150e-9, 33
tend = n * per
name = f"ofs_{corner}_{cm}_{rs}_{seed}_{int(pad)}"
deck = header(corner, mismatch=seed is not None) + (f".option seed={seed}\n" if seed is not None else "") + f"""
vh vddh 0 {vddh}
vd vdd 0 {vdd}
vck ck_src 0 pulse 0 {vdd} {per/2} 100p 100p {per/2} {per}
rck ck_src ck 1k
xup ck clk clkb vdd vddh 0 level_up
vsen sen_src 0 pwl 0 {cm-span} {tend} {cm+span}
rsen sen_src sense {rs}
vref ref_src 0 {cm}
rref ref_src calref 1k
{"csp sense 0 1p" if pad else ""}
{"crp calref 0 1p" if pad else ""}
xcmp sense calref clk clkb cmp vddh 0 cal_comp
.control
set num_threads=1
{f'set rndseed={seed}' if seed is not None else ''}
tran 50p {tend}
wrdata {name}.txt v(cmp) v(clk) v(sense) v(calref)
.endc
.end
"""
open(name + ".cir", "w").write(deck)
subprocess.run(["ngspice", "-b", name + ".cir"], capture_output=True, text=True)
d = np.loadtxt(name + ".txt"); t = d[:, 0]
flip = None
for k in range(n):
    ts = (k + 1) * per - 5e-9                 # just before the next rising edge (clk high at per/2..per)
    i = np.searchsorted(t, ts)
    bit = d[i, 1] > vddh / 2
    td = k * per + per / 2                     # decision instant
    vin = cm - span + 2 * span * td / tend - cm
    if flip is None and not bit and k > 0:
        flip = vin
    # record
print(corner, cm, rs, seed, "pad" if pad else "", "offset_mV=%.2f" % ((flip if flip is not None else float('nan')) * 1e3))
