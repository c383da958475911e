* patap: the macro as the lanes use it, patap_top with its reference input tied to the forwarded clock.
.subckt patap ck_p ck_n
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 cp_en lf_rst en rstb smp0 smp1 smp2 smp3 clk_div iref vdd vss
xtop ck_p ck_n ck_p ck_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb1 phb2 phb3 phb4 phb5 phb6 phb7
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 cp_en lf_rst en rstb smp0 smp1 smp2 smp3 clk_div iref vdd vss patap_top
.ends patap
