* quoterm output 1 dB compression at 100 MHz
.include ../spice/quoterm.spice
.param amp=1m

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 100u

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

* source: 50 ohm a side, centre tap open, amplitude stepped from the control block
vsp sp mid sin(0 {amp} 100meg)
vsn mid sn sin(0 {amp} 100meg)
rmid mid 0 1g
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
* One file a step, two whole periods after 10 ns of settling, on a 50 ps grid
* (200 points a period). Against 20 ns and a 20 ps grid the compression point
* moved by 0.01 dB at tt, in a quarter of the time.
* The steps lie 5 mV apart where the gain falls through 1 dB, because the
* point is interpolated between two steps and a 10 to 30 mV gap read it 2 dB low.
foreach amplitude 2m 10m 15m 20m 25m 30m 40m 60m 90m 140m
  alterparam amp = $amplitude
  reset
  tran 50p 30n 10n 50p
  linearize v(inp) v(inn) v(outp) v(outn)
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  wrdata p1db_{$amplitude}.txt vin vout
end
.endc
.end
