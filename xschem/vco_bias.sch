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
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MCTL l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 240 0 0 0 {name=lMCTLG lab=CTL}
C {lab_pin.sym} 280 0 0 1 {name=lMCTLB lab=VSS}
C {lab_pin.sym} 280 -30 0 1 {name=lMCTLD lab=CTL}
C {lab_pin.sym} 280 30 0 1 {name=lMCTLS lab=VSS}
T {CTL diode, 0.5 to 0.7 V over 30 to 70 uA} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MKA l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 240 200 0 0 {name=lMKAG lab=KA}
C {lab_pin.sym} 280 200 0 1 {name=lMKAB lab=VSS}
C {lab_pin.sym} 280 170 0 1 {name=lMKAD lab=KA}
C {lab_pin.sym} 280 230 0 1 {name=lMKAS lab=VSS}
T {KA diode, one unit of the 2 um mirror} 200 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MCM l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 500 0 0 0 {name=lMCMG lab=CTL}
C {lab_pin.sym} 540 0 0 1 {name=lMCMB lab=VSS}
C {lab_pin.sym} 540 -30 0 1 {name=lMCMD lab=VBP}
C {lab_pin.sym} 540 30 0 1 {name=lMCMS lab=VSS}
T {Control current into VBP, 1:1} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MKM l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 200 0 0 {name=lMKMG lab=KA}
C {lab_pin.sym} 540 200 0 1 {name=lMKMB lab=VSS}
C {lab_pin.sym} 540 170 0 1 {name=lMKMD lab=VBP}
C {lab_pin.sym} 540 230 0 1 {name=lMKMS lab=VSS}
T {Half the keep-alive into VBP sets the starved ring near 35 MHz} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 760 0 0 0 {name=lMPDG lab=VBP}
C {lab_pin.sym} 800 0 0 1 {name=lMPDB lab=VDD}
C {lab_pin.sym} 800 30 0 1 {name=lMPDD lab=VBP}
C {lab_pin.sym} 800 -30 0 1 {name=lMPDS lab=VDD}
T {VBP diode, starve reference (stage 20 um is 2.5x)} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MPM l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 760 200 0 0 {name=lMPMG lab=VBP}
C {lab_pin.sym} 800 200 0 1 {name=lMPMB lab=VDD}
C {lab_pin.sym} 800 230 0 1 {name=lMPMD lab=VBN}
C {lab_pin.sym} 800 170 0 1 {name=lMPMS lab=VDD}
T {Copies the clamped sum into VBN} 720 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MND l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 760 400 0 0 {name=lMNDG lab=VBN}
C {lab_pin.sym} 800 400 0 1 {name=lMNDB lab=VSS}
C {lab_pin.sym} 800 370 0 1 {name=lMNDD lab=VBN}
C {lab_pin.sym} 800 430 0 1 {name=lMNDS lab=VSS}
T {VBN diode (stage 10 um is 2.5x)} 720 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MKC l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 0 0 0 {name=lMKCG lab=KA}
C {lab_pin.sym} 1060 0 0 1 {name=lMKCB lab=VSS}
C {lab_pin.sym} 1060 -30 0 1 {name=lMKCD lab=VKP}
C {lab_pin.sym} 1060 30 0 1 {name=lMKCS lab=VSS}
T {Ika/2 to the clamp reference} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MPK l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1020 200 0 0 {name=lMPKG lab=VKP}
C {lab_pin.sym} 1060 200 0 1 {name=lMPKB lab=VDD}
C {lab_pin.sym} 1060 230 0 1 {name=lMPKD lab=VKP}
C {lab_pin.sym} 1060 170 0 1 {name=lMPKS lab=VDD}
T {Clamp reference diode} 980 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPC l=1u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=24.68u pd=24.68u}
C {lab_pin.sym} 1280 0 0 0 {name=lMPCG lab=VKP}
C {lab_pin.sym} 1320 0 0 1 {name=lMPCB lab=VDD}
C {lab_pin.sym} 1320 30 0 1 {name=lMPCD lab=CLP}
C {lab_pin.sym} 1320 -30 0 1 {name=lMPCS lab=VDD}
T {6x Ika/2 at quarter scale, so the clamp sits at 12 Ika (72 uA)} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MCQ l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1280 200 0 0 {name=lMCQG lab=CTL}
C {lab_pin.sym} 1320 200 0 1 {name=lMCQB lab=VSS}
C {lab_pin.sym} 1320 170 0 1 {name=lMCQD lab=CLP}
C {lab_pin.sym} 1320 230 0 1 {name=lMCQS lab=VSS}
T {Ictl/4 against the clamp source} 1240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPX l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1540 0 0 0 {name=lMPXG lab=CLP}
C {lab_pin.sym} 1580 0 0 1 {name=lMPXB lab=VDD}
C {lab_pin.sym} 1580 30 0 1 {name=lMPXD lab=CLP}
C {lab_pin.sym} 1580 -30 0 1 {name=lMPXS lab=VDD}
T {Takes the excess over the clamp} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MPS l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1540 200 0 0 {name=lMPSG lab=CLP}
C {lab_pin.sym} 1580 200 0 1 {name=lMPSB lab=VDD}
C {lab_pin.sym} 1580 230 0 1 {name=lMPSD lab=VBP}
C {lab_pin.sym} 1580 170 0 1 {name=lMPSS lab=VDD}
T {4x excess back into VBP cancels Ictl above the clamp} 1500 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1800 0 0 0 {name=lMI1PG lab=EN}
C {lab_pin.sym} 1840 0 0 1 {name=lMI1PB lab=VDD}
C {lab_pin.sym} 1840 30 0 1 {name=lMI1PD lab=PRE}
C {lab_pin.sym} 1840 -30 0 1 {name=lMI1PS lab=VDD}
T {EN inverter} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1800 200 0 0 {name=lMI1NG lab=EN}
C {lab_pin.sym} 1840 200 0 1 {name=lMI1NB lab=VSS}
C {lab_pin.sym} 1840 170 0 1 {name=lMI1ND lab=PRE}
C {lab_pin.sym} 1840 230 0 1 {name=lMI1NS lab=VSS}
T {EN inverter} 1760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2060 0 0 0 {name=lMI2PG lab=PRE}
C {lab_pin.sym} 2100 0 0 1 {name=lMI2PB lab=VDD}
C {lab_pin.sym} 2100 30 0 1 {name=lMI2PD lab=PREB}
C {lab_pin.sym} 2100 -30 0 1 {name=lMI2PS lab=VDD}
T {Drives 16 preset PMOS} 2020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2060 200 0 0 {name=lMI2NG lab=PRE}
C {lab_pin.sym} 2100 200 0 1 {name=lMI2NB lab=VSS}
C {lab_pin.sym} 2100 170 0 1 {name=lMI2ND lab=PREB}
C {lab_pin.sym} 2100 230 0 1 {name=lMI2NS lab=VSS}
T {Drives 16 preset PMOS} 2020 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 0 0 0 {name=MOFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2320 0 0 0 {name=lMOFPG lab=PREB}
C {lab_pin.sym} 2360 0 0 1 {name=lMOFPB lab=VDD}
C {lab_pin.sym} 2360 30 0 1 {name=lMOFPD lab=VBP}
C {lab_pin.sym} 2360 -30 0 1 {name=lMOFPS lab=VDD}
T {Cuts the PMOS starve while EN is low} 2280 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 200 0 0 {name=MOFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 200 0 0 {name=lMOFNG lab=PRE}
C {lab_pin.sym} 2360 200 0 1 {name=lMOFNB lab=VSS}
C {lab_pin.sym} 2360 170 0 1 {name=lMOFND lab=VBN}
C {lab_pin.sym} 2360 230 0 1 {name=lMOFNS lab=VSS}
T {Cuts the NMOS starve while EN is low} 2280 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CWBP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=lCWBPp lab=VBP}
C {lab_pin.sym} 2600 30 0 1 {name=lCWBPm lab=VSS}
T {VBP rail along 16 stages} 2540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 200 0 0 {name=CWBN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 170 0 1 {name=lCWBNp lab=VBN}
C {lab_pin.sym} 2600 230 0 1 {name=lCWBNm lab=VSS}
T {VBN rail along 16 stages} 2540 245 0 0 0.2 0.2 {}
