.subckt packet vdd vss vref sum phi1 phi1_b dump dump_b guard

* packet capacitor
xcq top vss sky130_fd_pr__cap_mim_m3_1 w=3.71 l=3.71 m=2 mf=2  $ two 30 ff units of the array that holds cf, 60 ff, bottom plate on vss

* charge switch
xmcn vref phi1 top vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ smallest lvt, recharge needs only tens of kohm
xmcp vref phi1_b top vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lvt keeps 1.0 v passing at 1.62 v and -40 c, shortest lvt length

* dump switch, top-plate half
xmtn top dump mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ source sits near 0 v, so full vdd drive for the whole discharge
xmtp top dump_b mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, helps only at the start near vref

* dump switch, summing-node half
xmsn mid dump sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ nmos alone, its n+ on sum sits at zero bias to the substrate, and both ends near 0 v keep it fully on

* guard
xmg mid guard vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds mid at vss against small leakage only
.ends packet
