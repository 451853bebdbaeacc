v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by scripts/rail_front_candidate.py, where the sizes are changed.} 0 -340 0 0 0.25 0.25 {}
T {Junctions: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).} 0 -300 0 0 0.25 0.25 {}
T {A PMOS-input comparator reads INP against INN as CKMB falls with the rising CLK, and} 0 -260 0 0 0.25 0.25 {}
T {a NOR latch holds the decision at VDD through the reset half-cycle. Today's sampler} 0 -220 0 0 0.25 0.25 {}
T {takes D and DB on the falling CKM, so the ring is sampled half a cycle earlier than today.} 0 -180 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 120 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=CKMB}
C {opin.sym} -300 200 0 0 {name=p6 lab=D}
C {opin.sym} -300 240 0 0 {name=p7 lab=DB}
T {COMPARATOR} 200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 240 0 0 0 {name=lMTG lab=CKMB}
C {lab_pin.sym} 280 0 0 1 {name=lMTB lab=VDD}
C {lab_pin.sym} 280 30 0 1 {name=lMTD lab=tail}
C {lab_pin.sym} 280 -30 0 1 {name=lMTS lab=VDD}
T {Tail, on while CKMB is low. With 2u the decision falls about 50 ps after CKMB\ncrosses half VDD (tt). It is the largest gate that the front end puts on CKMB} 200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 0 0 0 {name=lMIPG lab=INP}
C {lab_pin.sym} 580 0 0 1 {name=lMIPB lab=VDD}
C {lab_pin.sym} 580 30 0 1 {name=lMIPD lab=xn}
C {lab_pin.sym} 580 -30 0 1 {name=lMIPS lab=tail}
T {Input, 1u/0.13u, 0.9 fF on the ring node in reset and 1.6 fF while deciding (tt).\nA PMOS pair keeps its overdrive from VDD while its gates swing from VSS to the rail} 500 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 840 0 0 0 {name=lMING lab=INN}
C {lab_pin.sym} 880 0 0 1 {name=lMINB lab=VDD}
C {lab_pin.sym} 880 30 0 1 {name=lMIND lab=xp}
C {lab_pin.sym} 880 -30 0 1 {name=lMINS lab=tail}
T {Input, as MIP} 800 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 0 0 0 {name=lMLPG lab=sn}
C {lab_pin.sym} 1180 0 0 1 {name=lMLPB lab=VDD}
C {lab_pin.sym} 1180 30 0 1 {name=lMLPD lab=sp}
C {lab_pin.sym} 1180 -30 0 1 {name=lMLPS lab=xp}
T {Cross-coupled PMOS, as wide as the input\nso the input current passes on into regeneration} 1100 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=MLN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1440 0 0 0 {name=lMLNG lab=sp}
C {lab_pin.sym} 1480 0 0 1 {name=lMLNB lab=VDD}
C {lab_pin.sym} 1480 30 0 1 {name=lMLND lab=sn}
C {lab_pin.sym} 1480 -30 0 1 {name=lMLNS lab=xn}
T {As MLP} 1400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1740 0 0 0 {name=lMNPG lab=sn}
C {lab_pin.sym} 1780 0 0 1 {name=lMNPB lab=VSS}
C {lab_pin.sym} 1780 -30 0 1 {name=lMNPD lab=sp}
C {lab_pin.sym} 1780 30 0 1 {name=lMNPS lab=VSS}
T {Cross-coupled NMOS, half the PMOS. It regenerates\nonce sp or sn passes its threshold} 1700 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 0 0 0 {name=MNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2040 0 0 0 {name=lMNNG lab=sp}
C {lab_pin.sym} 2080 0 0 1 {name=lMNNB lab=VSS}
C {lab_pin.sym} 2080 -30 0 1 {name=lMNND lab=sn}
C {lab_pin.sym} 2080 30 0 1 {name=lMNNS lab=VSS}
T {As MNP} 2000 45 0 0 0.2 0.2 {}
T {RESET} 200 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 360 0 0 {name=MRSP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 240 360 0 0 {name=lMRSPG lab=CKMB}
C {lab_pin.sym} 280 360 0 1 {name=lMRSPB lab=VSS}
C {lab_pin.sym} 280 330 0 1 {name=lMRSPD lab=sp}
C {lab_pin.sym} 280 390 0 1 {name=lMRSPS lab=VSS}
T {Reset while CKMB is high. 0.3u clears sp within the 1 ns\nhalf-cycle and keeps the load on CKMB small} 200 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 360 0 0 {name=MRSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 540 360 0 0 {name=lMRSNG lab=CKMB}
C {lab_pin.sym} 580 360 0 1 {name=lMRSNB lab=VSS}
C {lab_pin.sym} 580 330 0 1 {name=lMRSND lab=sn}
C {lab_pin.sym} 580 390 0 1 {name=lMRSNS lab=VSS}
T {As MRSP} 500 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 360 0 0 {name=MRXP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 840 360 0 0 {name=lMRXPG lab=CKMB}
C {lab_pin.sym} 880 360 0 1 {name=lMRXPB lab=VSS}
C {lab_pin.sym} 880 330 0 1 {name=lMRXPD lab=xp}
C {lab_pin.sym} 880 390 0 1 {name=lMRXPS lab=VSS}
T {Clears the inner nodes, so no decision\nis carried into the next cycle} 800 405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 360 0 0 {name=MRXN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1140 360 0 0 {name=lMRXNG lab=CKMB}
C {lab_pin.sym} 1180 360 0 1 {name=lMRXNB lab=VSS}
C {lab_pin.sym} 1180 330 0 1 {name=lMRXND lab=xn}
C {lab_pin.sym} 1180 390 0 1 {name=lMRXNS lab=VSS}
T {As MRXP} 1100 405 0 0 0.2 0.2 {}
T {OUTPUT LATCH} 200 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 720 0 0 {name=MSP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 240 720 0 0 {name=lMSP1G lab=sn}
C {lab_pin.sym} 280 720 0 1 {name=lMSP1B lab=VDD}
C {lab_pin.sym} 280 750 0 1 {name=lMSP1D lab=d_mid}
C {lab_pin.sym} 280 690 0 1 {name=lMSP1S lab=VDD}
T {NOR latch, series pull-up at twice the NMOS. It drives one input\nof today's sampler (1u NMOS, 0.3u PMOS) and has the half-cycle to do it} 200 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 720 0 0 {name=MSP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 720 0 0 {name=lMSP2G lab=DB}
C {lab_pin.sym} 580 720 0 1 {name=lMSP2B lab=VDD}
C {lab_pin.sym} 580 750 0 1 {name=lMSP2D lab=D}
C {lab_pin.sym} 580 690 0 1 {name=lMSP2S lab=d_mid}
T {As MSP1} 500 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 720 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 840 720 0 0 {name=lMSN1G lab=sn}
C {lab_pin.sym} 880 720 0 1 {name=lMSN1B lab=VSS}
C {lab_pin.sym} 880 690 0 1 {name=lMSN1D lab=D}
C {lab_pin.sym} 880 750 0 1 {name=lMSN1S lab=VSS}
T {NOR latch pull-down. Small, because both sp and sn rise\npart way before the comparator decides} 800 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 720 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1140 720 0 0 {name=lMSN2G lab=DB}
C {lab_pin.sym} 1180 720 0 1 {name=lMSN2B lab=VSS}
C {lab_pin.sym} 1180 690 0 1 {name=lMSN2D lab=D}
C {lab_pin.sym} 1180 750 0 1 {name=lMSN2S lab=VSS}
T {As MSN1} 1100 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 720 0 0 {name=MRP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1440 720 0 0 {name=lMRP1G lab=sp}
C {lab_pin.sym} 1480 720 0 1 {name=lMRP1B lab=VDD}
C {lab_pin.sym} 1480 750 0 1 {name=lMRP1D lab=db_mid}
C {lab_pin.sym} 1480 690 0 1 {name=lMRP1S lab=VDD}
T {As MSP1} 1400 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 720 0 0 {name=MRP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1740 720 0 0 {name=lMRP2G lab=D}
C {lab_pin.sym} 1780 720 0 1 {name=lMRP2B lab=VDD}
C {lab_pin.sym} 1780 750 0 1 {name=lMRP2D lab=DB}
C {lab_pin.sym} 1780 690 0 1 {name=lMRP2S lab=db_mid}
T {As MSP1} 1700 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 720 0 0 {name=MRN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2040 720 0 0 {name=lMRN1G lab=sp}
C {lab_pin.sym} 2080 720 0 1 {name=lMRN1B lab=VSS}
C {lab_pin.sym} 2080 690 0 1 {name=lMRN1D lab=DB}
C {lab_pin.sym} 2080 750 0 1 {name=lMRN1S lab=VSS}
T {As MSN1} 2000 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 720 0 0 {name=MRN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2340 720 0 0 {name=lMRN2G lab=D}
C {lab_pin.sym} 2380 720 0 1 {name=lMRN2B lab=VSS}
C {lab_pin.sym} 2380 690 0 1 {name=lMRN2D lab=DB}
C {lab_pin.sym} 2380 750 0 1 {name=lMRN2S lab=VSS}
T {As MSN1} 2300 765 0 0 0.2 0.2 {}
