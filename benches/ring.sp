* Traphos drawn ring, frequency at the ends of the control current range
.include sampler_input.spice

.param ictl=18.5u ika=6.24u

* SUPPLY
vdd vdd 0 {vdd}

* CONTROL AND KEEP-ALIVE CURRENTS
* The transconductor's outputs, with a few Mohm of output resistance.
ictl 0 ctl {ictl}
rctl ctl 0 5meg
ika 0 ka {ika}
rka ka 0 5meg
ven en 0 {vdd}

* RING
xdut vdd 0 ctl ka en p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 ring

* SAMPLER CLOCK THROUGH KIT BUFFERS
* One buffer for each group of 8 samplers, as the clock tree's leaves.
vclkload clkload 0 pulse(0 {vdd} 0 70p 70p 930p 2n)
xclkload0 ckl0 clkload vdd 0 sg13g2_buf_4
xclkload1 ckl1 clkload vdd 0 sg13g2_buf_4

* SAMPLER INPUT LOADS
xlp0 p0 ckl0 vdd 0 sampler_input
xlp1 p1 ckl0 vdd 0 sampler_input
xlp2 p2 ckl0 vdd 0 sampler_input
xlp3 p3 ckl0 vdd 0 sampler_input
xlp4 p4 ckl0 vdd 0 sampler_input
xlp5 p5 ckl0 vdd 0 sampler_input
xlp6 p6 ckl0 vdd 0 sampler_input
xlp7 p7 ckl0 vdd 0 sampler_input
xlp8 p8 ckl1 vdd 0 sampler_input
xlp9 p9 ckl1 vdd 0 sampler_input
xlp10 p10 ckl1 vdd 0 sampler_input
xlp11 p11 ckl1 vdd 0 sampler_input
xlp12 p12 ckl1 vdd 0 sampler_input
xlp13 p13 ckl1 vdd 0 sampler_input
xlp14 p14 ckl1 vdd 0 sampler_input
xlp15 p15 ckl1 vdd 0 sampler_input
xln0 n0 ckl0 vdd 0 sampler_input
xln1 n1 ckl0 vdd 0 sampler_input
xln2 n2 ckl0 vdd 0 sampler_input
xln3 n3 ckl0 vdd 0 sampler_input
xln4 n4 ckl0 vdd 0 sampler_input
xln5 n5 ckl0 vdd 0 sampler_input
xln6 n6 ckl0 vdd 0 sampler_input
xln7 n7 ckl0 vdd 0 sampler_input
xln8 n8 ckl1 vdd 0 sampler_input
xln9 n9 ckl1 vdd 0 sampler_input
xln10 n10 ckl1 vdd 0 sampler_input
xln11 n11 ckl1 vdd 0 sampler_input
xln12 n12 ckl1 vdd 0 sampler_input
xln13 n13 ckl1 vdd 0 sampler_input
xln14 n14 ckl1 vdd 0 sampler_input
xln15 n15 ckl1 vdd 0 sampler_input

* PRESET STATE
* The pattern that EN low leaves, with one edge, so the operating point needs no search.
.ic v(p0)={vdd} v(n0)=0 v(p1)=0 v(n1)={vdd} v(p2)={vdd} v(n2)=0 v(p3)=0 v(n3)={vdd}
+ v(p4)={vdd} v(n4)=0 v(p5)=0 v(n5)={vdd} v(p6)={vdd} v(n6)=0 v(p7)=0 v(n7)={vdd}
+ v(p8)={vdd} v(n8)=0 v(p9)=0 v(n9)={vdd} v(p10)={vdd} v(n10)=0 v(p11)=0 v(n11)={vdd}
+ v(p12)={vdd} v(n12)=0 v(p13)=0 v(n13)={vdd} v(p14)={vdd} v(n14)=0 v(p15)=0 v(n15)={vdd}

.include step.spice
.csparam step = {tmax}

.control
set num_threads=1
save v(vdd) v(p0) v(n0) v(p8) v(n8)
echo "note: maximum step $&step s"

* Lowest and highest control current over full scale at the three corners (gm_dc).
foreach current 18.5e-6 85.5e-6
  alterparam ictl = $current
  reset
  * 30 ns from 15 ns holds two periods or more down to 67 MHz.
  tran 10p 45n 0 $&step
  let vth = 0.5 * mean(v(vdd))
  let npts = length(time)
  let inwin = time ge 15e-9
  let fsum = 0
  let stopped = 0
  foreach node p0 n0 p8 n8
    let above = v($node) gt vth
    let up = (above[1,npts-1] - above[0,npts-2]) * inwin[1,npts-1]
    let rises = floor(mean(up gt 0.5) * (npts - 1) + 0.5)
    if rises lt 2
      let stopped = 1
    else
      meas tran tfirst when v($node)=$&vth rise=1 from=15n
      meas tran tlast when v($node)=$&vth rise=$&rises from=15n
      let fsum = fsum + (rises - 1) / (tlast - tfirst)
    end
  end
  * A ring with fewer than two rises in the window reads 0.
  let freq = (1 - stopped) * fsum / 4e6
  echo "freq_mhz = $&freq"
end
* CPU time of both runs, read by the CPU account
rusage time
.endc

.end
