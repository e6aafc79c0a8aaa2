.subckt core vdd vss sum vint vref phi1 phi1_b dump dump_b guard vbp vbn vcp vcn

* integrator
xota vdd vss vss sum vint vbp vbn vcp vcn ota
xcf sum vint sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 m=14 mf=14  $ 14 units of the packet's 30 ff, 0.42 pf, so q/cf is 0.143 v

* The bottom plate (c1) of cf goes to vint and its top plate (c0) to sum. The bottom plate's larger parasitic
* to the substrate then loads the ota output instead of the summing node, where it would lower the
* feedback factor. The packet capacitor keeps its bottom plate on vss inside the packet.

* packet
xpacket vdd vss vref sum phi1 phi1_b dump dump_b guard packet
.ends core
