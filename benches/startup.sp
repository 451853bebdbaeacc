* Traphos startup, from the stuck ring state and after a 10 ns enable-low pulse
.include ../spice/ring.spice
.include ../spice/traphos.spice
.include fixture.spice

* DC INPUT {vin}, 200 OHM PER SIDE
vinp sourcep 0 {1.0 + vin / 2}
vinn sourcen 0 {1.0 - vin / 2}
rinp sourcep inp 200
rinn sourcen inn 200

* CLOCK AND ENABLE THROUGH KIT BUFFERS
* EN rises at 10 ns, falls at 40 ns for the shortest allowed 10 ns, and rises again at 50 ns.
vclk clkideal 0 pulse(0 {vdd} 0 70p 70p 930p 2n)
xclkdrive clk clkideal vdrive 0 sg13g2_buf_4
ven enideal 0 pwl(0 0 10n 0 10.07n {vdd} 40n {vdd} 40.07n 0 50n 0 50.07n {vdd})
xendrive en enideal vdrive 0 sg13g2_buf_1

* STUCK STATE
* Every p equals its n, which satisfies all the main inverters of a crossed ring.
.ic v(xdut.pa0)=0 v(xdut.na0)=0 v(xdut.pa1)={vdd} v(xdut.na1)={vdd} v(xdut.pa2)=0 v(xdut.na2)=0 v(xdut.pa3)={vdd} v(xdut.na3)={vdd}
+ v(xdut.pa4)=0 v(xdut.na4)=0 v(xdut.pa5)={vdd} v(xdut.na5)={vdd} v(xdut.pa6)=0 v(xdut.na6)=0 v(xdut.pa7)={vdd} v(xdut.na7)={vdd}
+ v(xdut.pa8)=0 v(xdut.na8)=0 v(xdut.pa9)={vdd} v(xdut.na9)={vdd} v(xdut.pa10)=0 v(xdut.na10)=0 v(xdut.pa11)={vdd} v(xdut.na11)={vdd}
+ v(xdut.pa12)=0 v(xdut.na12)=0 v(xdut.pa13)={vdd} v(xdut.na13)={vdd} v(xdut.pa14)=0 v(xdut.na14)=0 v(xdut.pa15)={vdd} v(xdut.na15)={vdd}
+ v(xdut.pb0)=0 v(xdut.nb0)=0 v(xdut.pb1)={vdd} v(xdut.nb1)={vdd} v(xdut.pb2)=0 v(xdut.nb2)=0 v(xdut.pb3)={vdd} v(xdut.nb3)={vdd}
+ v(xdut.pb4)=0 v(xdut.nb4)=0 v(xdut.pb5)={vdd} v(xdut.nb5)={vdd} v(xdut.pb6)=0 v(xdut.nb6)=0 v(xdut.pb7)={vdd} v(xdut.nb7)={vdd}
+ v(xdut.pb8)=0 v(xdut.nb8)=0 v(xdut.pb9)={vdd} v(xdut.nb9)={vdd} v(xdut.pb10)=0 v(xdut.nb10)=0 v(xdut.pb11)={vdd} v(xdut.nb11)={vdd}
+ v(xdut.pb12)=0 v(xdut.nb12)=0 v(xdut.pb13)={vdd} v(xdut.nb13)={vdd} v(xdut.pb14)=0 v(xdut.nb14)=0 v(xdut.pb15)={vdd} v(xdut.nb15)={vdd}

.control
set num_threads=1
set filetype=binary
save v(vdd) v(en) v(xdut.ia) v(xdut.ib)
+ v(xdut.pa0) v(xdut.pa1) v(xdut.pa2) v(xdut.pa3) v(xdut.pa4) v(xdut.pa5) v(xdut.pa6) v(xdut.pa7)
+ v(xdut.pa8) v(xdut.pa9) v(xdut.pa10) v(xdut.pa11) v(xdut.pa12) v(xdut.pa13) v(xdut.pa14) v(xdut.pa15)
+ v(xdut.na0) v(xdut.na1) v(xdut.na2) v(xdut.na3) v(xdut.na4) v(xdut.na5) v(xdut.na6) v(xdut.na7)
+ v(xdut.na8) v(xdut.na9) v(xdut.na10) v(xdut.na11) v(xdut.na12) v(xdut.na13) v(xdut.na14) v(xdut.na15)
+ v(xdut.pb0) v(xdut.pb1) v(xdut.pb2) v(xdut.pb3) v(xdut.pb4) v(xdut.pb5) v(xdut.pb6) v(xdut.pb7)
+ v(xdut.pb8) v(xdut.pb9) v(xdut.pb10) v(xdut.pb11) v(xdut.pb12) v(xdut.pb13) v(xdut.pb14) v(xdut.pb15)
+ v(xdut.nb0) v(xdut.nb1) v(xdut.nb2) v(xdut.nb3) v(xdut.nb4) v(xdut.nb5) v(xdut.nb6) v(xdut.nb7)
+ v(xdut.nb8) v(xdut.nb9) v(xdut.nb10) v(xdut.nb11) v(xdut.nb12) v(xdut.nb13) v(xdut.nb14) v(xdut.nb15)
tran 10p 80n 0 10p
write startup.raw
.endc
.end
