* Traphos startup, from the stuck ring state and after a 10 ns enable-low pulse
.include ../spice/ring.spice
.include sampler_input.spice

* SUPPLIES
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vdrive vdrive 0 {vdd}
vbias vbias 0 {vddh}

* BIAS CURRENT
ibias vbias ibias dc 10u
rbias vbias ibias 10meg

* DC INPUT {vin}, 200 OHM PER SIDE
vinp sourcep 0 {1.0 + vin / 2}
vinn sourcen 0 {1.0 - vin / 2}
rinp sourcep inp 200
rinn sourcen inn 200

* ENABLE THROUGH A KIT BUFFER
* EN rises at 10 ns, falls at 40 ns for the shortest allowed 10 ns, and rises again at 50 ns.
ven enideal 0 pwl(0 0 10n 0 10.07n {vdd} 40n {vdd} 40.07n 0 50n 0 50.07n {vdd})
xendrive en enideal vdrive 0 sg13g2_buf_1

.param clock_start=0
.include tuning_path.spice

* STUCK STATE
* Every p equals its n, which satisfies all the main inverters of a crossed ring.
.ic v(pa0)=0 v(na0)=0 v(pa1)={vdd} v(na1)={vdd} v(pa2)=0 v(na2)=0 v(pa3)={vdd} v(na3)={vdd}
+ v(pa4)=0 v(na4)=0 v(pa5)={vdd} v(na5)={vdd} v(pa6)=0 v(na6)=0 v(pa7)={vdd} v(na7)={vdd}
+ v(pa8)=0 v(na8)=0 v(pa9)={vdd} v(na9)={vdd} v(pa10)=0 v(na10)=0 v(pa11)={vdd} v(na11)={vdd}
+ v(pa12)=0 v(na12)=0 v(pa13)={vdd} v(na13)={vdd} v(pa14)=0 v(na14)=0 v(pa15)={vdd} v(na15)={vdd}
+ v(pb0)=0 v(nb0)=0 v(pb1)={vdd} v(nb1)={vdd} v(pb2)=0 v(nb2)=0 v(pb3)={vdd} v(nb3)={vdd}
+ v(pb4)=0 v(nb4)=0 v(pb5)={vdd} v(nb5)={vdd} v(pb6)=0 v(nb6)=0 v(pb7)={vdd} v(nb7)={vdd}
+ v(pb8)=0 v(nb8)=0 v(pb9)={vdd} v(nb9)={vdd} v(pb10)=0 v(nb10)=0 v(pb11)={vdd} v(nb11)={vdd}
+ v(pb12)=0 v(nb12)=0 v(pb13)={vdd} v(nb13)={vdd} v(pb14)=0 v(nb14)=0 v(pb15)={vdd} v(nb15)={vdd}

.include step.spice
.csparam step = {tmax}

.control
set num_threads=1
set filetype=binary
save v(vdd) v(en) v(ia) v(ib)
+ v(pa0) v(pa1) v(pa2) v(pa3) v(pa4) v(pa5) v(pa6) v(pa7)
+ v(pa8) v(pa9) v(pa10) v(pa11) v(pa12) v(pa13) v(pa14) v(pa15)
+ v(na0) v(na1) v(na2) v(na3) v(na4) v(na5) v(na6) v(na7)
+ v(na8) v(na9) v(na10) v(na11) v(na12) v(na13) v(na14) v(na15)
+ v(pb0) v(pb1) v(pb2) v(pb3) v(pb4) v(pb5) v(pb6) v(pb7)
+ v(pb8) v(pb9) v(pb10) v(pb11) v(pb12) v(pb13) v(pb14) v(pb15)
+ v(nb0) v(nb1) v(nb2) v(nb3) v(nb4) v(nb5) v(nb6) v(nb7)
+ v(nb8) v(nb9) v(nb10) v(nb11) v(nb12) v(nb13) v(nb14) v(nb15)
echo "note: maximum step $&step s"
tran 10p 80n 0 $&step
rusage time
write startup.raw
.endc
.end
