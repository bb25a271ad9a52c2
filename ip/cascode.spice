* cascode: guard, cascode, gate limiter and run pull-down

.subckt cascode out x cg run ok ilim vddh vss

* Gate on vddh: with out up to vddh + 1.0 V no hv device sees more than about 2.3 V.
xguard out vddh mid vss sg13_hv_nmos w=200u l=0.45u ng=20 $ deep triode, about 20 mV at 1 mA

xcas mid cg x vss sg13_hv_nmos w=200u l=0.45u ng=20 $ gm/ID 9 at 1 mA ff_hot, Vdsat 0.2 V

* Gate limiter: a 1/8000 replica of the cascode on the same Vgs, fed 0.4 uA from the bias.
* Once the cascode's Vgs would carry more than about 3 mA the replica wins, ilim falls and
* the pMOS pulls cg down, so cg stays about one Vgs above X while out is open and X cannot
* be lifted far on reconnection. In regulation ilim sits near vddh and the pMOS is off.
xrep ilim cg x vss sg13_hv_nmos w=0.15u l=4.5u $ about 1/8000 of the cascode: its share of the X current divides Rout by no more than that ratio times r_o
xlim vss ilim cg cg sg13_hv_pmos w=4u l=0.45u $ own well on cg, no body effect

* The replica's drain is a high-impedance node. Bare, it stalled the whole-circuit transient
* at 0.1 ns steps, so it gets 0.1 pF to vddh, which still lets it fall in about 10 ns.
xcil ilim vddh cap_cmim w=8u l=8u $ 0.1 pF

* Held low unless both run and the bias's ok, so an unpowered logic domain leaves the sink
* off, and so does a bias that is not regulating: with no bias, the amplifier's output runs
* up to vddh as vddh ramps, and with every unit off nothing pulls X back down.
xen1 run_b run vddh vddh sg13_hv_pmos w=2u l=0.5u $ logic gate, minimum-ish
xen2 run_b ok vddh vddh sg13_hv_pmos w=2u l=0.5u $ logic gate, minimum-ish
xen3 run_b run nen vss sg13_hv_nmos w=2u l=0.5u $ series pair of the nand
xen4 nen ok vss vss sg13_hv_nmos w=2u l=0.5u $ series pair of the nand
xpd cg run_b vss vss sg13_hv_nmos w=2u l=0.45u $ sinks well over reg_amp's output current

* X has no other path to ground while every unit is off, and the vddh ramp couples it up
* through the cascode, so it is held low too.
xpdx x run_b vss vss sg13_hv_nmos w=1u l=0.45u $ only has to beat leakage

.ends cascode
