* Two-sided test array: unit 10f, bridge 2 units, 3 units on each bridge node
.subckt cdac_array top_p top_n lsb_p lsb_n bp_p[11] bp_p[10] bp_p[9] bp_p[8] bp_p[7] bp_p[6]
+ bp_p[5] bp_p[4] bp_p[3] bp_p[2] bp_p[1] bp_p[0] bp_n[11] bp_n[10] bp_n[9] bp_n[8] bp_n[7] bp_n[6]
+ bp_n[5] bp_n[4] bp_n[3] bp_n[2] bp_n[1] bp_n[0] lift_p lift_n vss
c11p top_p bp_p[11] 160f
c10p top_p bp_p[10] 80f
c9p top_p bp_p[9] 40f
c8p top_p bp_p[8] 20f
c7p top_p bp_p[7] 10f
c6p top_p bp_p[6] 10f
cbp top_p lsb_p 20f
c5p lsb_p bp_p[5] 160f
c4p lsb_p bp_p[4] 160f
c3p lsb_p bp_p[3] 80f
c2p lsb_p bp_p[2] 40f
c1p lsb_p bp_p[1] 20f
c0p lsb_p bp_p[0] 10f
cdp lsb_p vss 150f
cwp lsb_p vss 10f
c11n top_n bp_n[11] 170f
c10n top_n bp_n[10] 80f
c9n top_n bp_n[9] 40f
c8n top_n bp_n[8] 20f
c7n top_n bp_n[7] 10f
c6n top_n bp_n[6] 10f
cbn top_n lsb_n 20f
c5n lsb_n bp_n[5] 160f
c4n lsb_n bp_n[4] 160f
c3n lsb_n bp_n[3] 80f
c2n lsb_n bp_n[2] 40f
c1n lsb_n bp_n[1] 20f
c0n lsb_n bp_n[0] 10f
cdn lsb_n vss 150f
.ends
