* rail-starved ring VCO block bench
.include ../../../sampler_input.spice

.param ictl=51.9u stuck=1 en0=0 ten=10n toff=1u

* SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
* The transconductor keeps driving CTL while EN is low.
Ictl 0 ctl dc {ictl}
Rctl ctl 0 10meg
Xwire_ctl ctl 0 cparasitic C=20f
Ika 0 ka 6.2u
Rka ka 0 10meg
Xwire_ka ka 0 cparasitic C=10f
Ven en_src 0 pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+80p} {vdd} {toff} {vdd} {toff+80p} 0 {toff+10n} 0 {toff+10n+80p} {vdd})
Xenbuf en en_src vddl 0 sg13g2_buf_1

* RING
Xring vdd 0 ctl ka en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 ring

* SAMPLER INPUTS AND ROUTING
* Sampler input loads with their clock running, as in the macro: four kit buffer
* leaves at 500 MHz, one for each group of eight loads.
vclkload clkload 0 pulse(0 {vdd} 0 70p 70p 930p 2n)
xclkload0 ckl0 clkload vddl 0 sg13g2_buf_4
xclkload1 ckl1 clkload vddl 0 sg13g2_buf_4
xclkload2 ckl2 clkload vddl 0 sg13g2_buf_4
xclkload3 ckl3 clkload vddl 0 sg13g2_buf_4
Xload_p0 p0 ckl0 vddl 0 sampler_input
Xload_p1 p1 ckl0 vddl 0 sampler_input
Xload_p2 p2 ckl0 vddl 0 sampler_input
Xload_p3 p3 ckl0 vddl 0 sampler_input
Xload_p4 p4 ckl0 vddl 0 sampler_input
Xload_p5 p5 ckl0 vddl 0 sampler_input
Xload_p6 p6 ckl0 vddl 0 sampler_input
Xload_p7 p7 ckl0 vddl 0 sampler_input
Xload_p8 p8 ckl1 vddl 0 sampler_input
Xload_p9 p9 ckl1 vddl 0 sampler_input
Xload_p10 p10 ckl1 vddl 0 sampler_input
Xload_p11 p11 ckl1 vddl 0 sampler_input
Xload_p12 p12 ckl1 vddl 0 sampler_input
Xload_p13 p13 ckl1 vddl 0 sampler_input
Xload_p14 p14 ckl1 vddl 0 sampler_input
Xload_p15 p15 ckl1 vddl 0 sampler_input
Xload_n0 n0 ckl2 vddl 0 sampler_input
Xload_n1 n1 ckl2 vddl 0 sampler_input
Xload_n2 n2 ckl2 vddl 0 sampler_input
Xload_n3 n3 ckl2 vddl 0 sampler_input
Xload_n4 n4 ckl2 vddl 0 sampler_input
Xload_n5 n5 ckl2 vddl 0 sampler_input
Xload_n6 n6 ckl2 vddl 0 sampler_input
Xload_n7 n7 ckl2 vddl 0 sampler_input
Xload_n8 n8 ckl3 vddl 0 sampler_input
Xload_n9 n9 ckl3 vddl 0 sampler_input
Xload_n10 n10 ckl3 vddl 0 sampler_input
Xload_n11 n11 ckl3 vddl 0 sampler_input
Xload_n12 n12 ckl3 vddl 0 sampler_input
Xload_n13 n13 ckl3 vddl 0 sampler_input
Xload_n14 n14 ckl3 vddl 0 sampler_input
Xload_n15 n15 ckl3 vddl 0 sampler_input

* INITIAL STATE
* stuck=1 gives the stable state with P equal to N in every stage, stuck=0 the preset pattern.
.ic v(p0)={vdd*(1-stuck)} v(n0)=0
.ic v(p1)={vdd*stuck} v(n1)={vdd}
.ic v(p2)={vdd*(1-stuck)} v(n2)=0
.ic v(p3)={vdd*stuck} v(n3)={vdd}
.ic v(p4)={vdd*(1-stuck)} v(n4)=0
.ic v(p5)={vdd*stuck} v(n5)={vdd}
.ic v(p6)={vdd*(1-stuck)} v(n6)=0
.ic v(p7)={vdd*stuck} v(n7)={vdd}
.ic v(p8)={vdd*(1-stuck)} v(n8)=0
.ic v(p9)={vdd*stuck} v(n9)={vdd}
.ic v(p10)={vdd*(1-stuck)} v(n10)=0
.ic v(p11)={vdd*stuck} v(n11)={vdd}
.ic v(p12)={vdd*(1-stuck)} v(n12)=0
.ic v(p13)={vdd*stuck} v(n13)={vdd}
.ic v(p14)={vdd*(1-stuck)} v(n14)=0
.ic v(p15)={vdd*stuck} v(n15)={vdd}

.control
set num_threads=1
save v(vdd) i(vdd) v(xring.rail) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15)

* RUN TABLE
* Runs 0 to 4 span the transconductor's full scale at tt (gm_dc) and start from the stuck
* state with EN low for 10 ns, and run 2 also gets a 10 ns EN-low pulse at 45 ns. Runs 5
* and 6 start enabled from the preset pattern and give frequencies only. Run 5 takes the
* largest starved current of a +-0.8 V input over the five conditions (1.84 uA at slow and
* hot), run 6 the largest fast current at +-2 V (107.3 uA at fast and cold).
* Run 0 reads 30 ns and run 5 110 ns, so that every node rises twice down to 67 and 19 MHz.
* Each run goes on 1 ns past its window, because a rise counted in the last time step can
* be out of reach of meas and leave tl at the previous node's value.
compose cur values 18.8e-6 35.3e-6 51.9e-6 68.5e-6 85.0e-6 1.84e-6 107.3e-6
compose stk values 1 1 1 1 1 0 0
compose enh values 0 0 0 0 0 1 1
compose tend values 56e-9 46e-9 85e-9 46e-9 46e-9 131e-9 26e-9
compose wbeg values 25e-9 25e-9 25e-9 25e-9 25e-9 20e-9 5e-9
compose wend values 55e-9 45e-9 45e-9 45e-9 45e-9 130e-9 25e-9
compose tpul values 1e-6 1e-6 45e-9 1e-6 1e-6 1e-6 1e-6
let freq = vector(7)
let tstart = vector(5)
let failures = 0
let trestart = -1
let idd = -1
let rail19 = -1
let rail2 = -1
let high19 = -1
let high2 = -1

* Rises are counted on the sampled waveform before each measure, so no measure is asked for
* a crossing that is not there.
let run = 0
while run < 7
  let v_cur = cur[run]
  let v_stk = stk[run]
  let v_enh = enh[run]
  let v_pul = tpul[run]
  let v_end = tend[run]
  let v_beg = wbeg[run]
  let v_wend = wend[run]
  alterparam ictl = $&v_cur
  alterparam stuck = $&v_stk
  alterparam en0 = $&v_enh
  alterparam toff = $&v_pul
  reset
  tran 5p $&v_end 0 5p
  * The nodes swing from VSS to the rail, so the crossings are read at half the rail.
  let vth = 0.5 * mean(v(xring.rail))
  let npts = length(time)
  let inwin = (time ge v_beg) and (time le v_wend)

  * FREQUENCY FROM ALL 32 PHASES
  let fsum = 0
  let nfreq = 0
  foreach node p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
    let above = v($node) gt vth
    let up = (above[1,npts-1] - above[0,npts-2]) * inwin[1,npts-1]
    let rises = floor(mean(up gt 0.5) * (npts - 1) + 0.5)
    if rises >= 2
      meas tran tf when v($node)=$&vth rise=1 from=$&v_beg
      meas tran tl when v($node)=$&vth rise=$&rises from=$&v_beg
      let fsum = fsum + (rises - 1) / (tl - tf)
      let nfreq = nfreq + 1
    end
  end
  if nfreq = 32
    let freq[run] = fsum / 32
  else
    let failures = failures + 1
    let freq[run] = 1
  end
  let tset = 1 / freq[run]

  * RAIL AND NODE HIGH LEVEL
  if run = 0 or run = 5
    meas tran vrail avg v(xring.rail) from=$&v_beg to=$&v_wend
    meas tran vhigh max v(p0) from=$&v_beg to=$&v_wend
    if run = 0
      let rail19 = vrail
      let high19 = vhigh
    else
      let rail2 = vrail
      let high2 = vhigh
    end
  end

  * SUPPLY CURRENT OVER WHOLE PERIODS
  if run = 2
    let above = v(p0) gt vth
    let up = (above[1,npts-1] - above[0,npts-2]) * inwin[1,npts-1]
    let rises = floor(mean(up gt 0.5) * (npts - 1) + 0.5)
    meas tran tf when v(p0)=$&vth rise=1 from=$&v_beg
    meas tran tl when v(p0)=$&vth rise=$&rises from=$&v_beg
    meas tran iavg avg i(vdd) from=$&tf to=$&tl
    let idd = -1e6 * iavg
  end

  * SETTLING FROM ENABLE
  * A period sample is settled within 2% of the window's period. The figure is the end of the
  * last unsettled sample, from P0 and N0 rises, so it resolves half a period.
  let passes = 1
  if run = 2
    let passes = 2
  end
  if run > 4
    let passes = 0
  end
  let pass = 0
  while pass < passes
    if pass = 0
      let t_en = 10e-9 + 40e-12
      let t_stop = v_wend
    else
      let t_en = v_pul + 10e-9 + 120e-12
      let t_stop = v_end
    end
    let insettle = (time ge t_en) and (time le t_stop)
    let tsettle = -1
    let tfirst = 1
    foreach node p0 n0
      let above = v($node) gt vth
      let up = (above[1,npts-1] - above[0,npts-2]) * insettle[1,npts-1]
      let rises = floor(mean(up gt 0.5) * (npts - 1) + 0.5)
      if rises < 3
        let failures = failures + 1
      end
      let k = 1
      let tprev = -1
      while k <= rises
        meas tran tk when v($node)=$&vth rise=$&k from=$&t_en
        if tprev > 0
          if abs(tk - tprev - tset) > 0.02 * tset
            if tk - t_en > tsettle
              let tsettle = tk - t_en
            end
          end
        else
          if tk - t_en < tfirst
            let tfirst = tk - t_en
          end
        end
        let tprev = tk
        let k = k + 1
      end
    end
    if tsettle < 0
      let tsettle = tfirst
    end
    if pass = 0 and run < 5
      let tstart[run] = tsettle
    end
    if pass = 1
      let trestart = tsettle
    end
    let pass = pass + 1
  end

  destroy all
  let run = run + 1
end

* FIGURES
let fmhz = freq / 1e6
compose x values 18.8 35.3 51.9 68.5 85.0
let y = fmhz[0,4]
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let dev = abs(y - ym - slope * (x - xm))
let lin = 100 * vecmax(dev) / (y[4] - y[0])
let tsmax = vecmax(tstart) * 1e9
let trns = trestart * 1e9
if failures = 0
  let figure = fmhz[0]
  echo "f_19_mhz = $&figure"
  let figure = fmhz[1]
  echo "f_35_mhz = $&figure"
  let figure = fmhz[2]
  echo "f_52_mhz = $&figure"
  let figure = fmhz[3]
  echo "f_68_mhz = $&figure"
  let figure = fmhz[4]
  echo "f_85_mhz = $&figure"
  let figure = fmhz[5]
  echo "f_2_mhz = $&figure"
  let figure = fmhz[6]
  echo "f_107_mhz = $&figure"
  echo "ring_gain_mhz_per_ua = $&slope"
  echo "ring_linearity_pct = $&lin"
  echo "idd_ua = $&idd"
  echo "ring_startup_ns = $&tsmax"
  echo "ring_restart_ns = $&trns"
  echo "rail_19_v = $&rail19"
  echo "node_high_19_v = $&high19"
  echo "rail_2_v = $&rail2"
  echo "node_high_2_v = $&high2"
else
  echo "ring bench: $&failures checks failed, no figures printed"
end
.endc

.end
