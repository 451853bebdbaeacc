* gm: DC transfer, keep-alive currents and supply current

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Vddh_gm vddh vddh_gm 0
Vbias_supply vbias_supply 0 {vddh}
Ibias vbias_supply ibias 10u
Rbias vbias_supply ibias 10Meg

* INPUT, 1.0 V COMMON MODE FROM 200 OHM PER SIDE
* +0.4 V is applied until 60 ns. From then the nine in-range levels come first and the
* overload levels last, so that the big steps do not disturb them.
Vinp inp_src 0 pwl(0 1.2 60n 1.2 61n 0.8 90n 0.8 91n 0.85 120n 0.85 121n 0.9 150n 0.9 151n 0.95
+ 180n 0.95 181n 1 210n 1 211n 1.05 240n 1.05 241n 1.1 270n 1.1 271n 1.15
+ 300n 1.15 301n 1.2 330n 1.2 331n 1.4 360n 1.4 361n 2 390n 2 391n 0.6 420n 0.6
+ 421n 0 450n 0)
Vinn inn_src 0 pwl(0 0.8 60n 0.8 61n 1.2 90n 1.2 91n 1.15 120n 1.15 121n 1.1 150n 1.1 151n 1.05
+ 180n 1.05 181n 1 210n 1 211n 0.95 240n 0.95 241n 0.9 270n 0.9 271n 0.85
+ 300n 0.85 301n 0.8 330n 0.8 331n 0.6 360n 0.6 361n 0 390n 0 391n 1.4 420n 1.4
+ 421n 2 450n 2)
Rinp inp_src inp 200
Rinn inn_src inn 200

Xdut vddh_gm 0 inp inn ibias ia ib ka kb gm

* RING INPUT STAND-INS
Via ia ia_load 0
Vib ib ib_load 0
Vka ka ka_load 0
Vkb kb kb_load 0
Xla ia_load ia_load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlb ib_load ib_load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlka ka_load ka_load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xlkb kb_load kb_load 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
save v(vdd) v(vddh) i(via) i(vib) i(vka) i(vkb) i(vddh_gm)
tran 20p 450n 0 0.2n

* LEVELS IN TIME ORDER, AVERAGED OVER THE LAST 2 NS OF EACH
let level = vector(13)
let level[0] = -0.4
let level[1] = -0.3
let level[2] = -0.2
let level[3] = -0.1
let level[4] = 0
let level[5] = 0.1
let level[6] = 0.2
let level[7] = 0.3
let level[8] = 0.4
let level[9] = 0.8
let level[10] = 2
let level[11] = -0.8
let level[12] = -2
let ia_level = vector(13)
let ib_level = vector(13)
let k = 0
while k < 13
  let t_end = 90n + k * 30n
  let t_start = t_end - 2n
  let window = (time ge t_start) & (time le t_end)
  let ia_level[k] = mean(i(via) * window) / mean(window) * 1e6
  let ib_level[k] = mean(i(vib) * window) / mean(window) * 1e6
  let k = k + 1
end
let diff_level = ia_level - ib_level

let ia_m2_ua = ia_level[12]
let ia_m08_ua = ia_level[11]
let ia_m04_ua = ia_level[0]
let ia_0_ua = ia_level[4]
let ia_p04_ua = ia_level[8]
let ia_p08_ua = ia_level[9]
let ia_p2_ua = ia_level[10]
let ib_m2_ua = ib_level[12]
let ib_m08_ua = ib_level[11]
let ib_m04_ua = ib_level[0]
let ib_0_ua = ib_level[4]
let ib_p04_ua = ib_level[8]
let ib_p08_ua = ib_level[9]
let ib_p2_ua = ib_level[10]
let sum_0_ua = ia_0_ua + ib_0_ua

* SLOPE AROUND ZERO
let gm_us = (diff_level[5] - diff_level[3]) / 0.2

* LINEARITY, BEST-FIT LINE THROUGH THE NINE LEVELS FROM -0.4 TO 0.4 V
let x = level[0,8]
let y = diff_level[0,8]
let x_mean = mean(x)
let y_mean = mean(y)
let slope = mean((x - x_mean) * (y - y_mean)) / mean((x - x_mean) * (x - x_mean))
let residual = y - y_mean - slope * (x - x_mean)
let gm_fit_us = slope
let gm_linearity_pct = vecmax(abs(residual)) / (y[8] - y[0]) * 100

* NO FOLD-BACK OUT TO 2 V
let diff_sorted = vector(13)
let diff_sorted[0] = diff_level[12]
let diff_sorted[1] = diff_level[11]
let k = 0
while k < 11
  let diff_sorted[k + 2] = diff_level[k]
  let k = k + 1
end
let rise = diff_sorted[1,12] - diff_sorted[0,11]
let diff_min_rise_ua = vecmin(rise)

* KEEP-ALIVE AND SUPPLY, AT ZERO INPUT
let window = (time ge 208n) & (time le 210n)
let ka_ua = mean(i(vka) * window) / mean(window) * 1e6
let kb_ua = mean(i(vkb) * window) / mean(window) * 1e6
let idd_vddh_ua = mean(i(vddh_gm) * window) / mean(window) * 1e6
let gm_power_uw = idd_vddh_ua * v(vddh)[0]

print ia_m04_ua ia_0_ua ia_p04_ua ib_m04_ua ib_0_ua ib_p04_ua sum_0_ua
print ia_m08_ua ia_p08_ua ib_m08_ua ib_p08_ua ia_m2_ua ia_p2_ua ib_m2_ua ib_p2_ua
print gm_us gm_fit_us gm_linearity_pct diff_min_rise_ua
print ka_ua kb_ua idd_vddh_ua gm_power_uw
.endc
.end
