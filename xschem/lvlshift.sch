v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VDDH}
C {iopin.sym} -400 80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p3 lab=EN}
C {opin.sym} -400 160 0 0 {name=p4 lab=EN_H}
C {opin.sym} -400 200 0 0 {name=p5 lab=EN_HB}
T {Junction areas: as = ad = W x 0.40 um (hv) or W x 0.34 um (lv), ps = pd = 2 (W + that length)} -400 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -30 0 0 {name=lMI1_0 lab=ENB}
C {lab_pin.sym} -20 0 0 1 {name=lMI1_1 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=lMI1_2 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=lMI1_3 lab=VSS}
T {Input inverter on VDD} 70 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 230 0 0 {name=lMI2_0 lab=ENB}
C {lab_pin.sym} -20 200 0 1 {name=lMI2_1 lab=EN}
C {lab_pin.sym} 20 170 0 0 {name=lMI2_2 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=lMI2_3 lab=VDD}
T {Input inverter on VDD} 70 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.6p ad=1.6p ps=8.8u pd=8.8u}
C {lab_pin.sym} 520 -30 0 0 {name=lMN1_0 lab=X}
C {lab_pin.sym} 480 0 0 1 {name=lMN1_1 lab=EN}
C {lab_pin.sym} 520 30 0 0 {name=lMN1_2 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=lMN1_3 lab=VSS}
T {Pull-downs see only 1.08 V of gate drive at ss_cold.\nWith 3.6 V on the latch a 1u device no longer flips\nthe 0.5u/1u PMOS, so 4u gives four times margin.} 570 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 200 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.6p ad=1.6p ps=8.8u pd=8.8u}
C {lab_pin.sym} 520 170 0 0 {name=lMN2_0 lab=Y}
C {lab_pin.sym} 480 200 0 1 {name=lMN2_1 lab=ENB}
C {lab_pin.sym} 520 230 0 0 {name=lMN2_2 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=lMN2_3 lab=VSS}
T {Same as MN1} 570 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2p ad=0.2p ps=1.8u pd=1.8u}
C {lab_pin.sym} 1020 30 0 0 {name=lMP1_0 lab=X}
C {lab_pin.sym} 980 0 0 1 {name=lMP1_1 lab=Y}
C {lab_pin.sym} 1020 -30 0 0 {name=lMP1_2 lab=VDDH}
C {lab_pin.sym} 1020 0 0 0 {name=lMP1_3 lab=VDDH}
T {Weak long latch PMOS,\nlosing to the pull-downs} 1070 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2p ad=0.2p ps=1.8u pd=1.8u}
C {lab_pin.sym} 1020 230 0 0 {name=lMP2_0 lab=Y}
C {lab_pin.sym} 980 200 0 1 {name=lMP2_1 lab=X}
C {lab_pin.sym} 1020 170 0 0 {name=lMP2_2 lab=VDDH}
C {lab_pin.sym} 1020 200 0 0 {name=lMP2_3 lab=VDDH}
T {Same as MP1} 1070 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4p ad=0.4p ps=2.8u pd=2.8u}
C {lab_pin.sym} 1520 -30 0 0 {name=lMO1_0 lab=EN_H}
C {lab_pin.sym} 1480 0 0 1 {name=lMO1_1 lab=X}
C {lab_pin.sym} 1520 30 0 0 {name=lMO1_2 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=lMO1_3 lab=VSS}
T {Output inverter, EN_H = not X} 1570 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MO2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.8p ad=0.8p ps=4.8u pd=4.8u}
C {lab_pin.sym} 1520 230 0 0 {name=lMO2_0 lab=EN_H}
C {lab_pin.sym} 1480 200 0 1 {name=lMO2_1 lab=X}
C {lab_pin.sym} 1520 170 0 0 {name=lMO2_2 lab=VDDH}
C {lab_pin.sym} 1520 200 0 0 {name=lMO2_3 lab=VDDH}
T {Output inverter, EN_H = not X} 1570 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MO3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4p ad=0.4p ps=2.8u pd=2.8u}
C {lab_pin.sym} 1520 370 0 0 {name=lMO3_0 lab=EN_HB}
C {lab_pin.sym} 1480 400 0 1 {name=lMO3_1 lab=Y}
C {lab_pin.sym} 1520 430 0 0 {name=lMO3_2 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=lMO3_3 lab=VSS}
T {Output inverter, EN_HB = not Y} 1570 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=MO4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.8p ad=0.8p ps=4.8u pd=4.8u}
C {lab_pin.sym} 1520 630 0 0 {name=lMO4_0 lab=EN_HB}
C {lab_pin.sym} 1480 600 0 1 {name=lMO4_1 lab=Y}
C {lab_pin.sym} 1520 570 0 0 {name=lMO4_2 lab=VDDH}
C {lab_pin.sym} 1520 600 0 0 {name=lMO4_3 lab=VDDH}
T {Output inverter, EN_HB = not Y} 1570 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=lC1_0 lab=EN_H}
C {lab_pin.sym} 2000 30 0 0 {name=lC1_1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2150 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2150 -30 0 0 {name=lC2_0 lab=EN_HB}
C {lab_pin.sym} 2150 30 0 0 {name=lC2_1 lab=VSS}
T {Estimated wire loads to gm} 2000 -80 0 0 0.25 0.25 {}
