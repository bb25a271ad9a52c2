* Bias generator I_0 mirror error, extracted block with i0 held at node T
vh vddh 0 {vddh}
vd vdd 0 {vdd}

* Node T sits at 0.29 V in the analog top at tt (v(xip.t), operating point of
* tb/dc_fixture.inc at trim 32). V_T does not depend on the trim. It reaches 0.35 V at
* ff_hot, which moves I_0 by 0.01% through xmp3's output resistance.
vt i0 0 0.29

* loads as in the analog top: the amplifier's bias diode on iamp, the cascode's limiter
* replica on ilim (gate and X at their values at 1 mA and tt), calref 2.000 V below vddh
xload_amp iamp iamp vddh vddh sg13_hv_pmos w=5u l=2u
xload_lim ilim cg x 0 sg13_hv_nmos w=0.15u l=4.5u
vcg cg 0 1.02
vx x 0 0.125
vcal calref_s 0 {vddh-2.000}
rref calref_s calref 100
cok ok 0 10f
chead head 0 10f
cvok vok 0 10f

xdut i0 iamp ilim calref vdd ok head vok vddh 0 bias_gen

* The reference is the current that xmn2 drives into R1, which is xmp1's current once the
* start-up device is off. Device names change with every extraction, so all the operating
* point is written out and tb/bias_mirror.py finds R1's segment on na in the netlist and
* reads the current through its end (the kit's rppd is an r3_cmc device, whose end
* resistances are branches of their own).
.control
op
set filetype=ascii
write bias_mirror.raw
let na_v = v(xdut.na)
let np_v = v(xdut.np)
echo "na_v = $&na_v"
echo "np_v = $&np_v"
.endc
.end
