* hfcs_branch: one HFCS capacitor with its top, bottom and reset switches and their drivers

.subckt hfcs_branch g out con rst vddh vss

* Capacitor, 12 tiles of 75 x 75 um (101 pF typical)
* The bottom plate (MINUS, Metal5) faces the sink. It carries most of the plate's capacitance
* to the substrate, so while the reset switch ties the floating plates together they stay near
* out and out takes only a small step when the bottom switch closes again.
xc1 plate_top plate_bottom cap_cmim w=75u l=75u
xc2 plate_top plate_bottom cap_cmim w=75u l=75u
xc3 plate_top plate_bottom cap_cmim w=75u l=75u
xc4 plate_top plate_bottom cap_cmim w=75u l=75u
xc5 plate_top plate_bottom cap_cmim w=75u l=75u
xc6 plate_top plate_bottom cap_cmim w=75u l=75u
xc7 plate_top plate_bottom cap_cmim w=75u l=75u
xc8 plate_top plate_bottom cap_cmim w=75u l=75u
xc9 plate_top plate_bottom cap_cmim w=75u l=75u
xc10 plate_top plate_bottom cap_cmim w=75u l=75u
xc11 plate_top plate_bottom cap_cmim w=75u l=75u
xc12 plate_top plate_bottom cap_cmim w=75u l=75u

* Plate loads
* The kit's cap_cmim has no substrate capacitance, so the bottom plate's Metal5 (7.1 aF/um2
* and 27.5 aF/um over 12 tiles) is entered here with its route.
xcw_bottom plate_bottom vss cparasitic c=650f
xcw_top plate_top vss cparasitic c=100f

* Switches
* Once the restore has settled each gate swings about +-A/2 around its restore node
* (A = 0.89 vddh), so at ss_cold the top and bottom switches see about 1.25 V on. The reset
* switch, at its shorter duty and with the plates below g during reset, sees at least 1.6 V.
* Widths from the switch table (switch_ron.csv), at the source's level at the end of a phase.
xtop g gate_top plate_top vss sg13_hv_nmos w=400u l=0.45u ng=40 $ ss_cold vsb 1.0 vgs 1.25: 8.9 kohm um, 22 ohm
xbottom plate_bottom gate_bottom out vss sg13_hv_nmos w=300u l=0.45u ng=30 $ ss_cold vsb 0.5 vgs 1.25: 6.5 kohm um, 22 ohm
xreset plate_top gate_reset plate_bottom vss sg13_hv_nmos w=100u l=0.45u ng=10 $ ss_cold vsb 0.5 vgs 1.6: 3.3 kohm um, 33 ohm, 3.7 ns on 111 pF

* Gate coupling, eight times the on-state gate capacitance (1.55 fF/um)
* The bottom plate sits on the driver, which does not mind the Metal5 load.
xcouple_top gate_top drive_top cap_cmim w=57.5u l=57.5u $ 5.0 pF
xcouple_bottom gate_bottom drive_bottom cap_cmim w=50u l=50u $ 3.8 pF
xcouple_reset gate_reset drive_reset cap_cmim w=29u l=29u $ 1.3 pF

* Gate restore, about 0.4 us on coupling plus gate capacitance (0.55 us at ss_cold)
* The reset and bottom switches are restored to the bottom plate, so a shorted coupling
* capacitor puts their driver onto a plate, which C_A and the open bottom switch keep off el
* at rest. Restored to out, the bottom switch's 95 kohm and 4.2 pF slowed the calibration's
* settling on the 2.00 kohm resistor by about 1 us. The top switch is restored to g, which
* stays put while the plates sag during reset: restored to the top plate it dropped 99 mV
* at 1 mA (ss_cold), against 17 mV. A shorted top coupling capacitor therefore still reaches
* el through the guard.
xrestore_top gate_top g vss rhigh w=0.5u l=22u $ 71 kohm on 5.6 pF
xrestore_bottom gate_bottom plate_bottom vss rhigh w=0.5u l=29u $ 95 kohm on 4.2 pF
xrestore_reset gate_reset plate_bottom vss rhigh w=0.5u l=88u $ 290 kohm on 1.4 pF

* Bleeds (design review H1): with every switch open the plates have no other DC path, so the
* operating point was singular and a plate at rest would charge on leakage. Across the
* capacitor a bleed stays inside the path from el to out; at 1 Mohm it carries at most
* 0.3 uA of the 1 mA at the end of a half-period's 0.3 V ramp, and its 0.1 ms time
* constant with the capacitor is far longer than a half-period. From the bottom plate it
* ties both plates to the sink at rest, and the closed bottom switch shorts it while the
* branch conducts.
xbleed_cap plate_top plate_bottom vss rhigh w=0.5u l=340u $ 1 Mohm
xbleed_bottom plate_bottom out vss rhigh w=0.5u l=340u $ 1 Mohm

* Gate and coupling-plate loads
xcw_gate_top gate_top vss cparasitic c=20f
xcw_gate_bottom gate_bottom vss cparasitic c=20f
xcw_gate_reset gate_reset vss cparasitic c=10f
xcw_drive_top drive_top vss cparasitic c=30f
xcw_drive_bottom drive_bottom vss cparasitic c=25f
xcw_drive_reset drive_reset vss cparasitic c=10f

* Conduction drivers
* The input stage is the load that the clock block drives (13 fF). Fan-out about 3 up the
* chain and about 6 into the coupled gates.
xcon1n con1 con vss vss sg13_hv_nmos w=2u l=0.45u $ clock block's load
xcon1p con1 con vddh vddh sg13_hv_pmos w=4u l=0.4u $ clock block's load
xcon2n con2 con1 vss vss sg13_hv_nmos w=4u l=0.45u
xcon2p con2 con1 vddh vddh sg13_hv_pmos w=8u l=0.4u
xcon3n con3 con2 vss vss sg13_hv_nmos w=12u l=0.45u ng=2
xcon3p con3 con2 vddh vddh sg13_hv_pmos w=24u l=0.4u ng=2
xtopp drive_top con3 vddh vddh sg13_hv_pmos w=40u l=0.4u ng=4 $ 0.6 pF through the coupling
xtopn drive_top con3 top_foot vss sg13_hv_nmos w=40u l=0.45u ng=4 $ twice the width, in series with the enable
xtopen top_foot active vss vss sg13_hv_nmos w=40u l=0.45u ng=4
xbottomp drive_bottom con3 vddh vddh sg13_hv_pmos w=32u l=0.4u ng=4 $ 0.45 pF through the coupling
xbottomn drive_bottom con3 bottom_foot vss sg13_hv_nmos w=32u l=0.45u ng=4 $ twice the width, in series with the enable
xbottomen bottom_foot active vss vss sg13_hv_nmos w=32u l=0.45u ng=4

* Reset driver
xrst1n rst1 rst vss vss sg13_hv_nmos w=2u l=0.45u $ clock block's load
xrst1p rst1 rst vddh vddh sg13_hv_pmos w=4u l=0.4u $ clock block's load
xrst2n rst2 rst1 vss vss sg13_hv_nmos w=2u l=0.45u
xrst2p rst2 rst1 vddh vddh sg13_hv_pmos w=4u l=0.4u
xrst3n rst3 rst2 vss vss sg13_hv_nmos w=3u l=0.45u
xrst3p rst3 rst2 vddh vddh sg13_hv_pmos w=6u l=0.4u
xresetp drive_reset rst3 vddh vddh sg13_hv_pmos w=12u l=0.4u $ 0.15 pF through the coupling
xresetn drive_reset rst3 reset_foot vss sg13_hv_nmos w=12u l=0.45u $ twice the width, in series with the enable
xreseten reset_foot active vss vss sg13_hv_nmos w=12u l=0.45u

* Idle park at mid-rail
* While con and rst have both been low for some tens of ns the drivers' pull-downs are
* released and the driver outputs are parked at vddh/2. The gates then rest at their
* references with the drivers half-way, so the first edge after a start moves a gate by A/2.
* A driver resting low would give a first edge of A plus the fall of g or out as the current
* starts, up to 3.9 V at ff_hot.
xbusyp1 busy con1 vddh vddh sg13_hv_pmos w=1u l=0.4u $ logic, minimum-ish
xbusyp2 busy rst1 vddh vddh sg13_hv_pmos w=1u l=0.4u $ logic, minimum-ish
xbusyn1 busy con1 busy_stack vss sg13_hv_nmos w=2u l=0.45u $ logic, series pair
xbusyn2 busy_stack rst1 vss vss sg13_hv_nmos w=2u l=0.45u $ logic, series pair
xquietn quiet busy vss vss sg13_hv_nmos w=2u l=0.45u $ ends the park within a gate delay
xquietp quiet busy vddh vddh sg13_hv_pmos w=0.5u l=20u $ weak, so the 2 ns reset gaps never reach the park
xcquiet quiet vss cap_cmim w=6u l=6u $ 54 fF, the park starts some 50 ns after the last edge
xactivep active quiet vddh vddh sg13_hv_pmos w=8u l=0.4u $ drives the three enables
xactiven active quiet vss vss sg13_hv_nmos w=4u l=0.45u $ drives the three enables
xparktop drive_top quiet mid vss sg13_hv_nmos w=1u l=0.45u $ only has to follow a 1 Mohm divider
xparkbottom drive_bottom quiet mid vss sg13_hv_nmos w=1u l=0.45u $ only has to follow a 1 Mohm divider
xparkreset drive_reset quiet mid vss sg13_hv_nmos w=1u l=0.45u $ only has to follow a 1 Mohm divider
xmidup vddh mid vss rhigh w=0.5u l=340u $ 1 Mohm, 1.8 uA at 3.6 V
xmiddown mid vss vss rhigh w=0.5u l=340u $ 1 Mohm

.ends hfcs_branch
