* cal_comp StrongARM comparator with SR latch on vddh
.subckt cal_comp sense calref clk clkb cmp vddh vss

* clocked tail
xtail tail clkb vddh vddh sg13_hv_pmos w=1u l=8u

* input pair
xinp p sense tail vddh sg13_hv_pmos w=8u l=2u ng=2
xinn q calref tail vddh sg13_hv_pmos w=8u l=2u ng=2

* regenerative latch
xlpp outp outn p vddh sg13_hv_pmos w=4u l=1u
xlpn outn outp q vddh sg13_hv_pmos w=4u l=1u
xlnp outp outn vss vss sg13_hv_nmos w=2u l=1u
xlnn outn outp vss vss sg13_hv_nmos w=2u l=1u

* reset to ground while clk is low
xrsp p clkb vss vss sg13_hv_nmos w=1u l=0.45u
xrsq q clkb vss vss sg13_hv_nmos w=1u l=0.45u
xrsop outp clkb vss vss sg13_hv_nmos w=1u l=0.45u
xrson outn clkb vss vss sg13_hv_nmos w=1u l=0.45u

* NOR SR latch, set by outp
xs1 s1 outn vddh vddh sg13_hv_pmos w=2u l=0.4u
xs2 cmp cmpb s1 vddh sg13_hv_pmos w=2u l=0.4u
xs3 cmp outn vss vss sg13_hv_nmos w=0.5u l=0.45u
xs4 cmp cmpb vss vss sg13_hv_nmos w=0.5u l=0.45u
xr1 r1 outp vddh vddh sg13_hv_pmos w=2u l=0.4u
xr2 cmpb cmp r1 vddh sg13_hv_pmos w=2u l=0.4u
xr3 cmpb outp vss vss sg13_hv_nmos w=0.5u l=0.45u
xr4 cmpb cmp vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends cal_comp
