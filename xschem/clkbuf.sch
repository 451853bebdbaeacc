v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 -280 0 0 {name=p4 lab=CKM0}
C {opin.sym} -400 -240 0 0 {name=p5 lab=CKM1}
C {opin.sym} -400 -200 0 0 {name=p6 lab=CKM2}
C {opin.sym} -400 -160 0 0 {name=p7 lab=CKM3}
C {opin.sym} -400 -120 0 0 {name=p8 lab=CKMB0}
C {opin.sym} -400 -80 0 0 {name=p9 lab=CKMB1}
C {opin.sym} -400 -40 0 0 {name=p10 lab=CKMB2}
C {opin.sym} -400 0 0 0 {name=p11 lab=CKMB3}
T {Junction areas on every device: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).} -400 -500 0 0 0.25 0.25 {}
T {INPUT AND PHASE SPLIT} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {rise matched to fall} 90 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 20 -10 0 1 {name=l5 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 50 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 20 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 20 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {drives the two fingers of the yb driver} 90 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 -70 0 1 {name=l9 sig_type=std_logic lab=yb}
C {lab_pin.sym} 620 -130 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l11 sig_type=std_logic lab=c1}
C {lab_pin.sym} 620 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {rise matched to fall} 690 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 -10 0 1 {name=l13 sig_type=std_logic lab=yb}
C {lab_pin.sym} 620 50 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 20 0 0 {name=l15 sig_type=std_logic lab=c1}
C {lab_pin.sym} 620 20 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {trunk and four leaf inputs, doubled with the leaves} 690 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1220 -70 0 1 {name=l17 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 -130 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {rise matched to fall} 1290 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 20 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 -10 0 1 {name=l21 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1220 50 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 20 0 0 {name=l23 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 20 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {drives the trunk through the pass gate} 1290 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=M7 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1820 -130 0 1 {name=l25 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1820 -70 0 1 {name=l26 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1780 -100 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -100 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {always on, stands in for the second inverter of the yb path} 1890 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M8 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1820 130 0 1 {name=l29 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1820 70 0 1 {name=l30 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1780 100 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {always on, pairs the NMOS} 1890 90 0 0 0.15 0.15 {}
T {CROSSING ALIGNER} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 410 0 1 {name=l33 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 350 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 380 0 0 {name=l35 sig_type=std_logic lab=xm}
C {lab_pin.sym} 20 380 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {weak, pulls the crossings together} 90 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 470 0 1 {name=l37 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 530 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l39 sig_type=std_logic lab=xm}
C {lab_pin.sym} 20 500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {weak, pulls the crossings together} 90 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 380 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 410 0 1 {name=l41 sig_type=std_logic lab=xm}
C {lab_pin.sym} 620 350 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 380 0 0 {name=l43 sig_type=std_logic lab=yb}
C {lab_pin.sym} 620 380 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {weak, pulls the crossings together} 690 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 470 0 1 {name=l45 sig_type=std_logic lab=xm}
C {lab_pin.sym} 620 530 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l47 sig_type=std_logic lab=yb}
C {lab_pin.sym} 620 500 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {weak, pulls the crossings together} 690 490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l49 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1200 430 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {trunk wire to the four groups} 1290 390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l51 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1500 430 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {trunk wire to the four groups} 1590 390 0 0 0.15 0.15 {}
T {LEAF DRIVERS, ONE PAIR A GROUP} 0 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 20 830 0 1 {name=l53 sig_type=std_logic lab=CKM0}
C {lab_pin.sym} 20 770 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l55 sig_type=std_logic lab=xm}
C {lab_pin.sym} 20 800 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {wide, so 10 fF more group wire costs little skew; the falls still lead slightly, which keeps the overlap small} 90 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=M14 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 20 890 0 1 {name=l57 sig_type=std_logic lab=CKM0}
C {lab_pin.sym} 20 950 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 920 0 0 {name=l59 sig_type=std_logic lab=xm}
C {lab_pin.sym} 20 920 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {8 samplers and the group wire, fall as fast as the rise} 90 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M15 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 20 1130 0 1 {name=l61 sig_type=std_logic lab=CKMB0}
C {lab_pin.sym} 20 1070 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l63 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 1100 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {same as the CKM leaf} 90 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=M16 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 20 1190 0 1 {name=l65 sig_type=std_logic lab=CKMB0}
C {lab_pin.sym} 20 1250 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1220 0 0 {name=l67 sig_type=std_logic lab=yb}
C {lab_pin.sym} 20 1220 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {same as the CKM leaf} 90 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1370 0 1 {name=l69 sig_type=std_logic lab=CKM0}
C {lab_pin.sym} 300 1430 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {group wire, tens of um} 390 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 1400 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 1370 0 1 {name=l71 sig_type=std_logic lab=CKMB0}
C {lab_pin.sym} 500 1430 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {group wire, tens of um} 590 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=M17 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 720 830 0 1 {name=l73 sig_type=std_logic lab=CKM1}
C {lab_pin.sym} 720 770 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 800 0 0 {name=l75 sig_type=std_logic lab=xm}
C {lab_pin.sym} 720 800 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {same as group 0} 790 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 920 0 0 {name=M18 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 720 890 0 1 {name=l77 sig_type=std_logic lab=CKM1}
C {lab_pin.sym} 720 950 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 920 0 0 {name=l79 sig_type=std_logic lab=xm}
C {lab_pin.sym} 720 920 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {same as group 0} 790 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1100 0 0 {name=M19 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 720 1130 0 1 {name=l81 sig_type=std_logic lab=CKMB1}
C {lab_pin.sym} 720 1070 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1100 0 0 {name=l83 sig_type=std_logic lab=yb}
C {lab_pin.sym} 720 1100 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {same as group 0} 790 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1220 0 0 {name=M20 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 720 1190 0 1 {name=l85 sig_type=std_logic lab=CKMB1}
C {lab_pin.sym} 720 1250 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1220 0 0 {name=l87 sig_type=std_logic lab=yb}
C {lab_pin.sym} 720 1220 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {same as group 0} 790 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1400 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l89 sig_type=std_logic lab=CKM1}
C {lab_pin.sym} 1000 1430 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {group wire, tens of um} 1090 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 1 {name=l91 sig_type=std_logic lab=CKMB1}
C {lab_pin.sym} 1200 1430 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {group wire, tens of um} 1290 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M21 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1420 830 0 1 {name=l93 sig_type=std_logic lab=CKM2}
C {lab_pin.sym} 1420 770 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 800 0 0 {name=l95 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1420 800 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {same as group 0} 1490 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 920 0 0 {name=M22 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1420 890 0 1 {name=l97 sig_type=std_logic lab=CKM2}
C {lab_pin.sym} 1420 950 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 920 0 0 {name=l99 sig_type=std_logic lab=xm}
C {lab_pin.sym} 1420 920 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {same as group 0} 1490 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=M23 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1420 1130 0 1 {name=l101 sig_type=std_logic lab=CKMB2}
C {lab_pin.sym} 1420 1070 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1100 0 0 {name=l103 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1420 1100 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {same as group 0} 1490 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1220 0 0 {name=M24 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1420 1190 0 1 {name=l105 sig_type=std_logic lab=CKMB2}
C {lab_pin.sym} 1420 1250 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1220 0 0 {name=l107 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1420 1220 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {same as group 0} 1490 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1400 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 1 {name=l109 sig_type=std_logic lab=CKM2}
C {lab_pin.sym} 1700 1430 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {group wire, tens of um} 1790 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1400 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 1370 0 1 {name=l111 sig_type=std_logic lab=CKMB2}
C {lab_pin.sym} 1900 1430 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {group wire, tens of um} 1990 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=M25 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2120 830 0 1 {name=l113 sig_type=std_logic lab=CKM3}
C {lab_pin.sym} 2120 770 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 800 0 0 {name=l115 sig_type=std_logic lab=xm}
C {lab_pin.sym} 2120 800 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {same as group 0} 2190 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 920 0 0 {name=M26 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 2120 890 0 1 {name=l117 sig_type=std_logic lab=CKM3}
C {lab_pin.sym} 2120 950 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 920 0 0 {name=l119 sig_type=std_logic lab=xm}
C {lab_pin.sym} 2120 920 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {same as group 0} 2190 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=M27 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 2120 1130 0 1 {name=l121 sig_type=std_logic lab=CKMB3}
C {lab_pin.sym} 2120 1070 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1100 0 0 {name=l123 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2120 1100 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {same as group 0} 2190 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1220 0 0 {name=M28 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 2120 1190 0 1 {name=l125 sig_type=std_logic lab=CKMB3}
C {lab_pin.sym} 2120 1250 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 1220 0 0 {name=l127 sig_type=std_logic lab=yb}
C {lab_pin.sym} 2120 1220 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {same as group 0} 2190 1210 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1400 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 1 {name=l129 sig_type=std_logic lab=CKM3}
C {lab_pin.sym} 2400 1430 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {group wire, tens of um} 2490 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1400 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 1370 0 1 {name=l131 sig_type=std_logic lab=CKMB3}
C {lab_pin.sym} 2600 1430 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {group wire, tens of um} 2690 1390 0 0 0.15 0.15 {}
