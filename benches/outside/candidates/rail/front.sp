* rail front end and today's sampler at the rail ring's swing: input crossings swept through the sampling edge

.param tper=2n tedge=70p
.param vrail=0.635 tramp=150p drift=32p tfirst=1n

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0
VDRV vdrv 0 {vdd}
* The ring-like drivers run from the rail of the condition, measured on the ring.
VRING vring 0 {vrail}
VCLKBUF vdd_clk 0 {vdd}
VFRONT vdd_front 0 {vdd}
VSAMP vdd_samp 0 {vdd}

* CLOCK
* CLK rises at 35 ps and every 2 ns after. The front end decides after CKMB falls.
VCLK clk_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
XDRV clk clk_src vdrv vss sg13g2_buf_4
XCB vdd_clk vss clk ckm0 ckm1 ckm2 ckm3 ckmb0 ckmb1 ckmb2 ckmb3 clkbuf

* RING-LIKE INPUTS
* Each pair toggles every second cycle and its crossing moves by drift against the clock
* at every edge. The four pairs are spread by drift/4, so together they step through 512 ps
* in 8 ps steps. Two stages of the candidate ring on the rail shape the edges, and a third
* loads the pair as the next stage of the ring does. The deck first measures the delay of
* the two stages and then places the crossings around the sampling edge.
.param period={4*tper+2*drift} width={2*tper+drift-tramp}
VA0 a0 0 PULSE(0 {vrail} {tfirst+0*drift/4} {tramp} {tramp} {width} {period})
VB0 b0 0 PULSE({vrail} 0 {tfirst+0*drift/4} {tramp} {tramp} {width} {period})
VA1 a1 0 PULSE(0 {vrail} {tfirst+1*drift/4} {tramp} {tramp} {width} {period})
VB1 b1 0 PULSE({vrail} 0 {tfirst+1*drift/4} {tramp} {tramp} {width} {period})
VA2 a2 0 PULSE(0 {vrail} {tfirst+2*drift/4} {tramp} {tramp} {width} {period})
VB2 b2 0 PULSE({vrail} 0 {tfirst+2*drift/4} {tramp} {tramp} {width} {period})
VA3 a3 0 PULSE(0 {vrail} {tfirst+3*drift/4} {tramp} {tramp} {width} {period})
VB3 b3 0 PULSE({vrail} 0 {tfirst+3*drift/4} {tramp} {tramp} {width} {period})
XSA0 vring vss a0 b0 pa0 na0 vss vdrv rail_stage
XSB0 vring vss pa0 na0 d0 db0 vss vdrv rail_stage
XSC0 vring vss d0 db0 pc0 nc0 vss vdrv rail_stage
XSA1 vring vss a1 b1 pa1 na1 vss vdrv rail_stage
XSB1 vring vss pa1 na1 d1 db1 vss vdrv rail_stage
XSC1 vring vss d1 db1 pc1 nc1 vss vdrv rail_stage
XSA2 vring vss a2 b2 pa2 na2 vss vdrv rail_stage
XSB2 vring vss pa2 na2 d2 db2 vss vdrv rail_stage
XSC2 vring vss d2 db2 pc2 nc2 vss vdrv rail_stage
XSA3 vring vss a3 b3 pa3 na3 vss vdrv rail_stage
XSB3 vring vss pa3 na3 d3 db3 vss vdrv rail_stage
XSC3 vring vss d3 db3 pc3 nc3 vss vdrv rail_stage
* 10 fF of ring wiring on every node, and 2 fF of route to the front end
XWpa0 pa0 vss cparasitic C=10f
XWna0 na0 vss cparasitic C=10f
XWpc0 pc0 vss cparasitic C=10f
XWnc0 nc0 vss cparasitic C=10f
XWD0 d0 vss cparasitic C=12f
XWDB0 db0 vss cparasitic C=12f
XWpa1 pa1 vss cparasitic C=10f
XWna1 na1 vss cparasitic C=10f
XWpc1 pc1 vss cparasitic C=10f
XWnc1 nc1 vss cparasitic C=10f
XWD1 d1 vss cparasitic C=12f
XWDB1 db1 vss cparasitic C=12f
XWpa2 pa2 vss cparasitic C=10f
XWna2 na2 vss cparasitic C=10f
XWpc2 pc2 vss cparasitic C=10f
XWnc2 nc2 vss cparasitic C=10f
XWD2 d2 vss cparasitic C=12f
XWDB2 db2 vss cparasitic C=12f
XWpa3 pa3 vss cparasitic C=10f
XWna3 na3 vss cparasitic C=10f
XWpc3 pc3 vss cparasitic C=10f
XWnc3 nc3 vss cparasitic C=10f
XWD3 d3 vss cparasitic C=12f
XWDB3 db3 vss cparasitic C=12f

* REST OF THE GROUP
* The other four front ends and samplers of the group load the clock leaves as gate
* capacitance: 2u of PMOS tail and four 0.3u resets on CKMB for each front end, and the
* sampler's clock gates (3.6 um on CKM, 1.2 um on CKMB).
XCKMB ckmb0 vss cparasitic C=28f
XCKM ckm0 vss cparasitic C=20f

* DUTS
XF0 vdd_front vss d0 db0 ckmb0 f0 fb0 rail_front
XF1 vdd_front vss d1 db1 ckmb0 f1 fb1 rail_front
XF2 vdd_front vss d2 db2 ckmb0 f2 fb2 rail_front
XF3 vdd_front vss d3 db3 ckmb0 f3 fb3 rail_front
XS0 vdd_samp vss f0 fb0 ckm0 ckmb0 q0 sampler
XS1 vdd_samp vss f1 fb1 ckm0 ckmb0 q1 sampler
XS2 vdd_samp vss f2 fb2 ckm0 ckmb0 q2 sampler
XS3 vdd_samp vss f3 fb3 ckm0 ckmb0 q3 sampler

* ENCODER INPUT AND ITS ROUTE, AS IN THE MACRO
XL0 l0 q0 vdrv vss sg13g2_inv_1
XL1 l1 q1 vdrv vss sg13g2_inv_1
XL2 l2 q2 vdrv vss sg13g2_inv_1
XL3 l3 q3 vdrv vss sg13g2_inv_1
XCQ0 q0 vss cparasitic C=30f
XCQ1 q1 vss cparasitic C=30f
XCQ2 q2 vss cparasitic C=30f
XCQ3 q3 vss cparasitic C=30f

.control
set num_threads=1
save v(vdd) v(clk) v(ckmb0) i(VFRONT) i(VSAMP) v(pa0) v(na0) v(f0) v(fb0) v(d0) v(db0) v(q0) v(d1) v(db1) v(q1) v(d2) v(db2) v(q2) v(d3) v(db3) v(q3)

* DRIVER DELAY
* A short run with the first edge at 1 ns gives the delay of the two ring stages and the
* clock phase, and the sweep is then placed from 100 ps before to 412 ps after CKMB falls.
alterparam tfirst = 1n
reset
tran 2p 12n 0 10p
let half = mean(v(vdd))/2
let tin = -1
let tmid = -1
let tclk = -1
let tckmb = -1
meas tran tin when v(d0)=v(db0) cross=1
meas tran tmid when v(pa0)=v(na0) cross=1
meas tran tclk when v(clk)=$&half rise=3
meas tran tckmb when v(ckmb0)=$&half fall=3
let tdrive = tin - 1e-9 - 75e-12
let tstart = tclk
while tstart + tckmb - tclk - 100e-12 - tdrive - 75e-12 lt 1e-9
  let tstart = tstart + 2e-9
end
let tnew = tstart + tckmb - tclk - 100e-12 - tdrive - 75e-12
let tstop = tnew + tdrive + 16*(4e-9 + 32e-12) + 4e-9
let tphase = tclk - 4e-9 - 2e-9*floor((tclk - 4e-9)/2e-9)
let tstage = tin - tmid
let tlag = tckmb - tclk
set v_tnew = "$&tnew"
set v_tstop = "$&tstop"
set v_tphase = "$&tphase"
set v_tstage = "$&tstage"
set v_tlag = "$&tlag"

* SWEEP
alterparam tfirst = $v_tnew
reset
tran 2p $v_tstop 0 10p

let edges = 16
let tper = 2e-9
let tstop = $v_tstop
let tphase = $v_tphase
let tstage = $v_tstage
let tlag = $v_tlag
let vd = mean(v(vdd))
let half = vd/2
let tfall = -1
meas tran tfall when v(clk)=$&half fall=1 > /dev/null
let tend = tfall + tper*floor((tstop - 1e-9 - tfall)/tper)
let ifront = 0
let isamp = 0
meas tran ifront avg i(VFRONT) from=$&tfall to=$&tend > /dev/null
meas tran isamp avg i(VSAMP) from=$&tfall to=$&tend > /dev/null

* EDGE TIME OF THE RING-LIKE NODE, 20 TO 80% OF ITS HIGH LEVEL
meas tran dhigh max v(d0) from=$&tfall to=$&tend
let lo = 0.2*dhigh
let hi = 0.8*dhigh
meas tran tedge20 when v(d0)=$&lo rise=2
meas tran tedge80 when v(d0)=$&hi rise=2

* SETTLING OF EVERY EDGE
* An edge that the nearest sampling edge catches reaches Q about 1.3 ns after its crossing,
* one that it misses a cycle later. The aperture lies between the latest caught crossing and
* the earliest missed one, read against the rising CLK.
let settle = 0
let settled = 0
let errors = 0
let caught = 0
let missed = 0
let latest = -1
let earliest = 1
let ok = tfall gt 0
foreach s 0 1 2 3
  let tfirstin = -1
  meas tran tfirstin when v(d$s)=v(db$s) cross=1 > /dev/null
  let n = 1
  while n le edges
    let tin = -1
    let tq = -1
    meas tran tin when v(d$s)=v(db$s) cross=$&n > /dev/null
    if tin gt 0
      meas tran tq when v(q$s)=$&half cross=$&n from=$&tfirstin > /dev/null
    end
    if (tin lt 0) or (tq lt tin)
      let errors = errors + 1
      echo "front: pair $s edge $&n read wrong, crossing $&tin, Q $&tq"
    else
      let since = tq - tfall - tper*floor((tq - tfall)/tper)
      let phase = tin - tphase - tper*floor((tin - tphase + tper/2)/tper)
      if since gt settle
        let settle = since
      end
      if since le 1e-9
        let settled = settled + 1
      end
      if tq - tin lt 2.4e-9
        let caught = caught + 1
        if phase gt latest
          let latest = phase
        end
      else
        let missed = missed + 1
        if phase lt earliest
          let earliest = phase
        end
      end
    end
    let n = n + 1
  end
  * Q must not cross more often than D and DB. The sources run on past the last edge, so Q is
  * read up to 3.9 ns after it, before the next crossing can reach Q.
  let tlastq = tin + 3.9e-9
  let high = v(q$s) gt half
  let last = length(high) - 1
  let prev = last - 1
  let flips = abs(high[1,$&last] - high[0,$&prev]) * (time[1,$&last] gt tfirstin) * (time[1,$&last] lt tlastq)
  let extra = mean(flips)*length(flips) - edges
  if extra gt 0
    let errors = errors + extra
  end
end

let front_edges = 4*edges
let front_settled = settled
let front_settle_ns = 1e9*settle
let front_errors = errors
let front_caught = caught
let front_power_uw = -1e6*ifront*vd/4
let sampler_power_uw = -1e6*isamp*vd/4
let node_high_v = dhigh
let edge_ps = 1e12*(tedge80 - tedge20)
let stage_ps = 1e12*tstage
let ring_equiv_mhz = 1e-6/(32*tstage)
let ckmb_lag_ps = 1e12*tlag
let aperture_ps = 0.5e12*(latest + earliest)
echo "front_edges = $&front_edges"
echo "front_settled = $&front_settled"
echo "front_settle_ns = $&front_settle_ns"
echo "front_errors = $&front_errors"
echo "front_caught = $&front_caught"
echo "front_power_uw = $&front_power_uw"
echo "sampler_power_uw = $&sampler_power_uw"
echo "node_high_v = $&node_high_v"
echo "edge_ps = $&edge_ps"
echo "stage_ps = $&stage_ps"
echo "ring_equiv_mhz = $&ring_equiv_mhz"
echo "ckmb_lag_ps = $&ckmb_lag_ps"
if (ok eq 1) and (caught gt 0) and (missed gt 0)
  echo "aperture_ps = $&aperture_ps"
else
  echo "front: the sweep did not straddle the sampling edge ($&caught caught, $&missed missed)"
end
.endc

.end
