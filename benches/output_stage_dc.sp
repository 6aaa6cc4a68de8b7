* quoterm output stage: low-frequency gain from i3 into 100 ohm, and the output common mode
.include ../spice/quoterm_output_stage.spice

* supply and bias
vdd vdd 0 {vdd}
ibias vdd vbn 100u
xmb vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* input: differential about 0.95 V, inside the 0.86 to 1.01 V that o2 sits at over the corners
vcm cm 0 0.95
vd d 0 0
ep i3p cm d 0 0.5
en cm i3n d 0 0.5

xdut i3p i3n outp outn vbn vdd 0 quoterm_output_stage

* load: 100 ohm differential, centre tap open
rlp outp lmid 50
rln lmid outn 50

.control
dc vd -1m 1m 2m
let vin_diff = v(i3p) - v(i3n)
let vout = v(outp) - v(outn)
let a3 = (vout[1] - vout[0]) / (vin_diff[1] - vin_diff[0])
let out_cm_v = (v(outp)[1] + v(outn)[1] + v(outp)[0] + v(outn)[0]) / 4
let stage_ma = -1000 * i(vdd)[0] - 0.1
print a3 out_cm_v stage_ma
.endc
.end
