* SUPPLIES
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vdrive vdrive 0 {vdd}
vbias vbias 0 {vddh}

* BIAS CURRENT
ibias vbias ibias dc 10u
rbias vbias ibias 10meg

* MACRO
xdut vdd vddh 0 inp inn ibias en clk
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 traphos

* ENCODER INPUT LOADS
xla0 la0 qa0 vdrive 0 sg13g2_inv_1
xla1 la1 qa1 vdrive 0 sg13g2_inv_1
xla2 la2 qa2 vdrive 0 sg13g2_inv_1
xla3 la3 qa3 vdrive 0 sg13g2_inv_1
xla4 la4 qa4 vdrive 0 sg13g2_inv_1
xla5 la5 qa5 vdrive 0 sg13g2_inv_1
xla6 la6 qa6 vdrive 0 sg13g2_inv_1
xla7 la7 qa7 vdrive 0 sg13g2_inv_1
xla8 la8 qa8 vdrive 0 sg13g2_inv_1
xla9 la9 qa9 vdrive 0 sg13g2_inv_1
xla10 la10 qa10 vdrive 0 sg13g2_inv_1
xla11 la11 qa11 vdrive 0 sg13g2_inv_1
xla12 la12 qa12 vdrive 0 sg13g2_inv_1
xla13 la13 qa13 vdrive 0 sg13g2_inv_1
xla14 la14 qa14 vdrive 0 sg13g2_inv_1
xla15 la15 qa15 vdrive 0 sg13g2_inv_1
xlb0 lb0 qb0 vdrive 0 sg13g2_inv_1
xlb1 lb1 qb1 vdrive 0 sg13g2_inv_1
xlb2 lb2 qb2 vdrive 0 sg13g2_inv_1
xlb3 lb3 qb3 vdrive 0 sg13g2_inv_1
xlb4 lb4 qb4 vdrive 0 sg13g2_inv_1
xlb5 lb5 qb5 vdrive 0 sg13g2_inv_1
xlb6 lb6 qb6 vdrive 0 sg13g2_inv_1
xlb7 lb7 qb7 vdrive 0 sg13g2_inv_1
xlb8 lb8 qb8 vdrive 0 sg13g2_inv_1
xlb9 lb9 qb9 vdrive 0 sg13g2_inv_1
xlb10 lb10 qb10 vdrive 0 sg13g2_inv_1
xlb11 lb11 qb11 vdrive 0 sg13g2_inv_1
xlb12 lb12 qb12 vdrive 0 sg13g2_inv_1
xlb13 lb13 qb13 vdrive 0 sg13g2_inv_1
xlb14 lb14 qb14 vdrive 0 sg13g2_inv_1
xlb15 lb15 qb15 vdrive 0 sg13g2_inv_1
