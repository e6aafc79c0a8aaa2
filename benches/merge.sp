culmen-count merged current sources and cascodes against their repeated units
.include ../spice/ota.spice

* Each group below sets its drain, gate, source and bulk from the operating point of its branch in the
* integrator, and compares k separate unit devices with one unit device of m=k at those voltages. mult=k
* gives that device the kit's mismatch of k units. A device of k fingers of the unit width missed by up to
* 4% away from tt, because the kit scales its corner shift of threshold by the whole width.

vsupply vdd 0 {vdd}
xbias vdd 0 vbp vbn vcp vcn vth clamp bias

* ota held at vint = vth by a bench servo on its inverting input
xota vdd 0 0 sum vint vbp vbn vcp vcn ota
eservo sum 0 vint vth 1
cpin vint 0 0.2p

* branch voltages
etail tail 0 xota.tail 0 1
efold1 fold1 0 xota.fold1 0 1
efold2 fold2 0 xota.fold2 0 1
emirror mirror 0 xota.mirror 0 1
eout out 0 vint 0 1
etop1 top1 0 xota.top1 0 1
etop2 top2 0 xota.top2 0 1
edegen degen 0 xbias.degen 0 1
ethreshold threshold 0 vth 0 1
ethlow thlow 0 xbias.thlow 0 1
ebp bp 0 vbp 0 1
ebn bn 0 vbn 0 1
ecp cp 0 vcp 0 1
ecn cn 0 vcn 0 1

* tail, 14 units
vtail_units tail tail_units 0
xtail_1 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_2 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_3 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_4 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_5 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_6 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_7 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_8 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_9 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_10 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_11 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_12 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_13 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_14 tail_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail_merged tail tail_merged 0
xtail tail_merged bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=14 mult=14

* folding sink on fold1, 10 units
vsink1_units fold1 sink1_units 0
xsink1_1 sink1_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_2 sink1_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_3 sink1_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_4 sink1_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_5 sink1_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_6 sink1_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_7 sink1_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_8 sink1_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_9 sink1_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_10 sink1_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsink1_merged fold1 sink1_merged 0
xsink1 sink1_merged bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10

* folding sink on fold2, 10 units
vsink2_units fold2 sink2_units 0
xsink2_1 sink2_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2_2 sink2_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2_3 sink2_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2_4 sink2_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2_5 sink2_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2_6 sink2_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2_7 sink2_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2_8 sink2_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2_9 sink2_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2_10 sink2_units bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsink2_merged fold2 sink2_merged 0
xsink2 sink2_merged bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10

* nmos cascode over fold1, 3 units
vncas1_units mirror ncas1_units 0
xncas1_1 ncas1_units cn fold1 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas1_2 ncas1_units cn fold1 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas1_3 ncas1_units cn fold1 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vncas1_merged mirror ncas1_merged 0
xncas1 ncas1_merged cn fold1 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3

* nmos cascode over fold2, 3 units
vncas2_units out ncas2_units 0
xncas2_1 ncas2_units cn fold2 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas2_2 ncas2_units cn fold2 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas2_3 ncas2_units cn fold2 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vncas2_merged out ncas2_merged 0
xncas2 ncas2_merged cn fold2 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3

* pmos cascode under top1, 3 units
vpcas1_units mirror pcas1_units 0
xpcas1_1 pcas1_units cp top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas1_2 pcas1_units cp top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas1_3 pcas1_units cp top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpcas1_merged mirror pcas1_merged 0
xpcas1 pcas1_merged cp top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3

* pmos cascode under top2, 3 units
vpcas2_units out pcas2_units 0
xpcas2_1 pcas2_units cp top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas2_2 pcas2_units cp top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas2_3 pcas2_units cp top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpcas2_merged out pcas2_merged 0
xpcas2 pcas2_merged cp top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3

* beta multiplier's degenerated nmos, 4 units
vn2_units bp n2_units 0
xn2_1 n2_units bn degen 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_2 n2_units bn degen 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_3 n2_units bn degen 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_4 n2_units bn degen 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vn2_merged bp n2_merged 0
xn2 n2_merged bn degen 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* threshold branch pmos, 4 units
vthp_units threshold thp_units 0
xthp_1 thp_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthp_2 thp_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthp_3 thp_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthp_4 thp_units bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vthp_merged threshold thp_merged 0
xthp thp_merged bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* threshold branch diodes, 2 units
vthn_units thlow thn_units 0
xthn_1 thn_units thlow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthn_2 thn_units thlow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vthn_merged thlow thn_merged 0
xthn thn_merged thlow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

.control
op
let vint_v = v(vint)
let vth_v = v(vth)
print vint_v vth_v

* merged current against the units' current, in percent
foreach group tail sink1 sink2 ncas1 ncas2 pcas1 pcas2 n2 thp thn
  let units_ua = 1e6 * abs(i(v{$group}_units))
  let merged_ua = 1e6 * abs(i(v{$group}_merged))
  let error_pct = 100 * (merged_ua - units_ua) / units_ua
  echo "{$group}_units_ua = $&units_ua"
  echo "{$group}_merged_ua = $&merged_ua"
  echo "{$group}_error_pct = $&error_pct"
end
.endc
.end
