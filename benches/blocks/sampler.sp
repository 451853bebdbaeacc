* sampler testbench: ring-speed edges and small held differences

* At -40 C the default pivot threshold makes the sparse solver reorder the matrix badly
* (about 30 times the fill-in and run time). A lower pivtol keeps the ordering.
.option pivtol=1e-20
.param tper=2n duty=0.5 tedge=70p

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0
VCLKBUF vdd_clk 0 {vdd}
VSAMP vdd_samp 0 {vdd}

* CLOCK
VCLK clk_src 0 PULSE(0 {vdd} 0.5n {tedge} {tedge} {duty*tper-tedge} {tper})
XDRV clk clk_src vdd vss sg13g2_buf_1
XCB vdd_clk vss clk ckm0 ckm1 ckm2 ckm3 ckmb0 ckmb1 ckmb2 ckmb3 clkbuf

* RING-SPEED INPUTS
* The 40 fF loads stand in for a ring node and slow the inverter edges to about 250 ps.
VA1 a1 0 PWL(0n 0 1.2n 0 1.4n {vdd} 5.4n {vdd} 5.6n 0 7.45n 0 7.65n {vdd} 10.25n {vdd} 10.45n 0 11.3n 0 11.5n {vdd} 14.3n {vdd} 14.5n 0 16.5n 0 16.7n {vdd} 19n {vdd} 19.2n 0 22.4n 0 22.6n {vdd} 23.35n {vdd} 23.55n 0 26.25n 0 26.45n {vdd} 26.9n {vdd} 27.1n 0 30.6n 0 30.8n {vdd} 31.45n {vdd} 31.65n 0 34.35n 0 34.55n {vdd} 35.1n {vdd} 35.3n 0)
VB1 b1 0 PWL(0n {vdd} 1.2n {vdd} 1.4n 0 5.4n 0 5.6n {vdd} 7.45n {vdd} 7.65n 0 10.25n 0 10.45n {vdd} 11.3n {vdd} 11.5n 0 14.3n 0 14.5n {vdd} 16.5n {vdd} 16.7n 0 19n 0 19.2n {vdd} 22.4n {vdd} 22.6n 0 23.35n 0 23.55n {vdd} 26.25n {vdd} 26.45n 0 26.9n 0 27.1n {vdd} 30.6n {vdd} 30.8n 0 31.45n 0 31.65n {vdd} 34.35n {vdd} 34.55n 0 35.1n 0 35.3n {vdd})
XIA d1 a1 vdd vss sg13g2_inv_1
XIB db1 b1 vdd vss sg13g2_inv_1
XCD1 d1 vss cparasitic C=40f
XCDB1 db1 vss cparasitic C=40f

* SMALL-DIFFERENCE INPUTS
* 2 kohm stands for the output resistance of a starved ring stage.
VD2 d2_src 0 PWL(0n {vdd} 2.9n {vdd} 3.1n 0 4.9n 0 5.1n {vdd/2+0.025} 6.9n {vdd/2+0.025} 7.1n {vdd/2-0.025} 8.9n {vdd/2-0.025} 9.1n {vdd/2-0.025} 10.9n {vdd/2-0.025} 11.1n {vdd/2+0.025} 12.9n {vdd/2+0.025} 13.1n {vdd/2+0.025} 14.9n {vdd/2+0.025} 15.1n {vdd/2-0.025} 16.9n {vdd/2-0.025} 17.1n {vdd/2+0.05} 18.9n {vdd/2+0.05} 19.1n {vdd/2-0.05} 20.9n {vdd/2-0.05} 21.1n {vdd/2+0.025} 22.9n {vdd/2+0.025} 23.1n {vdd/2+0.1} 24.9n {vdd/2+0.1} 25.1n {vdd/2-0.1} 26.9n {vdd/2-0.1} 27.1n {vdd/2-0.025} 28.9n {vdd/2-0.025} 29.1n {vdd} 30.9n {vdd} 31.1n {vdd/2+0.025} 32.9n {vdd/2+0.025} 33.1n {vdd/2-0.025} 34.9n {vdd/2-0.025} 35.1n 0)
VDB2 db2_src 0 PWL(0n 0 2.9n 0 3.1n {vdd} 4.9n {vdd} 5.1n {vdd/2-0.025} 6.9n {vdd/2-0.025} 7.1n {vdd/2+0.025} 8.9n {vdd/2+0.025} 9.1n {vdd/2+0.025} 10.9n {vdd/2+0.025} 11.1n {vdd/2-0.025} 12.9n {vdd/2-0.025} 13.1n {vdd/2-0.025} 14.9n {vdd/2-0.025} 15.1n {vdd/2+0.025} 16.9n {vdd/2+0.025} 17.1n {vdd/2-0.05} 18.9n {vdd/2-0.05} 19.1n {vdd/2+0.05} 20.9n {vdd/2+0.05} 21.1n {vdd/2-0.025} 22.9n {vdd/2-0.025} 23.1n {vdd/2-0.1} 24.9n {vdd/2-0.1} 25.1n {vdd/2+0.1} 26.9n {vdd/2+0.1} 27.1n {vdd/2+0.025} 28.9n {vdd/2+0.025} 29.1n 0 30.9n 0 31.1n {vdd/2-0.025} 32.9n {vdd/2-0.025} 33.1n {vdd/2+0.025} 34.9n {vdd/2+0.025} 35.1n {vdd})
RD2 d2_src d2 2k
RDB2 db2_src db2 2k
XCD2 d2 vss cparasitic C=30f
XCDB2 db2 vss cparasitic C=30f

* DUTS, GROUP 0 FILLED UP WITH IDLE SAMPLERS
X1 vdd_samp vss d1 db1 ckm0 ckmb0 q1 sampler
X2 vdd vss d2 db2 ckm0 ckmb0 q2 sampler
X3 vdd vss vdd vss ckm0 ckmb0 q3 sampler
X4 vdd vss vss vdd ckm0 ckmb0 q4 sampler
X5 vdd vss vdd vss ckm0 ckmb0 q5 sampler
X6 vdd vss vss vdd ckm0 ckmb0 q6 sampler
X7 vdd vss vdd vss ckm0 ckmb0 q7 sampler
X8 vdd vss vss vdd ckm0 ckmb0 q8 sampler

* ENCODER INPUT AND WIRE
XF1 r1 r1n clk q1 vdd vdd vss sg13g2_dfrbp_1
XF2 r2 r2n clk q2 vdd vdd vss sg13g2_dfrbp_1
XCQ1 q1 vss cparasitic C=5f
XCQ2 q2 vss cparasitic C=5f

.control
set num_threads=1
save v(vdd) v(clk) v(ckm0) v(d1) v(db1) v(q1) v(d2) v(db2) v(q2) i(VSAMP)
tran 1p 38n 0 2p

* 1 ps grid, so that an index is a time in ps
linearize v(vdd) v(clk) v(ckm0) v(d1) v(db1) v(q1) v(d2) v(db2) v(q2) i(VSAMP)
let vd = mean(v(vdd))
let iavg = 0
meas tran iavg avg i(VSAMP) from=3.5n to=35.5n > /dev/null
let half = vd/2
let hi = 0.9*vd
let lo = 0.1*vd
let ncyc = 18
let ok = 1
let errors = 0
let settle = 0
let tcq_min = 1e9
let dd_min = 1

let k = 0
while k lt ncyc
  let tlo = 1.2n + k*2n
  let thi = tlo + 1n
  let tclk = -1
  let tck = -1
  meas tran tclk when v(clk)=$&half fall=1 from=$&tlo to=$&thi > /dev/null
  meas tran tck when v(ckm0)=$&half fall=1 from=$&tlo to=$&thi > /dev/null
  if (tclk lt 0) or (tck lt 0)
    let ok = 0
    break
  end
  let ick = floor(tck/1p + 0.5)
  let iclk = floor(tclk/1p + 0.5)
  let iset = iclk + 1000
  let ihold = iclk + 2200
  foreach s 1 2
    let dd = v(d$s)[ick] - v(db$s)[ick]
    let expect = dd gt 0
    if abs(dd) lt dd_min
      let dd_min = abs(dd)
    end
    let q = v(q$s)[iclk,ihold]
    if ((q[1000] gt half) ne expect) or ((q[2200] gt half) ne expect)
      let errors = errors + 1
    end
    let idx = vector(length(q))
    if expect
      let outside = q lt hi
    else
      let outside = q gt lo
    end
    if vecmax(outside*idx) gt settle
      let settle = vecmax(outside*idx)
    end
    let changed = (q gt half) ne (q[0] gt half)
    let first = vecmin(idx + 1e9*(1 - changed))
    if first lt tcq_min
      let tcq_min = first
    end
  end
  let k = k + 1
end

if (ok eq 1) and (iavg lt 0)
  let sampler_settle_ns = settle/1000
  let sampler_tcq_min_ns = tcq_min/1000
  let sampler_errors = errors
  let sampler_min_diff_mv = 1e3*dd_min
  let sampler_power_uw = -1e6*iavg*vd
  echo "sampler_settle_ns = $&sampler_settle_ns"
  echo "sampler_tcq_min_ns = $&sampler_tcq_min_ns"
  echo "sampler_errors = $&sampler_errors"
  echo "sampler_min_diff_mv = $&sampler_min_diff_mv"
  echo "sampler_power_uw = $&sampler_power_uw"
else
  echo "sampler: a clock edge or the supply current was not found"
end
.endc

.end
