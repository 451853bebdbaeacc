v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/rail_candidate.py, where the sizes are changed.} 0 -300 0 0 0.25 0.25 {}
T {Junctions: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).} 0 -260 0 0 0.25 0.25 {}
T {The control current, its bleed, keep-alive and clamp set the current into VBP,} 0 -220 0 0 0.25 0.25 {}
T {and MRL copies it 2.5 times into the ring's shared rail.} 0 -180 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=CTL}
C {ipin.sym} -300 120 0 0 {name=p4 lab=KA}
C {ipin.sym} -300 160 0 0 {name=p5 lab=EN}
C {opin.sym} -300 200 0 0 {name=p6 lab=RAIL}
C {opin.sym} -300 240 0 0 {name=p7 lab=PRE}
C {opin.sym} -300 280 0 0 {name=p8 lab=PREB}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MCTL l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 240 0 0 0 {name=lMCTLG lab=CTL}
C {lab_pin.sym} 280 0 0 1 {name=lMCTLB lab=VSS}
C {lab_pin.sym} 280 -30 0 1 {name=lMCTLD lab=CTL}
C {lab_pin.sym} 280 30 0 1 {name=lMCTLS lab=VSS}
T {CTL diode, 4 x 2u/1u. The bleed takes Ika first} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MCM l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 500 0 0 0 {name=lMCMG lab=CTL}
C {lab_pin.sym} 540 0 0 1 {name=lMCMB lab=VSS}
C {lab_pin.sym} 540 -30 0 1 {name=lMCMD lab=VBP}
C {lab_pin.sym} 540 30 0 1 {name=lMCMS lab=VSS}
T {1.5 times the diode current into VBP} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MCQ l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 760 0 0 0 {name=lMCQG lab=CTL}
C {lab_pin.sym} 800 0 0 1 {name=lMCQB lab=VSS}
C {lab_pin.sym} 800 -30 0 1 {name=lMCQD lab=CLP}
C {lab_pin.sym} 800 30 0 1 {name=lMCQS lab=VSS}
T {A quarter of the diode current to the clamp} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MKA l=2u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1020 0 0 0 {name=lMKAG lab=KA}
C {lab_pin.sym} 1060 0 0 1 {name=lMKAB lab=VSS}
C {lab_pin.sym} 1060 -30 0 1 {name=lMKAD lab=KA}
C {lab_pin.sym} 1060 30 0 1 {name=lMKAS lab=VSS}
T {KA diode, 6 x 0.5u/2u at 6.2 uA} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MKM l=2u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1280 0 0 0 {name=lMKMG lab=KA}
C {lab_pin.sym} 1320 0 0 1 {name=lMKMB lab=VSS}
C {lab_pin.sym} 1320 -30 0 1 {name=lMKMD lab=VBP}
C {lab_pin.sym} 1320 30 0 1 {name=lMKMS lab=VSS}
T {Keep-alive of Ika into VBP, 2.5 Ika on the rail. The starved ring runs on this\nalone, 23 MHz at ss_cold to 44.5 MHz at ff_hot in overload} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MKB l=2u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1540 0 0 0 {name=lMKBG lab=KA}
C {lab_pin.sym} 1580 0 0 1 {name=lMKBB lab=VSS}
C {lab_pin.sym} 1580 -30 0 1 {name=lMKBD lab=CTL}
C {lab_pin.sym} 1580 30 0 1 {name=lMKBS lab=VSS}
T {Bleed of Ika. The starved side carries at most 1.9 uA at +-0.8 V, inside it at every\ncondition. At 3 Ika the low ring reached the knee at -0.4 V (57 MHz at tt, 2.4%)} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MKC l=2u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1800 0 0 0 {name=lMKCG lab=KA}
C {lab_pin.sym} 1840 0 0 1 {name=lMKCB lab=VSS}
C {lab_pin.sym} 1840 -30 0 1 {name=lMKCD lab=VKP}
C {lab_pin.sym} 1840 30 0 1 {name=lMKCS lab=VSS}
T {Clamp reference, Ika} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MPK l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2060 0 0 0 {name=lMPKG lab=VKP}
C {lab_pin.sym} 2100 0 0 1 {name=lMPKB lab=VDD}
C {lab_pin.sym} 2100 30 0 1 {name=lMPKD lab=VKP}
C {lab_pin.sym} 2100 -30 0 1 {name=lMPKS lab=VDD}
T {Clamp reference diode, 2 x 1u/0.5u} 2020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MPC l=0.5u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.38p ad=2.38p ps=14.68u pd=14.68u}
C {lab_pin.sym} 240 260 0 0 {name=lMPCG lab=VKP}
C {lab_pin.sym} 280 260 0 1 {name=lMPCB lab=VDD}
C {lab_pin.sym} 280 290 0 1 {name=lMPCD lab=CLP}
C {lab_pin.sym} 280 230 0 1 {name=lMPCS lab=VDD}
T {3.5 Ika against a quarter of the diode current, so the clamp starts near\n93 uA of control current, above the 90 uA of full scale at fast and cold} 200 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MPX l=0.2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 500 260 0 0 {name=lMPXG lab=CLP}
C {lab_pin.sym} 540 260 0 1 {name=lMPXB lab=VDD}
C {lab_pin.sym} 540 290 0 1 {name=lMPXD lab=CLP}
C {lab_pin.sym} 540 230 0 1 {name=lMPXS lab=VDD}
T {Carries a quarter of the excess above the clamp} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MPS l=0.2u w=12u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 760 260 0 0 {name=lMPSG lab=CLP}
C {lab_pin.sym} 800 260 0 1 {name=lMPSB lab=VDD}
C {lab_pin.sym} 800 290 0 1 {name=lMPSD lab=VBP}
C {lab_pin.sym} 800 230 0 1 {name=lMPSS lab=VDD}
T {6 times the quarter excess back into VBP\ncancels the 1.5x copy above the clamp} 720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MPD l=0.75u w=96u ng=12 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=32.64p ad=32.64p ps=192.68u pd=192.68u}
C {lab_pin.sym} 1020 260 0 0 {name=lMPDG lab=VBP}
C {lab_pin.sym} 1060 260 0 1 {name=lMPDB lab=VDD}
C {lab_pin.sym} 1060 290 0 1 {name=lMPDD lab=VBP}
C {lab_pin.sym} 1060 230 0 1 {name=lMPDS lab=VDD}
T {VBP diode, 2 x 12 x 8u/0.75u, 144 um2 of gate for flicker. A unit of 64u/1u\nleft too little headroom under the rail at 1.08 V and flattened the top of the\nrange. L = 1 um at W/L = 128 would put 1.8 times the gate capacitance on VBP} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MRL l=0.75u w=96u ng=12 m=5 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=32.64p ad=32.64p ps=192.68u pd=192.68u}
C {lab_pin.sym} 1280 260 0 0 {name=lMRLG lab=VBP}
C {lab_pin.sym} 1320 260 0 1 {name=lMRLB lab=VDD}
C {lab_pin.sym} 1320 290 0 1 {name=lMRLD lab=RAIL}
C {lab_pin.sym} 1320 230 0 1 {name=lMRLS lab=VDD}
T {Rail source, 2.5 times MPD from the same unit so that the ratio holds.\nIts drain junction and the ring's n-well decouple the rail} 1240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 260 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1540 260 0 0 {name=lMI1PG lab=EN}
C {lab_pin.sym} 1580 260 0 1 {name=lMI1PB lab=VDD}
C {lab_pin.sym} 1580 290 0 1 {name=lMI1PD lab=PRE}
C {lab_pin.sym} 1580 230 0 1 {name=lMI1PS lab=VDD}
T {EN inverter} 1500 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 260 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1800 260 0 0 {name=lMI1NG lab=EN}
C {lab_pin.sym} 1840 260 0 1 {name=lMI1NB lab=VSS}
C {lab_pin.sym} 1840 230 0 1 {name=lMI1ND lab=PRE}
C {lab_pin.sym} 1840 290 0 1 {name=lMI1NS lab=VSS}
T {EN inverter} 1760 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 260 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2060 260 0 0 {name=lMI2PG lab=PRE}
C {lab_pin.sym} 2100 260 0 1 {name=lMI2PB lab=VDD}
C {lab_pin.sym} 2100 290 0 1 {name=lMI2PD lab=PREB}
C {lab_pin.sym} 2100 230 0 1 {name=lMI2PS lab=VDD}
T {PRE inverter, drives 16 preset PMOS} 2020 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 240 520 0 0 {name=lMI2NG lab=PRE}
C {lab_pin.sym} 280 520 0 1 {name=lMI2NB lab=VSS}
C {lab_pin.sym} 280 490 0 1 {name=lMI2ND lab=PREB}
C {lab_pin.sym} 280 550 0 1 {name=lMI2NS lab=VSS}
T {PRE inverter} 200 565 0 0 0.2 0.2 {}
