* level_up 1.2 V to vddh level shifter
.subckt level_up in out outb vdd vddh vss

* input inverter on vdd
xinp inb in vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives one hv gate
xinn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives one hv gate

* pull-downs
xpda a in vss vss sg13_hv_nmos w=6u l=0.45u ng=2 $ beats xlda and xweak at 1.08 V gate drive, ss
xpdb b inb vss vss sg13_hv_nmos w=3u l=0.45u $ beats xldb at 1.08 V gate drive, ss

* cross-coupled loads
xlda a b vddh vddh sg13_hv_pmos w=1u l=1u $ weak against the pull-downs
xldb b a vddh vddh sg13_hv_pmos w=1u l=1u $ weak against the pull-downs
xkeep b a vss vss sg13_hv_nmos w=0.5u l=0.45u $ holds b low while a is high

* power-up default
* With vdd absent neither pull-down is driven. The MIM caps pull a up and out
* down on a fast vddh ramp, and the weak pMOS (on while out is low) wins over
* the leakage of the pull-downs on a slow one. It carries no current once a has
* settled, in either state.
xweak a out vddh vddh sg13_hv_pmos w=0.3u l=20u $ leakage winner, a few uA at most when on
xcup a vddh cap_cmim w=4u l=4u
xcout out vss cap_cmim w=4u l=4u

* output inverters
xoutp out a vddh vddh sg13_hv_pmos w=4u l=0.4u $ drives the comparator clock gates
xoutn out a vss vss sg13_hv_nmos w=2u l=0.45u $ drives the comparator clock gates
xoutbp outb b vddh vddh sg13_hv_pmos w=4u l=0.4u $ drives tail and reset gates
xoutbn outb b vss vss sg13_hv_nmos w=2u l=0.45u $ drives tail and reset gates
.ends level_up
