* rail-starved ring with the front end on every stage: rail, frequency and front-end power
.include ../../../sampler_input.spice

.param ictl=52.1u ika=6.2u clock=1 first=0
.csparam first={first}

* SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
VFRONT vdd_front 0 {vdd}
Ictl 0 ctl dc {ictl}
Rctl ctl 0 10meg
Xwire_ctl ctl 0 cparasitic C=20f
Ika 0 ka {ika}
Rka ka 0 10meg
Xwire_ka ka 0 cparasitic C=10f
Ven en_src 0 pwl(0 0 4n 0 4.08n {vdd})
Xenbuf en en_src vddl 0 sg13g2_buf_1

* RING
Xring vdd 0 ctl ka en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 ring

* CLOCK TREE
VCLK clk_src 0 PULSE(0 {clock*vdd} 0 70p 70p 930p 2n)
XDRV clk clk_src vddl 0 sg13g2_buf_4
XCB vddl 0 clk ckm0 ckm1 ckm2 ckm3 ckmb0 ckmb1 ckmb2 ckmb3 clkbuf

* FRONT ENDS, EIGHT ON EACH CKMB LEAF
* D and DB each carry the input half of one of today's sampler NAND gates and its route.
XF0 vdd_front 0 p0 n0 ckmb0 d0 db0 rail_front
XF1 vdd_front 0 p1 n1 ckmb0 d1 db1 rail_front
XF2 vdd_front 0 p2 n2 ckmb0 d2 db2 rail_front
XF3 vdd_front 0 p3 n3 ckmb0 d3 db3 rail_front
XF4 vdd_front 0 p4 n4 ckmb0 d4 db4 rail_front
XF5 vdd_front 0 p5 n5 ckmb0 d5 db5 rail_front
XF6 vdd_front 0 p6 n6 ckmb0 d6 db6 rail_front
XF7 vdd_front 0 p7 n7 ckmb0 d7 db7 rail_front
XF8 vdd_front 0 p8 n8 ckmb1 d8 db8 rail_front
XF9 vdd_front 0 p9 n9 ckmb1 d9 db9 rail_front
XF10 vdd_front 0 p10 n10 ckmb1 d10 db10 rail_front
XF11 vdd_front 0 p11 n11 ckmb1 d11 db11 rail_front
XF12 vdd_front 0 p12 n12 ckmb1 d12 db12 rail_front
XF13 vdd_front 0 p13 n13 ckmb1 d13 db13 rail_front
XF14 vdd_front 0 p14 n14 ckmb1 d14 db14 rail_front
XF15 vdd_front 0 p15 n15 ckmb1 d15 db15 rail_front
XLD0 d0 ckm0 vddl 0 sampler_input
XLDB0 db0 ckm0 vddl 0 sampler_input
XLD1 d1 ckm0 vddl 0 sampler_input
XLDB1 db1 ckm0 vddl 0 sampler_input
XLD2 d2 ckm0 vddl 0 sampler_input
XLDB2 db2 ckm0 vddl 0 sampler_input
XLD3 d3 ckm0 vddl 0 sampler_input
XLDB3 db3 ckm0 vddl 0 sampler_input
XLD4 d4 ckm0 vddl 0 sampler_input
XLDB4 db4 ckm0 vddl 0 sampler_input
XLD5 d5 ckm0 vddl 0 sampler_input
XLDB5 db5 ckm0 vddl 0 sampler_input
XLD6 d6 ckm0 vddl 0 sampler_input
XLDB6 db6 ckm0 vddl 0 sampler_input
XLD7 d7 ckm0 vddl 0 sampler_input
XLDB7 db7 ckm0 vddl 0 sampler_input
XLD8 d8 ckm1 vddl 0 sampler_input
XLDB8 db8 ckm1 vddl 0 sampler_input
XLD9 d9 ckm1 vddl 0 sampler_input
XLDB9 db9 ckm1 vddl 0 sampler_input
XLD10 d10 ckm1 vddl 0 sampler_input
XLDB10 db10 ckm1 vddl 0 sampler_input
XLD11 d11 ckm1 vddl 0 sampler_input
XLDB11 db11 ckm1 vddl 0 sampler_input
XLD12 d12 ckm1 vddl 0 sampler_input
XLDB12 db12 ckm1 vddl 0 sampler_input
XLD13 d13 ckm1 vddl 0 sampler_input
XLDB13 db13 ckm1 vddl 0 sampler_input
XLD14 d14 ckm1 vddl 0 sampler_input
XLDB14 db14 ckm1 vddl 0 sampler_input
XLD15 d15 ckm1 vddl 0 sampler_input
XLDB15 db15 ckm1 vddl 0 sampler_input
* ring-to-front-end routing, as in the macro
XWP0 p0 0 cparasitic C=2f
XWN0 n0 0 cparasitic C=2f
XWP1 p1 0 cparasitic C=2f
XWN1 n1 0 cparasitic C=2f
XWP2 p2 0 cparasitic C=2f
XWN2 n2 0 cparasitic C=2f
XWP3 p3 0 cparasitic C=2f
XWN3 n3 0 cparasitic C=2f
XWP4 p4 0 cparasitic C=2f
XWN4 n4 0 cparasitic C=2f
XWP5 p5 0 cparasitic C=2f
XWN5 n5 0 cparasitic C=2f
XWP6 p6 0 cparasitic C=2f
XWN6 n6 0 cparasitic C=2f
XWP7 p7 0 cparasitic C=2f
XWN7 n7 0 cparasitic C=2f
XWP8 p8 0 cparasitic C=2f
XWN8 n8 0 cparasitic C=2f
XWP9 p9 0 cparasitic C=2f
XWN9 n9 0 cparasitic C=2f
XWP10 p10 0 cparasitic C=2f
XWN10 n10 0 cparasitic C=2f
XWP11 p11 0 cparasitic C=2f
XWN11 n11 0 cparasitic C=2f
XWP12 p12 0 cparasitic C=2f
XWN12 n12 0 cparasitic C=2f
XWP13 p13 0 cparasitic C=2f
XWN13 n13 0 cparasitic C=2f
XWP14 p14 0 cparasitic C=2f
XWN14 n14 0 cparasitic C=2f
XWP15 p15 0 cparasitic C=2f
XWN15 n15 0 cparasitic C=2f

.control
set num_threads=1
save v(p0) v(n0) v(p8) v(n8) v(xring.rail) i(VFRONT) v(clk) v(d0) v(db0)

* RUN TABLE
* Run 0 is the middle of the range, for power. Run 1 holds CTL at zero and starves the ring
* on the keep-alive alone, and run 2 is the fast ring of a +-2 V input.
compose cur values 52.1e-6 0 105.8e-6
compose kas values 6.2e-6 6.2e-6 6.2e-6
compose tend values 40e-9 90e-9 30e-9
compose tbeg values 20e-9 30e-9 14e-9
* With clock=0 the front ends rest in reset and load the ring with their gates alone, and
* first=1 leaves out the power run.
let run = first
while run < 3
  let v_cur = cur[run]
  let v_ka = kas[run]
  let v_end = tend[run]
  let v_beg = tbeg[run]
  alterparam ictl = $&v_cur
  alterparam ika = $&v_ka
  reset
  tran 5p $&v_end 0 5p

  * FREQUENCY FROM P0 AGAINST N0
  let npts = length(time)
  let above = v(p0) gt v(n0)
  let inwin = time ge v_beg
  let flips = abs(above[1,npts-1] - above[0,npts-2]) * inwin[1,npts-1]
  let crossings = floor(mean(flips gt 0.5) * (npts - 1) + 0.5)
  let freq = -1
  if crossings ge 3
    let last = crossings - 1 - (crossings % 2 eq 0)
    meas tran tf when v(p0)=v(n0) cross=1 from=$&v_beg
    meas tran tl when v(p0)=v(n0) cross=$&last from=$&v_beg
    let freq = 1e-6 * (last - 1) / 2 / (tl - tf)
  end

  * RAIL, NODE HIGH LEVEL AND FRONT-END SUPPLY OVER WHOLE CLOCK CYCLES
  let t_to = v_beg + 2e-9 * floor((v_end - v_beg) / 2e-9)
  meas tran rail avg v(xring.rail) from=$&v_beg to=$&t_to
  meas tran high max v(p0) from=$&v_beg to=$&t_to
  meas tran ifront avg i(VFRONT) from=$&v_beg to=$&t_to
  let vd = mean(v(vdd_front))
  let power = -1e6 * ifront * vd
  let label = run
  echo "ring_mhz_$&label = $&freq"
  echo "rail_v_$&label = $&rail"
  echo "node_high_v_$&label = $&high"
  echo "front_power_uw_$&label = $&power"
  let run = run + 1
end
.endc

.end
