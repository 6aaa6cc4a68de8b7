* quoterm CMFB: o1 common-mode error around a stage-1 stand-in
.include ../spice/quoterm_cmfb.spice

* supply and bias
vdd vdd 0 {vdd}
ibias vdd vbn 100u
xmb vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* power-down low at 0.3 vdd, through 1 kohm
epd pd_level 0 vdd 0 0.3
rpd pd_level pd 1k

* stage-1 stand-in
* The header, RL1, the pair and the tail as the input stage has them. With no
* current in RF each input sits at the opposite o1, so a side of the pair is a
* diode at DC and the tail keeps the stage's drain voltage.
xh top 0 vdd vdd sg13_lv_pmos w=1920u l=0.13u ng=192
xrlp top o1p 0 rppd w=10u l=2.615u
xrln top o1n 0 rppd w=10u l=2.615u
xpp o1p o1p tail 0 sg13_lv_nmos w=640u l=0.13u ng=128
xpn o1n o1n tail 0 sg13_lv_nmos w=640u l=0.13u ng=128
xtf tail vbn 0 0 sg13_lv_nmos w=600u l=0.5u ng=120
xtc tail vctl 0 0 sg13_lv_nmos w=100u l=0.5u ng=20

xdut o1p o1n vctl vbn pd vdd 0 quoterm_cmfb

.control
op
let o1_cm_v = (v(o1p) + v(o1n)) / 2
let o1_error_mv = 1000 * (o1_cm_v - v(xdut.ref))
let vctl_v = v(vctl)
print o1_error_mv o1_cm_v vctl_v
.endc
.end
