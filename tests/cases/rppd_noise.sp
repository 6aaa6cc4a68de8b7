* bare rppd noise against 4kTR
.lib cornerRES.lib res_typ

* resistance
va a 0 1
xra a 0 0 rppd w=1u l=2u

* noise of an open-circuited twin
vs in 0 dc 0 ac 1
xr in out 0 rppd w=1u l=2u
rload out 0 1g noisy=0

.control
set num_threads=1
op
let resistance = -1 / i(va)
print resistance
noise v(out) vs lin 3 1meg 3meg
setplot noise1
print onoise_spectrum[1]
.endc
.end
