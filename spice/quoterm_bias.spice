* quoterm bias mirror
.subckt quoterm_bias ibias vbn vdd vss

* reference diode
* One bias unit (10 um, L = 0.5 um) carries the 100 uA from the pin. Every tail
* is a whole number of these units at the same finger width and length.
XMD vbn vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2
XRS ibias vbn vss rppd w=2u l=5u ; 660 ohm, keeps pin charge off the tails

* decoupling
XCD vbn vss cap_cmim w=20u l=20u ; 0.6 pF beside about 8 pF of tail gates

* wire loads
XCW1 vbn vss cparasitic c=50f
.ends quoterm_bias
