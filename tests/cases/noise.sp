* noise figure fixture, 100 ohm differential source
.include dut.cir

* source and load noiseless, so inoise is the circuit's own
vs1 s1p s1n dc 0 ac 1
rs1p s1p p1p 50 noisy=0
rs1n s1n p1n 50 noisy=0

xdut p1p p1n p2p p2n dut

rl2p p2p l2 50 noisy=0
rl2n l2 p2n 50 noisy=0

.control
set num_threads=1
set wr_vecnames
noise v(p2p, p2n) vs1 dec 10 10meg 2g
setplot noise1
wrdata noise.txt inoise_spectrum
let points = length(frequency)
echo points $&points >> noise.txt
.endc
.end
