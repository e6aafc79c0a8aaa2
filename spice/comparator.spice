.subckt comparator vdd vss inp inn out vbn vbp

* nmos input pair
* Each pair has a slice that always carries its share of the tail and is steered to one side or the other
* by the output, so the tail node never sees a switched load. The steering gates take out and its inverse
* outc rather than outb, so a slice moves only when out itself switches and not while gain creeps through
* the first inverter's threshold, where both of its switches would conduct and short dn1 to dn2.
xmnt ns vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2  $ two units of the bias block's vbn device, 2 ua
xmn1 dn1 inp ns vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ lvt in weak inversion for the lowest vgs
xmn2 dn2 inn ns vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ matches xmn1
xmn3 hn inp ns vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ hysteresis slice, 0.84 um puts the hysteresis near 1.5% of q/cf
xmn4 hn outc dn1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ steers the slice into dn1 while out is high
xmn5 hn out dn2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ and into dn2 while out is low

* pmos input pair
xmpt ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ two units, 2 ua
xmp1 dp1 inp ps ps sky130_fd_pr__pfet_01v8_lvt w=46 l=0.5 nf=23 ad=13.34 as=13.34 pd=92.58 ps=92.58  $ own well on its source for the lowest vsg
xmp2 dp2 inn ps ps sky130_fd_pr__pfet_01v8_lvt w=46 l=0.5 nf=23 ad=13.34 as=13.34 pd=92.58 ps=92.58  $ matches xmp1
xmp3 hp inn ps ps sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ hysteresis slice, as xmn3
xmp4 hp out dp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ steers the slice into dp2 while out is high
xmp5 hp outc dp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ and into dp1 while out is low

* loads
xml1 dn1 dn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ carries both pairs' share
xml2 dn2 dn2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xml1
xml3 dp1 dp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ carries both pairs' share
xml4 dp2 dp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches xml3

* cross mirrors
xmx1 dp1 dn2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 with xml2
xmx2 dn1 dp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1:1 with xml4

* output mirrors
xmo1 gain dn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 with xml1
xmo2 gain dp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1:1 with xml3

* output buffer
xmb1 outb gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, limits current while gain crosses
xmb2 outb gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, limits current while gain crosses
xmb3 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the register input
xmb4 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xmb5 outc out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, drives the steering switches
xmb6 outc out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* wire load, estimate
cgain gain vss 2f
cout out vss 2f
.ends comparator
