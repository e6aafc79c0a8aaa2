.subckt packet vdd vss vref sum dump guard phi1 drive drive_b phi1_low drive_low drive_low_b

* capacitors
* The capm plate (c0) of each capacitor is b, which sits at 0 V in every phase, and the metal3 plate (c1)
* with the larger parasitic to the substrate is t, which is charged from vref and discharged into vss.
xcq b t sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 m=2 mf=2  $ two 30 ff units of the array that holds cf, 59.9 ff at tt
xcq_low b t_low sky130_fd_pr__cap_mim_m3_1 w=1.56 l=1.56  $ 5.88 ff at tt, a tenth of xcq with its perimeter

* summing-side plate b
xmd b dump sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nmos alone, both junctions at 0 v on or off, minimum for the least turn-off charge
xmg b guard vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, its opening charge lands in every packet

* plate t of the 60 ff packet
xmr t phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so t falls over a few ns and guard holds b within 30 mv of vss
xmdn vref drive t vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ smallest lvt, recharge needs only tens of kohm
xmdp vref drive_b t vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt keeps 1.0 v passing at 1.62 v and -40 c, shortest lvt length

* plate t_low of the 6 ff packet
xmr_low t_low phi1_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmr
xmdn_low vref drive_low t_low vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmdn
xmdp_low vref drive_low_b t_low vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmdp
.ends packet
