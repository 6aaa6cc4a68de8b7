* quoterm trim DAC: differential current step into o1 about code 16
.include ../spice/quoterm_trim_dac.spice

* supply and bias, as the bias cell gives them
vdd vdd 0 {vdd}
ibn vdd vbn 100u
xmbn vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
ibc vdd vbc 100u
xmbc vbc vbc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* power-down low at 0.3 vdd, through 1 kohm
epd pd_level 0 vdd 0 0.3
rpd pd_level pd 1k

* trim code: each bit is that code's binary digit, at vdd or 0 V
.func digit(code, weight) {floor(code / weight + 0.01) - 2 * floor(code / (2 * weight) + 0.01)}
vcode code 0 0
bt4 trim4 0 v = v(vdd) * digit(v(code), 16)
bt3 trim3 0 v = v(vdd) * digit(v(code), 8)
bt2 trim2 0 v = v(vdd) * digit(v(code), 4)
bt1 trim1 0 v = v(vdd) * digit(v(code), 2)
bt0 trim0 0 v = v(vdd) * digit(v(code), 1)

* load: o1p and o1n held at 0.9 V, near their operating level
vo1 o1 0 0.9
vo1p o1 o1p 0
vo1n o1 o1n 0

xdut o1p o1n trim0 trim1 trim2 trim3 trim4 vbn vbc pd vdd 0 quoterm_trim_dac

.control
dc vcode 0 31 1
let idiff = i(vo1p) - i(vo1n)
let step_16_ua = 1e6 * (idiff[16] - idiff[15])
let step_17_ua = 1e6 * (idiff[17] - idiff[16])
let step_mean_ua = 1e6 * (idiff[31] - idiff[0]) / 31
let o1p_code0_ua = 1e6 * i(vo1p)[0]
let o1p_code31_ua = 1e6 * i(vo1p)[31]
let supply_ua = -1e6 * i(vdd)[16]
print step_16_ua step_17_ua step_mean_ua o1p_code0_ua o1p_code31_ua supply_ua
.endc
.end
