* quoterm trim DAC: every code swept, shared by trim_steps.sp and trim_steps_skew.sp
ibias vdd ibias 100u

* trim code, through 1 kohm
* A sweep of vcode over the whole codes sets each bit to that code's binary
* digit, at vdd or 0 V.
.func digit(code, weight) {floor(code / weight + 0.01) - 2 * floor(code / (2 * weight) + 0.01)}
vcode code 0 0
vsupply supply 0 {vdd}
bt4 t4 0 v = v(supply) * digit(v(code), 16)
bt3 t3 0 v = v(supply) * digit(v(code), 8)
bt2 t2 0 v = v(supply) * digit(v(code), 4)
bt1 t1 0 v = v(supply) * digit(v(code), 2)
bt0 t0 0 v = v(supply) * digit(v(code), 1)
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* power-down low at 0.3 vdd, the pin's highest low level, through 1 kohm
epd pd_level 0 vdd 0 0.3
rpd pd_level pd 1k

* source: 50 ohm a side, centre tap open
* Its EMF follows the code along a line through the untrimmed offset, plus a
* shift, so each code is read near its own null, where the block is nearly
* linear.
vline line 0 0
vslope slope 0 0
vshift shift 0 0
bemf emf 0 v = v(line) + v(slope) * (v(code) - 15.5) + v(shift)
esp sp mid emf 0 0.5
esn mid sn emf 0 0.5
rmid mid 0 1g
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

* The intended state (quoterm/startup.py, NODESET), so the first op needs no
* gmin stepping
.nodeset v(xdut.xbias.a)=0.389 v(xdut.xbias.b)=0.740 v(xdut.xbias.s)=0.142 v(xdut.vbn)=0.446 v(inp)=0.883 v(inn)=0.883 v(xdut.o1p)=0.883 v(xdut.o1n)=0.883 v(xdut.o2p)=0.941 v(xdut.o2n)=0.941 v(outp)=1.064 v(outn)=1.064 v(xdut.vctl)=0.537 v(xdut.vbc)=0.441 v(xdut.xcmfb.ref)=0.884 v(xdut.xcmfb.sense)=0.883 v(xdut.xin.tail)=0.359 v(xdut.xgain.tail)=0.363 v(xdut.xdac.unit)=0.370 v(xdut.xdac.pgate)=0.604 v(xdut.xdac.drive_bias)=0.599 v(xdut.xdac.gate_high)=0.704 v(xdut.xdac.gate_low)=0.664 v(xdut.xdac.drain_left)=0.717 v(xdut.xdac.drain_right)=0.782 v(xdut.xdac.mirror_right)=0.386

* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50
rln lmid outn 50
clp outp 0 100f
cln outn 0 100f

.control
* Solve with KLU. Sparse reorders the extracted input stage's matrix from
* scratch on every solution, which took most of this bench's run time.
option klu

* Two sweeps, each point starting from the last one's solution. In the first
* the code is the inner sweep and the source's shift the outer one, so a
* point's index is the code plus the number of codes times the shift's index.
* 1: codes 15 and 16 with the source at 0 and at 2 mV give the gain from the
* pins and the untrimmed offset.
* The DAC injects at o1, so part of its current flows back through RF into the
* source, and the pin voltage at a null is no longer the input-referred offset.
* We read offsets in the trim search's units instead: the EMF that nulls the
* output, negated, times the pins' share of the EMF at the middle codes
* (emf_ratio). That equals the output at zero EMF over the gain from the pins.
dc vcode 15 16 1 vshift 0 2m 2m
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vemf = v(emf)
setplot const
let emf_ratio = (dc1.vin[2] + dc1.vin[3] - dc1.vin[0] - dc1.vin[1]) / 4m
let gain_mid = (dc1.vout[2] + dc1.vout[3] - dc1.vout[0] - dc1.vout[1]) / (dc1.vin[2] + dc1.vin[3] - dc1.vin[0] - dc1.vin[1])
let estimate_mid = (dc1.vout[0] + dc1.vout[1]) / (2 * gain_mid) - emf_ratio * (dc1.vemf[0] + dc1.vemf[1]) / 2

* 2: every code, with the source on a line through the untrimmed offset at
* the design step of 1.14 mV a code, and 0.5 mV above it. Each code then sits
* within a couple of millivolts of its null (about 10 mV at the output, where
* the gain is within 1% of its small-signal value), and the two shifts give
* each code its own gain there.
let level = -estimate_mid / emf_ratio
alter vline dc=$&level
let level = 1.14m / emf_ratio
alter vslope dc=$&level
* Here the shift is the inner sweep, so a point's index is twice the code plus
* the shift's index: a code change takes about 55 Newton iterations and a
* shift about 5, and this order changes the code 32 times instead of 64.
dc vshift 0 0.5m 0.5m vcode 0 31 1
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vemf = v(emf)
setplot const

* offset at every code, each code's own gain from the EMF taking the residual
* output back to its null
let offset_mv = vector(32)
let residual_uv = vector(32)
let code = 0
while code < 32
  let low = 2 * code
  let high = 2 * code + 1
  let gain_emf = (dc2.vout[high] - dc2.vout[low]) / (dc2.vemf[high] - dc2.vemf[low])
  let offset_mv[code] = 1000 * emf_ratio * (dc2.vout[low] / gain_emf - dc2.vemf[low])
  let residual_uv[code] = 1e6 * emf_ratio * dc2.vout[low] / gain_emf
  let code = code + 1
end
let residual_max_uv = maximum(abs(residual_uv))

* figures
* Each code up moves the offset down, so a step is counted as the fall from
* one code to the next and a reversed step reads negative.
* The code is centred: the untrimmed zero lies halfway between codes 15 and
* 16, and each range is measured from that midpoint (15.5 steps either way).
let step_mv = offset_mv[0,30] - offset_mv[1,31]
let step_min_mv = minimum(step_mv)
let step_max_mv = maximum(step_mv)
let step_up_mv = offset_mv[17] - offset_mv[16]
let midpoint_mv = (offset_mv[15] + offset_mv[16]) / 2
let range_low_mv = offset_mv[0] - midpoint_mv
let range_high_mv = offset_mv[31] - midpoint_mv
print gain_mid step_up_mv step_min_mv step_max_mv range_low_mv range_high_mv residual_max_uv

* offset per code
echo code offset_mv > trim_codes.txt
let code = 0
while code < 32
  let value = offset_mv[code]
  echo $&code $&value >> trim_codes.txt
  let code = code + 1
end
echo points 32 >> trim_codes.txt
.endc
