.subckt ring VDD VSS CTL KA EN P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15
XBIAS VDD VSS CTL KA EN VBP VBN PRE PREB vco_bias

* Odd stages take the ring's N net on their OUTP port, so the preset leaves P high on even
* stages and low on odd ones. Stage 0 closes the ring with P and N crossed.
XSTAGE0 VDD VSS VBP VBN N15 P15 P0 N0 PRE PREB vco_stage
XSTAGE1 VDD VSS VBP VBN N0 P0 N1 P1 PRE PREB vco_stage
XSTAGE2 VDD VSS VBP VBN P1 N1 P2 N2 PRE PREB vco_stage
XSTAGE3 VDD VSS VBP VBN N2 P2 N3 P3 PRE PREB vco_stage
XSTAGE4 VDD VSS VBP VBN P3 N3 P4 N4 PRE PREB vco_stage
XSTAGE5 VDD VSS VBP VBN N4 P4 N5 P5 PRE PREB vco_stage
XSTAGE6 VDD VSS VBP VBN P5 N5 P6 N6 PRE PREB vco_stage
XSTAGE7 VDD VSS VBP VBN N6 P6 N7 P7 PRE PREB vco_stage
XSTAGE8 VDD VSS VBP VBN P7 N7 P8 N8 PRE PREB vco_stage
XSTAGE9 VDD VSS VBP VBN N8 P8 N9 P9 PRE PREB vco_stage
XSTAGE10 VDD VSS VBP VBN P9 N9 P10 N10 PRE PREB vco_stage
XSTAGE11 VDD VSS VBP VBN N10 P10 N11 P11 PRE PREB vco_stage
XSTAGE12 VDD VSS VBP VBN P11 N11 P12 N12 PRE PREB vco_stage
XSTAGE13 VDD VSS VBP VBN N12 P12 N13 P13 PRE PREB vco_stage
XSTAGE14 VDD VSS VBP VBN P13 N13 P14 N14 PRE PREB vco_stage
XSTAGE15 VDD VSS VBP VBN N14 P14 N15 P15 PRE PREB vco_stage

* RING NODE WIRING
* 10 fF a node, the estimate for a stage drawn around its ring nodes (see the notes).
Xwire_p0 P0 VSS cparasitic c=10f
Xwire_p1 P1 VSS cparasitic c=10f
Xwire_p2 P2 VSS cparasitic c=10f
Xwire_p3 P3 VSS cparasitic c=10f
Xwire_p4 P4 VSS cparasitic c=10f
Xwire_p5 P5 VSS cparasitic c=10f
Xwire_p6 P6 VSS cparasitic c=10f
Xwire_p7 P7 VSS cparasitic c=10f
Xwire_p8 P8 VSS cparasitic c=10f
Xwire_p9 P9 VSS cparasitic c=10f
Xwire_p10 P10 VSS cparasitic c=10f
Xwire_p11 P11 VSS cparasitic c=10f
Xwire_p12 P12 VSS cparasitic c=10f
Xwire_p13 P13 VSS cparasitic c=10f
Xwire_p14 P14 VSS cparasitic c=10f
Xwire_p15 P15 VSS cparasitic c=10f
Xwire_n0 N0 VSS cparasitic c=10f
Xwire_n1 N1 VSS cparasitic c=10f
Xwire_n2 N2 VSS cparasitic c=10f
Xwire_n3 N3 VSS cparasitic c=10f
Xwire_n4 N4 VSS cparasitic c=10f
Xwire_n5 N5 VSS cparasitic c=10f
Xwire_n6 N6 VSS cparasitic c=10f
Xwire_n7 N7 VSS cparasitic c=10f
Xwire_n8 N8 VSS cparasitic c=10f
Xwire_n9 N9 VSS cparasitic c=10f
Xwire_n10 N10 VSS cparasitic c=10f
Xwire_n11 N11 VSS cparasitic c=10f
Xwire_n12 N12 VSS cparasitic c=10f
Xwire_n13 N13 VSS cparasitic c=10f
Xwire_n14 N14 VSS cparasitic c=10f
Xwire_n15 N15 VSS cparasitic c=10f
.ends
