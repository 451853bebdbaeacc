v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Junctions: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).} 0 -260 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=VBP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VBN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=INP}
C {ipin.sym} -300 200 0 0 {name=p6 lab=INN}
C {opin.sym} -300 240 0 0 {name=p7 lab=OUTP}
C {opin.sym} -300 280 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -300 320 0 0 {name=p9 lab=PRE}
C {ipin.sym} -300 360 0 0 {name=p10 lab=PREB}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MSPP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 240 0 0 0 {name=lMSPPG lab=VBP}
C {lab_pin.sym} 280 0 0 1 {name=lMSPPB lab=VDD}
C {lab_pin.sym} 280 30 0 1 {name=lMSPPD lab=VPP}
C {lab_pin.sym} 280 -30 0 1 {name=lMSPPS lab=VDD}
T {PMOS starve, 2.5x MPD} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MWPP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 240 200 0 0 {name=lMWPPG lab=INP}
C {lab_pin.sym} 280 200 0 1 {name=lMWPPB lab=VDD}
C {lab_pin.sym} 280 230 0 1 {name=lMWPPD lab=OUTP}
C {lab_pin.sym} 280 170 0 1 {name=lMWPPS lab=VPP}
T {Switch, keeps the starve device saturated} 200 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MWPN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 240 400 0 0 {name=lMWPNG lab=INP}
C {lab_pin.sym} 280 400 0 1 {name=lMWPNB lab=VSS}
C {lab_pin.sym} 280 370 0 1 {name=lMWPND lab=OUTP}
C {lab_pin.sym} 280 430 0 1 {name=lMWPNS lab=VNP}
T {Switch} 200 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MSPN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 240 600 0 0 {name=lMSPNG lab=VBN}
C {lab_pin.sym} 280 600 0 1 {name=lMSPNB lab=VSS}
C {lab_pin.sym} 280 570 0 1 {name=lMSPND lab=VNP}
C {lab_pin.sym} 280 630 0 1 {name=lMSPNS lab=VSS}
T {NMOS starve, 2.5x MND} 200 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MSNP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 500 0 0 0 {name=lMSNPG lab=VBP}
C {lab_pin.sym} 540 0 0 1 {name=lMSNPB lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=lMSNPD lab=VPN}
C {lab_pin.sym} 540 -30 0 1 {name=lMSNPS lab=VDD}
T {PMOS starve, 2.5x MPD} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MWNP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 500 200 0 0 {name=lMWNPG lab=INN}
C {lab_pin.sym} 540 200 0 1 {name=lMWNPB lab=VDD}
C {lab_pin.sym} 540 230 0 1 {name=lMWNPD lab=OUTN}
C {lab_pin.sym} 540 170 0 1 {name=lMWNPS lab=VPN}
T {Switch, keeps the starve device saturated} 460 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MWNN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 500 400 0 0 {name=lMWNNG lab=INN}
C {lab_pin.sym} 540 400 0 1 {name=lMWNNB lab=VSS}
C {lab_pin.sym} 540 370 0 1 {name=lMWNND lab=OUTN}
C {lab_pin.sym} 540 430 0 1 {name=lMWNNS lab=VNN}
T {Switch} 460 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MSNN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 500 600 0 0 {name=lMSNNG lab=VBN}
C {lab_pin.sym} 540 600 0 1 {name=lMSNNB lab=VSS}
C {lab_pin.sym} 540 570 0 1 {name=lMSNND lab=VNN}
C {lab_pin.sym} 540 630 0 1 {name=lMSNNS lab=VSS}
T {NMOS starve, 2.5x MND} 460 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MLSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 760 0 0 0 {name=lMLSPG lab=VBP}
C {lab_pin.sym} 800 0 0 1 {name=lMLSPB lab=VDD}
C {lab_pin.sym} 800 30 0 1 {name=lMLSPD lab=VPL}
C {lab_pin.sym} 800 -30 0 1 {name=lMLSPS lab=VDD}
T {Latch starve, a fifth of the main one} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MLPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 760 200 0 0 {name=lMLPPG lab=OUTN}
C {lab_pin.sym} 800 200 0 1 {name=lMLPPB lab=VDD}
C {lab_pin.sym} 800 230 0 1 {name=lMLPPD lab=OUTP}
C {lab_pin.sym} 800 170 0 1 {name=lMLPPS lab=VPL}
T {Weak latch} 720 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MLPN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 760 400 0 0 {name=lMLPNG lab=OUTN}
C {lab_pin.sym} 800 400 0 1 {name=lMLPNB lab=VSS}
C {lab_pin.sym} 800 370 0 1 {name=lMLPND lab=OUTP}
C {lab_pin.sym} 800 430 0 1 {name=lMLPNS lab=VNL}
T {Weak latch} 720 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=MLSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 760 600 0 0 {name=lMLSNG lab=VBN}
C {lab_pin.sym} 800 600 0 1 {name=lMLSNB lab=VSS}
C {lab_pin.sym} 800 570 0 1 {name=lMLSND lab=VNL}
C {lab_pin.sym} 800 630 0 1 {name=lMLSNS lab=VSS}
T {Latch starve, a fifth of the main one} 720 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MLNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 200 0 0 {name=lMLNPG lab=OUTP}
C {lab_pin.sym} 1060 200 0 1 {name=lMLNPB lab=VDD}
C {lab_pin.sym} 1060 230 0 1 {name=lMLNPD lab=OUTN}
C {lab_pin.sym} 1060 170 0 1 {name=lMLNPS lab=VPL}
T {Weak latch} 980 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MLNN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 400 0 0 {name=lMLNNG lab=OUTP}
C {lab_pin.sym} 1060 400 0 1 {name=lMLNNB lab=VSS}
C {lab_pin.sym} 1060 370 0 1 {name=lMLNND lab=OUTN}
C {lab_pin.sym} 1060 430 0 1 {name=lMLNNS lab=VNL}
T {Weak latch} 980 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MRP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1280 0 0 0 {name=lMRPG lab=PREB}
C {lab_pin.sym} 1320 0 0 1 {name=lMRPB lab=VDD}
C {lab_pin.sym} 1320 30 0 1 {name=lMRPD lab=OUTP}
C {lab_pin.sym} 1320 -30 0 1 {name=lMRPS lab=VDD}
T {Preset OUTP high, beats the latch with starve cut} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MRN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1280 200 0 0 {name=lMRNG lab=PRE}
C {lab_pin.sym} 1320 200 0 1 {name=lMRNB lab=VSS}
C {lab_pin.sym} 1320 170 0 1 {name=lMRND lab=OUTN}
C {lab_pin.sym} 1320 230 0 1 {name=lMRNS lab=VSS}
T {Preset OUTN low} 1240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 0 0 0 {name=CWP model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=lCWPp lab=OUTP}
C {lab_pin.sym} 1560 30 0 1 {name=lCWPm lab=VSS}
T {Next stage and sampler tap} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 200 0 0 {name=CWN model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1560 170 0 1 {name=lCWNp lab=OUTN}
C {lab_pin.sym} 1560 230 0 1 {name=lCWNm lab=VSS}
T {Next stage and sampler tap} 1500 245 0 0 0.2 0.2 {}
