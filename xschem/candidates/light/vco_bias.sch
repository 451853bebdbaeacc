v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junctions: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).} 0 -260 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=CTL}
C {ipin.sym} -300 120 0 0 {name=p4 lab=KA}
C {ipin.sym} -300 160 0 0 {name=p5 lab=EN}
C {opin.sym} -300 200 0 0 {name=p6 lab=VBP}
C {opin.sym} -300 240 0 0 {name=p7 lab=VBN}
C {opin.sym} -300 280 0 0 {name=p8 lab=PRE}
C {opin.sym} -300 320 0 0 {name=p9 lab=PREB}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MCTL l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 240 0 0 0 {name=lMCTLG lab=CTL}
C {lab_pin.sym} 280 0 0 1 {name=lMCTLB lab=VSS}
C {lab_pin.sym} 280 -30 0 1 {name=lMCTLD lab=CTL}
C {lab_pin.sym} 280 30 0 1 {name=lMCTLS lab=VSS}
T {CTL diode, 4 x 2u/1u. The bleed takes its 6.2 uA first,
so this carries 13 to 79 uA over full scale at tt} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MCM l=1u w=7.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.448p ad=2.448p ps=15.08u pd=15.08u}
C {lab_pin.sym} 500 0 0 0 {name=lMCMG lab=CTL}
C {lab_pin.sym} 540 0 0 1 {name=lMCMB lab=VSS}
C {lab_pin.sym} 540 -30 0 1 {name=lMCMD lab=VBP}
C {lab_pin.sym} 540 30 0 1 {name=lMCMS lab=VSS}
T {0.9 times the diode current into VBP. The lighter ring nodes
need 0.6 times the former stage current for the same range} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MCQ l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 760 0 0 0 {name=lMCQG lab=CTL}
C {lab_pin.sym} 800 0 0 1 {name=lMCQB lab=VSS}
C {lab_pin.sym} 800 -30 0 1 {name=lMCQD lab=CLP}
C {lab_pin.sym} 800 30 0 1 {name=lMCQS lab=VSS}
T {A quarter of the diode current to the clamp, which draws
it from VDD all the time} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MKA l=2u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1020 0 0 0 {name=lMKAG lab=KA}
C {lab_pin.sym} 1060 0 0 1 {name=lMKAB lab=VSS}
C {lab_pin.sym} 1060 -30 0 1 {name=lMKAD lab=KA}
C {lab_pin.sym} 1060 30 0 1 {name=lMKAS lab=VSS}
T {KA diode, 6 x 0.5u/2u at 6.2 uA} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MKM l=2u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 1280 0 0 0 {name=lMKMG lab=KA}
C {lab_pin.sym} 1320 0 0 1 {name=lMKMB lab=VSS}
C {lab_pin.sym} 1320 -30 0 1 {name=lMKMD lab=VBP}
C {lab_pin.sym} 1320 30 0 1 {name=lMKMS lab=VSS}
T {Keep-alive of 0.8 Ika into VBP, 5.0 uA, scaled with MCM.
Too much for the light ring: 60.7 MHz at 13.1 uA at slow and hot} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MKB l=2u w=3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1540 0 0 0 {name=lMKBG lab=KA}
C {lab_pin.sym} 1580 0 0 1 {name=lMKBB lab=VSS}
C {lab_pin.sym} 1580 -30 0 1 {name=lMKBD lab=CTL}
C {lab_pin.sym} 1580 30 0 1 {name=lMKBS lab=VSS}
T {Bleed of Ika. CTL stays at ground up to 6.2 uA. The transconductor's starved
side carries under 2 uA at +-0.8 V at every corner, so that ring runs on the keep-alive alone} 1500 45 0 0 0.2 0.2 {}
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
T {Clamp reference diode, 2 x 1u/0.5u, so MPC gives Ika/2 a finger} 2020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MPC l=0.5u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.38p ad=2.38p ps=14.68u pd=14.68u}
C {lab_pin.sym} 240 260 0 0 {name=lMPCG lab=VKP}
C {lab_pin.sym} 280 260 0 1 {name=lMPCB lab=VDD}
C {lab_pin.sym} 280 290 0 1 {name=lMPCD lab=CLP}
C {lab_pin.sym} 280 230 0 1 {name=lMPCS lab=VDD}
T {3.5 Ika against a quarter of the diode current, so the clamp starts
near 87 uA of diode current, above the 84 uA of full scale at fast and cold} 200 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MPX l=0.2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 500 260 0 0 {name=lMPXG lab=CLP}
C {lab_pin.sym} 540 260 0 1 {name=lMPXB lab=VDD}
C {lab_pin.sym} 540 290 0 1 {name=lMPXD lab=CLP}
C {lab_pin.sym} 540 230 0 1 {name=lMPXS lab=VDD}
T {Carries a quarter of the excess above the clamp} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MPS l=0.2u w=7.2u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.448p ad=2.448p ps=15.08u pd=15.08u}
C {lab_pin.sym} 760 260 0 0 {name=lMPSG lab=CLP}
C {lab_pin.sym} 800 260 0 1 {name=lMPSB lab=VDD}
C {lab_pin.sym} 800 290 0 1 {name=lMPSD lab=VBP}
C {lab_pin.sym} 800 230 0 1 {name=lMPSS lab=VDD}
T {3.6 times the quarter excess back into VBP
cancels the 0.9x copy above the clamp} 720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MPD l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1020 260 0 0 {name=lMPDG lab=VBP}
C {lab_pin.sym} 1060 260 0 1 {name=lMPDB lab=VDD}
C {lab_pin.sym} 1060 290 0 1 {name=lMPDD lab=VBP}
C {lab_pin.sym} 1060 230 0 1 {name=lMPDS lab=VDD}
T {VBP diode, 4 x 2u/0.5u. Each stage PMOS starve is three times this.
L = 0.5u and 3.8 times the former area, for flicker} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MPM l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1280 260 0 0 {name=lMPMG lab=VBP}
C {lab_pin.sym} 1320 260 0 1 {name=lMPMB lab=VDD}
C {lab_pin.sym} 1320 290 0 1 {name=lMPMD lab=VBN}
C {lab_pin.sym} 1320 230 0 1 {name=lMPMS lab=VDD}
T {Copy of the VBP current into VBN} 1240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=MND l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1540 260 0 0 {name=lMNDG lab=VBN}
C {lab_pin.sym} 1580 260 0 1 {name=lMNDB lab=VSS}
C {lab_pin.sym} 1580 230 0 1 {name=lMNDD lab=VBN}
C {lab_pin.sym} 1580 290 0 1 {name=lMNDS lab=VSS}
T {VBN diode, 3 x 2u/0.5u. Each stage NMOS starve is three times this.
11.5 times the former area, for flicker} 1500 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 260 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1800 260 0 0 {name=lMI1PG lab=EN}
C {lab_pin.sym} 1840 260 0 1 {name=lMI1PB lab=VDD}
C {lab_pin.sym} 1840 290 0 1 {name=lMI1PD lab=PRE}
C {lab_pin.sym} 1840 230 0 1 {name=lMI1PS lab=VDD}
T {EN inverter} 1760 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 260 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2060 260 0 0 {name=lMI1NG lab=EN}
C {lab_pin.sym} 2100 260 0 1 {name=lMI1NB lab=VSS}
C {lab_pin.sym} 2100 230 0 1 {name=lMI1ND lab=PRE}
C {lab_pin.sym} 2100 290 0 1 {name=lMI1NS lab=VSS}
T {EN inverter} 2020 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 240 520 0 0 {name=lMI2PG lab=PRE}
C {lab_pin.sym} 280 520 0 1 {name=lMI2PB lab=VDD}
C {lab_pin.sym} 280 550 0 1 {name=lMI2PD lab=PREB}
C {lab_pin.sym} 280 490 0 1 {name=lMI2PS lab=VDD}
T {Drives 16 preset PMOS} 200 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 500 520 0 0 {name=lMI2NG lab=PRE}
C {lab_pin.sym} 540 520 0 1 {name=lMI2NB lab=VSS}
C {lab_pin.sym} 540 490 0 1 {name=lMI2ND lab=PREB}
C {lab_pin.sym} 540 550 0 1 {name=lMI2NS lab=VSS}
T {Drives 16 preset NMOS} 460 565 0 0 0.2 0.2 {}
