.subckt traphos VDD VDDH VSS INP INN IBIAS EN CLK
+ QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QA8 QA9 QA10 QA11 QA12 QA13 QA14 QA15
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15

* TRANSCONDUCTOR
xgm VDDH VSS INP INN IBIAS IA IB KA KB gm

* RINGS
xringa VDD VSS IA KA EN
+ PA0 PA1 PA2 PA3 PA4 PA5 PA6 PA7 PA8 PA9 PA10 PA11 PA12 PA13 PA14 PA15
+ NA0 NA1 NA2 NA3 NA4 NA5 NA6 NA7 NA8 NA9 NA10 NA11 NA12 NA13 NA14 NA15 ring
xringb VDD VSS IB KB EN
+ PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 PB8 PB9 PB10 PB11 PB12 PB13 PB14 PB15
+ NB0 NB1 NB2 NB3 NB4 NB5 NB6 NB7 NB8 NB9 NB10 NB11 NB12 NB13 NB14 NB15 ring

* CLOCK TREE
xclock VDD VSS CLK CKM0 CKM1 CKM2 CKM3 CKMB0 CKMB1 CKMB2 CKMB3 clkbuf

* SAMPLERS
xsqa0 VDD VSS PA0 NA0 CKM0 CKMB0 QA0 sampler
xsqa1 VDD VSS PA1 NA1 CKM0 CKMB0 QA1 sampler
xsqa2 VDD VSS PA2 NA2 CKM0 CKMB0 QA2 sampler
xsqa3 VDD VSS PA3 NA3 CKM0 CKMB0 QA3 sampler
xsqa4 VDD VSS PA4 NA4 CKM0 CKMB0 QA4 sampler
xsqa5 VDD VSS PA5 NA5 CKM0 CKMB0 QA5 sampler
xsqa6 VDD VSS PA6 NA6 CKM0 CKMB0 QA6 sampler
xsqa7 VDD VSS PA7 NA7 CKM0 CKMB0 QA7 sampler
xsqa8 VDD VSS PA8 NA8 CKM1 CKMB1 QA8 sampler
xsqa9 VDD VSS PA9 NA9 CKM1 CKMB1 QA9 sampler
xsqa10 VDD VSS PA10 NA10 CKM1 CKMB1 QA10 sampler
xsqa11 VDD VSS PA11 NA11 CKM1 CKMB1 QA11 sampler
xsqa12 VDD VSS PA12 NA12 CKM1 CKMB1 QA12 sampler
xsqa13 VDD VSS PA13 NA13 CKM1 CKMB1 QA13 sampler
xsqa14 VDD VSS PA14 NA14 CKM1 CKMB1 QA14 sampler
xsqa15 VDD VSS PA15 NA15 CKM1 CKMB1 QA15 sampler
xsqb0 VDD VSS PB0 NB0 CKM2 CKMB2 QB0 sampler
xsqb1 VDD VSS PB1 NB1 CKM2 CKMB2 QB1 sampler
xsqb2 VDD VSS PB2 NB2 CKM2 CKMB2 QB2 sampler
xsqb3 VDD VSS PB3 NB3 CKM2 CKMB2 QB3 sampler
xsqb4 VDD VSS PB4 NB4 CKM2 CKMB2 QB4 sampler
xsqb5 VDD VSS PB5 NB5 CKM2 CKMB2 QB5 sampler
xsqb6 VDD VSS PB6 NB6 CKM2 CKMB2 QB6 sampler
xsqb7 VDD VSS PB7 NB7 CKM2 CKMB2 QB7 sampler
xsqb8 VDD VSS PB8 NB8 CKM3 CKMB3 QB8 sampler
xsqb9 VDD VSS PB9 NB9 CKM3 CKMB3 QB9 sampler
xsqb10 VDD VSS PB10 NB10 CKM3 CKMB3 QB10 sampler
xsqb11 VDD VSS PB11 NB11 CKM3 CKMB3 QB11 sampler
xsqb12 VDD VSS PB12 NB12 CKM3 CKMB3 QB12 sampler
xsqb13 VDD VSS PB13 NB13 CKM3 CKMB3 QB13 sampler
xsqb14 VDD VSS PB14 NB14 CKM3 CKMB3 QB14 sampler
xsqb15 VDD VSS PB15 NB15 CKM3 CKMB3 QB15 sampler

* WIRE LOADS
xwire_ia IA VSS cparasitic c=20f
xwire_ib IB VSS cparasitic c=20f
xwire_ka KA VSS cparasitic c=10f
xwire_kb KB VSS cparasitic c=10f
* Ring-to-sampler routing, one estimate for every phase
xwire_pa0 PA0 VSS cparasitic c=2f
xwire_pa1 PA1 VSS cparasitic c=2f
xwire_pa2 PA2 VSS cparasitic c=2f
xwire_pa3 PA3 VSS cparasitic c=2f
xwire_pa4 PA4 VSS cparasitic c=2f
xwire_pa5 PA5 VSS cparasitic c=2f
xwire_pa6 PA6 VSS cparasitic c=2f
xwire_pa7 PA7 VSS cparasitic c=2f
xwire_pa8 PA8 VSS cparasitic c=2f
xwire_pa9 PA9 VSS cparasitic c=2f
xwire_pa10 PA10 VSS cparasitic c=2f
xwire_pa11 PA11 VSS cparasitic c=2f
xwire_pa12 PA12 VSS cparasitic c=2f
xwire_pa13 PA13 VSS cparasitic c=2f
xwire_pa14 PA14 VSS cparasitic c=2f
xwire_pa15 PA15 VSS cparasitic c=2f
xwire_na0 NA0 VSS cparasitic c=2f
xwire_na1 NA1 VSS cparasitic c=2f
xwire_na2 NA2 VSS cparasitic c=2f
xwire_na3 NA3 VSS cparasitic c=2f
xwire_na4 NA4 VSS cparasitic c=2f
xwire_na5 NA5 VSS cparasitic c=2f
xwire_na6 NA6 VSS cparasitic c=2f
xwire_na7 NA7 VSS cparasitic c=2f
xwire_na8 NA8 VSS cparasitic c=2f
xwire_na9 NA9 VSS cparasitic c=2f
xwire_na10 NA10 VSS cparasitic c=2f
xwire_na11 NA11 VSS cparasitic c=2f
xwire_na12 NA12 VSS cparasitic c=2f
xwire_na13 NA13 VSS cparasitic c=2f
xwire_na14 NA14 VSS cparasitic c=2f
xwire_na15 NA15 VSS cparasitic c=2f
xwire_pb0 PB0 VSS cparasitic c=2f
xwire_pb1 PB1 VSS cparasitic c=2f
xwire_pb2 PB2 VSS cparasitic c=2f
xwire_pb3 PB3 VSS cparasitic c=2f
xwire_pb4 PB4 VSS cparasitic c=2f
xwire_pb5 PB5 VSS cparasitic c=2f
xwire_pb6 PB6 VSS cparasitic c=2f
xwire_pb7 PB7 VSS cparasitic c=2f
xwire_pb8 PB8 VSS cparasitic c=2f
xwire_pb9 PB9 VSS cparasitic c=2f
xwire_pb10 PB10 VSS cparasitic c=2f
xwire_pb11 PB11 VSS cparasitic c=2f
xwire_pb12 PB12 VSS cparasitic c=2f
xwire_pb13 PB13 VSS cparasitic c=2f
xwire_pb14 PB14 VSS cparasitic c=2f
xwire_pb15 PB15 VSS cparasitic c=2f
xwire_nb0 NB0 VSS cparasitic c=2f
xwire_nb1 NB1 VSS cparasitic c=2f
xwire_nb2 NB2 VSS cparasitic c=2f
xwire_nb3 NB3 VSS cparasitic c=2f
xwire_nb4 NB4 VSS cparasitic c=2f
xwire_nb5 NB5 VSS cparasitic c=2f
xwire_nb6 NB6 VSS cparasitic c=2f
xwire_nb7 NB7 VSS cparasitic c=2f
xwire_nb8 NB8 VSS cparasitic c=2f
xwire_nb9 NB9 VSS cparasitic c=2f
xwire_nb10 NB10 VSS cparasitic c=2f
xwire_nb11 NB11 VSS cparasitic c=2f
xwire_nb12 NB12 VSS cparasitic c=2f
xwire_nb13 NB13 VSS cparasitic c=2f
xwire_nb14 NB14 VSS cparasitic c=2f
xwire_nb15 NB15 VSS cparasitic c=2f
* Sampler outputs to the encoder beside the macro, one route estimate for every pin
xwire_qa0 QA0 VSS cparasitic c=30f
xwire_qa1 QA1 VSS cparasitic c=30f
xwire_qa2 QA2 VSS cparasitic c=30f
xwire_qa3 QA3 VSS cparasitic c=30f
xwire_qa4 QA4 VSS cparasitic c=30f
xwire_qa5 QA5 VSS cparasitic c=30f
xwire_qa6 QA6 VSS cparasitic c=30f
xwire_qa7 QA7 VSS cparasitic c=30f
xwire_qa8 QA8 VSS cparasitic c=30f
xwire_qa9 QA9 VSS cparasitic c=30f
xwire_qa10 QA10 VSS cparasitic c=30f
xwire_qa11 QA11 VSS cparasitic c=30f
xwire_qa12 QA12 VSS cparasitic c=30f
xwire_qa13 QA13 VSS cparasitic c=30f
xwire_qa14 QA14 VSS cparasitic c=30f
xwire_qa15 QA15 VSS cparasitic c=30f
xwire_qb0 QB0 VSS cparasitic c=30f
xwire_qb1 QB1 VSS cparasitic c=30f
xwire_qb2 QB2 VSS cparasitic c=30f
xwire_qb3 QB3 VSS cparasitic c=30f
xwire_qb4 QB4 VSS cparasitic c=30f
xwire_qb5 QB5 VSS cparasitic c=30f
xwire_qb6 QB6 VSS cparasitic c=30f
xwire_qb7 QB7 VSS cparasitic c=30f
xwire_qb8 QB8 VSS cparasitic c=30f
xwire_qb9 QB9 VSS cparasitic c=30f
xwire_qb10 QB10 VSS cparasitic c=30f
xwire_qb11 QB11 VSS cparasitic c=30f
xwire_qb12 QB12 VSS cparasitic c=30f
xwire_qb13 QB13 VSS cparasitic c=30f
xwire_qb14 QB14 VSS cparasitic c=30f
xwire_qb15 QB15 VSS cparasitic c=30f
.ends traphos
