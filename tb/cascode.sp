* Cascode block at 1 mA with out at the 0.6 V compliance point through its drawn straps
.include ip/cascode_wiring.spice

vh vddh 0 {vddh}

* run and ok come from the vddh domain
vrun run_s 0 {vddh}
rrun run_s run 1k
rok run_s ok 1k

* the bias feeds the limiter replica
ibias vddh ilim 0.4u

* out at the compliance point, X held at the highest Vref by the amplifier
vout outs 0 0.6
vx xs 0 0.26
vgate gate 0 1.2
rgate gate cg 1k

xwire outs drain source xs cascode_wiring
xdut drain source cg run ok ilim vddh 0 cascode

.control
let gate_v = 0
dc vgate 0.6 2.4 2m
meas dc gate_v find v(gate) when i(vx)=1m
alter vgate dc = $&gate_v
op
let sunk = i(vx)
let cascode_vds = v(xdut.mid) - v(source)
let guard_drop = 1e3 * (v(drain) - v(xdut.mid))
let strap_drop = 1e3 * (v(outs) - v(drain) + v(source) - v(xs))
let sunk_ma = 1e3 * sunk
echo "sunk_ma = $&sunk_ma"
echo "gate_v = $&gate_v"
echo "cascode_vds_v = $&cascode_vds"
echo "guard_drop_mv = $&guard_drop"
echo "strap_drop_mv = $&strap_drop"
.endc
.end
