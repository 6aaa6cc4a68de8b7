* quoterm S-parameters, 100 ohm differential ports
.include ../spice/quoterm.spice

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

* port 1: floating source, 50 ohm a side, centre tap open
vs1 s1p s1n dc 0 ac 1
rs1p s1p a1p 50
rs1n s1n inn 50
vm1 a1p inp 0

* port 2
vs2 s2p s2n dc 0 ac 0
rs2p s2p a2p 50
rs2n s2n outn 50
vm2 a2p outp 0

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm
clp outp 0 100f
cln outn 0 100f

* KLU, because Sparse orders the extracted input stage's matrix anew at every
* solution; a netlist option, so it outlasts reset. No analysis here is .noise.
.options klu

.control
set wr_vecnames
set wr_singlescale

* port 1 driven
ac dec 20 10meg 20g
let v1 = v(inp) - v(inn)
let i1 = i(vm1)
let v2 = v(outp) - v(outn)
let i2 = i(vm2)
wrdata sp_port1.txt v1 i1 v2 i2
let points = length(frequency)
echo points $&points >> sp_port1.txt

* port 2 driven
alter vs1 ac = 0
alter vs2 ac = 1
ac dec 20 10meg 20g
let v1 = v(inp) - v(inn)
let i1 = i(vm1)
let v2 = v(outp) - v(outn)
let i2 = i(vm2)
wrdata sp_port2.txt v1 i1 v2 i2
let points = length(frequency)
echo points $&points >> sp_port2.txt
.endc
.end
