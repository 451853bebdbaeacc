* lvlshift: EN to EN_H and EN_HB delays, levels and static current

* SUPPLIES
Vdd vdd 0 {vdd}
Vddh vddh 0 {vddh}
Vddh_dut vddh vddh_dut 0

* EN THROUGH A KIT BUFFER
Ven en_src 0 pulse(0 {vdd} 20n 80p 80p 40n 80n)
Xbuf en en_src vdd 0 sg13g2_buf_1

Xdut vdd vddh_dut 0 en en_h en_hb lvlshift

* LOAD: THE GM SWITCH GATES, DUMPS ON EN_H AND SERIES SWITCHES ON EN_HB
Xsw1 vddh en_h vddh vddh sg13_hv_pmos w=2u l=1u ng=1 m=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xsw2 vddh en_h vddh vddh sg13_hv_pmos w=2u l=1u ng=1 m=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xsw3 vddh en_hb vddh vddh sg13_hv_pmos w=10u l=0.5u ng=1 m=1 as=4p ad=4p ps=20.8u pd=20.8u
Xsw4 vddh en_hb vddh vddh sg13_hv_pmos w=10u l=0.5u ng=1 m=1 as=4p ad=4p ps=20.8u pd=20.8u

.control
set num_threads=1
save v(vdd) v(vddh) v(en) v(en_h) v(en_hb) i(vddh_dut)
tran 5p 100n
let half = v(vdd)[0] / 2
let half_h = v(vddh)[0] / 2

* DELAYS, 50% TO 50%
meas tran rise_s trig v(en) val=$&half rise=1 targ v(en_h) val=$&half_h rise=1
meas tran fall_s trig v(en) val=$&half fall=1 targ v(en_h) val=$&half_h fall=1
meas tran hb_fall_s trig v(en) val=$&half rise=1 targ v(en_hb) val=$&half_h fall=1
meas tran hb_rise_s trig v(en) val=$&half fall=1 targ v(en_hb) val=$&half_h rise=1

* SETTLED LEVELS AND STATIC CURRENT
meas tran en_h_high_v avg v(en_h) from=55n to=59n
meas tran en_h_low_v avg v(en_h) from=95n to=99n
meas tran en_hb_high_v avg v(en_hb) from=95n to=99n
meas tran en_hb_low_v avg v(en_hb) from=55n to=59n
meas tran idd_on_a avg i(vddh_dut) from=55n to=59n
meas tran idd_off_a avg i(vddh_dut) from=15n to=19n

let lvlshift_rise_ns = rise_s * 1e9
let lvlshift_fall_ns = fall_s * 1e9
let lvlshift_hb_fall_ns = hb_fall_s * 1e9
let lvlshift_hb_rise_ns = hb_rise_s * 1e9
let idd_static_on_ua = idd_on_a * 1e6
let idd_static_off_ua = idd_off_a * 1e6
let idd_static_ua = max(abs(idd_static_on_ua), abs(idd_static_off_ua))
print lvlshift_rise_ns lvlshift_fall_ns lvlshift_hb_fall_ns lvlshift_hb_rise_ns
print en_h_high_v en_h_low_v en_hb_high_v en_hb_low_v
print idd_static_on_ua idd_static_off_ua idd_static_ua
.endc
.end
