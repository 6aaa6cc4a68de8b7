* quoterm gain stage: low-frequency gain from i2 to o2
.include ../spice/quoterm_gain_stage.spice

* supply and bias
vdd vdd 0 {vdd}
ibias vdd vbn 100u
xmb vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* input: differential about 0.9 V, inside the 0.80 to 0.95 V that o1 sits at over the corners
vcm cm 0 0.9
vd d 0 0
ep i2p cm d 0 0.5
en cm i2n d 0 0.5

xdut i2p i2n o2p o2n vbn vdd 0 quoterm_gain_stage

* load: the output stage's gates draw no DC current, so o2 is left open

.control
dc vd -1m 1m 2m
let vin_diff = v(i2p) - v(i2n)
let vout = v(o2p) - v(o2n)
let a2 = (vout[1] - vout[0]) / (vin_diff[1] - vin_diff[0])
let o2_cm_v = (v(o2p)[0] + v(o2n)[0]) / 2
let stage_ma = -1000 * i(vdd)[0] - 0.1
print a2 o2_cm_v stage_ma
.endc
.end
