* code_driver: non-inverting gate drivers for the six DAC bits

.subckt code_driver code0 code1 code2 code3 code4 code5 g0 g1 g2 g3 g4 g5 vdd vss

* first stage, minimum size
xn0a b0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, drives one inverter
xp0a b0 code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nMOS width
xn1a b1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, drives one inverter
xp1a b1 code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nMOS width
xn2a b2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, drives one inverter
xp2a b2 code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nMOS width
xn3a b3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, drives one inverter
xp3a b3 code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nMOS width
xn4a b4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, drives one inverter
xp4a b4 code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nMOS width
xn5a b5 code5 vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives the large bit-5 inverter
xp5a b5 code5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ twice the nMOS width

* second stage, scaled to 2^k unit gates of about 50 fF each
* The pMOS holds each gate at exactly vdd, so a unit's resistance tracks the replica's.
xn0b g0 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u $ 50 fF
xp0b g0 b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nMOS width
xn1b g1 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ 0.1 pF
xp1b g1 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ twice the nMOS width
xn2b g2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ 0.2 pF
xp2b g2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nMOS width
xn3b g3 b3 vss vss sg13_lv_nmos w=1u l=0.13u $ 0.4 pF
xp3b g3 b3 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the nMOS width
xn4b g4 b4 vss vss sg13_lv_nmos w=2u l=0.13u $ 0.8 pF, edge about 1 ns
xp4b g4 b4 vdd vdd sg13_lv_pmos w=4u l=0.13u $ twice the nMOS width
xn5b g5 b5 vss vss sg13_lv_nmos w=4u l=0.13u $ 1.6 pF, edge about 1 ns
xp5b g5 b5 vdd vdd sg13_lv_pmos w=8u l=0.13u $ twice the nMOS width

.ends code_driver
