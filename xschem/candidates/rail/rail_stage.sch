v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/rail_candidate.py, where the sizes are changed.} 0 -300 0 0 0.25 0.25 {}
T {Junctions: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).} 0 -260 0 0 0.25 0.25 {}
T {Every device sits on the rail of its ring. The n-well is the rail.} 0 -220 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=RAIL}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=INN}
C {opin.sym} -300 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 240 0 0 {name=p7 lab=PRE}
C {ipin.sym} -300 280 0 0 {name=p8 lab=PREB}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 240 0 0 0 {name=lMPPG lab=INP}
C {lab_pin.sym} 280 0 0 1 {name=lMPPB lab=RAIL}
C {lab_pin.sym} 280 30 0 1 {name=lMPPD lab=OUTP}
C {lab_pin.sym} 280 -30 0 1 {name=lMPPS lab=RAIL}
T {Inverter, 2 x 2u. Wider lowers the rail and adds load. At 3u the rail\nreached 0.97 V at 72 uA at slow and hot and pressed MRL out of saturation} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 500 0 0 0 {name=lMPNG lab=INP}
C {lab_pin.sym} 540 0 0 1 {name=lMPNB lab=VSS}
C {lab_pin.sym} 540 -30 0 1 {name=lMPND lab=OUTP}
C {lab_pin.sym} 540 30 0 1 {name=lMPNS lab=VSS}
T {Inverter, half the PMOS} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MNP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 760 0 0 0 {name=lMNPG lab=INN}
C {lab_pin.sym} 800 0 0 1 {name=lMNPB lab=RAIL}
C {lab_pin.sym} 800 30 0 1 {name=lMNPD lab=OUTN}
C {lab_pin.sym} 800 -30 0 1 {name=lMNPS lab=RAIL}
T {Inverter, as MPP} 720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1020 0 0 0 {name=lMNNG lab=INN}
C {lab_pin.sym} 1060 0 0 1 {name=lMNNB lab=VSS}
C {lab_pin.sym} 1060 -30 0 1 {name=lMNND lab=OUTN}
C {lab_pin.sym} 1060 30 0 1 {name=lMNNS lab=VSS}
T {Inverter, as MPN} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MLPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1280 0 0 0 {name=lMLPPG lab=OUTN}
C {lab_pin.sym} 1320 0 0 1 {name=lMLPPB lab=RAIL}
C {lab_pin.sym} 1320 30 0 1 {name=lMLPPD lab=OUTP}
C {lab_pin.sym} 1320 -30 0 1 {name=lMLPPS lab=RAIL}
T {Weak cross-coupled pair, under a tenth of the inverter} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MLPN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1540 0 0 0 {name=lMLPNG lab=OUTN}
C {lab_pin.sym} 1580 0 0 1 {name=lMLPNB lab=VSS}
C {lab_pin.sym} 1580 -30 0 1 {name=lMLPND lab=OUTP}
C {lab_pin.sym} 1580 30 0 1 {name=lMLPNS lab=VSS}
T {Weak pair} 1500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MLNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1800 0 0 0 {name=lMLNPG lab=OUTP}
C {lab_pin.sym} 1840 0 0 1 {name=lMLNPB lab=RAIL}
C {lab_pin.sym} 1840 30 0 1 {name=lMLNPD lab=OUTN}
C {lab_pin.sym} 1840 -30 0 1 {name=lMLNPS lab=RAIL}
T {Weak pair} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MLNN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2060 0 0 0 {name=lMLNNG lab=OUTP}
C {lab_pin.sym} 2100 0 0 1 {name=lMLNNB lab=VSS}
C {lab_pin.sym} 2100 -30 0 1 {name=lMLNND lab=OUTN}
C {lab_pin.sym} 2100 30 0 1 {name=lMLNNS lab=VSS}
T {Weak pair} 2020 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=MRP l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 240 260 0 0 {name=lMRPG lab=PREB}
C {lab_pin.sym} 280 260 0 1 {name=lMRPB lab=RAIL}
C {lab_pin.sym} 280 290 0 1 {name=lMRPD lab=OUTP}
C {lab_pin.sym} 280 230 0 1 {name=lMRPS lab=RAIL}
T {Preset OUTP to the rail. In stage 0 it fights an inverter NMOS whose gate\nsits at the rail, so it is 2.5 times MPN to hold P0 above half the rail} 200 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 500 260 0 0 {name=lMRNG lab=PRE}
C {lab_pin.sym} 540 260 0 1 {name=lMRNB lab=VSS}
C {lab_pin.sym} 540 230 0 1 {name=lMRND lab=OUTN}
C {lab_pin.sym} 540 290 0 1 {name=lMRNS lab=VSS}
T {Preset OUTN low. Its gate swings to VDD, so it beats MNP at the rail} 460 305 0 0 0.2 0.2 {}
