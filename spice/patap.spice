* patap: the macro as the lanes use it, patap_top with the samplers' reference input tied to the forwarded clock
* (ref_p/ref_n = ck_p/ck_n) and the PFD's reference tied to the buffered input tap (pref = phb0), so that the PFD
* compares phb0 with fb, the edges that the row static_phase_error measures.
.subckt patap ck_p ck_n
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 cp_en lf_rst en rstb smp0 smp1 smp2 smp3 clk_div iref vdd vss
xtop ck_p ck_n ck_p ck_n phb0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 cp_en lf_rst en rstb smp0 smp1 smp2 smp3 clk_div iref vdd vss patap_top
.ends patap
