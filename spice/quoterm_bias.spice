* quoterm bias: tracking reference and mirror bank
.subckt quoterm_bias ibias vbn vbc pd vdd vss

* pin current
* One bias unit takes the 100 uA from the pin and gives vbc, a current that
* follows neither temperature nor sheet resistance, for the DAC reference.
XRI ibias vbc vss rppd w=2u l=5u ; 660 ohm, keeps pin charge off vbc
XMI vbc vbc vss vss sg13_lv_nmos w=10u l=0.5u ng=2
XMIC pin_copy vbc vss vss sg13_lv_nmos w=10u l=0.5u ng=2
XPIC1 pin_copy pin_copy vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XPIC2 pin_copy pin_copy vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XPIA1 a pin_copy vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XPIA2 a pin_copy vdd vdd sg13_lv_pmos w=40u l=1u ng=8

* reference
* The pin's copy and twice the tracked current share one diode. Its Vgs less
* that of a four times wider device falls across XRT, so the tracked current is
* a weak-inversion delta-Vgs over an rppd. It rises with temperature and with a
* falling sheet resistance, as the gain of every resistor-loaded stage needs.
* The pin's copy always flows in XMA, so there is no zero-current state.
* 40 um / 0.5 um at about 200 uA: moderate inversion, 0.9 mV of Vt sigma
XMA a a vss vss sg13_lv_nmos w=40u l=0.5u ng=8
* four of the same at 52 uA in weak inversion, 140 mV below XMA's Vgs
XMB1 b a s vss sg13_lv_nmos w=40u l=0.5u ng=8
XMB2 b a s vss sg13_lv_nmos w=40u l=0.5u ng=8
XMB3 b a s vss sg13_lv_nmos w=40u l=0.5u ng=8
XMB4 b a s vss sg13_lv_nmos w=40u l=0.5u ng=8
XRT s vss vss rppd w=4u l=42u ; 2.7 kohm, sets 52 uA at typical

* pmos mirrors
* One unit is 40 um / 1 um at 26 uA, a low Vsg that leaves XMB its Vds at
* 1.14 V. Two units sense, four return 2x into XMA (loop gain 0.2 to 0.27), and
* four feed the bank.
XMPB1 b b vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XMPB2 b b vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XMPA1 a b vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XMPA2 a b vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XMPA3 a b vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XMPA4 a b vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XMPO1 vbn b vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XMPO2 vbn b vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XMPO3 vbn b vdd vdd sg13_lv_pmos w=40u l=1u ng=8
XMPO4 vbn b vdd vdd sg13_lv_pmos w=40u l=1u ng=8

* bank diode
* One bias unit (10 um, L = 0.5 um) carries the 103 uA tracked current. Every
* tail is a whole number of these units at the same finger width and length.
XMD vbn vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* decoupling
XCD vbn vss cap_cmim w=20u l=20u ; 0.6 pF beside about 8 pF of tail gates
XCB b vdd cap_cmim w=20u l=20u ; holds the mirror gates against supply steps

* power-down
* The loop, vbn and vbc go to vss and the mirrors' gate to vdd. The pin's
* 100 uA then flows in the vbc clamp, with ibias near 70 mV. The long first
* inverter keeps its crowbar current small with pd at 0.3 or 0.7 vdd.
XPDN pd_n pd vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XPDP pd_n pd vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XPBN pd_on pd_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPBP pd_on pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOFFA a pd_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XOFFN vbn pd_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XOFFC vbc pd_on vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ; about 15 ohm, beside XRI's 660
* The mirrors' pull-up takes a gate of its own from pd_on, because pd_n sags
* 0.17 V at ff, 1.26 V, 100 C with pd at 0.3 vdd, enough to leak into b.
XPCN pd_off pd_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPCP pd_off pd_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOFFB b pd_off vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends quoterm_bias
