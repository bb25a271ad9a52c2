* array straps in the form that layout/unit_array.py writes, with round values
.subckt unit_array_wiring d0 d1 d2 d3 d4 d5 s0 s1 s2 s3 s4 s5 srep x sense vss
xwd0 d0 dstar Rparasitic r=33.0 $ 1 units
xwd1 d1 dstar Rparasitic r=17.0
xwd2 d2 dstar Rparasitic r=8.0
xwd3 d3 dstar Rparasitic r=4.0
xwd4 d4 dstar Rparasitic r=2.0
xwd5 d5 dstar Rparasitic r=1.0
xws0 s0 sstar Rparasitic r=32.0
xws1 s1 sstar Rparasitic r=16.0
xws2 s2 sstar Rparasitic r=8.5
xws3 s3 sstar Rparasitic r=4.0
xws4 s4 sstar Rparasitic r=2.0
xws5 s5 sstar Rparasitic r=1.0
xwsr srep sstar Rparasitic r=36.0
xwgnd sstar vss Rparasitic r=0.25
xunit d0 g0 s0 vss sg13_lv_nmos w=1u l=3.8u $ a unit
.ends unit_array_wiring
