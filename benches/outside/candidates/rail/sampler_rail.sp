* sampler testbench at the rail ring's swing: input crossings swept through the sampling edge

* At -40 C the default pivot threshold makes the sparse solver reorder the matrix badly
* (about 30 times the fill-in and run time). A lower pivtol keeps the ordering.
.option pivtol=1e-20
.param tper=2n tedge=70p
.param drift=8p window={-150p}
.param vrail=0.63469

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0
VDRV vdrv 0 {vdd}
* The inputs swing from VSS to the ring's rail, measured at the corner.
VRING vring 0 {vrail}
VCLKBUF vdd_clk 0 {vdd}
VSAMP vdd_samp 0 {vdd}

* CLOCK
* CLK falls at 1.035 ns and every 2 ns after.
VCLK clk_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
XDRV clk clk_src vdrv vss sg13g2_buf_4
XCB vdd_clk vss clk ckm0 ckm1 ckm2 ckm3 ckmb0 ckmb1 ckmb2 ckmb3 clkbuf

* RING-SPEED INPUTS
* Each pair toggles every second cycle, and its crossing moves by drift against the
* clock at every edge. The eight pairs are spread by drift/8, so together they step
* through 240 ps in 1 ps steps, wide enough to hold the sampling edge at every corner.
* The 40 fF loads stand in for a ring node and give edges of about 250 ps. The extra
* 0.5 ps in tfirst keeps the input breakpoints off the clock's, because breakpoints a
* rounding error apart stop the solver.
.param tfirst={3.0355n+window} period={4*tper+2*drift} width={2*tper+drift-tedge}
VA0 a0 0 PULSE(0 {vdd} {tfirst} {tedge} {tedge} {width} {period})
VB0 b0 0 PULSE({vdd} 0 {tfirst} {tedge} {tedge} {width} {period})
VA1 a1 0 PULSE(0 {vdd} {tfirst+drift/8} {tedge} {tedge} {width} {period})
VB1 b1 0 PULSE({vdd} 0 {tfirst+drift/8} {tedge} {tedge} {width} {period})
VA2 a2 0 PULSE(0 {vdd} {tfirst+2*drift/8} {tedge} {tedge} {width} {period})
VB2 b2 0 PULSE({vdd} 0 {tfirst+2*drift/8} {tedge} {tedge} {width} {period})
VA3 a3 0 PULSE(0 {vdd} {tfirst+3*drift/8} {tedge} {tedge} {width} {period})
VB3 b3 0 PULSE({vdd} 0 {tfirst+3*drift/8} {tedge} {tedge} {width} {period})
VA4 a4 0 PULSE(0 {vdd} {tfirst+4*drift/8} {tedge} {tedge} {width} {period})
VB4 b4 0 PULSE({vdd} 0 {tfirst+4*drift/8} {tedge} {tedge} {width} {period})
VA5 a5 0 PULSE(0 {vdd} {tfirst+5*drift/8} {tedge} {tedge} {width} {period})
VB5 b5 0 PULSE({vdd} 0 {tfirst+5*drift/8} {tedge} {tedge} {width} {period})
VA6 a6 0 PULSE(0 {vdd} {tfirst+6*drift/8} {tedge} {tedge} {width} {period})
VB6 b6 0 PULSE({vdd} 0 {tfirst+6*drift/8} {tedge} {tedge} {width} {period})
VA7 a7 0 PULSE(0 {vdd} {tfirst+7*drift/8} {tedge} {tedge} {width} {period})
VB7 b7 0 PULSE({vdd} 0 {tfirst+7*drift/8} {tedge} {tedge} {width} {period})
XIA0 d0 a0 vring vss sg13g2_inv_1
XIB0 db0 b0 vring vss sg13g2_inv_1
XIA1 d1 a1 vring vss sg13g2_inv_1
XIB1 db1 b1 vring vss sg13g2_inv_1
XIA2 d2 a2 vring vss sg13g2_inv_1
XIB2 db2 b2 vring vss sg13g2_inv_1
XIA3 d3 a3 vring vss sg13g2_inv_1
XIB3 db3 b3 vring vss sg13g2_inv_1
XIA4 d4 a4 vring vss sg13g2_inv_1
XIB4 db4 b4 vring vss sg13g2_inv_1
XIA5 d5 a5 vring vss sg13g2_inv_1
XIB5 db5 b5 vring vss sg13g2_inv_1
XIA6 d6 a6 vring vss sg13g2_inv_1
XIB6 db6 b6 vring vss sg13g2_inv_1
XIA7 d7 a7 vring vss sg13g2_inv_1
XIB7 db7 b7 vring vss sg13g2_inv_1
XCD0 d0 vss cparasitic C=40f
XCDB0 db0 vss cparasitic C=40f
XCD1 d1 vss cparasitic C=40f
XCDB1 db1 vss cparasitic C=40f
XCD2 d2 vss cparasitic C=40f
XCDB2 db2 vss cparasitic C=40f
XCD3 d3 vss cparasitic C=40f
XCDB3 db3 vss cparasitic C=40f
XCD4 d4 vss cparasitic C=40f
XCDB4 db4 vss cparasitic C=40f
XCD5 d5 vss cparasitic C=40f
XCDB5 db5 vss cparasitic C=40f
XCD6 d6 vss cparasitic C=40f
XCDB6 db6 vss cparasitic C=40f
XCD7 d7 vss cparasitic C=40f
XCDB7 db7 vss cparasitic C=40f

* DUTS, THE WHOLE OF GROUP 0
X0 vdd_samp vss d0 db0 ckm0 ckmb0 q0 sampler
X1 vdd vss d1 db1 ckm0 ckmb0 q1 sampler
X2 vdd vss d2 db2 ckm0 ckmb0 q2 sampler
X3 vdd vss d3 db3 ckm0 ckmb0 q3 sampler
X4 vdd vss d4 db4 ckm0 ckmb0 q4 sampler
X5 vdd vss d5 db5 ckm0 ckmb0 q5 sampler
X6 vdd vss d6 db6 ckm0 ckmb0 q6 sampler
X7 vdd vss d7 db7 ckm0 ckmb0 q7 sampler

* ENCODER INPUT AND ITS ROUTE, AS IN THE MACRO
XL0 l0 q0 vdrv vss sg13g2_inv_1
XL1 l1 q1 vdrv vss sg13g2_inv_1
XL2 l2 q2 vdrv vss sg13g2_inv_1
XL3 l3 q3 vdrv vss sg13g2_inv_1
XL4 l4 q4 vdrv vss sg13g2_inv_1
XL5 l5 q5 vdrv vss sg13g2_inv_1
XL6 l6 q6 vdrv vss sg13g2_inv_1
XL7 l7 q7 vdrv vss sg13g2_inv_1
XCQ0 q0 vss cparasitic C=30f
XCQ1 q1 vss cparasitic C=30f
XCQ2 q2 vss cparasitic C=30f
XCQ3 q3 vss cparasitic C=30f
XCQ4 q4 vss cparasitic C=30f
XCQ5 q5 vss cparasitic C=30f
XCQ6 q6 vss cparasitic C=30f
XCQ7 q7 vss cparasitic C=30f

.control
set num_threads=1
save v(vdd) v(clk) i(VSAMP) v(d0) v(db0) v(q0) v(d1) v(db1) v(q1) v(d2) v(db2) v(q2) v(d3) v(db3) v(q3)
+ v(d4) v(db4) v(q4) v(d5) v(db5) v(q5) v(d6) v(db6) v(q6) v(d7) v(db7) v(q7)
tran 1p 125n 0 2p

let vd = mean(v(vdd))
let half = vd/2
let edges = 30
let tper = 2e-9
let tfall = -1
meas tran tfall when v(clk)=$&half fall=1 > /dev/null
let iavg = 0
meas tran iavg avg i(VSAMP) from=3n to=123n > /dev/null

* SETTLING, HOLD AND CAPTURE OF EVERY EDGE
* An edge that the nearest sampling edge catches reaches Q within about 1.5 ns of the
* input crossing. One that it misses waits a whole cycle more.
let settle = 0
let hold = 1
let errors = 0
let early = 0
let late = 0
let ok = tfall gt 0
foreach s 0 1 2 3 4 5 6 7
  let tstart = -1
  meas tran tstart when v(d$s)=v(db$s) cross=1 > /dev/null
  let n = 1
  while n le edges
    let tin = -1
    let tq = -1
    meas tran tin when v(d$s)=v(db$s) cross=$&n > /dev/null
    if tin gt 0
      meas tran tq when v(q$s)=$&half cross=$&n from=$&tstart > /dev/null
    end
    if (tin lt 0) or (tq lt tin)
      let errors = errors + 1
    else
      let since = tq - tfall - tper*floor((tq - tfall)/tper)
      if since gt settle
        let settle = since
      end
      if since lt hold
        let hold = since
      end
      if tq - tin lt 1.5e-9
        let early = early + 1
      else
        let late = late + 1
      end
    end
    let n = n + 1
  end
  * Q must not cross more often than D and DB
  let high = v(q$s) gt half
  let last = length(high) - 1
  let prev = last - 1
  let flips = abs(high[1,$&last] - high[0,$&prev]) * (time[1,$&last] gt tstart)
  let extra = mean(flips)*length(flips) - edges
  if extra gt 0
    let errors = errors + extra
  end
end

if (ok eq 1) and (iavg lt 0) and (early gt 0) and (late gt 0)
  let sampler_settle_ns = 1e9*settle
  let sampler_hold_ns = 1e9*hold
  let sampler_errors = errors
  let sampler_caught = early
  let sampler_power_uw = -1e6*iavg*vd
  echo "sampler_settle_ns = $&sampler_settle_ns"
  echo "sampler_hold_ns = $&sampler_hold_ns"
  echo "sampler_errors = $&sampler_errors"
  echo "sampler_caught = $&sampler_caught"
  echo "sampler_power_uw = $&sampler_power_uw"
else
  echo "sampler: no clock edge, no supply current, or the sweep missed the sampling edge ($&early caught, $&late missed)"
end
.endc

.end
