* Traphos tune on the rail-starved ring, ring frequencies at nine DC inputs
.include ../../../sampler_input.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vdrive vdrive 0 {vdd}
vbias vbias 0 {vddh}

* BIAS CURRENT
ibias vbias ibias dc 10u
rbias vbias ibias 10meg

* INPUT STEPS, 200 OHM PER SIDE
* Levels -0.4 to 0.4 V in 0.1 V steps, 17 ns each from 20 ns. The bias of a ring at low
* current settles with a time constant of a few ns, so each level is read from 9 ns
* after its step (design notes, Open items).
vinp sourcep 0 pwl(0n 0.8 37n 0.8 37.1n 0.85 54n 0.85 54.1n 0.9 71n 0.9 71.1n 0.95 88n 0.95
+ 88.1n 1 105n 1 105.1n 1.05 122n 1.05 122.1n 1.1 139n 1.1 139.1n 1.15 156n 1.15 156.1n 1.2
+ 173n 1.2)
vinn sourcen 0 pwl(0n 1.2 37n 1.2 37.1n 1.15 54n 1.15 54.1n 1.1 71n 1.1 71.1n 1.05 88n 1.05
+ 88.1n 1 105n 1 105.1n 0.95 122n 0.95 122.1n 0.9 139n 0.9 139.1n 0.85 156n 0.85 156.1n 0.8
+ 173n 0.8)
rinp sourcep inp 200
rinn sourcen inn 200

* ENABLE THROUGH A KIT BUFFER
ven enideal 0 pulse(0 {vdd} 2n 70p 70p 1u 2u)
xendrive en enideal vdrive 0 sg13g2_buf_1

.param clock_start=0
.include ../../../tuning_path.spice

* PRESET STATE
* EN starts low, so the rings begin in their preset pattern. Giving it as .ic lets
* the operating point converge at ss_cold, where it failed without.
.ic v(pa0)={vdd} v(na0)=0 v(pa1)=0 v(na1)={vdd} v(pa2)={vdd} v(na2)=0 v(pa3)=0 v(na3)={vdd}
+ v(pa4)={vdd} v(na4)=0 v(pa5)=0 v(na5)={vdd} v(pa6)={vdd} v(na6)=0 v(pa7)=0 v(na7)={vdd}
+ v(pa8)={vdd} v(na8)=0 v(pa9)=0 v(na9)={vdd} v(pa10)={vdd} v(na10)=0 v(pa11)=0 v(na11)={vdd}
+ v(pa12)={vdd} v(na12)=0 v(pa13)=0 v(na13)={vdd} v(pa14)={vdd} v(na14)=0 v(pa15)=0 v(na15)={vdd}
+ v(pb0)={vdd} v(nb0)=0 v(pb1)=0 v(nb1)={vdd} v(pb2)={vdd} v(nb2)=0 v(pb3)=0 v(nb3)={vdd}
+ v(pb4)={vdd} v(nb4)=0 v(pb5)=0 v(nb5)={vdd} v(pb6)={vdd} v(nb6)=0 v(pb7)=0 v(nb7)={vdd}
+ v(pb8)={vdd} v(nb8)=0 v(pb9)=0 v(nb9)={vdd} v(pb10)={vdd} v(nb10)=0 v(pb11)=0 v(nb11)={vdd}
+ v(pb12)={vdd} v(nb12)=0 v(pb13)=0 v(nb13)={vdd} v(pb14)={vdd} v(nb14)=0 v(pb15)=0 v(nb15)={vdd}

.include ../../../step.spice
.csparam step = {tmax}

.control
set num_threads=1
set filetype=binary
save v(vdd) v(inp) v(inn) v(xringa.rail) v(xringb.rail)
+ v(pa0) v(pa1) v(pa2) v(pa3) v(pa4) v(pa5) v(pa6) v(pa7) v(pa8) v(pa9) v(pa10) v(pa11) v(pa12) v(pa13) v(pa14) v(pa15)
+ v(na0) v(na1) v(na2) v(na3) v(na4) v(na5) v(na6) v(na7) v(na8) v(na9) v(na10) v(na11) v(na12) v(na13) v(na14) v(na15)
+ v(pb0) v(pb1) v(pb2) v(pb3) v(pb4) v(pb5) v(pb6) v(pb7) v(pb8) v(pb9) v(pb10) v(pb11) v(pb12) v(pb13) v(pb14) v(pb15)
+ v(nb0) v(nb1) v(nb2) v(nb3) v(nb4) v(nb5) v(nb6) v(nb7) v(nb8) v(nb9) v(nb10) v(nb11) v(nb12) v(nb13) v(nb14) v(nb15)
echo "note: maximum step $&step s"
tran 1p 173n 0 $&step
rusage time
write tune.raw
.endc
.end
