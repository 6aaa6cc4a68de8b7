* quoterm bias: one vbn bias unit's current against its design value
.include ../spice/quoterm_bias.spice

* The schematic's unit current at the corner being run, in uA; signoff sets it
* from the corner's params.
.param unit_design_ua = 106
vdesign design 0 {unit_design_ua}

* supply and the pin's 100 uA from the supply side
vdd vdd 0 {vdd}
iin vdd ibias 100u

* power-down low at 0.3 vdd, through 1 kohm
epd pd_level 0 vdd 0 0.3
rpd pd_level pd 1k

xdut ibias vbn vbc pd vdd 0 quoterm_bias

* one bias unit on vbn, its drain held at 0.6 V
vunit unit 0 0.6
xunit unit vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

.control
op
let unit_ua = -1e6 * i(vunit)
let unit_ratio = unit_ua / v(design)
let vbn_v = v(vbn)
print unit_ua unit_ratio vbn_v
.endc
.end
