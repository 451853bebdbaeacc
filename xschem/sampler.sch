v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=D}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=DB}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=CKM}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=CKMB}
C {opin.sym} -300 -160 0 0 {name=p7 lab=Q}
T {Junction areas on every device: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um).} -300 -500 0 0 0.25 0.25 {}
T {MASTER, OPEN WHILE CKM IS HIGH} 0 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=SM}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {weak pull-up is enough, SM is only released} 90 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 -70 0 1 {name=l5 sig_type=std_logic lab=SM}
C {lab_pin.sym} 320 -130 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l7 sig_type=std_logic lab=CKM}
C {lab_pin.sym} 320 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {same as the D pull-up} 390 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -10 0 1 {name=l9 sig_type=std_logic lab=SM}
C {lab_pin.sym} 20 50 0 1 {name=l10 sig_type=std_logic lab=sm_mid}
C {lab_pin.sym} -20 20 0 0 {name=l11 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 20 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {1u: at 1.08 V and -40 C a narrower input left the master
near balance too long (settling 1.30 ns at 0.6u); it loads the ring node} 90 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 90 0 1 {name=l13 sig_type=std_logic lab=sm_mid}
C {lab_pin.sym} 20 150 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l15 sig_type=std_logic lab=CKM}
C {lab_pin.sym} 20 120 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {1.5u foot, so the master follows D until CKM is low
(0.96 ns at ss_cold against 1.18 ns at 1u, unbuffered, 5 fF load)} 90 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 720 -70 0 1 {name=l17 sig_type=std_logic lab=RM}
C {lab_pin.sym} 720 -130 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -100 0 0 {name=l19 sig_type=std_logic lab=DB}
C {lab_pin.sym} 720 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {same as the D side} 790 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 -70 0 1 {name=l21 sig_type=std_logic lab=RM}
C {lab_pin.sym} 1020 -130 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l23 sig_type=std_logic lab=CKM}
C {lab_pin.sym} 1020 -100 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {same as the D side} 1090 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 -10 0 1 {name=l25 sig_type=std_logic lab=RM}
C {lab_pin.sym} 720 50 0 1 {name=l26 sig_type=std_logic lab=rm_mid}
C {lab_pin.sym} 680 20 0 0 {name=l27 sig_type=std_logic lab=DB}
C {lab_pin.sym} 720 20 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {same as the D side} 790 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 720 90 0 1 {name=l29 sig_type=std_logic lab=rm_mid}
C {lab_pin.sym} 720 150 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 120 0 0 {name=l31 sig_type=std_logic lab=CKM}
C {lab_pin.sym} 720 120 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {same as the D side} 790 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 350 0 0 {name=M9 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 20 380 0 1 {name=l33 sig_type=std_logic lab=QM}
C {lab_pin.sym} 20 320 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 350 0 0 {name=l35 sig_type=std_logic lab=SM}
C {lab_pin.sym} 20 350 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {pull-up of the set side} 90 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 350 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 380 0 1 {name=l37 sig_type=std_logic lab=QM}
C {lab_pin.sym} 320 320 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 350 0 0 {name=l39 sig_type=std_logic lab=QMB}
C {lab_pin.sym} 320 350 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {cross-coupled half} 390 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 470 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 440 0 1 {name=l41 sig_type=std_logic lab=QM}
C {lab_pin.sym} 20 500 0 1 {name=l42 sig_type=std_logic lab=qm_mid}
C {lab_pin.sym} -20 470 0 0 {name=l43 sig_type=std_logic lab=SM}
C {lab_pin.sym} 20 470 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {sets the regeneration speed} 90 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 570 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 540 0 1 {name=l45 sig_type=std_logic lab=qm_mid}
C {lab_pin.sym} 20 600 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 570 0 0 {name=l47 sig_type=std_logic lab=QMB}
C {lab_pin.sym} 20 570 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {cross-coupled half, same as the input device} 90 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 350 0 0 {name=M13 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {lab_pin.sym} 720 380 0 1 {name=l49 sig_type=std_logic lab=QMB}
C {lab_pin.sym} 720 320 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 350 0 0 {name=l51 sig_type=std_logic lab=RM}
C {lab_pin.sym} 720 350 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {mirror of the QM side} 790 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 350 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 380 0 1 {name=l53 sig_type=std_logic lab=QMB}
C {lab_pin.sym} 1020 320 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 350 0 0 {name=l55 sig_type=std_logic lab=QM}
C {lab_pin.sym} 1020 350 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {mirror of the QM side} 1090 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 470 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 440 0 1 {name=l57 sig_type=std_logic lab=QMB}
C {lab_pin.sym} 720 500 0 1 {name=l58 sig_type=std_logic lab=qmb_mid}
C {lab_pin.sym} 680 470 0 0 {name=l59 sig_type=std_logic lab=RM}
C {lab_pin.sym} 720 470 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {mirror of the QM side} 790 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 570 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 540 0 1 {name=l61 sig_type=std_logic lab=qmb_mid}
C {lab_pin.sym} 720 600 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 570 0 0 {name=l63 sig_type=std_logic lab=QM}
C {lab_pin.sym} 720 570 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {mirror of the QM side} 790 560 0 0 0.15 0.15 {}
T {SLAVE, OPEN WHILE CKMB IS HIGH} 1500 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 -70 0 1 {name=l65 sig_type=std_logic lab=SS}
C {lab_pin.sym} 1520 -130 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -100 0 0 {name=l67 sig_type=std_logic lab=QM}
C {lab_pin.sym} 1520 -100 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {small, loads the master} 1590 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 -70 0 1 {name=l69 sig_type=std_logic lab=SS}
C {lab_pin.sym} 1820 -130 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -100 0 0 {name=l71 sig_type=std_logic lab=CKMB}
C {lab_pin.sym} 1820 -100 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {clock pull-up} 1890 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 20 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 -10 0 1 {name=l73 sig_type=std_logic lab=SS}
C {lab_pin.sym} 1520 50 0 1 {name=l74 sig_type=std_logic lab=ss_mid}
C {lab_pin.sym} 1480 20 0 0 {name=l75 sig_type=std_logic lab=QM}
C {lab_pin.sym} 1520 20 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {small, loads the master} 1590 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 90 0 1 {name=l77 sig_type=std_logic lab=ss_mid}
C {lab_pin.sym} 1520 150 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 120 0 0 {name=l79 sig_type=std_logic lab=CKMB}
C {lab_pin.sym} 1520 120 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {clock at the foot} 1590 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2220 -70 0 1 {name=l81 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2220 -130 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -100 0 0 {name=l83 sig_type=std_logic lab=QMB}
C {lab_pin.sym} 2220 -100 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {mirror of the SS side} 2290 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2520 -70 0 1 {name=l85 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2520 -130 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 -100 0 0 {name=l87 sig_type=std_logic lab=CKMB}
C {lab_pin.sym} 2520 -100 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {mirror of the SS side} 2590 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 20 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2220 -10 0 1 {name=l89 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2220 50 0 1 {name=l90 sig_type=std_logic lab=rs_mid}
C {lab_pin.sym} 2180 20 0 0 {name=l91 sig_type=std_logic lab=QMB}
C {lab_pin.sym} 2220 20 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {mirror of the SS side} 2290 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 120 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2220 90 0 1 {name=l93 sig_type=std_logic lab=rs_mid}
C {lab_pin.sym} 2220 150 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 120 0 0 {name=l95 sig_type=std_logic lab=CKMB}
C {lab_pin.sym} 2220 120 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {mirror of the SS side} 2290 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 350 0 0 {name=M25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1520 380 0 1 {name=l97 sig_type=std_logic lab=QS}
C {lab_pin.sym} 1520 320 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 350 0 0 {name=l99 sig_type=std_logic lab=SS}
C {lab_pin.sym} 1520 350 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {pull-up of the QS side} 1590 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 350 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1820 380 0 1 {name=l101 sig_type=std_logic lab=QS}
C {lab_pin.sym} 1820 320 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 350 0 0 {name=l103 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 350 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {holds QS high} 1890 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 470 0 0 {name=M27 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1520 440 0 1 {name=l105 sig_type=std_logic lab=QS}
C {lab_pin.sym} 1520 500 0 1 {name=l106 sig_type=std_logic lab=q_mid}
C {lab_pin.sym} 1480 470 0 0 {name=l107 sig_type=std_logic lab=SS}
C {lab_pin.sym} 1520 470 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {QS side, light load} 1590 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 570 0 0 {name=M28 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1520 540 0 1 {name=l109 sig_type=std_logic lab=q_mid}
C {lab_pin.sym} 1520 600 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 570 0 0 {name=l111 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1520 570 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {QS side, light load} 1590 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 350 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2220 380 0 1 {name=l113 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 320 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 350 0 0 {name=l115 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2220 350 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {QB side, drives the buffer} 2290 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 350 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2520 380 0 1 {name=l117 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2520 320 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 350 0 0 {name=l119 sig_type=std_logic lab=QS}
C {lab_pin.sym} 2520 350 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {QB side, drives the buffer} 2590 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 470 0 0 {name=M31 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2220 440 0 1 {name=l121 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2220 500 0 1 {name=l122 sig_type=std_logic lab=qb_mid}
C {lab_pin.sym} 2180 470 0 0 {name=l123 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2220 470 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {QB side, drives the buffer} 2290 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 570 0 0 {name=M32 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 2220 540 0 1 {name=l125 sig_type=std_logic lab=qb_mid}
C {lab_pin.sym} 2220 600 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 570 0 0 {name=l127 sig_type=std_logic lab=QS}
C {lab_pin.sym} 2220 570 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {QB side, drives the buffer} 2290 560 0 0 0.15 0.15 {}
T {OUTPUT BUFFER} 2900 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 350 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 380 0 1 {name=l129 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2920 320 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 350 0 0 {name=l131 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2920 350 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {1u: Q rises through 30 fF of route and the encoder
input within the settling time at ss. 2u cost 50 uW at tt} 2990 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 470 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2920 440 0 1 {name=l133 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2920 500 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 470 0 0 {name=l135 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2920 470 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {0.5u, falls as fast as M33 rises} 2990 460 0 0 0.15 0.15 {}
