* reg_amp folded-cascode regulation amplifier on vddh

.subckt reg_amp inp inn out ibias vddh vss

* bias reference
xpref ibias ibias vddh vddh sg13_hv_pmos w=5u l=2u ng=1 $ unit, 5 uA at 1 uA/um
xptail tail ibias vddh vddh sg13_hv_pmos w=20u l=2u ng=4 $ four units, 20 uA for 9 V/us into the cap
xpsink sink_ref ibias vddh vddh sg13_hv_pmos w=5u l=2u ng=1 $ unit, feeds the sink diode
xpncas ncas_gate ibias vddh vddh sg13_hv_pmos w=5u l=2u ng=1 $ unit, feeds the nMOS cascode bias
xnsink sink_ref sink_ref vss vss sg13_hv_nmos w=30u l=10u ng=3 $ quarter of a folding sink, 5 uA
xnpcas pcas_gate sink_ref vss vss sg13_hv_nmos w=30u l=10u ng=3 $ quarter of a folding sink, 5 uA

* nMOS cascode gate
* The replica sits on 60k so the folding nodes settle near 0.3 V. That keeps the sinks
* saturated (vdsat 0.2 V) and still lets out fall to 0.55 V with gain left at ff_hot.
xnncas ncas_gate ncas_gate ncas_source vss sg13_hv_nmos w=16u l=2u ng=2 $ half a cascode at 5 uA, same density
xrncas ncas_source vss vss rppd w=0.5u l=115u b=0 $ 60k, 0.3 V at 5 uA

* pMOS cascode gate
xrpcas vddh pcas_source vss rppd w=0.5u l=173u b=0 $ 90k, 0.45 V across the top mirror
xppcas pcas_gate pcas_gate pcas_source vddh sg13_hv_pmos w=10u l=1u ng=1 $ half a cascode at 5 uA, same density

* input pair
* Bulks stay on vddh. The body effect raises |Vth| to about 1.3 V, so the pair stays
* saturated over the folding nodes even with the inputs at 0.1 V.
xpinp fold_left inp tail vddh sg13_hv_pmos w=100u l=3u ng=10 $ gm/ID 11 at 10 uA, 300 um2 for 0.37 mV of offset
xpinn fold_right inn tail vddh sg13_hv_pmos w=100u l=3u ng=10 $ gm/ID 11 at 10 uA, 300 um2 for 0.37 mV of offset

* folding sinks
xnsl fold_left sink_ref vss vss sg13_hv_nmos w=120u l=10u ng=12 $ 20 uA, gm/ID 9, 1200 um2 for 0.46 mV at the input
xnsr fold_right sink_ref vss vss sg13_hv_nmos w=120u l=10u ng=12 $ 20 uA, gm/ID 9, 1200 um2 for 0.46 mV at the input

* nMOS cascodes
xncl mirror ncas_gate fold_left vss sg13_hv_nmos w=32u l=2u ng=4 $ 10 uA, L 2 holds 70 dB with out at 0.5 V
xncr out ncas_gate fold_right vss sg13_hv_nmos w=32u l=2u ng=4 $ 10 uA, L 2 holds 70 dB with out at 0.5 V

* pMOS mirror load
xpml top_left mirror vddh vddh sg13_hv_pmos w=20u l=3u ng=2 $ gm/ID 6, 0.43 mV at the input, small gate cap keeps the mirror pole near 25 MHz
xpmr top_right mirror vddh vddh sg13_hv_pmos w=20u l=3u ng=2 $ gm/ID 6, 0.43 mV at the input, small gate cap keeps the mirror pole near 25 MHz
xpcl mirror pcas_gate top_left vddh sg13_hv_pmos w=20u l=1u ng=2 $ 10 uA, vdsat 0.17 V
xpcr out pcas_gate top_right vddh sg13_hv_pmos w=20u l=1u ng=2 $ 10 uA, vdsat 0.17 V

* compensation
xcomp out vss cap_cmim w=32u l=32u $ 1.5 pF, with the cascode gate it sets the loop crossover to 5 to 6 MHz

.ends reg_amp
