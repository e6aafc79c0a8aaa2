.subckt ota vdd vss inp inn out vbp vbn vcp vcn

* tail
* Repeated units are written as one kit device with m and mult equal to the count. It carries k unit
* currents exactly and the kit's mismatch of k units, where a device of k fingers did not.
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=18 mult=18  $ 18 units, 9 ua a side keeps the loop near 4.3 mhz at ss_cold with the large pair

* input pair
* The pair's drain charge follows its gate with a transit lag of about gm/cdg (31 mhz at ss_cold for this
* area), so more area would buy offset only with phase margin.
xinn fold2 inn tail tail sky130_fd_pr__pfet_01v8 w=300 l=3 ad=87 as=87 pd=600.58 ps=600.58  $ 900 um2 for 0.28 mv of offset, weak inversion, own well on the tail
xinp fold1 inp tail tail sky130_fd_pr__pfet_01v8 w=300 l=3 ad=87 as=87 pd=600.58 ps=600.58  $ matches xinn

* folding sinks
xsink1 fold1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12  $ 12 units of the bias block's 5 um unit, 3 ua left for the cascode branch
xsink2 fold2 vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=12 mult=12  $ as xsink1

* nmos cascodes
xncas1 mirror vcn fold1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3  $ 3 units like the vcn replica, low vdsat and small gate on the folding node
xncas2 out vcn fold2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3  $ as xncas1

* pmos cascodes
xpcas1 mirror vcp top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3  $ 3 units like the vcp replica, keeps 0.2 v across the mirror
xpcas2 out vcp top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3  $ as xpcas1

* top mirror
xtop1 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ its gate load sets the mirror pole, so area goes to the pair first
xtop2 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches xtop1
.ends ota
