* Traphos CPU yardstick, 20 ns of the first cut's macro converting
.include yardstick/first_cut.spice

* FIRST CUT SOLVER SETTINGS
* These repeat the first cut's options and name Sparse, its default solver, so that a
* later default or configuration cannot move the yardstick.
.options method=gear reltol=1e-4 pivtol=1e-20 sparse

* INPUT, 200 OHM PER SIDE
* The sine crosses zero going up at the first sample, 25 ns, so every corner
* starts the record at the same input and ring phase.
vinp sourcep 0 sin(1.0 0.1 3.90625meg 25n)
vinn sourcen 0 sin(1.0 -0.1 3.90625meg 25n)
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
save v(clk) v(en) v(vdd) v(vddh) i(vdd) i(vddh)
+ v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15)
+ v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15)
tran 10p 20n 0 10p
write time20.raw
.endc
.end
