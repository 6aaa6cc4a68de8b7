* quoterm common-mode feedback amplifier
.subckt quoterm_cmfb o1p o1n vctl vbn pd vdd vss

* sense
* 10 kohm a side, 20 kohm across o1
XRSA o1p sense vss rhigh w=1u l=7u
XRSB o1n sense vss rhigh w=1u l=7u

* reference
* Eight segments of RL1 at a tenth of its width give 80 x RL1 (6 kohm) with the
* heads scaled too, so the 0.3 V drop at 50 uA follows RL1 at every corner.
* A header replica at 1/160 of stage 1's carries the string's 50 uA with the
* header's drop, so the stage keeps its current when the header is in.
XMRH ref_top pd_on vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
XRR1 ref_top ref1 vss rppd w=1u l=2.615u
XRR2 ref1 ref2 vss rppd w=1u l=2.615u
XRR3 ref2 ref3 vss rppd w=1u l=2.615u
XRR4 ref3 ref4 vss rppd w=1u l=2.615u
XRR5 ref4 ref5 vss rppd w=1u l=2.615u
XRR6 ref5 ref6 vss rppd w=1u l=2.615u
XRR7 ref6 ref7 vss rppd w=1u l=2.615u
XRR8 ref7 ref vss rppd w=1u l=2.615u
* The stacked diode holds the half unit's drain near vbn. With its drain at vref
* the unit read 16% high at typical.
XMRC ref ref refs vss sg13_lv_nmos w=5u l=0.5u ng=1
XMR refs vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; half bias unit, 50 uA

* input pair
* 2.5 uA/um for gm/Id near 18, short so the sense pole stays above 1 GHz
XM1 d1 sense tail vss sg13_lv_nmos w=10u l=0.25u ng=2
XM2 d2 ref tail vss sg13_lv_nmos w=10u l=0.25u ng=2
XMT tail vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; half bias unit, 50 uA

* pmos mirrors
* The 1:3 ratio gets the loop its gm from a 50 uA tail and keeps the cell under
* 0.3 mA. Wide and short devices give a low Vsg, which leaves the pair its Vds
* at ss_hot, and a mirror pole near 1 GHz.
XMP1 d1 d1 vdd vdd sg13_lv_pmos w=15u l=0.18u ng=3
XMP2 d2 d2 vdd vdd sg13_lv_pmos w=15u l=0.18u ng=3
XMP3 vctl d1 vdd vdd sg13_lv_pmos w=45u l=0.18u ng=9
XMP4 ret d2 vdd vdd sg13_lv_pmos w=45u l=0.18u ng=9

* nmos return
* 17 uA/um at 1 um puts the diode near vctl, so both sides share one Vds
XMN5 ret ret vss vss sg13_lv_nmos w=5u l=1u ng=1
XMN6 vctl ret vss vss sg13_lv_nmos w=5u l=1u ng=1

* compensation
* 0.22 pF beside the 0.37 pF gate of the stage-1 controlled tail
XCC vctl vss cap_cmim w=12u l=12u

* power-down
* vctl is pulled to vss, so the controlled stage-1 tail cannot keep the last
* command that XCC holds. The long first inverter keeps its crowbar current
* small with pd at 0.3 or 0.7 vdd.
XPDN pd_n pd vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XPDP pd_n pd vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XPBN pd_on pd_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPBP pd_on pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMOFF vctl pd_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends quoterm_cmfb
