* quoterm RF and RL1 current over a steady input difference, centre tap at each window end
.include ../spice/quoterm.spice

* supply and bias
vdd vdd 0 {vdd}
ibias vdd ibias 100u

* trim code, through 1 kohm
* vcode sets each bit to that code's binary digit, at vdd or 0 V.
.func digit(code, weight) {floor(code / weight + 0.01) - 2 * floor(code / (2 * weight) + 0.01)}
vcode code 0 16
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

* source: 50 ohm a side, its difference vd split about the centre tap
vd vd 0 0
vtap tap 0 0.64
esp sp tap vd 0 0.5
esn sn tap vd 0 -0.5
rsp sp ap 50
rsn sn an 50
vmp ap inp 0
vmn an inn 0

xdut inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd 0 quoterm

* load: 100 ohm differential, centre tap open, 100 fF a pin
rlp outp lmid 50
rln lmid outn 50
clp outp 0 100f
cln outn 0 100f

* RL1 replicas: two segments of each drawn load across the same drop
bdropp dropp 0 v = v(xdut.xin.top) - v(xdut.o1p)
bdropn dropn 0 v = v(xdut.xin.top) - v(xdut.o1n)
vrlp dropp rlp 0
vrln dropn rln 0
xrlp1 rlp 0 0 rppd w=5u l=2.615u b=0
xrlp2 rlp 0 0 rppd w=5u l=2.615u b=0
xrln1 rln 0 0 rppd w=5u l=2.615u b=0
xrln2 rln 0 0 rppd w=5u l=2.615u b=0

* KLU, because Sparse orders the extracted input stage's matrix anew at every
* solution; a netlist option, so it outlasts reset. No analysis here is .noise.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let rf_worst_ma = 0
let rl1_worst_ma = 0

* Both ends of the source window, at the end codes and the untrimmed one. The
* sweep runs to 1.0 V either way, twice the difference that switches the pair.
foreach tap 64 114
  let level = $tap / 100
  alter vtap dc = $&level
  foreach code 0 16 31
    alter vcode dc = $code
    dc vd -1.0 1.0 0.02

    * largest current either side, in either direction
    let rf = 1000 * vecmax(abs(i(vmp)))
    let other = 1000 * vecmax(abs(i(vmn)))
    if other gt rf
      let rf = other
    end
    let rl1 = 1000 * vecmax(abs(i(vrlp)))
    let other = 1000 * vecmax(abs(i(vrln)))
    if other gt rl1
      let rl1 = other
    end
    echo rf_ma_tap{$tap}_code{$code} = $&rf
    echo rl1_ma_tap{$tap}_code{$code} = $&rl1
    if rf gt rf_worst_ma
      let rf_worst_ma = rf
    end
    if rl1 gt rl1_worst_ma
      let rl1_worst_ma = rl1
    end
    wrdata rf_tap{$tap}_code{$code}.txt i(vmp) i(vmn) i(vrlp) i(vrln) v(inp) v(inn) v(xdut.o1p) v(xdut.o1n)
  end
end
print rf_worst_ma rl1_worst_ma
.endc
.end
