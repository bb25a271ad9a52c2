* A small branch for the fault-variant tests
.subckt hfcs_branch g out con rst vddh vss
xc1 top bottom cap_cmim w=75u l=75u
xc2 top bottom cap_cmim w=75u l=75u
xtop g gate_top top vss sg13_hv_nmos w=400u l=0.45u ng=40 $ switch
xbottom bottom gate_bottom out vss sg13_hv_nmos w=300u l=0.45u ng=30
xreset top gate_reset bottom vss sg13_hv_nmos w=100u l=0.45u ng=10
xcouple_top gate_top drive_top cap_cmim w=57.5u l=57.5u
xrestore_top gate_top top vss rhigh w=0.5u l=61u
xdrive drive_top con vddh vddh sg13_hv_pmos w=4u l=0.4u
.ends hfcs_branch
