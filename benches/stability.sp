* quoterm stability: CMFB loop gain by Tian's method, broken at vctl

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 100u

* supply meters for stage 1 and the CMFB
vstage1 vdd vdd_stage1 0
vcmfb vdd vdd_cmfb 0

* trim code 16, through 1 kohm
vt4 t4 0 {vdd}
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

* source: 50 ohm a side, centre tap open, no signal
rsp inp mid 50
rsn inn mid 50
rmid mid 0 1g

* block, with the vctl wire split into ctl_out (CMFB) and ctl_in (input stage)
xbias ibias vbn vbc pd vdd 0 quoterm_bias
xin inp inn o1p o1n ctl_in vbn pd vdd_stage1 0 quoterm_input_stage
xcmfb o1p o1n ctl_out vbn pd vdd_cmfb 0 quoterm_cmfb
xgain o1p o1n o2p o2n vbn vdd 0 quoterm_gain_stage
xdac o1p o1n trim0 trim1 trim2 trim3 trim4 vbn vbc pd vdd 0 quoterm_trim_dac
xout o2p o2n outp outn vbn vdd 0 quoterm_output_stage

* Tian probe: series voltage and shunt current, each driven in its own run
vprobe ctl_in ctl_out dc 0 ac 1
iprobe 0 ctl_out dc 0 ac 0

* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50
rln lmid outn 50
clp outp 0 100f
cln outn 0 100f

* KLU, because Sparse orders the extracted input stage's matrix anew at every
* solution; a netlist option, so it outlasts reset. No analysis here is .noise.
.options klu

.control
op
let o1_cm = (v(o1p) + v(o1n)) / 2
let o1_error_mv = 1000 * (o1_cm - v(xcmfb.ref))
let stage1_ma = 1000 * i(vstage1)
let cmfb_ua = 1e6 * i(vcmfb)
let vctl_v = v(ctl_in)
print o1_cm
print o1_error_mv
print stage1_ma
print cmfb_ua
print vctl_v

* voltage injection
ac dec 50 100k 20g
let tv = -v(ctl_out) / v(ctl_in)
set voltage_run = $curplot

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 100k 20g
let i2 = -i(vprobe)
let ti = (1 - i2) / i2

* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tloop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let tloop_mag = mag(tloop)
let tloop_deg = 180 / pi * cph(tloop)
let dc_gain_db = 20 * log10(tloop_mag[0])
print dc_gain_db

* A margin is printed only for negative feedback that crosses unity gain.
if real(tloop[0]) > 1
  if vecmin(tloop_mag) < 1
    meas ac ugf_hz when tloop_mag=1 fall=1
    meas ac phase_at_ugf find tloop_deg at=ugf_hz
    let cmfb_pm_deg = 180 + phase_at_ugf
    let cmfb_ugf_mhz = ugf_hz / 1e6
    print cmfb_pm_deg
    print cmfb_ugf_mhz
  else
    echo no unity-gain crossing below 20 GHz
  end
else
  echo loop gain at 100 kHz is not above 1 with negative feedback
end
.endc
.end
