.subckt bias vdd vss vbp vbn vcp vcn vth clamp

* beta multiplier
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ the unit nmos that vbn is defined on, 1 ua at tt, the ota sinks' own unit so that they track it
xn2 vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4  $ 4 units, ratio 4 to xn1
xp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the unit pmos that vbp is defined on
xp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit, mirrors xp1 into xn1
xrb1 degen rb1 vss sky130_fd_pr__res_high_po w=0.69 l=30  $ four segments of 14.5 kohm, 58 kohm gives 1 ua at tt
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.69 l=30  $ segment
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.69 l=30  $ segment
xrb4 rb3 vss vss sky130_fd_pr__res_high_po w=0.69 l=30  $ segment

* start-up
* kickon is pulled up by a weak device that is always on and pulled down by a copy of the reference, so it
* is high whenever the reference is off, whatever the bias lines held through a supply dip. While high,
* xkick pulls vbp down. Once started, the copy holds kickon within millivolts of vss and xkick is off.
xpullup1 pull1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ four in series keep the pull-up near 0.17 ua at tt, since l=20 stops ngspice at ss
xpullup2 pull2 vss pull1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series
xpullup3 pull3 vss pull2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series
xpullup4 kickon vss pull3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ series
xsensor kickon vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2  $ 2 units, kick stops below a tenth of the final current
xkick vbp kickon vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong enough to start within the supply ramp at ss_cold

* nmos cascode gate
xcnp vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit, 1 ua
xcnn vcn vcn cnlow vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica of one ota cascode unit, source raised like the cascode's
xrcn1 cnlow rcn1 vss sky130_fd_pr__res_high_po w=0.35 l=105  $ about 0.21 v at 1 ua, sets the folding node, best low-end gain at 85 c
xrcn2 rcn1 vss vss sky130_fd_pr__res_high_po w=0.35 l=105  $ segment

* pmos cascode gate
xcpn vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit, 1 ua
xcpp vcp vcp cphigh vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica of one ota cascode unit
xrcp1 vdd rcp1 vss sky130_fd_pr__res_high_po w=0.35 l=105  $ about 0.21 v at 1 ua across the top mirror, above its vdsat at every corner
xrcp2 rcp1 cphigh vss sky130_fd_pr__res_high_po w=0.35 l=105  $ segment

* comparator threshold
* vth is a ptat drop on top of a diode's vgs, and their temperature slopes nearly cancel. The branch runs at
* 4 ua so that a disturbance from the comparator input decays with about 75 ns on the capacitor.
xthp vth vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ 4 units for 4 ua
xrth1 vth rth1 vss sky130_fd_pr__res_high_po w=0.69 l=38  $ 0.15 v at 4 ua, trimmed for 0.825 v at tt, which gives the ota its gain at the low end of vint
xrth2 rth1 thlow vss sky130_fd_pr__res_high_po w=0.69 l=38  $ segment
xthn thlow thlow vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ 2 units, each at twice its current, ctat part
xcth vth vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 1.9 pf absorbs comparator kickback, bottom plate on vss

* summing-node clamp
* clamp holds the integrator's summing node at vss from the kick until a few microseconds after the supply is
* high enough for the ota's tail to run as it will at the final supply. Below that the tail rises with the
* supply and drags the floating summing node up through the input pair's gate, and with vint at its low rail the
* loop cannot pull the node back.
xholdn kick_b kickon vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overrides xholdp while the kick holds vbp low
xstarve kick_b starved vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overrides xholdp while the tail lacks headroom
xholdp kick_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a few tens of na once started, lifts kick_b when both end
xset clamp kick_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ charges xchold to vdd while kick_b is low
xrelease clamp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 50 na from the reference, discharges xchold after
xchold clamp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.14 pf, with xrelease holds the clamp a few us past kick_b's rise

* tail headroom
* A replica of the ota's tail source feeds a replica of one pair half at about 100 times the pair's current
* density, so that its source sits 0.2 v to 0.4 v above the tail. Its current, mirrored, pulls starved down
* against one unit from vbp once the replica source gives more than half its own two units. At tt, ss_cold and
* ff_hot that is from 1.39 v of supply, against 1.62 v at the lowest, with the tail then within 4 mv of its
* value at the final supply. While the reference is short of supply, vbp sits low, xrpull is strong and the
* replica chain, which needs more supply than xrpull, is weak, so starved stays high.
xrtail rtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2  $ 2 units of the tail's unit
xrpair rmirror vss rtail rtail sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the pair's length, at high density to raise rtail above the tail
xrdiode rmirror rmirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
xrmirror starved rmirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit, matches xrdiode
xrpull starved vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit, half the replica source's
.ends bias
