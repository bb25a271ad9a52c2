* cascode: guard, cascode, gate clamp and run pull-down

.subckt cascode out x cg run_b vddh vss

* Gate on vddh: with out up to vddh + 1.0 V no hv device sees more than about 2.3 V.
xguard out vddh mid vss sg13_hv_nmos w=200u l=0.45u ng=20 $ deep triode, about 20 mV at 1 mA

xcas mid cg x vss sg13_hv_nmos w=200u l=0.45u ng=20 $ gm/ID 9 at 1 mA ff_hot, Vdsat 0.2 V

* clamp near 1.8 V, so X stays under 1.1 V with out open
xcl1 cg cg cl vss sg13_hv_nmos w=0.5u l=4u $ long and narrow: nA leakage at the normal gate level
xcl2 cl cl vss vss sg13_hv_nmos w=0.5u l=4u

* Held low unless run, so an unpowered logic domain leaves the sink off.
xpd cg run_b vss vss sg13_hv_nmos w=2u l=0.45u $ sinks well over reg_amp's output current

.ends cascode
