* Traphos codes, whole macro at five DC inputs, 32 samples each
.include ../spice/ring.spice
.include ../spice/traphos.spice
.include fixture.spice

* INPUT STEPS, 200 OHM PER SIDE
* -0.4, -0.2, 0, 0.2 and 0.4 V, each from 23 ns + 72 ns k.
vinp sourcep 0 pwl(0 0.8 95n 0.8 95.1n 0.9 167n 0.9 167.1n 1.0 239n 1.0 239.1n 1.1 311n 1.1 311.1n 1.2)
vinn sourcen 0 pwl(0 1.2 95n 1.2 95.1n 1.1 167n 1.1 167.1n 1.0 239n 1.0 239.1n 0.9 311n 0.9 311.1n 0.8)
rinp sourcep inp 200
rinn sourcen inn 200

* CLOCK AND ENABLE THROUGH KIT BUFFERS
vclk clkideal 0 pulse(0 {vdd} 0 70p 70p 930p 2n)
xclkdrive clk clkideal vdrive 0 sg13g2_buf_4
ven enideal 0 pulse(0 {vdd} 2n 70p 70p 1u 2u)
xendrive en enideal vdrive 0 sg13g2_buf_1

.control
set num_threads=1
set filetype=binary
save v(clk) v(vdd) v(inp) v(inn)
+ v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15)
+ v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
tran 10p 383n 0 10p
write codes.raw
.endc
.end
