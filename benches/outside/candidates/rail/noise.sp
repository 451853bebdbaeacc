* rail-starved ring bias noise beside today's bias, referred to the input

* SUPPLIES AND BIAS CURRENT
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbias vbias 0 {vddh}
ibias vbias ibias dc 10u
rbias vbias ibias 10meg
ven en 0 {vdd}

* DIFFERENTIAL INPUT FROM ONE SOURCE, 200 OHM PER SIDE
vcm cm 0 1.0
vdiff d 0 dc 0 ac 1
einp sourcep cm d 0 0.5
einn sourcen cm d 0 -0.5
rinp sourcep inp 200
rinn sourcen inn 200

* TRANSCONDUCTOR INTO BOTH BIASES
* Side A feeds the rail bias and side B today's vco_bias, both at 0 V input. Currents
* are sensed by 0 V sources and copied to nodes at 1 V per A.
xgm vddh 0 inp inn ibias ia ib ka kb gm
vsensea ia cta 0
vsenseb ib ctb 0
hcopya copya 0 vsensea 1
hcopyb copyb 0 vsenseb 1
xrail vdd 0 cta ka en rail prea preba rail_bias
xtoday vdd 0 ctb kb en vbpb vbnb preb prebb vco_bias

* RAIL HELD AT ITS RUNNING LEVEL
* The ring is replaced by a source at the rail's level near mid range, and the rail
* current is the path's output, as VBP and VBN are for today's bias. Held anywhere from
* 0.7 to 0.9 V, the rail moves the figure by 0.2% at tt.
.param rail=0.8
vrail rail 0 {rail}
hrail copyrail 0 vrail 1

* ngspice has no noise analysis with KLU.
.options sparse
.control
set num_threads=1
op
let rail_ua = 1e6 * i(vrail)
let control_ua = 1e6 * i(vsensea)
echo "note: rail $&rail_ua uA from a control current of $&control_ua uA"

* Each band is 30.5 kHz (one bin of the model's 16384 samples) to 15.6 MHz, summed
* in power by trapezoids. The sweep's last point falls at 15.3 MHz, so its density is
* held from there to the band's end.
noise v(copya, copyb) vdiff dec 40 30.518k 15.6meg
setplot noise1
let f = frequency
let p = inoise_spectrum * inoise_spectrum
let n = length(f)
let gm2 = mean((f[1,n-1] - f[0,n-2]) * (p[1,n-1] + p[0,n-2]) / 2) * (n - 1)
let gm2 = gm2 + p[n-1] * (15.6e6 - f[n-1])

noise v(copyrail) vdiff dec 40 30.518k 15.6meg
setplot noise3
let f = frequency
let p = inoise_spectrum * inoise_spectrum
let n = length(f)
let rail2 = mean((f[1,n-1] - f[0,n-2]) * (p[1,n-1] + p[0,n-2]) / 2) * (n - 1)
let rail2 = rail2 + p[n-1] * (15.6e6 - f[n-1])

noise v(vbpb) vdiff dec 40 30.518k 15.6meg
setplot noise5
let f = frequency
let p = inoise_spectrum * inoise_spectrum
let n = length(f)
let vbp2 = mean((f[1,n-1] - f[0,n-2]) * (p[1,n-1] + p[0,n-2]) / 2) * (n - 1)
let vbp2 = vbp2 + p[n-1] * (15.6e6 - f[n-1])

noise v(vbnb) vdiff dec 40 30.518k 15.6meg
setplot noise7
let f = frequency
let p = inoise_spectrum * inoise_spectrum
let n = length(f)
let vbn2 = mean((f[1,n-1] - f[0,n-2]) * (p[1,n-1] + p[0,n-2]) / 2) * (n - 1)
let vbn2 = vbn2 + p[n-1] * (15.6e6 - f[n-1])

* FIGURES
* Each bias path is given with the transconductor's share taken out, and today's
* bias by the larger of its two paths, as the model bench reads it.
let gm_uv = 1e6 * sqrt(noise1.gm2)
let rail_path_uv = 1e6 * sqrt(noise3.rail2)
let rail_bias_uv = 1e6 * sqrt(noise3.rail2 - noise1.gm2)
let today_vbp_uv = 1e6 * sqrt(noise5.vbp2 - noise1.gm2)
let today_vbn_uv = 1e6 * sqrt(vbn2 - noise1.gm2)
let today_bias_uv = today_vbn_uv
if today_vbp_uv > today_vbn_uv
  let today_bias_uv = today_vbp_uv
end
echo "noise_gm_uv = $&gm_uv"
echo "noise_rail_path_uv = $&rail_path_uv"
echo "noise_rail_bias_uv = $&rail_bias_uv"
echo "noise_today_vbp_uv = $&today_vbp_uv"
echo "noise_today_vbn_uv = $&today_vbn_uv"
echo "noise_today_bias_uv = $&today_bias_uv"
rusage time
.endc
.end
