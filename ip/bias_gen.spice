* bias_gen: Vgs/R reference, I_0 for node T, amplifier bias, supply detectors

.subckt bias_gen i0 iamp ilim calref vdd ok head vok vddh vss

* core: I = Vgs(mn1) / R1, about 25 uA
xmn1 nb na vss vss sg13_hv_nmos w=6u l=4u $ 4 uA/um, just above the zero-temperature-coefficient point, Vgs 1.17 V
xr1 na vss vss rppd w=1u l=187u b=0 $ 48.1 kohm, sets the calibrated trim near mid-range
xmn2 np nb na vss sg13_hv_nmos w=10u l=1u $ follower onto R1
xmp1 np np vddh vddh sg13_hv_pmos w=40u l=4u ng=4 $ 0.6 uA/um, long for mirror sigma under 1%
xmp2 nb np vddh vddh sg13_hv_pmos w=40u l=4u ng=4 $ matched to xmp1
xcc nb vss cap_cmim w=18u l=18u $ 0.5 pF, loop compensation

* start-up: pulls np low until na rises
xms1 np nst vss vss sg13_hv_nmos w=1u l=1u $ small, only has to start the core
xms2 nst vss vddh vddh sg13_hv_pmos w=0.5u l=40u $ about 1 uA
xms3 nst na vss vss sg13_hv_nmos w=10u l=1u $ outruns xms2 once na is up

* outputs
xmp3 i0 np vddh vddh sg13_hv_pmos w=40u l=4u ng=4 $ I_0 into node T, matched to xmp1
xmp4 nn np vddh vddh sg13_hv_pmos w=8u l=4u $ I/5 for the amplifier
xmn4 nn nn vss vss sg13_hv_nmos w=4u l=2u $ diode for the 5 uA sink, L 2 for matching
xmn5 iamp nn vss vss sg13_hv_nmos w=4u l=2u $ 5 uA sunk from reg_amp
xmp9 ilim np vddh vddh sg13_hv_pmos w=0.6u l=4u $ about 0.4 uA into the cascode gate limiter

* Regulation detector: xmn7 copies xmn1 and beats xmp6 (I/2) only while the core regulates.
* While vddh is too low the core starves, na sits below Vgs and nd stays high.
xmp6 nd np vddh vddh sg13_hv_pmos w=20u l=4u ng=2 $ I/2, half of xmp1
xmn7 nd na vss vss sg13_hv_nmos w=6u l=4u $ copy of xmn1
xmw1 nd vss vddh vddh sg13_hv_pmos w=0.5u l=40u $ weak default: not ok while the core is off

* Headroom detector: calref above about 0.65 V, so vddh above about 2.65 V.
xmp8 nc np vddh vddh sg13_hv_pmos w=5u l=4u $ I/8
xmw2 nc vss vddh vddh sg13_hv_pmos w=0.5u l=40u $ weak default
xmn10 nc calref vss vss sg13_hv_nmos w=20u l=2u $ trips at about 4 uA

* vdd detector: xmv carries I/8 once vdd is above about 0.94 V (tt).
xmp11 nv np vddh vddh sg13_hv_pmos w=5u l=4u $ I/8
xmw3 nv vss vddh vddh sg13_hv_pmos w=0.5u l=40u $ weak default
xmv nv vdd vss vss sg13_hv_nmos w=3u l=4u $ trips at 0.84 to 1.02 V over the corners and crossings

* outputs, each high when good
xio1 ok nd vddh vddh sg13_hv_pmos w=2u l=0.5u $ logic gate, minimum-ish
xio2 ok nd vss vss sg13_hv_nmos w=1u l=0.5u $ logic gate, minimum-ish
xih1 head nc vddh vddh sg13_hv_pmos w=2u l=0.5u $ logic gate, minimum-ish
xih2 head nc vss vss sg13_hv_nmos w=1u l=0.5u $ logic gate, minimum-ish
xiv1 vok nv vddh vddh sg13_hv_pmos w=2u l=0.5u $ logic gate, minimum-ish
xiv2 vok nv vss vss sg13_hv_nmos w=1u l=0.5u $ logic gate, minimum-ish

.ends bias_gen
