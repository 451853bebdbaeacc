v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=VDDH}
C {iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p2 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p3 lab=INN}
C {ipin.sym} -400 160 0 0 {name=p4 lab=IBIAS}
C {opin.sym} -400 280 0 0 {name=p7 lab=IA}
C {opin.sym} -400 320 0 0 {name=p8 lab=IB}
C {opin.sym} -400 360 0 0 {name=p9 lab=KA}
C {opin.sym} -400 400 0 0 {name=p10 lab=KB}
T {Junction areas: as = ad = W x 0.40 um (hv) or W x 0.34 um (lv), ps = pd = 2 (W + that length)} -400 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.6p ad=1.6p ps=8.8u pd=8.8u}
C {lab_pin.sym} 20 -30 0 0 {name=lMN1_0 lab=IBIAS}
C {lab_pin.sym} -20 0 0 1 {name=lMN1_1 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=lMN1_2 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=lMN1_3 lab=VSS}
T {Reference diode for the 10 uA input.\nLong channel so the pin sits near 1 V.} 70 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN2 l=4u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.6p ad=1.6p ps=8.8u pd=8.8u}
C {lab_pin.sym} 20 170 0 0 {name=lMN2_0 lab=VBP}
C {lab_pin.sym} -20 200 0 1 {name=lMN2_1 lab=IBIAS}
C {lab_pin.sym} 20 230 0 0 {name=lMN2_2 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=lMN2_3 lab=VSS}
T {1:1 copy of MN1 into the PMOS diode} 70 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP0 l=4u w=15u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=6p ps=30.8u pd=30.8u}
C {lab_pin.sym} 20 430 0 0 {name=lMP0_0 lab=VBP}
C {lab_pin.sym} -20 400 0 1 {name=lMP0_1 lab=VBP}
C {lab_pin.sym} 20 370 0 0 {name=lMP0_2 lab=VDDH}
C {lab_pin.sym} 20 400 0 0 {name=lMP0_3 lab=VDDH}
T {PMOS diode, 5 fingers of 3u/4u at 2 uA each.\nL = 4u keeps the mirror error small.} 70 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MTA l=4u w=75u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=30p ad=30p ps=150.8u pd=150.8u}
C {lab_pin.sym} 520 30 0 0 {name=lMTA_0 lab=TA}
C {lab_pin.sym} 480 0 0 1 {name=lMTA_1 lab=VBP}
C {lab_pin.sym} 520 -30 0 0 {name=lMTA_2 lab=VDDH}
C {lab_pin.sym} 520 0 0 0 {name=lMTA_3 lab=VDDH}
T {Tail A, 25 fingers = 50 uA. At ss_cold with 1.1 V\ncommon mode and full scale its Vds stays above\n0.6 V, about twice its saturation voltage.} 570 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 200 0 0 {name=MTB l=4u w=75u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=30p ad=30p ps=150.8u pd=150.8u}
C {lab_pin.sym} 520 230 0 0 {name=lMTB_0 lab=TB}
C {lab_pin.sym} 480 200 0 1 {name=lMTB_1 lab=VBP}
C {lab_pin.sym} 520 170 0 0 {name=lMTB_2 lab=VDDH}
C {lab_pin.sym} 520 200 0 0 {name=lMTB_3 lab=VDDH}
T {Tail B, same as MTA} 570 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=MKA l=4u w=9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=18.8u pd=18.8u}
C {lab_pin.sym} 520 430 0 0 {name=lMKA_0 lab=KA}
C {lab_pin.sym} 480 400 0 1 {name=lMKA_1 lab=VBP}
C {lab_pin.sym} 520 370 0 0 {name=lMKA_2 lab=VDDH}
C {lab_pin.sym} 520 400 0 0 {name=lMKA_3 lab=VDDH}
T {Keep-alive A, 3 fingers = 6 uA, never switched} 570 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=MKB l=4u w=9u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=18.8u pd=18.8u}
C {lab_pin.sym} 520 630 0 0 {name=lMKB_0 lab=KB}
C {lab_pin.sym} 480 600 0 1 {name=lMKB_1 lab=VBP}
C {lab_pin.sym} 520 570 0 0 {name=lMKB_2 lab=VDDH}
C {lab_pin.sym} 520 600 0 0 {name=lMKB_3 lab=VDDH}
T {Keep-alive B, same as MKA} 570 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MSA l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4p ad=4p ps=20.8u pd=20.8u}
C {lab_pin.sym} 1020 30 0 0 {name=lMSA_0 lab=SA}
C {lab_pin.sym} 980 0 0 1 {name=lMSA_1 lab=VSS}
C {lab_pin.sym} 1020 -30 0 0 {name=lMSA_2 lab=TA}
C {lab_pin.sym} 1020 0 0 0 {name=lMSA_3 lab=TA}
T {Series switch, well tied to TA, held on.\nThe tail feeds the ring bias while EN is low,\nso the rings start at their operating current.} 1070 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MSB l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4p ad=4p ps=20.8u pd=20.8u}
C {lab_pin.sym} 1020 230 0 0 {name=lMSB_0 lab=SB}
C {lab_pin.sym} 980 200 0 1 {name=lMSB_1 lab=VSS}
C {lab_pin.sym} 1020 170 0 0 {name=lMSB_2 lab=TB}
C {lab_pin.sym} 1020 200 0 0 {name=lMSB_3 lab=TB}
T {Series switch, same as MSA} 1070 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M1 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=64p ad=64p ps=320.8u pd=320.8u}
C {lab_pin.sym} 1520 30 0 0 {name=lM1_0 lab=IB}
C {lab_pin.sym} 1480 0 0 1 {name=lM1_1 lab=INP}
C {lab_pin.sym} 1520 -30 0 0 {name=lM1_2 lab=SA}
C {lab_pin.sym} 1520 0 0 0 {name=lM1_3 lab=SA}
T {INP side of the pair, well tied to its source\nto remove body effect. 16 x 10u/1u near weak inversion\nkeeps 2/gm small beside 8.5 kohm of rppd, so the\nside current can swing by two thirds and stay linear.} 1570 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=M2 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=64p ad=64p ps=320.8u pd=320.8u}
C {lab_pin.sym} 1520 230 0 0 {name=lM2_0 lab=IA}
C {lab_pin.sym} 1480 200 0 1 {name=lM2_1 lab=INN}
C {lab_pin.sym} 1520 170 0 0 {name=lM2_2 lab=SB}
C {lab_pin.sym} 1520 200 0 0 {name=lM2_3 lab=SB}
T {INN side of the pair, same as M1} 1570 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 450 0 0 {name=R1
w=1e-6
l=32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 420 0 0 {name=lR1_0 lab=SA}
C {lab_pin.sym} 1500 480 0 0 {name=lR1_1 lab=SB}
T {Degeneration, 32 squares of rppd (about 8.5 kohm).\nWith 2/gm it gives +-33 uA per side at +-0.4 V, for\nthe conversion gain at ss. At +-0.8 V one side is off.} 1570 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=lC1_0 lab=VBP}
C {lab_pin.sym} 2000 30 0 0 {name=lC1_1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2150 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2150 -30 0 0 {name=lC2_0 lab=SA}
C {lab_pin.sym} 2150 30 0 0 {name=lC2_1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=lC3_0 lab=SB}
C {lab_pin.sym} 2300 30 0 0 {name=lC3_1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2450 0 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2450 -30 0 0 {name=lC4_0 lab=IA}
C {lab_pin.sym} 2450 30 0 0 {name=lC4_1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=lC5_0 lab=IB}
C {lab_pin.sym} 2600 30 0 0 {name=lC5_1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2750 0 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2750 -30 0 0 {name=lC6_0 lab=KA}
C {lab_pin.sym} 2750 30 0 0 {name=lC6_1 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2900 0 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=lC7_0 lab=KB}
C {lab_pin.sym} 2900 30 0 0 {name=lC7_1 lab=VSS}
T {Estimated wire loads} 2000 -80 0 0 0.25 0.25 {}
