* clkbuf testbench: clock tree into 32 samplers

* At -40 C the default pivot threshold makes the sparse solver reorder the matrix badly
* (about 30 times the fill-in and run time). A lower pivtol keeps the ordering.
.option pivtol=1e-20
.param tper=2n duty=0.5 tedge=70p

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0
VCLKBUF vdd_clk 0 {vdd}

* CLOCK SOURCE, THE SAME KIT BUFFER AS IN THE MACRO BENCHES
VCLK clk_src 0 PULSE(0 {vdd} 0.5n {tedge} {tedge} {duty*tper-tedge} {tper})
XDRV clk clk_src vdd vss sg13g2_buf_4

* DUT
XCB vdd_clk vss clk ckm0 ckm1 ckm2 ckm3 ckmb0 ckmb1 ckmb2 ckmb3 clkbuf

* ROUTING IMBALANCE
* Groups 0 and 2 sit farther from the buffer, so their leaves carry 10 fF more wire.
XWM0 ckm0 vss cparasitic C=10f
XWB0 ckmb0 vss cparasitic C=10f
XWM2 ckm2 vss cparasitic C=10f
XWB2 ckmb2 vss cparasitic C=10f

* LOAD, 8 SAMPLERS A GROUP
XS0 vdd vss vdd vss ckm0 ckmb0 q0 sampler
XS1 vdd vss vss vdd ckm0 ckmb0 q1 sampler
XS2 vdd vss vdd vss ckm0 ckmb0 q2 sampler
XS3 vdd vss vss vdd ckm0 ckmb0 q3 sampler
XS4 vdd vss vdd vss ckm0 ckmb0 q4 sampler
XS5 vdd vss vss vdd ckm0 ckmb0 q5 sampler
XS6 vdd vss vdd vss ckm0 ckmb0 q6 sampler
XS7 vdd vss vss vdd ckm0 ckmb0 q7 sampler
XS8 vdd vss vdd vss ckm1 ckmb1 q8 sampler
XS9 vdd vss vss vdd ckm1 ckmb1 q9 sampler
XS10 vdd vss vdd vss ckm1 ckmb1 q10 sampler
XS11 vdd vss vss vdd ckm1 ckmb1 q11 sampler
XS12 vdd vss vdd vss ckm1 ckmb1 q12 sampler
XS13 vdd vss vss vdd ckm1 ckmb1 q13 sampler
XS14 vdd vss vdd vss ckm1 ckmb1 q14 sampler
XS15 vdd vss vss vdd ckm1 ckmb1 q15 sampler
XS16 vdd vss vdd vss ckm2 ckmb2 q16 sampler
XS17 vdd vss vss vdd ckm2 ckmb2 q17 sampler
XS18 vdd vss vdd vss ckm2 ckmb2 q18 sampler
XS19 vdd vss vss vdd ckm2 ckmb2 q19 sampler
XS20 vdd vss vdd vss ckm2 ckmb2 q20 sampler
XS21 vdd vss vss vdd ckm2 ckmb2 q21 sampler
XS22 vdd vss vdd vss ckm2 ckmb2 q22 sampler
XS23 vdd vss vss vdd ckm2 ckmb2 q23 sampler
XS24 vdd vss vdd vss ckm3 ckmb3 q24 sampler
XS25 vdd vss vss vdd ckm3 ckmb3 q25 sampler
XS26 vdd vss vdd vss ckm3 ckmb3 q26 sampler
XS27 vdd vss vss vdd ckm3 ckmb3 q27 sampler
XS28 vdd vss vdd vss ckm3 ckmb3 q28 sampler
XS29 vdd vss vss vdd ckm3 ckmb3 q29 sampler
XS30 vdd vss vdd vss ckm3 ckmb3 q30 sampler
XS31 vdd vss vss vdd ckm3 ckmb3 q31 sampler

.control
set num_threads=1
save v(clk) v(vdd) i(VCLKBUF) v(ckm0) v(ckm1) v(ckm2) v(ckm3) v(ckmb0) v(ckmb1) v(ckmb2) v(ckmb3)
tran 1p 13n 0 2p

let vd = mean(v(vdd))
let half = vd/2

* fourth cycle, CLK rising near 6.5 ns
let tcr = -1
let tcf = -1
meas tran tcr when v(clk)=$&half rise=1 from=6.2n to=7.2n > /dev/null
meas tran tcf when v(clk)=$&half fall=1 from=6.8n to=8.9n > /dev/null
let ok = (tcr gt 0) and (tcf gt tcr)
let trm = vector(4)
let tfm = vector(4)
let trb = vector(4)
let tfb = vector(4)
foreach g 0 1 2 3
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  meas tran t1 when v(ckm$g)=$&half rise=1 from=$&tcr to=$&tcf > /dev/null
  meas tran t2 when v(ckm$g)=$&half fall=1 from=$&tcf to=9.8n > /dev/null
  meas tran t3 when v(ckmb$g)=$&half rise=1 from=$&tcf to=9.8n > /dev/null
  meas tran t4 when v(ckmb$g)=$&half fall=1 from=$&tcr to=$&tcf > /dev/null
  if (t1 lt 0) or (t2 lt 0) or (t3 lt 0) or (t4 lt 0)
    let ok = 0
  end
  let trm[$g] = t1
  let tfm[$g] = t2
  let trb[$g] = t3
  let tfb[$g] = t4
end

let iavg = 0
meas tran iavg avg i(VCLKBUF) from=4.5n to=12.5n > /dev/null

if (ok eq 1) and (iavg lt 0)
  let ckm_skew = vecmax(trm) - vecmin(trm)
  if vecmax(tfm) - vecmin(tfm) gt ckm_skew
    let ckm_skew = vecmax(tfm) - vecmin(tfm)
  end
  let ckmb_skew = vecmax(trb) - vecmin(trb)
  if vecmax(tfb) - vecmin(tfb) gt ckmb_skew
    let ckmb_skew = vecmax(tfb) - vecmin(tfb)
  end
  * CKMB still high when CKM rises, or CKM still high when CKMB rises
  let overlap = vecmax(tfb) - vecmin(trm)
  if vecmax(tfm) - vecmin(trb) gt overlap
    let overlap = vecmax(tfm) - vecmin(trb)
  end
  let delay = vecmax(trm) - tcr
  if vecmax(tfm) - tcf gt delay
    let delay = vecmax(tfm) - tcf
  end
  let ckm_skew_ps = 1e12*ckm_skew
  let ckmb_skew_ps = 1e12*ckmb_skew
  let overlap_ps = 0
  let gap_ps = 0
  if overlap gt 0
    let overlap_ps = 1e12*overlap
  else
    let gap_ps = -1e12*overlap
  end
  let clkbuf_delay_ps = 1e12*delay
  let clk_power_uw = -1e6*iavg*vd
  echo "ckm_skew_ps = $&ckm_skew_ps"
  echo "ckmb_skew_ps = $&ckmb_skew_ps"
  echo "overlap_ps = $&overlap_ps"
  echo "gap_ps = $&gap_ps"
  echo "clkbuf_delay_ps = $&clkbuf_delay_ps"
  echo "clk_power_uw = $&clk_power_uw"
else
  echo "clkbuf: a clock crossing or the supply current was not found"
end
.endc

.end
