import sys, subprocess, re
from calcomp_corners import CORNERS, header
corner = sys.argv[1]; c = CORNERS[corner]; vdd, vddh = c["vdd"], c["vddh"]
name = f"ldown_{corner}"
deck = header(corner) + f"""
vh vddh 0 {vddh}
vd vdd 0 {vdd}
vin src 0 pulse 0 {vddh} 20n 100p 100p 50n 100n
rin src in 1k
xdn in lvcmp vdd 0 level_down
cload lvcmp 0 10f
xldp lvb lvcmp vdd vdd sg13_lv_pmos w=1u l=0.13u
xldn lvb lvcmp 0 0 sg13_lv_nmos w=0.5u l=0.13u
* vdd absent with in at vddh
vh2 vddh2 0 {vddh}
xdn2 vddh2 out2 0 0 level_down
.control
set num_threads=1
tran 5p 200n
meas tran dn_rise trig v(in) val={vddh/2} rise=1 targ v(lvcmp) val={vdd/2} rise=1
meas tran dn_fall trig v(in) val={vddh/2} fall=1 targ v(lvcmp) val={vdd/2} fall=1
meas tran id_hi avg i(vd) from=60n to=70n
meas tran id_lo avg i(vd) from=110n to=118n
meas tran out2_max max v(out2) from=10n to=200n
.endc
.end
"""
open(name + ".cir", "w").write(deck)
out = subprocess.run(["ngspice", "-b", name + ".cir"], capture_output=True, text=True)
print(corner, " ".join(l.split()[0] + "=" + l.split()[2] for l in out.stdout.splitlines() if re.match(r"^\w+\s+=\s", l.strip())))
if out.returncode: print(out.stderr[-800:])
