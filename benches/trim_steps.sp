* quoterm trim DAC: input-referred offset at every code
.include ../spice/quoterm.spice

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 100u

* trim code, through 1 kohm
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* power-down low at 0.3 vdd, the pin's highest low level, through 1 kohm
epd pd_level 0 vdd 0 0.3
rpd pd_level pd 1k

* source: 50 ohm a side, centre tap open
vsp sp mid 0
vsn mid sn 0
rmid mid 0 1g
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50
rln lmid outn 50
clp outp 0 100f
cln outn 0 100f

.control
* Solve with KLU. Sparse reorders the extracted input stage's matrix from
* scratch on every op, which took most of this bench's run time.
option klu

* Every op opens a new plot, so results are carried to the constants plot by value.
op
let high = v(vdd)
set supply = $&high
destroy all
setplot const

* DC gain at code 16, pins to output
alter vt4 dc=$supply
alter vsp dc=0.5m
alter vsn dc=0.5m
op
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set vin_up = $&vin
set vout_up = $&vout
destroy all
alter vsp dc=-0.5m
alter vsn dc=-0.5m
op
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set vin_down = $&vin
set vout_down = $&vout
destroy all
setplot const
let dc_gain = ($vout_up - $vout_down) / ($vin_up - $vin_down)
let pin_ratio = ($vin_up - $vin_down) / 2m

* offset at every code
* The end codes leave about 75 mV at the output, where the output stage
* compresses, so each code is measured near its own null. Every pass moves the
* source to the estimate, and only the small residual is divided by the gain.
* A pass leaves a small fraction of the residual, so a code that starts from
* the last null less the last step needs two passes. The first two codes start
* from zero and take four.
let offset_mv = vector(32)
let code = 0
let fall = 0
while code < 32
  let level = $supply * (floor(code / 16) % 2)
  alter vt4 dc=$&level
  let level = $supply * (floor(code / 8) % 2)
  alter vt3 dc=$&level
  let level = $supply * (floor(code / 4) % 2)
  alter vt2 dc=$&level
  let level = $supply * (floor(code / 2) % 2)
  alter vt1 dc=$&level
  let level = $supply * (code % 2)
  alter vt0 dc=$&level

  * passes
  let passes = 2
  if code < 2
    let source = 0
    let passes = 4
  end
  let pass = 0
  while pass < passes
    alter vsp dc=$&source
    alter vsn dc=$&source
    op
    let vin = v(inp) - v(inn)
    let vout = v(outp) - v(outn)
    set vin_now = $&vin
    set vout_now = $&vout
    destroy all
    setplot const
    let estimate = ($vout_now) / dc_gain - ($vin_now)
    let source = -0.5 * estimate / pin_ratio
    let pass = pass + 1
  end
  let offset_mv[code] = 1000 * estimate

  * next code's first guess
  if code > 0
    let fall = offset_mv[code - 1] / 1000 - estimate
  end
  let source = -0.5 * (estimate - fall) / pin_ratio
  let code = code + 1
end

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
print dc_gain step_up_mv step_min_mv step_max_mv range_low_mv range_high_mv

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
.end
