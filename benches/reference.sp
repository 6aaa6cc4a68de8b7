* quoterm bias reference: loop gain, ibias sensitivity and closed-loop peaking
.include ../spice/quoterm.spice

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias dc 100u ac 1u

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

* source: 50 ohm a side, shorted, centre tap open
vsrc sp sn 0
rmid sn 0 1g
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50
rln lmid outn 50
clp outp 0 100f
cln outn 0 100f
* KLU, because Sparse orders the extracted input stage's matrix anew at every
* solution; a netlist option, so it outlasts reset. No analysis here is .noise.
.options klu

.control
* loop gain from the operating point
* The loop runs XMB -> XMPB -> XMPA -> XMA. A loop gain near 1 would make the
* reference latch or ring, so it is computed from the devices themselves.
op
let gm_a = @n.xdut.xbias.xma.nsg13_lv_nmos[gm]
let gm_b = 4 * @n.xdut.xbias.xmb1.nsg13_lv_nmos[gm]
let i_b = 4 * @n.xdut.xbias.xmb1.nsg13_lv_nmos[ids]
let r_t = v(xdut.xbias.s) / i_b
let mirror = 4 * @n.xdut.xbias.xmpa1.nsg13_lv_pmos[gm] / (2 * @n.xdut.xbias.xmpb1.nsg13_lv_pmos[gm])
let ref_loop_gain = mirror * gm_b / (1 + gm_b * r_t) / gm_a
let tracked_ua = 1e6 * @n.xdut.xbias.xmd.nsg13_lv_nmos[ids]
set s_100 = "$&v(xdut.xbias.s)"
print ref_loop_gain tracked_ua

* ibias sensitivity, relative change of the tracked current over that of ibias
alter ibias dc=110u
op
let ref_ibias_sensitivity = (v(xdut.xbias.s) / $s_100 - 1) / 0.1
print ref_ibias_sensitivity
alter ibias dc=100u

* closed-loop peaking from ibias to vbn
ac dec 20 10k 10g
let h = mag(v(xdut.vbn))
let ref_peaking_db = 20 * log10(vecmax(h) / h[0])
print ref_peaking_db
.endc
.end
