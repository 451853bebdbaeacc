.subckt ring VDD VSS CTL KA EN P0 P1 P2 P3 P4 P5 P6 P7 P8 P9 P10 P11 P12 P13 P14 P15 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15
XBIAS VDD VSS CTL KA EN RAIL PRE PREB rail_bias

* Odd stages take the ring's N net on their OUTP port, so the preset leaves P high on even
* stages and low on odd ones. Stage 0 closes the ring with P and N crossed.
XSTAGE0 RAIL VSS N15 P15 P0 N0 PRE PREB rail_stage
XSTAGE1 RAIL VSS N0 P0 N1 P1 PRE PREB rail_stage
XSTAGE2 RAIL VSS P1 N1 P2 N2 PRE PREB rail_stage
XSTAGE3 RAIL VSS N2 P2 N3 P3 PRE PREB rail_stage
XSTAGE4 RAIL VSS P3 N3 P4 N4 PRE PREB rail_stage
XSTAGE5 RAIL VSS N4 P4 N5 P5 PRE PREB rail_stage
XSTAGE6 RAIL VSS P5 N5 P6 N6 PRE PREB rail_stage
XSTAGE7 RAIL VSS N6 P6 N7 P7 PRE PREB rail_stage
XSTAGE8 RAIL VSS P7 N7 P8 N8 PRE PREB rail_stage
XSTAGE9 RAIL VSS N8 P8 N9 P9 PRE PREB rail_stage
XSTAGE10 RAIL VSS P9 N9 P10 N10 PRE PREB rail_stage
XSTAGE11 RAIL VSS N10 P10 N11 P11 PRE PREB rail_stage
XSTAGE12 RAIL VSS P11 N11 P12 N12 PRE PREB rail_stage
XSTAGE13 RAIL VSS N12 P12 N13 P13 PRE PREB rail_stage
XSTAGE14 RAIL VSS P13 N13 P14 N14 PRE PREB rail_stage
XSTAGE15 RAIL VSS N14 P14 N15 P15 PRE PREB rail_stage

* WIRING
* 10 fF a node. The stage has no starve devices and no inner nets, so a node runs only
* from its inverter pair to the next stage's gates beside it and to the sampler tap.
* The 14 to 25 fF of today's drawn nodes include 4 to 9 fF to the starve nets.
XWP0 P0 VSS cparasitic C=10f
XWN0 N0 VSS cparasitic C=10f
XWP1 P1 VSS cparasitic C=10f
XWN1 N1 VSS cparasitic C=10f
XWP2 P2 VSS cparasitic C=10f
XWN2 N2 VSS cparasitic C=10f
XWP3 P3 VSS cparasitic C=10f
XWN3 N3 VSS cparasitic C=10f
XWP4 P4 VSS cparasitic C=10f
XWN4 N4 VSS cparasitic C=10f
XWP5 P5 VSS cparasitic C=10f
XWN5 N5 VSS cparasitic C=10f
XWP6 P6 VSS cparasitic C=10f
XWN6 N6 VSS cparasitic C=10f
XWP7 P7 VSS cparasitic C=10f
XWN7 N7 VSS cparasitic C=10f
XWP8 P8 VSS cparasitic C=10f
XWN8 N8 VSS cparasitic C=10f
XWP9 P9 VSS cparasitic C=10f
XWN9 N9 VSS cparasitic C=10f
XWP10 P10 VSS cparasitic C=10f
XWN10 N10 VSS cparasitic C=10f
XWP11 P11 VSS cparasitic C=10f
XWN11 N11 VSS cparasitic C=10f
XWP12 P12 VSS cparasitic C=10f
XWN12 N12 VSS cparasitic C=10f
XWP13 P13 VSS cparasitic C=10f
XWN13 N13 VSS cparasitic C=10f
XWP14 P14 VSS cparasitic C=10f
XWN14 N14 VSS cparasitic C=10f
XWP15 P15 VSS cparasitic C=10f
XWN15 N15 VSS cparasitic C=10f
XWRAIL RAIL VSS cparasitic C=60f
.ends
