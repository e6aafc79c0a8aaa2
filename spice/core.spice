.subckt core vdd vss sum vint vref dump guard phi1 drive drive_b phi1_low drive_low drive_low_b vbp vbn vcp vcn clamp

* integrator
xota vdd vss vss sum vint vbp vbn vcp vcn ota
xcf sum vint sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 m=16 mf=16  $ 16 units of the packet's 30 ff, 0.49 pf, so q/cf is 0.125 v

* The bottom plate (c1) of cf goes to vint and its top plate (c0) to sum. The bottom plate's larger parasitic
* to the substrate then loads the ota output instead of the summing node, where it would lower the
* feedback factor.

* feedback factor
* xcsum lowers the feedback factor so that the loop crosses below 5 MHz with nothing on vint. Capacitance on the
* summing node, unlike capacitance on vint, adds nothing to the OTA's tracking error while vint ramps.
xcsum sum vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26  $ 1.37 pf at tt, top plate (c0) on sum, bottom plate on vss

* packet
xpacket vdd vss vref sum dump guard phi1 drive drive_b phi1_low drive_low drive_low_b packet

* start-up clamp
xclamp sum clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ junctions at 0 v when off as dump's, long for little off current at 85 c
.ends core
