* culmen-count top level
.subckt culmen_count vdd vss iin vref clk vint dump rst_n enable
xbias vdd vss vbp vbn vcp vcn vth bias
xcore vdd vss iin vint vref phi1 phi1_b dump dump_b guard vbp vbn vcp vcn core
xcomparator vdd vss vint vth cmp vbn vbp comparator
xlogic vdd vss clk rst_n cmp phi1 phi1_b dump dump_b guard enable ctrl_phase

* wire loads between blocks, estimate
cvbp vbp vss 10f
cvbn vbn vss 10f
cvcp vcp vss 5f
cvcn vcn vss 5f
cvth vth vss 10f
ccmp cmp vss 5f
cphi1 phi1 vss 5f
cphi1_b phi1_b vss 5f
cdump dump vss 5f
cdump_b dump_b vss 5f
cguard guard vss 5f
cenable enable vss 5f
.ends culmen_count
