* level_up 1.2 V to vddh level shifter
.subckt level_up in out outb vdd vddh vss

* input inverter on vdd
xinp inb in vdd vdd sg13_lv_pmos w=1u l=0.13u
xinn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u

* pull-downs, gate drive is only vdd
xpda a in vss vss sg13_hv_nmos w=6u l=0.45u ng=2
xpdb b inb vss vss sg13_hv_nmos w=3u l=0.45u

* cross-coupled loads
xlda a b vddh vddh sg13_hv_pmos w=1u l=1u
xldb b a vddh vddh sg13_hv_pmos w=1u l=1u
xkeep b a vss vss sg13_hv_nmos w=0.5u l=0.45u

* power-up default
* With vdd absent neither pull-down is driven. The MIM caps pull a up and out
* down on a fast vddh ramp, and the weak pMOS (on while out is low) wins over
* the leakage of the pull-downs on a slow one. It carries no current once a has
* settled, in either state.
xweak a out vddh vddh sg13_hv_pmos w=0.3u l=20u
xcup a vddh cap_cmim w=4u l=4u
xcout out vss cap_cmim w=4u l=4u

* output inverters
xoutp out a vddh vddh sg13_hv_pmos w=4u l=0.4u
xoutn out a vss vss sg13_hv_nmos w=2u l=0.45u
xoutbp outb b vddh vddh sg13_hv_pmos w=4u l=0.4u
xoutbn outb b vss vss sg13_hv_nmos w=2u l=0.45u
.ends level_up
