* S-parameter fixture, 100 ohm differential ports
.include dut.cir

* port 1: floating source, 50 ohm a side, centre tap open
vs1 s1p s1n dc 0 ac 1
rs1p s1p a1p 50
rs1n s1n p1n 50
vm1 a1p p1p 0

* port 2
vs2 s2p s2n dc 0 ac 0
rs2p s2p a2p 50
rs2n s2n p2n 50
vm2 a2p p2p 0

xdut p1p p1n p2p p2n dut

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* port 1 driven
ac dec 20 10meg 20g
let v1 = v(p1p) - v(p1n)
let i1 = i(vm1)
let v2 = v(p2p) - v(p2n)
let i2 = i(vm2)
wrdata sp_port1.txt v1 i1 v2 i2
let points = length(frequency)
echo points $&points >> sp_port1.txt

* port 2 driven
alter vs1 ac = 0
alter vs2 ac = 1
ac dec 20 10meg 20g
let v1 = v(p1p) - v(p1n)
let i1 = i(vm1)
let v2 = v(p2p) - v(p2n)
let i2 = i(vm2)
wrdata sp_port2.txt v1 i1 v2 i2
let points = length(frequency)
echo points $&points >> sp_port2.txt
.endc
.end
