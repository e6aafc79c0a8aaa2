* culmen-count top level
.subckt culmen_count vdd vss iin vref clk vint dump rst_n enable
xbias vdd vss vbp vbn vcp vcn vth clamp bias
xcore vdd vss iin vint vref dump guard phi1 drive drive_b phi1_low drive_low drive_low_b vbp vbn vcp vcn clamp core
xcomparator vdd vss vint vth cmp vbn vbp comparator
* The range input stays on the normal range until the frame control drives it.
xlogic vdd vss clk rst_n cmp vss dump guard phi1 drive drive_b phi1_low drive_low drive_low_b enable ctrl_phase

* wire loads between blocks, estimate
cvbp vbp vss 10f
cvbn vbn vss 10f
cvcp vcp vss 5f
cvcn vcn vss 5f
cvth vth vss 10f
cclamp clamp vss 5f
ccmp cmp vss 5f
cdump dump vss 5f
cguard guard vss 5f
cphi1 phi1 vss 5f
cdrive drive vss 5f
cdrive_b drive_b vss 5f
cphi1_low phi1_low vss 5f
cdrive_low drive_low vss 5f
cdrive_low_b drive_low_b vss 5f
cenable enable vss 5f
.ends culmen_count
