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
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MSPP l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 240 0 0 0 {name=lMSPPG lab=VBP}
C {lab_pin.sym} 280 0 0 1 {name=lMSPPB lab=VDD}
C {lab_pin.sym} 280 30 0 1 {name=lMSPPD lab=VPP}
C {lab_pin.sym} 280 -30 0 1 {name=lMSPPS lab=VDD}
T {PMOS starve, 12 x 2u/0.5u, three times MPD. Off the ring node.
Wide for a low overdrive, so the switch keeps its headroom at 1.08 V} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MWPP l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 500 0 0 0 {name=lMWPPG lab=INP}
C {lab_pin.sym} 540 0 0 1 {name=lMWPPB lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=lMWPPD lab=OUTP}
C {lab_pin.sym} 540 -30 0 1 {name=lMWPPS lab=VPP}
T {Switch, 4 x 1.5u. 8u and 10u gave no more slope at
slow and hot, and 4u gave less} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MWPN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 760 0 0 0 {name=lMWPNG lab=INP}
C {lab_pin.sym} 800 0 0 1 {name=lMWPNB lab=VSS}
C {lab_pin.sym} 800 -30 0 1 {name=lMWPND lab=OUTP}
C {lab_pin.sym} 800 30 0 1 {name=lMWPNS lab=VNP}
T {Switch} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MSPN l=0.5u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=36.68u pd=36.68u}
C {lab_pin.sym} 1020 0 0 0 {name=lMSPNG lab=VBN}
C {lab_pin.sym} 1060 0 0 1 {name=lMSPNB lab=VSS}
C {lab_pin.sym} 1060 -30 0 1 {name=lMSPND lab=VNP}
C {lab_pin.sym} 1060 30 0 1 {name=lMSPNS lab=VSS}
T {NMOS starve, 9 x 2u/0.5u, three times MND. At 3u the
overdrive left the NMOS switch no headroom at slow and hot} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MSNP l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 1280 0 0 0 {name=lMSNPG lab=VBP}
C {lab_pin.sym} 1320 0 0 1 {name=lMSNPB lab=VDD}
C {lab_pin.sym} 1320 30 0 1 {name=lMSNPD lab=VPN}
C {lab_pin.sym} 1320 -30 0 1 {name=lMSNPS lab=VDD}
T {PMOS starve, same as MSPP} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MWNP l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1540 0 0 0 {name=lMWNPG lab=INN}
C {lab_pin.sym} 1580 0 0 1 {name=lMWNPB lab=VDD}
C {lab_pin.sym} 1580 30 0 1 {name=lMWNPD lab=OUTN}
C {lab_pin.sym} 1580 -30 0 1 {name=lMWNPS lab=VPN}
T {Switch, same as MWPP} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MWNN l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1800 0 0 0 {name=lMWNNG lab=INN}
C {lab_pin.sym} 1840 0 0 1 {name=lMWNNB lab=VSS}
C {lab_pin.sym} 1840 -30 0 1 {name=lMWNND lab=OUTN}
C {lab_pin.sym} 1840 30 0 1 {name=lMWNNS lab=VNN}
T {Switch} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MSNN l=0.5u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=36.68u pd=36.68u}
C {lab_pin.sym} 2060 0 0 0 {name=lMSNNG lab=VBN}
C {lab_pin.sym} 2100 0 0 1 {name=lMSNNB lab=VSS}
C {lab_pin.sym} 2100 -30 0 1 {name=lMSNND lab=VNN}
C {lab_pin.sym} 2100 30 0 1 {name=lMSNNS lab=VSS}
T {NMOS starve, same as MSPN} 2020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MLSP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 240 260 0 0 {name=lMLSPG lab=VBP}
C {lab_pin.sym} 280 260 0 1 {name=lMLSPB lab=VDD}
C {lab_pin.sym} 280 290 0 1 {name=lMLSPD lab=VPL}
C {lab_pin.sym} 280 230 0 1 {name=lMLSPS lab=VDD}
T {Latch starve, a 24th of MSPP} 200 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MLPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 500 260 0 0 {name=lMLPPG lab=OUTN}
C {lab_pin.sym} 540 260 0 1 {name=lMLPPB lab=VDD}
C {lab_pin.sym} 540 290 0 1 {name=lMLPPD lab=OUTP}
C {lab_pin.sym} 540 230 0 1 {name=lMLPPS lab=VPL}
T {Weak latch} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MLPN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 760 260 0 0 {name=lMLPNG lab=OUTN}
C {lab_pin.sym} 800 260 0 1 {name=lMLPNB lab=VSS}
C {lab_pin.sym} 800 230 0 1 {name=lMLPND lab=OUTP}
C {lab_pin.sym} 800 290 0 1 {name=lMLPNS lab=VNL}
T {Weak latch} 720 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MLSN l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.748p ad=0.748p ps=5.08u pd=5.08u}
C {lab_pin.sym} 1020 260 0 0 {name=lMLSNG lab=VBN}
C {lab_pin.sym} 1060 260 0 1 {name=lMLSNB lab=VSS}
C {lab_pin.sym} 1060 230 0 1 {name=lMLSND lab=VNL}
C {lab_pin.sym} 1060 290 0 1 {name=lMLSNS lab=VSS}
T {Latch starve, an eighth of MSPN. At a sixth the starved
ring of overload at ff_hot crossed one edge twice} 980 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MLNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1280 260 0 0 {name=lMLNPG lab=OUTP}
C {lab_pin.sym} 1320 260 0 1 {name=lMLNPB lab=VDD}
C {lab_pin.sym} 1320 290 0 1 {name=lMLNPD lab=OUTN}
C {lab_pin.sym} 1320 230 0 1 {name=lMLNPS lab=VPL}
T {Weak latch} 1240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=MLNN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1540 260 0 0 {name=lMLNNG lab=OUTP}
C {lab_pin.sym} 1580 260 0 1 {name=lMLNNB lab=VSS}
C {lab_pin.sym} 1580 230 0 1 {name=lMLNND lab=OUTN}
C {lab_pin.sym} 1580 290 0 1 {name=lMLNNS lab=VNL}
T {Weak latch} 1500 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 260 0 0 {name=MRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1800 260 0 0 {name=lMRPG lab=PREB}
C {lab_pin.sym} 1840 260 0 1 {name=lMRPB lab=VDD}
C {lab_pin.sym} 1840 290 0 1 {name=lMRPD lab=OUTP}
C {lab_pin.sym} 1840 230 0 1 {name=lMRPS lab=VDD}
T {Preset OUTP high. It must beat a stage at full current,
which now carries 0.6 times the former, so 1u is enough} 1760 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 260 0 0 {name=MRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2060 260 0 0 {name=lMRNG lab=PRE}
C {lab_pin.sym} 2100 260 0 1 {name=lMRNB lab=VSS}
C {lab_pin.sym} 2100 230 0 1 {name=lMRND lab=OUTN}
C {lab_pin.sym} 2100 290 0 1 {name=lMRNS lab=VSS}
T {Preset OUTN low, against the same} 2020 305 0 0 0.2 0.2 {}
