* photodiode bench model: n-well/p-substrate junction, 8600 um2 square
.subckt photodiode cathode anode iph=0

* photocurrent
iph cathode anode dc {iph}

* dark current, 70 fA at 27 C doubling every 8 C
* Past 40 thermal voltages of forward bias the exponential goes on along its tangent, so that a Newton step far
* from the solution cannot overflow it.
.func forward(x) {x < 40 ? exp(x) : exp(40) * (x - 39)}
bdark anode cathode i={70f * pwr(2, (temper - 27) / 8) * (forward(v(anode, cathode) / (8.617333e-5 * (temper + 273.15))) - 1)}

* junction capacitance
* The capacitance cards of the kit's sky130_fd_pr__photodiode are repeated here with no saturation current,
* because that model's own current at 85 C is about 80 times the dark current set above. fc and fcs keep the
* depletion formula up to 0.48 V of forward bias, past the 0.33 V that 80 nA needs. With the default of 0.5 the
* formula changes at 0.27 V, where the summing node rests after a supply dip, and ngspice stopped there on a
* time step too small.
dcap anode cathode pdcap area=8600 pj=371
.model pdcap d level=3 tlevc=1 area=1e12 is=1e-30 isw=0 n=1 fc=0.9 fcs=0.9
+ cj={7.8544e-005*1e-12*sw_func_psd_nw_cj} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_psd_nw_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 tref=30
.ends photodiode
