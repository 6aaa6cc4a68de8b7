* quoterm output stage with 50 ohm back-termination
.subckt quoterm_output_stage i3p i3n outp outn vbn vdd vss

* pair
* 8 instances of 25 um a side: 2.75 mA at gm/Id 11.7 gives 32 mS
XM3A1 outn i3p tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A2 outn i3p tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A3 outn i3p tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A4 outn i3p tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A5 outn i3p tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A6 outn i3p tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A7 outn i3p tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A8 outn i3p tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B1 outp i3n tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B2 outp i3n tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B3 outp i3n tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B4 outp i3n tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B5 outp i3n tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B6 outp i3n tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B7 outp i3n tail vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B8 outp i3n tail vss sg13_lv_nmos w=25u l=0.13u ng=5

* back-termination
* 50 ohm to vdd per side also sets the output common mode near 1.06 V
XRBA vdd outn vss rppd w=12u l=2.038u
XRBB vdd outp vss rppd w=12u l=2.038u

* tail
XMT tail vbn vss vss sg13_lv_nmos w=550u l=0.5u ng=110 ; 55 bias units, 5.5 mA

* wire loads
XCW1 outp vss cparasitic c=30f
XCW2 outn vss cparasitic c=30f
XCW3 tail vss cparasitic c=10f
.ends quoterm_output_stage
