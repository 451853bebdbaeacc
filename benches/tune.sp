* Traphos tune, ring frequencies at nine DC inputs and four overload levels
.include ../spice/ring.spice
.include sampler_input.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vdrive vdrive 0 {vdd}
vbias vbias 0 {vddh}

* BIAS CURRENT
ibias vbias ibias dc 10u
rbias vbias ibias 10meg

* INPUT STEPS, 200 OHM PER SIDE
* Levels -0.4 to 0.4 V in 0.1 V steps, then 0.8, -0.8, 2.0 and -2.0 V, 11 ns each from 20 ns.
vinp sourcep 0 pwl(0n 0.8 31n 0.8 31.1n 0.85 42n 0.85 42.1n 0.9 53n 0.9 53.1n 0.95 64n 0.95 64.1n 1 75n 1
+ 75.1n 1.05 86n 1.05 86.1n 1.1 97n 1.1 97.1n 1.15 108n 1.15 108.1n 1.2 119n 1.2 119.1n 1.4 130n 1.4
+ 130.1n 0.6 141n 0.6 141.1n 2 152n 2 152.1n 0)
vinn sourcen 0 pwl(0n 1.2 31n 1.2 31.1n 1.15 42n 1.15 42.1n 1.1 53n 1.1 53.1n 1.05 64n 1.05 64.1n 1 75n 1
+ 75.1n 0.95 86n 0.95 86.1n 0.9 97n 0.9 97.1n 0.85 108n 0.85 108.1n 0.8 119n 0.8 119.1n 0.6 130n 0.6
+ 130.1n 1.4 141n 1.4 141.1n 0 152n 0 152.1n 2)
rinp sourcep inp 200
rinn sourcen inn 200

* ENABLE THROUGH A KIT BUFFER
ven enideal 0 pulse(0 {vdd} 2n 70p 70p 1u 2u)
xendrive en enideal vdrive 0 sg13g2_buf_1

* TRANSCONDUCTOR AND RINGS, WIRED AS IN THE MACRO
xshift vdd vddh 0 en en_h en_hb lvlshift
xgm vddh 0 inp inn ibias en_h en_hb ia ib ka kb gm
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
xwire_enh en_h 0 cparasitic c=10f
xwire_enhb en_hb 0 cparasitic c=10f

* SAMPLER INPUT LOADS
xlpa0 pa0 vdd 0 sampler_input
xlpa1 pa1 vdd 0 sampler_input
xlpa2 pa2 vdd 0 sampler_input
xlpa3 pa3 vdd 0 sampler_input
xlpa4 pa4 vdd 0 sampler_input
xlpa5 pa5 vdd 0 sampler_input
xlpa6 pa6 vdd 0 sampler_input
xlpa7 pa7 vdd 0 sampler_input
xlpa8 pa8 vdd 0 sampler_input
xlpa9 pa9 vdd 0 sampler_input
xlpa10 pa10 vdd 0 sampler_input
xlpa11 pa11 vdd 0 sampler_input
xlpa12 pa12 vdd 0 sampler_input
xlpa13 pa13 vdd 0 sampler_input
xlpa14 pa14 vdd 0 sampler_input
xlpa15 pa15 vdd 0 sampler_input
xlna0 na0 vdd 0 sampler_input
xlna1 na1 vdd 0 sampler_input
xlna2 na2 vdd 0 sampler_input
xlna3 na3 vdd 0 sampler_input
xlna4 na4 vdd 0 sampler_input
xlna5 na5 vdd 0 sampler_input
xlna6 na6 vdd 0 sampler_input
xlna7 na7 vdd 0 sampler_input
xlna8 na8 vdd 0 sampler_input
xlna9 na9 vdd 0 sampler_input
xlna10 na10 vdd 0 sampler_input
xlna11 na11 vdd 0 sampler_input
xlna12 na12 vdd 0 sampler_input
xlna13 na13 vdd 0 sampler_input
xlna14 na14 vdd 0 sampler_input
xlna15 na15 vdd 0 sampler_input
xlpb0 pb0 vdd 0 sampler_input
xlpb1 pb1 vdd 0 sampler_input
xlpb2 pb2 vdd 0 sampler_input
xlpb3 pb3 vdd 0 sampler_input
xlpb4 pb4 vdd 0 sampler_input
xlpb5 pb5 vdd 0 sampler_input
xlpb6 pb6 vdd 0 sampler_input
xlpb7 pb7 vdd 0 sampler_input
xlpb8 pb8 vdd 0 sampler_input
xlpb9 pb9 vdd 0 sampler_input
xlpb10 pb10 vdd 0 sampler_input
xlpb11 pb11 vdd 0 sampler_input
xlpb12 pb12 vdd 0 sampler_input
xlpb13 pb13 vdd 0 sampler_input
xlpb14 pb14 vdd 0 sampler_input
xlpb15 pb15 vdd 0 sampler_input
xlnb0 nb0 vdd 0 sampler_input
xlnb1 nb1 vdd 0 sampler_input
xlnb2 nb2 vdd 0 sampler_input
xlnb3 nb3 vdd 0 sampler_input
xlnb4 nb4 vdd 0 sampler_input
xlnb5 nb5 vdd 0 sampler_input
xlnb6 nb6 vdd 0 sampler_input
xlnb7 nb7 vdd 0 sampler_input
xlnb8 nb8 vdd 0 sampler_input
xlnb9 nb9 vdd 0 sampler_input
xlnb10 nb10 vdd 0 sampler_input
xlnb11 nb11 vdd 0 sampler_input
xlnb12 nb12 vdd 0 sampler_input
xlnb13 nb13 vdd 0 sampler_input
xlnb14 nb14 vdd 0 sampler_input
xlnb15 nb15 vdd 0 sampler_input

* PRESET STATE
* EN starts low, so the rings begin in their preset pattern. Giving it as .ic lets
* the operating point converge at ss_cold, where it failed without.
.ic v(pa0)={vdd} v(na0)=0 v(pa1)=0 v(na1)={vdd} v(pa2)={vdd} v(na2)=0 v(pa3)=0 v(na3)={vdd}
+ v(pa4)={vdd} v(na4)=0 v(pa5)=0 v(na5)={vdd} v(pa6)={vdd} v(na6)=0 v(pa7)=0 v(na7)={vdd}
+ v(pa8)={vdd} v(na8)=0 v(pa9)=0 v(na9)={vdd} v(pa10)={vdd} v(na10)=0 v(pa11)=0 v(na11)={vdd}
+ v(pa12)={vdd} v(na12)=0 v(pa13)=0 v(na13)={vdd} v(pa14)={vdd} v(na14)=0 v(pa15)=0 v(na15)={vdd}
+ v(pb0)={vdd} v(nb0)=0 v(pb1)=0 v(nb1)={vdd} v(pb2)={vdd} v(nb2)=0 v(pb3)=0 v(nb3)={vdd}
+ v(pb4)={vdd} v(nb4)=0 v(pb5)=0 v(nb5)={vdd} v(pb6)={vdd} v(nb6)=0 v(pb7)=0 v(nb7)={vdd}
+ v(pb8)={vdd} v(nb8)=0 v(pb9)=0 v(nb9)={vdd} v(pb10)={vdd} v(nb10)=0 v(pb11)=0 v(nb11)={vdd}
+ v(pb12)={vdd} v(nb12)=0 v(pb13)=0 v(nb13)={vdd} v(pb14)={vdd} v(nb14)=0 v(pb15)=0 v(nb15)={vdd}

.control
set num_threads=1
set filetype=binary
save v(vdd) v(inp) v(inn)
+ v(pa0) v(pa1) v(pa2) v(pa3) v(pa4) v(pa5) v(pa6) v(pa7) v(pa8) v(pa9) v(pa10) v(pa11) v(pa12) v(pa13) v(pa14) v(pa15)
+ v(na0) v(na1) v(na2) v(na3) v(na4) v(na5) v(na6) v(na7) v(na8) v(na9) v(na10) v(na11) v(na12) v(na13) v(na14) v(na15)
+ v(pb0) v(pb1) v(pb2) v(pb3) v(pb4) v(pb5) v(pb6) v(pb7) v(pb8) v(pb9) v(pb10) v(pb11) v(pb12) v(pb13) v(pb14) v(pb15)
+ v(nb0) v(nb1) v(nb2) v(nb3) v(nb4) v(nb5) v(nb6) v(nb7) v(nb8) v(nb9) v(nb10) v(nb11) v(nb12) v(nb13) v(nb14) v(nb15)
tran 5p 163n 0 5p
write tune.raw
.endc
.end
