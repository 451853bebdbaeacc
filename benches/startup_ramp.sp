* Traphos startup after a supply ramp, with EN raised after the datasheet's wait
.include ../spice/ring.spice
.include sampler_input.spice

* SUPPLY RAMP
* Both supplies and IBIAS rise from 0 V in 1 ns, with no initial condition. EN is raised
* after the wait that the datasheet gives, and the clock starts 4 ns before EN to keep
* the quiet part of the run cheap.
.param supplies_up=1n
.param enable_wait=600n
.param enable={supplies_up + enable_wait}
.param clock_start={enable - 4n}

* SUPPLIES
vdd vdd 0 pwl(0 0 {supplies_up} {vdd})
vddh vddh 0 pwl(0 0 {supplies_up} {vddh})
vdrive vdrive 0 pwl(0 0 {supplies_up} {vdd})
vbias vbias 0 pwl(0 0 {supplies_up} {vddh})

* BIAS CURRENT
ibias vbias ibias pwl(0 0 {supplies_up} 10u)
rbias vbias ibias 10meg

* DC INPUT {vin}, 200 OHM PER SIDE
vinp sourcep 0 {1.0 + vin / 2}
vinn sourcen 0 {1.0 - vin / 2}
rinp sourcep inp 200
rinn sourcen inn 200

* ENABLE THROUGH A KIT BUFFER
ven enideal 0 pwl(0 0 {enable} 0 {enable + 70p} {vdd})
xendrive en enideal vdrive 0 sg13g2_buf_1

.include tuning_path.spice

.include step.spice
.csparam step = {tmax}
.csparam stop = {enable + 30n}

.control
set num_threads=1
set filetype=binary
save v(vdd) v(vddh) v(en) v(ia) v(ib) i(vstarve_a) i(vstarve_b)
+ v(pa0) v(pa1) v(pa2) v(pa3) v(pa4) v(pa5) v(pa6) v(pa7)
+ v(pa8) v(pa9) v(pa10) v(pa11) v(pa12) v(pa13) v(pa14) v(pa15)
+ v(na0) v(na1) v(na2) v(na3) v(na4) v(na5) v(na6) v(na7)
+ v(na8) v(na9) v(na10) v(na11) v(na12) v(na13) v(na14) v(na15)
+ v(pb0) v(pb1) v(pb2) v(pb3) v(pb4) v(pb5) v(pb6) v(pb7)
+ v(pb8) v(pb9) v(pb10) v(pb11) v(pb12) v(pb13) v(pb14) v(pb15)
+ v(nb0) v(nb1) v(nb2) v(nb3) v(nb4) v(nb5) v(nb6) v(nb7)
+ v(nb8) v(nb9) v(nb10) v(nb11) v(nb12) v(nb13) v(nb14) v(nb15)
echo "note: maximum step $&step s"
tran 10p $&stop 0 $&step
rusage time
write startup_ramp.raw
.endc
.end
