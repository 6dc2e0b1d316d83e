* Test array whose MSB units are tied to vss instead of their bottom plates
.subckt cdac_array top_p top_n lsb_p lsb_n bp_p[11] bp_p[10] bp_p[9] bp_p[8] bp_p[7] bp_p[6]
+ bp_p[5] bp_p[4] bp_p[3] bp_p[2] bp_p[1] bp_p[0] bp_n[11] bp_n[10] bp_n[9] bp_n[8] bp_n[7] bp_n[6]
+ bp_n[5] bp_n[4] bp_n[3] bp_n[2] bp_n[1] bp_n[0] lift_p lift_n vss
cmsb_p top_p vss 320f
cmsb_n top_n vss 320f
cbp top_p lsb_p 20f
cbn top_n lsb_n 20f
clsb_p lsb_p bp_p[5] 600f
clsb_n lsb_n bp_n[5] 600f
.ends
