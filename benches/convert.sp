* Traphos convert, -6 dBFS sine at fs/128 decoded at 500 MS/s
.include ../spice/ring.spice
.include ../spice/traphos.spice
.include fixture.spice

* INPUT, 200 OHM PER SIDE
* The sine runs from time zero and crosses zero going up at the first sample, 25 ns,
* so every corner starts the record at the same input and ring phase. A sine switched
* on at the first sample left the ring bias's step response in the first samples of
* the record, 13 dB of SNR at tt (design notes, Circuit against the model).
.param ten=2n
vinp sourcep 0 sin(1.0 0.1 3.90625meg 0 0 -35.15625)
vinn sourcen 0 sin(1.0 -0.1 3.90625meg 0 0 -35.15625)
rinp sourcep inp 200
rinn sourcen inn 200

* CLOCK AND ENABLE THROUGH KIT BUFFERS
vclk clkideal 0 pulse(0 {vdd} 0 70p 70p 930p 2n)
xclkdrive clk clkideal vdrive 0 sg13g2_buf_4
ven enideal 0 pulse(0 {vdd} {ten} 70p 70p 1u 2u)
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
save v(clk) v(en) v(vdd) v(vddh) i(vdd) i(vddh)
+ v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15)
+ v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
echo "note: maximum step $&step s"
tran 10p 283n 0 $&step
rusage time
write convert.raw
.endc
.end
