* hfcs_clock: RC relaxation oscillator, divide-by-two and phase generator for the HFCS stage
.subckt hfcs_clock en con_a rst_a con_b rst_b vdd vddh vss

* enable buffer
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ one small gate on the input pin
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ one small gate on the input pin
xenlp enl enb vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the en shifter and two small gates
xenln enl enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the en shifter and two small gates

* switched rail for the timing resistors and the bias
* Every resistor of the oscillator hangs from vtop, so the charge target and the threshold
* move together and the ramp carries no current while en is low.
xtopp vtop enb vdd vdd sg13_lv_pmos w=10u l=0.13u $ about 40 uA peak, drop under 10 mV
xtopn vtop enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ only discharges vtop when stopped

* timing resistor and capacitor
xrc vtop ramp vss rppd w=0.5u l=74u b=0 $ 38 kohm, with xct 21 ns to the threshold and 25 ns for T_h at tt
xct ramp vss cap_cmim w=16.3u l=16.3u $ 0.4 pF, the same MIM as the stage capacitors
xcwr ramp vss cparasitic c=5f

* threshold at 3/4 of vtop
xrd3 vtop thr vss rhigh w=0.5u l=37u b=0 $ 100 kohm units, 3 uA in the string
xrd2 thr div2 vss rhigh w=0.5u l=37u b=0 $ 100 kohm units, 3 uA in the string
xrd1 div2 div1 vss rhigh w=0.5u l=37u b=0 $ 100 kohm units, 3 uA in the string
xrd0 div1 vss vss rhigh w=0.5u l=37u b=0 $ 100 kohm units, 3 uA in the string
xcthr thr vss cap_cmim w=6u l=6u $ 54 fF against the kick of the pair, 4 ns with the string

* comparator bias
xrb vtop nbias vss rppd w=0.5u l=350u b=0 $ 180 kohm, 4 uA at tt, rppd for its narrow spread
xmb nbias nbias vss vss sg13_lv_nmos w=1u l=1u $ a third of the tail, long for a steady mirror
xmt tail nbias vss vss sg13_lv_nmos w=3u l=1u $ 12 uA tail

* comparator
* The second stage is a copy of the mirror's output device loaded by half the tail, so it
* trips exactly at balance and carries current only while the ramp is above thr.
xm1 o1d thr tail vss sg13_lv_nmos w=2u l=0.3u $ gm/ID near 20 at 6 uA, 5 fF on thr
xm2 o1 ramp tail vss sg13_lv_nmos w=2u l=0.3u $ gm/ID near 20 at 6 uA, 5 fF on the ramp
xm3 o1d o1d vdd vdd sg13_lv_pmos w=2u l=0.5u $ mirror load
xm4 o1 o1d vdd vdd sg13_lv_pmos w=2u l=0.5u $ mirror load
xm5 o1 enl vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds o1 high while stopped
xrcl o1 o1d vss rppd w=0.5u l=192u b=0 $ 100 kohm, keeps o1 near balance while the ramp is far below thr
xm6 cmp o1 vdd vdd sg13_lv_pmos w=2u l=0.5u $ copy of xm4, 6 uA at balance
xm7 cmp nbias vss vss sg13_lv_nmos w=1.5u l=1u $ half the tail, 6 uA
xm8 cmp enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds cmp low while stopped

* reset latch, set by the comparator and cleared by its own delayed output
xl1p1 l1a q vdd vdd sg13_lv_pmos w=2u l=0.13u $ nor2, series pMOS doubled
xl1p2 qb cmp l1a vdd sg13_lv_pmos w=2u l=0.13u $ nor2, series pMOS doubled
xl1n1 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor2
xl1n2 qb cmp vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor2
xl2p1 l2a qb vdd vdd sg13_lv_pmos w=3u l=0.13u $ nor3, series pMOS tripled
xl2p2 l2b qd l2a vdd sg13_lv_pmos w=3u l=0.13u $ nor3, series pMOS tripled
xl2p3 q enb l2b vdd sg13_lv_pmos w=3u l=0.13u $ nor3, series pMOS tripled
xl2n1 q qb vss vss sg13_lv_nmos w=1u l=0.13u $ nor3, drives the reset switch
xl2n2 q qd vss vss sg13_lv_nmos w=1u l=0.13u $ nor3, drives the reset switch
xl2n3 q enb vss vss sg13_lv_nmos w=1u l=0.13u $ nor3, drives the reset switch

* reset pulse width
* An RC rather than an inverter chain sets most of the 0.9 ns, so the pulse, which adds to T_h,
* follows the passives as the rest of the period does.
xpd1p pd1 q vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum lv inverter
xpd1n pd1 q vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum lv inverter
xrpd pd1 pd2 vss rppd w=0.5u l=26u b=0 $ 14 kohm
xcpd pd2 vss cap_cmim w=5.8u l=5.8u $ 50 fF, 0.5 ns to the inverter threshold
xpd2p qd pd2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum lv inverter
xpd2n qd pd2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum lv inverter

* ramp reset switches
xmr1 ramp q vss vss sg13_lv_nmos w=4u l=0.13u $ empties 0.4 pF to 3 mV within the pulse
xmr2 ramp enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds the ramp empty while stopped

* clock to vddh
xckn ckn q vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives one shifter pull-down
xcknn ckn q vss vss sg13_lv_nmos w=1u l=0.13u $ drives one shifter pull-down
xckp ckp ckn vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives one shifter pull-down
xckpn ckp ckn vss vss sg13_lv_nmos w=1u l=0.13u $ drives one shifter pull-down
xsda sa ckp vss vss sg13_hv_nmos w=4u l=0.45u $ 90 uA at 1.08 V gate drive, ss, twice the load
xsdb sb ckn vss vss sg13_hv_nmos w=4u l=0.45u $ 90 uA at 1.08 V gate drive, ss, twice the load
xsla sa sb vddh vddh sg13_hv_pmos w=0.5u l=0.8u $ cross-coupled, weak against the pull-downs
xslb sb sa vddh vddh sg13_hv_pmos w=0.5u l=0.8u $ cross-coupled, weak against the pull-downs
xclkp clk sa vddh vddh sg13_hv_pmos w=2u l=0.4u $ drives the flip-flop clock, four gates
xclkn clk sa vss vss sg13_hv_nmos w=1u l=0.45u $ drives the flip-flop clock, four gates

* enable to vddh
xeda ea enl vss vss sg13_hv_nmos w=4u l=0.45u $ as the clock shifter
xedb eb enb vss vss sg13_hv_nmos w=4u l=0.45u $ as the clock shifter
xela ea eb vddh vddh sg13_hv_pmos w=0.5u l=0.8u $ as the clock shifter
xelb eb ea vddh vddh sg13_hv_pmos w=0.5u l=0.8u $ as the clock shifter
xenhp enh ea vddh vddh sg13_hv_pmos w=2u l=0.4u $ drives six gates
xenhn enh ea vss vss sg13_hv_nmos w=1u l=0.45u $ drives six gates

* divide-by-two, edge-triggered with clear, toggling on clk
* g1 = nand(g4, g2)
xg1p1 g1 g4 vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xg1p2 g1 g2 vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xg1n1 g1 g4 g1a vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
xg1n2 g1a g2 vss vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
* g2 = nand(g1, clk, enh)
xg2p1 g2 g1 vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xg2p2 g2 clk vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xg2p3 g2 enh vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xg2n1 g2 g1 g2a vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
xg2n2 g2a clk g2b vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
xg2n3 g2b enh vss vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
* g3 = nand(g2, clk, g4)
xg3p1 g3 g2 vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xg3p2 g3 clk vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xg3p3 g3 g4 vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xg3n1 g3 g2 g3a vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
xg3n2 g3a clk g3b vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
xg3n3 g3b g4 vss vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
* g4 = nand(g3, pn, enh)
xg4p1 g4 g3 vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xg4p2 g4 pn vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xg4p3 g4 enh vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xg4n1 g4 g3 g4a vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
xg4n2 g4a pn g4b vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
xg4n3 g4b enh vss vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
* p = nand(pn, g2, vddh) and pn = nand(p, g3, enh)
* The two output gates have the same stack, so the late edges of p and pn, from which
* con_a and con_b rise, come equally late and the two half-periods stay equal.
xpp1 p pn vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xpp2 p g2 vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xpp3 p vddh vddh vddh sg13_hv_pmos w=1u l=0.4u $ off, matches the pn gate
xpn1 p pn pa vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
xpn2 pa g2 pb vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
xpn3 pb vddh vss vss sg13_hv_nmos w=1u l=0.45u $ on, matches the pn gate
xpnp1 pn p vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xpnp2 pn g3 vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xpnp3 pn enh vddh vddh sg13_hv_pmos w=1u l=0.4u $ minimum logic
xpnn1 pn p pnb vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
xpnn2 pnb g3 pnc vss sg13_hv_nmos w=1u l=0.45u $ minimum logic
xpnn3 pnc enh vss vss sg13_hv_nmos w=1u l=0.45u $ minimum logic

* delay chains
* Each step is a pair of long-channel hv inverters, 1.5 to 1.7 ns at L 2 um at every corner.
* The three steps set the reset gap, the overlap and the other reset gap in that order, and the
* middle one is shortened to L 1.8 um to keep the overlap near 1.4 ns.
xda1p pd1a p vddh vddh sg13_hv_pmos w=1u l=2u $ long-channel delay
xda1n pd1a p vss vss sg13_hv_nmos w=0.5u l=2u $ long-channel delay
xda2p p1 pd1a vddh vddh sg13_hv_pmos w=1u l=2u $ long-channel delay
xda2n p1 pd1a vss vss sg13_hv_nmos w=0.5u l=2u $ long-channel delay
xda3p pd2a p1 vddh vddh sg13_hv_pmos w=1u l=1.8u $ long-channel delay, the overlap step
xda3n pd2a p1 vss vss sg13_hv_nmos w=0.5u l=1.8u $ long-channel delay, the overlap step
xda4p p2 pd2a vddh vddh sg13_hv_pmos w=1u l=1.8u $ long-channel delay, the overlap step
xda4n p2 pd2a vss vss sg13_hv_nmos w=0.5u l=1.8u $ long-channel delay, the overlap step
xda5p pd3a p2 vddh vddh sg13_hv_pmos w=1u l=2u $ long-channel delay
xda5n pd3a p2 vss vss sg13_hv_nmos w=0.5u l=2u $ long-channel delay
xda6p p3 pd3a vddh vddh sg13_hv_pmos w=1u l=2u $ long-channel delay
xda6n p3 pd3a vss vss sg13_hv_nmos w=0.5u l=2u $ long-channel delay

xdb1p pnd1a pn vddh vddh sg13_hv_pmos w=1u l=2u $ long-channel delay
xdb1n pnd1a pn vss vss sg13_hv_nmos w=0.5u l=2u $ long-channel delay
xdb2p pn1 pnd1a vddh vddh sg13_hv_pmos w=1u l=2u $ long-channel delay
xdb2n pn1 pnd1a vss vss sg13_hv_nmos w=0.5u l=2u $ long-channel delay
xdb3p pnd2a pn1 vddh vddh sg13_hv_pmos w=1u l=1.8u $ long-channel delay, the overlap step
xdb3n pnd2a pn1 vss vss sg13_hv_nmos w=0.5u l=1.8u $ long-channel delay, the overlap step
xdb4p pn2 pnd2a vddh vddh sg13_hv_pmos w=1u l=1.8u $ long-channel delay, the overlap step
xdb4n pn2 pnd2a vss vss sg13_hv_nmos w=0.5u l=1.8u $ long-channel delay, the overlap step
xdb5p pnd3a pn2 vddh vddh sg13_hv_pmos w=1u l=2u $ long-channel delay
xdb5n pnd3a pn2 vss vss sg13_hv_nmos w=0.5u l=2u $ long-channel delay
xdb6p pn3 pnd3a vddh vddh sg13_hv_pmos w=1u l=2u $ long-channel delay
xdb6n pn3 pnd3a vss vss sg13_hv_nmos w=0.5u l=2u $ long-channel delay

* tap buffers, a_k = not p_k and b_k = p_k
xta0p a0 p vddh vddh sg13_hv_pmos w=1u l=1u $ long enough to limit the crowbar current of the slow edge
xta0n a0 p vss vss sg13_hv_nmos w=0.5u l=1u $ long enough to limit the crowbar current of the slow edge
xta1p a1 p1 vddh vddh sg13_hv_pmos w=1u l=1u $ long enough to limit the crowbar current of the slow edge
xta1n a1 p1 vss vss sg13_hv_nmos w=0.5u l=1u $ long enough to limit the crowbar current of the slow edge
xta2p a2 p2 vddh vddh sg13_hv_pmos w=1u l=1u $ long enough to limit the crowbar current of the slow edge
xta2n a2 p2 vss vss sg13_hv_nmos w=0.5u l=1u $ long enough to limit the crowbar current of the slow edge
xta3p a3 p3 vddh vddh sg13_hv_pmos w=1u l=1u $ long enough to limit the crowbar current of the slow edge
xta3n a3 p3 vss vss sg13_hv_nmos w=0.5u l=1u $ long enough to limit the crowbar current of the slow edge
xtb0p b0 pn vddh vddh sg13_hv_pmos w=1u l=1u $ long enough to limit the crowbar current of the slow edge
xtb0n b0 pn vss vss sg13_hv_nmos w=0.5u l=1u $ long enough to limit the crowbar current of the slow edge
xtb1p b1 pn1 vddh vddh sg13_hv_pmos w=1u l=1u $ long enough to limit the crowbar current of the slow edge
xtb1n b1 pn1 vss vss sg13_hv_nmos w=0.5u l=1u $ long enough to limit the crowbar current of the slow edge
xtb2p b2 pn2 vddh vddh sg13_hv_pmos w=1u l=1u $ long enough to limit the crowbar current of the slow edge
xtb2n b2 pn2 vss vss sg13_hv_nmos w=0.5u l=1u $ long enough to limit the crowbar current of the slow edge
xtb3p b3 pn3 vddh vddh sg13_hv_pmos w=1u l=1u $ long enough to limit the crowbar current of the slow edge
xtb3n b3 pn3 vss vss sg13_hv_nmos w=0.5u l=1u $ long enough to limit the crowbar current of the slow edge

* con_a = enh and (a1 or a2)
xcap1 yca enh vddh vddh sg13_hv_pmos w=1u l=0.4u $ oai21
xcap2 yca a1 ycap vddh sg13_hv_pmos w=2u l=0.4u $ oai21, series pair doubled
xcap3 ycap a2 vddh vddh sg13_hv_pmos w=2u l=0.4u $ oai21, series pair doubled
xcan1 yca enh ycan vss sg13_hv_nmos w=1u l=0.45u $ oai21
xcan2 ycan a1 vss vss sg13_hv_nmos w=1u l=0.45u $ oai21
xcan3 ycan a2 vss vss sg13_hv_nmos w=1u l=0.45u $ oai21
xcaop con_a yca vddh vddh sg13_hv_pmos w=2u l=0.4u $ one 2/4 um hv inverter and 10 fF, about 100 ps
xcaon con_a yca vss vss sg13_hv_nmos w=1u l=0.45u $ one 2/4 um hv inverter and 10 fF, about 100 ps

* con_b = enh and (b1 or b2)
xcbp1 ycb enh vddh vddh sg13_hv_pmos w=1u l=0.4u $ oai21
xcbp2 ycb b1 ycbp vddh sg13_hv_pmos w=2u l=0.4u $ oai21, series pair doubled
xcbp3 ycbp b2 vddh vddh sg13_hv_pmos w=2u l=0.4u $ oai21, series pair doubled
xcbn1 ycb enh ycbn vss sg13_hv_nmos w=1u l=0.45u $ oai21
xcbn2 ycbn b1 vss vss sg13_hv_nmos w=1u l=0.45u $ oai21
xcbn3 ycbn b2 vss vss sg13_hv_nmos w=1u l=0.45u $ oai21
xcbop con_b ycb vddh vddh sg13_hv_pmos w=2u l=0.4u $ one 2/4 um hv inverter and 10 fF, about 100 ps
xcbon con_b ycb vss vss sg13_hv_nmos w=1u l=0.45u $ one 2/4 um hv inverter and 10 fF, about 100 ps

* rst_a = enh and b0 and b3
xrap1 yra enh vddh vddh sg13_hv_pmos w=1u l=0.4u $ nand3
xrap2 yra b0 vddh vddh sg13_hv_pmos w=1u l=0.4u $ nand3
xrap3 yra b3 vddh vddh sg13_hv_pmos w=1u l=0.4u $ nand3
xran1 yra enh yraa vss sg13_hv_nmos w=1.5u l=0.45u $ nand3, series triple
xran2 yraa b0 yrab vss sg13_hv_nmos w=1.5u l=0.45u $ nand3, series triple
xran3 yrab b3 vss vss sg13_hv_nmos w=1.5u l=0.45u $ nand3, series triple
xraop rst_a yra vddh vddh sg13_hv_pmos w=2u l=0.4u $ one 2/4 um hv inverter and 10 fF, about 100 ps
xraon rst_a yra vss vss sg13_hv_nmos w=1u l=0.45u $ one 2/4 um hv inverter and 10 fF, about 100 ps

* rst_b = enh and a0 and a3
xrbp1 yrb enh vddh vddh sg13_hv_pmos w=1u l=0.4u $ nand3
xrbp2 yrb a0 vddh vddh sg13_hv_pmos w=1u l=0.4u $ nand3
xrbp3 yrb a3 vddh vddh sg13_hv_pmos w=1u l=0.4u $ nand3
xrbn1 yrb enh yrba vss sg13_hv_nmos w=1.5u l=0.45u $ nand3, series triple
xrbn2 yrba a0 yrbb vss sg13_hv_nmos w=1.5u l=0.45u $ nand3, series triple
xrbn3 yrbb a3 vss vss sg13_hv_nmos w=1.5u l=0.45u $ nand3, series triple
xrbop rst_b yrb vddh vddh sg13_hv_pmos w=2u l=0.4u $ one 2/4 um hv inverter and 10 fF, about 100 ps
xrbon rst_b yrb vss vss sg13_hv_nmos w=1u l=0.45u $ one 2/4 um hv inverter and 10 fF, about 100 ps
.ends hfcs_clock
