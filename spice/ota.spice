.subckt ota vdd vss inp inn out vbp vbn vcp vcn

* tail
* Repeated units are written as one kit device with m and mult equal to the count. It carries k unit
* currents exactly and the kit's mismatch of k units, where a device of k fingers did not.
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=14 mult=14  $ 14 units, 14 ua, 7 ua a side for the loop's bandwidth at ss_cold

* input pair
xinn fold2 inn tail tail sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ near weak inversion for gm, own well on the tail, 1 um keeps gate area and offset low
xinp fold1 inp tail tail sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ matches xinn

* folding sinks
xsink1 fold1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10  $ 10 units, 10 ua a side leaves 3 ua for the cascode branch
xsink2 fold2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10  $ as xsink1

* nmos cascodes
xncas1 mirror vcn fold1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3  $ 3 units like the vcn replica, so the folding node sits at its 0.2 v drop
xncas2 out vcn fold2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3  $ as xncas1

* pmos cascodes
xpcas1 mirror vcp top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3  $ 3 units like the vcp replica, keeps 0.2 v across the mirror
xpcas2 out vcp top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3  $ as xpcas1

* top mirror
xtop1 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ short and small, its gate load sets the mirror pole
xtop2 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xtop1
.ends ota
