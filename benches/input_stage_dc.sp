* quoterm input stage: low-frequency gain from the gates to o1
.include ../spice/quoterm_input_stage.spice

* supply and bias
vdd vdd 0 {vdd}
ibias vdd vbn 100u
xmb vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* power-down low at 0.3 vdd, through 1 kohm
epd pd_level 0 vdd 0 0.3
rpd pd_level pd 1k

* common-mode loop
* An RL1 replica at 4 mA gives the reference, as the CMFB's 80 x RL1 at 50 uA
* does, so the loop holds 4 mA a side at every resistor corner. The sense is an
* ideal average, to load o1 with nothing.
iref ref 0 4m
xrref vdd ref 0 rppd w=10u l=2.615u
bctl vctl 0 v = 0.5 + 100 * ((v(o1p) + v(o1n)) / 2 - v(ref))

* source: 50 ohm a side, floating
vd sp sn 0
rsp sp inp 50
rsn sn inn 50

xdut inp inn o1p o1n vctl vbn pd vdd 0 quoterm_input_stage

.control
dc vd -1m 1m 2m
let vin = v(inp) - v(inn)
let vout = v(o1p) - v(o1n)
let a1 = (vout[1] - vout[0]) / (vin[1] - vin[0])
let rin_ohm = (vin[1] - vin[0]) / (i(vd)[0] - i(vd)[1])
let o1_cm_v = (v(o1p)[0] + v(o1n)[0]) / 2
let vctl_v = v(vctl)[0]
let stage_ma = -1000 * i(vdd)[0] - 4.1
print a1 rin_ohm o1_cm_v vctl_v stage_ma
.endc
.end
