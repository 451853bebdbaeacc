* Traphos power, whole macro converting DC inputs of -0.4, 0 and +0.4 V
.include ../spice/ring.spice
.include ../spice/traphos.spice
.include fixture.spice

* INPUT HOLDS, 200 OHM PER SIDE
* -0.4 V up to 22.5 ns, 0 V up to 50.5 ns, then +0.4 V, each read over five clock
* periods from 12, 40 and 64 ns. After a step the supply power settles with a time
* constant of about 4 ns. Zero input draws the most and is entered from below, so its
* hold is the longest to avoid reading it low.
vinp sourcep 0 pwl(0 0.8 22.5n 0.8 22.6n 1.0 50.5n 1.0 50.6n 1.2)
vinn sourcen 0 pwl(0 1.2 22.5n 1.2 22.6n 1.0 50.5n 1.0 50.6n 0.8)
rinp sourcep inp 200
rinn sourcen inn 200

* CLOCK AND ENABLE THROUGH KIT BUFFERS
vclk clkideal 0 pulse(0 {vdd} 0 70p 70p 930p 2n)
xclkdrive clk clkideal vdrive 0 sg13g2_buf_4
ven enideal 0 pulse(0 {vdd} 2n 70p 70p 1u 2u)
xendrive en enideal vdrive 0 sg13g2_buf_1

* PRESET STATE
* EN starts low, so the rings begin in their preset pattern. Giving it as .ic lets
* the operating point converge at ss_cold, where it failed without.
.ic v(xdut.pa0)={vdd} v(xdut.na0)=0 v(xdut.pa1)=0 v(xdut.na1)={vdd} v(xdut.pa2)={vdd} v(xdut.na2)=0 v(xdut.pa3)=0 v(xdut.na3)={vdd}
+ v(xdut.pa4)={vdd} v(xdut.na4)=0 v(xdut.pa5)=0 v(xdut.na5)={vdd} v(xdut.pa6)={vdd} v(xdut.na6)=0 v(xdut.pa7)=0 v(xdut.na7)={vdd}
+ v(xdut.pa8)={vdd} v(xdut.na8)=0 v(xdut.pa9)=0 v(xdut.na9)={vdd} v(xdut.pa10)={vdd} v(xdut.na10)=0 v(xdut.pa11)=0 v(xdut.na11)={vdd}
+ v(xdut.pa12)={vdd} v(xdut.na12)=0 v(xdut.pa13)=0 v(xdut.na13)={vdd} v(xdut.pa14)={vdd} v(xdut.na14)=0 v(xdut.pa15)=0 v(xdut.na15)={vdd}
+ v(xdut.pb0)={vdd} v(xdut.nb0)=0 v(xdut.pb1)=0 v(xdut.nb1)={vdd} v(xdut.pb2)={vdd} v(xdut.nb2)=0 v(xdut.pb3)=0 v(xdut.nb3)={vdd}
+ v(xdut.pb4)={vdd} v(xdut.nb4)=0 v(xdut.pb5)=0 v(xdut.nb5)={vdd} v(xdut.pb6)={vdd} v(xdut.nb6)=0 v(xdut.pb7)=0 v(xdut.nb7)={vdd}
+ v(xdut.pb8)={vdd} v(xdut.nb8)=0 v(xdut.pb9)=0 v(xdut.nb9)={vdd} v(xdut.pb10)={vdd} v(xdut.nb10)=0 v(xdut.pb11)=0 v(xdut.nb11)={vdd}
+ v(xdut.pb12)={vdd} v(xdut.nb12)=0 v(xdut.pb13)=0 v(xdut.nb13)={vdd} v(xdut.pb14)={vdd} v(xdut.nb14)=0 v(xdut.pb15)=0 v(xdut.nb15)={vdd}

.include step.spice
.csparam step = {tmax}

.control
set num_threads=1
set filetype=binary
save v(clk) v(inp) v(inn) v(vdd) v(vddh) v(vbias) i(vdd) i(vddh) i(vbias)
echo "note: maximum step $&step s"
tran 10p 74.5n 0 $&step
rusage time
write power.raw
.endc
.end
