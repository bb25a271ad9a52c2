* cal_comp StrongARM comparator with SR latch on vddh
.subckt cal_comp sense calref clk clkb cmp vddh vss

* clocked tail
* The tail is kept weak on purpose. A fast integration kicks charge back into
* sense and calref, and with unequal source resistance (2 kohm against 1 kohm
* on the bench) that reads as several mV of offset.
xtail tail clkb vddh vddh sg13_hv_pmos w=1u l=8u $ about 10 uA, slow integration against kickback

* input pair
xinp p sense tail vddh sg13_hv_pmos w=8u l=2u ng=2 $ 16 um2, sigma dVt 1.6 mV
xinn q calref tail vddh sg13_hv_pmos w=8u l=2u ng=2 $ 16 um2, sigma dVt 1.6 mV

* regenerative latch
xlpp outp outn p vddh sg13_hv_pmos w=4u l=1u $ 4 um2, about 1 mV referred to input
xlpn outn outp q vddh sg13_hv_pmos w=4u l=1u $ 4 um2, about 1 mV referred to input
xlnp outp outn vss vss sg13_hv_nmos w=2u l=1u $ 2 um2, acts after gain, about 1 mV
xlnn outn outp vss vss sg13_hv_nmos w=2u l=1u $ 2 um2, acts after gain, about 1 mV

* reset to ground while clk is low
xrsp p clkb vss vss sg13_hv_nmos w=1u l=0.45u $ small, resets within 100 ns
xrsq q clkb vss vss sg13_hv_nmos w=1u l=0.45u $ small, resets within 100 ns
xrsop outp clkb vss vss sg13_hv_nmos w=1u l=0.45u $ small, resets within 100 ns
xrson outn clkb vss vss sg13_hv_nmos w=1u l=0.45u $ small, resets within 100 ns

* NOR SR latch, set by outp
* Both latch outputs rest at ground between decisions, so the NOR pair holds cmp.
xs1 s1 outn vddh vddh sg13_hv_pmos w=2u l=0.4u $ series pair, balances nMOS
xs2 cmp cmpb s1 vddh sg13_hv_pmos w=2u l=0.4u $ series pair, balances nMOS
xs3 cmp outn vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum, light load on outn
xs4 cmp cmpb vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum
xr1 r1 outp vddh vddh sg13_hv_pmos w=2u l=0.4u $ series pair, balances nMOS
xr2 cmpb cmp r1 vddh sg13_hv_pmos w=2u l=0.4u $ series pair, balances nMOS
xr3 cmpb outp vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum, light load on outp
xr4 cmpb cmp vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum
.ends cal_comp
