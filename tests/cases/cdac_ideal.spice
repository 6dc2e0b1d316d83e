* Ideal two-sided array for the cdac deck's arithmetic: plain capacitors, 36 fF units.
* The test sets the values in braces.
.subckt cdac_array top_p top_n lsb_p lsb_n bp_p[11] bp_p[10] bp_p[9] bp_p[8] bp_p[7] bp_p[6]
+ bp_p[5] bp_p[4] bp_p[3] bp_p[2] bp_p[1] bp_p[0] bp_n[11] bp_n[10] bp_n[9] bp_n[8] bp_n[7] bp_n[6]
+ bp_n[5] bp_n[4] bp_n[3] bp_n[2] bp_n[1] bp_n[0] lift_p lift_n vss
c11p top_p bp_p[11] 576f
c10p top_p bp_p[10] 288f
c9p top_p bp_p[9] 144f
c8p top_p bp_p[8] 72f
c7p top_p bp_p[7] 36f
c6p top_p bp_p[6] 36f
cbp top_p lsb_p 72f
c5p lsb_p bp_p[5] {c5p}
c4p lsb_p bp_p[4] 576f
c3p lsb_p bp_p[3] 288f
c2p lsb_p bp_p[2] 144f
c1p lsb_p bp_p[1] 72f
c0p lsb_p bp_p[0] 36f
clp lsb_p lift_p 540f
c11n top_n bp_n[11] 576f
c10n top_n bp_n[10] 288f
c9n top_n bp_n[9] 144f
c8n top_n bp_n[8] 72f
c7n top_n bp_n[7] 36f
c6n top_n bp_n[6] 36f
cbn top_n lsb_n 72f
c5n lsb_n bp_n[5] {c5n}
c4n lsb_n bp_n[4] 576f
c3n lsb_n bp_n[3] 288f
c2n lsb_n bp_n[2] 144f
c1n lsb_n bp_n[1] 72f
c0n lsb_n bp_n[0] 36f
cln lsb_n lift_n 540f
* Wiring
cgp top_p vss {ground_p}
cgn top_n vss {ground_n}
ctt top_p top_n 1.5f
cpp lsb_p vss {bridge_p}
cpn lsb_n vss {bridge_n}
cx1 bp_n[2] top_p {stray_n2}
cx2 lift_p top_p 0.02f
cx3 lift_n top_n 0.05f
.ends
