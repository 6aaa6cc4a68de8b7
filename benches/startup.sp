* quoterm start-up from a 1 us supply and bias ramp
.include ../spice/quoterm.spice

* supply and bias ramp together from zero
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 100u)

* trim code 16, through 1 kohm; the high bit follows the supply
rt4 vdd trim4 1k
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* source: 50 ohm a side, shorted, centre tap open
vsrc sp sn 0
rmid sn 0 1g
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50
rln lmid outn 50
clp outp 0 100f
cln outn 0 100f

.control
* Settling is timed from the start of the ramp. A node is settled once it stays
* within 5 mV of its value at 6 us.
tran 2n 6u 0 2n uic
let tol = 5m
let worst = 0 * time
foreach node xdut.vbn xdut.vctl xdut.o1p xdut.o1n xdut.o2p xdut.o2n outp outn inp inn
  let wave = v($node)
  let err = abs(wave - wave[length(wave) - 1])
  let worst = (worst + err + abs(worst - err)) / 2
end
meas tran settle_s when worst=tol fall=last
let settle_us = settle_s * 1e6
print settle_us
.endc
.end
