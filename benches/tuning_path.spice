* TRANSCONDUCTOR AND RINGS, WIRED AS IN THE MACRO
xgm vddh 0 inp inn ibias starve_a starve_b ka kb gm
vstarve_a starve_a ia 0
vstarve_b starve_b ib 0
xringa vdd 0 ia ka en
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10 pa11 pa12 pa13 pa14 pa15
+ na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 na11 na12 na13 na14 na15 ring
xringb vdd 0 ib kb en
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 nb11 nb12 nb13 nb14 nb15 ring
xwire_ia ia 0 cparasitic c=20f
xwire_ib ib 0 cparasitic c=20f
xwire_ka ka 0 cparasitic c=10f
xwire_kb kb 0 cparasitic c=10f

* SAMPLER CLOCK THROUGH KIT BUFFERS
* One buffer for each group of 8 samplers, as the clock tree's leaves. The including deck
* sets clock_start.
vclkload clkload 0 pulse(0 {vdd} {clock_start} 70p 70p 930p 2n)
xclkload0 ckl0 clkload vdrive 0 sg13g2_buf_4
xclkload1 ckl1 clkload vdrive 0 sg13g2_buf_4
xclkload2 ckl2 clkload vdrive 0 sg13g2_buf_4
xclkload3 ckl3 clkload vdrive 0 sg13g2_buf_4

* SAMPLER INPUT LOADS
xlpa0 pa0 ckl0 vdd 0 sampler_input
xlpa1 pa1 ckl0 vdd 0 sampler_input
xlpa2 pa2 ckl0 vdd 0 sampler_input
xlpa3 pa3 ckl0 vdd 0 sampler_input
xlpa4 pa4 ckl0 vdd 0 sampler_input
xlpa5 pa5 ckl0 vdd 0 sampler_input
xlpa6 pa6 ckl0 vdd 0 sampler_input
xlpa7 pa7 ckl0 vdd 0 sampler_input
xlpa8 pa8 ckl1 vdd 0 sampler_input
xlpa9 pa9 ckl1 vdd 0 sampler_input
xlpa10 pa10 ckl1 vdd 0 sampler_input
xlpa11 pa11 ckl1 vdd 0 sampler_input
xlpa12 pa12 ckl1 vdd 0 sampler_input
xlpa13 pa13 ckl1 vdd 0 sampler_input
xlpa14 pa14 ckl1 vdd 0 sampler_input
xlpa15 pa15 ckl1 vdd 0 sampler_input
xlna0 na0 ckl0 vdd 0 sampler_input
xlna1 na1 ckl0 vdd 0 sampler_input
xlna2 na2 ckl0 vdd 0 sampler_input
xlna3 na3 ckl0 vdd 0 sampler_input
xlna4 na4 ckl0 vdd 0 sampler_input
xlna5 na5 ckl0 vdd 0 sampler_input
xlna6 na6 ckl0 vdd 0 sampler_input
xlna7 na7 ckl0 vdd 0 sampler_input
xlna8 na8 ckl1 vdd 0 sampler_input
xlna9 na9 ckl1 vdd 0 sampler_input
xlna10 na10 ckl1 vdd 0 sampler_input
xlna11 na11 ckl1 vdd 0 sampler_input
xlna12 na12 ckl1 vdd 0 sampler_input
xlna13 na13 ckl1 vdd 0 sampler_input
xlna14 na14 ckl1 vdd 0 sampler_input
xlna15 na15 ckl1 vdd 0 sampler_input
xlpb0 pb0 ckl2 vdd 0 sampler_input
xlpb1 pb1 ckl2 vdd 0 sampler_input
xlpb2 pb2 ckl2 vdd 0 sampler_input
xlpb3 pb3 ckl2 vdd 0 sampler_input
xlpb4 pb4 ckl2 vdd 0 sampler_input
xlpb5 pb5 ckl2 vdd 0 sampler_input
xlpb6 pb6 ckl2 vdd 0 sampler_input
xlpb7 pb7 ckl2 vdd 0 sampler_input
xlpb8 pb8 ckl3 vdd 0 sampler_input
xlpb9 pb9 ckl3 vdd 0 sampler_input
xlpb10 pb10 ckl3 vdd 0 sampler_input
xlpb11 pb11 ckl3 vdd 0 sampler_input
xlpb12 pb12 ckl3 vdd 0 sampler_input
xlpb13 pb13 ckl3 vdd 0 sampler_input
xlpb14 pb14 ckl3 vdd 0 sampler_input
xlpb15 pb15 ckl3 vdd 0 sampler_input
xlnb0 nb0 ckl2 vdd 0 sampler_input
xlnb1 nb1 ckl2 vdd 0 sampler_input
xlnb2 nb2 ckl2 vdd 0 sampler_input
xlnb3 nb3 ckl2 vdd 0 sampler_input
xlnb4 nb4 ckl2 vdd 0 sampler_input
xlnb5 nb5 ckl2 vdd 0 sampler_input
xlnb6 nb6 ckl2 vdd 0 sampler_input
xlnb7 nb7 ckl2 vdd 0 sampler_input
xlnb8 nb8 ckl3 vdd 0 sampler_input
xlnb9 nb9 ckl3 vdd 0 sampler_input
xlnb10 nb10 ckl3 vdd 0 sampler_input
xlnb11 nb11 ckl3 vdd 0 sampler_input
xlnb12 nb12 ckl3 vdd 0 sampler_input
xlnb13 nb13 ckl3 vdd 0 sampler_input
xlnb14 nb14 ckl3 vdd 0 sampler_input
xlnb15 nb15 ckl3 vdd 0 sampler_input
