* Regulation amplifier input offset, closed through a level shift near its operating point
vh vddh 0 {vddh}

* 5 uA sunk from ibias through a copy of the bias generator's output mirror
iref vddh nref 5u
xmref nref nref 0 0 sg13_hv_nmos w=4u l=2u
xmbias ibias nref 0 0 sg13_hv_nmos w=4u l=2u

* inp at Vref. The loop holds out one cascode Vgs above the sense line (1.02 V at 1 mA and
* tt), so the feedback to inn drops 0.82 V.
vinp inp 0 0.2
vshift out inn 0.82
cload out 0 0.5p

xdut inp inn out ibias vddh 0 reg_amp

.control
op
let offset = 1e3 * (v(inn) - v(inp))
let output = v(out)
echo "offset_mv = $&offset"
echo "out_v = $&output"
.endc
.end
