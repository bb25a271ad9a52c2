import sys, subprocess, re
from calcomp_corners import CORNERS, header
corner, cm = sys.argv[1], float(sys.argv[2])
od = float(sys.argv[3]) if len(sys.argv) > 3 else 1e-3
rs = sys.argv[4] if len(sys.argv) > 4 else "2k"
c = CORNERS[corner]; vdd, vddh = c["vdd"], c["vddh"]
name = f"comp_{corner}_{cm}_{od}_{rs}"
# sense steps below/above calref before each decision: -od, +od, -od, +od
pts = []
for k, s in enumerate([-od, od, -od, od]):
    t = k * 1e-6
    pts += [f"{t+1e-9:.4e} {cm+s:.6f}", f"{t+1.1e-9:.4e} {cm+s:.6f}"]
pw = " ".join(f"{k*1e-6+0.1e-9 if k else 0:.4e} {cm+s:.6f} {(k+1)*1e-6:.4e} {cm+s:.6f}" for k, s in enumerate([-od, od, -od, od]))
deck = header(corner) + f"""
vh vddh 0 {vddh}
vd vdd 0 {vdd}

* clock through 1 kohm, 100 ps edges
vck ck_src 0 pulse 0 {vdd} 0.5u 100p 100p 0.5u 1u
rck ck_src ck 1k
xup ck clk clkb vdd vddh 0 level_up

* inputs: sense is the Kelvin tap behind 2 kohm, calref through 1 kohm
vsen sen_src 0 pwl {pw}
rsen sen_src sense {rs}
vref ref_src 0 {cm}
rref ref_src calref 1k
xcmp sense calref clk clkb cmp vddh 0 cal_comp

* controller input load
xdn cmp lvcmp vdd 0 level_down
cload lvcmp 0 10f
xldp lvb lvcmp vdd vdd sg13_lv_pmos w=1u l=0.13u
xldn lvb lvcmp vss 0 sg13_lv_nmos w=0.5u l=0.13u
vss vss 0 0

.control
set num_threads=1
tran 20p 4.4u
let vm = {vddh}/2
let lm = {vdd}/2
meas tran up_rise trig v(ck) val={vdd/2} rise=1 targ v(clk) val={vddh/2} rise=1
meas tran up_fall trig v(ck) val={vdd/2} fall=1 targ v(clk) val={vddh/2} fall=1
meas tran upb_fall trig v(ck) val={vdd/2} rise=1 targ v(clkb) val={vddh/2} fall=1
meas tran upb_rise trig v(ck) val={vdd/2} fall=1 targ v(clkb) val={vddh/2} rise=1
meas tran dec2 trig v(clk) val={vddh/2} rise=2 targ v(cmp) val={vddh/2} fall=1
meas tran dec3 trig v(clk) val={vddh/2} rise=3 targ v(cmp) val={vddh/2} rise=1 td=2u
meas tran dec4 trig v(clk) val={vddh/2} rise=4 targ v(cmp) val={vddh/2} fall=1 td=3u
meas tran dn_fall trig v(cmp) val={vddh/2} fall=1 td=1u targ v(lvcmp) val={vdd/2} fall=1 td=1u
meas tran dn_rise trig v(cmp) val={vddh/2} rise=1 td=2u targ v(lvcmp) val={vdd/2} rise=1 td=2u
meas tran cmp1 find v(lvcmp) at=1.45u
meas tran cmp2 find v(lvcmp) at=2.45u
meas tran cmp3 find v(lvcmp) at=3.45u
meas tran cmp4 find v(lvcmp) at=4.35u
meas tran ih_hold avg i(vh) from=0.9u to=0.99u
meas tran ih_idle avg i(vh) from=1.3u to=1.45u
meas tran id_idle avg i(vd) from=1.3u to=1.45u
meas tran cmp_min2 min v(cmp) from=2.5u to=3.0u
meas tran cmp_max3 max v(cmp) from=3.5u to=4.0u
wrdata {name}.txt v(clk) v(clkb) v(cmp) v(xcmp.outp) v(xcmp.outn) v(lvcmp) v(sense) v(calref) v(xcmp.p) v(xcmp.q) v(xcmp.tail)
.endc
.end
"""
open(name + ".cir", "w").write(deck)
out = subprocess.run(["ngspice", "-b", name + ".cir"], capture_output=True, text=True)
res = {}
for l in out.stdout.splitlines():
    m = re.match(r"^(\w+)\s+=\s+([-\d.eE+]+)", l.strip())
    if m: res[m.group(1)] = float(m.group(2))
    elif "failed" in l: print(corner, cm, l.strip())
print(corner, cm, " ".join(f"{k}={v:.3g}" for k, v in res.items()))
if out.returncode: print(out.stderr[-1500:])
