.subckt core vdd vss sum vint vref phi1 phi1_b dump dump_b guard vbp vbn vcp vcn

* integrator
xota vdd vss vss sum vint vbp vbn vcp vcn ota
xcf sum vint sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 14.15 um square at 2 ff/um2 is 0.40 pf, so q/cf is 0.15 v

* The bottom plate (c1) of cf goes to vint and its top plate (c0) to sum. The bottom plate's larger parasitic
* to the substrate then loads the ota output instead of the summing node, where it would lower the
* feedback factor. The packet capacitor keeps its bottom plate on vss inside the packet.

* packet
xpacket vdd vss vref sum phi1 phi1_b dump dump_b guard packet

* wire load, estimate
csum sum vss 5f
cvint vint vss 5f
cphi1 phi1 vss 3f
cphi1_b phi1_b vss 3f
cdump dump vss 3f
cdump_b dump_b vss 3f
cguard guard vss 3f
cvbp vbp vss 5f
cvbn vbn vss 5f
cvcp vcp vss 5f
cvcn vcn vss 5f
.ends core
