* quoterm output stage with 50 ohm back-termination
.subckt quoterm_output_stage i3p i3n outp outn vbn vdd vss

* pair
* 12 instances of 25 um a side: 300 um at 3.4 mA sits near gm/Id 12 (41 mS)
XM3A1 outn i3p srca vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A2 outn i3p srca vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A3 outn i3p srca vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A4 outn i3p srca vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A5 outn i3p srca vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A6 outn i3p srca vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A7 outn i3p srca vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A8 outn i3p srca vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A9 outn i3p srca vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A10 outn i3p srca vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A11 outn i3p srca vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3A12 outn i3p srca vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B1 outp i3n srcb vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B2 outp i3n srcb vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B3 outp i3n srcb vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B4 outp i3n srcb vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B5 outp i3n srcb vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B6 outp i3n srcb vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B7 outp i3n srcb vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B8 outp i3n srcb vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B9 outp i3n srcb vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B10 outp i3n srcb vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B11 outp i3n srcb vss sg13_lv_nmos w=25u l=0.13u ng=5
XM3B12 outp i3n srcb vss sg13_lv_nmos w=25u l=0.13u ng=5

* degeneration
* 18.5 ohm between the split tails: gm R/2 of 0.38 gives up 2.8 dB of A3
* for a pair that stays linear until one side cuts off. No quiescent current
* flows in it, so it costs no headroom.
XRS srca srcb vss rppd w=15u l=0.8u

* tails
* 33 bias units a side, 6.8 mA in all: the swing limit into 25 ohm is
* I3 x 25 ohm, 170 mV differential
XMTA srca vbn vss vss sg13_lv_nmos w=330u l=0.5u ng=66
XMTB srcb vbn vss vss sg13_lv_nmos w=330u l=0.5u ng=66

* back-termination
* 50 ohm to vdd per side; with the bleed it still carries 2.8 mA a side, so
* the output common mode stays near 1.06 V
XRBA vdd outn vss rppd w=12u l=2.038u
XRBB vdd outp vss rppd w=12u l=2.038u

* bleed
* Each side returns 0.61 mA from vdd around the back-termination, a little
* more than the tail current above the old 55 units. The copies have only
* 0.14 V across them, so they run near weak inversion at 2 uA/um and read
* about 16% under their width ratio. The diode is 48 um rather than 50 um to
* make that up.
XMR vbp vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ; one bias unit
XMPD vbp vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=10
XMPA1 outn vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
XMPA2 outn vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
XMPA3 outn vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
XMPA4 outn vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
XMPA5 outn vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
XMPA6 outn vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
XMPB1 outp vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
XMPB2 outp vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
XMPB3 outp vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
XMPB4 outp vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
XMPB5 outp vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10
XMPB6 outp vbp vdd vdd sg13_lv_pmos w=50u l=0.3u ng=10

* wire loads
XCW1 outp vss cparasitic c=30f
XCW2 outn vss cparasitic c=30f
XCW3 srca vss cparasitic c=10f
XCW4 srcb vss cparasitic c=10f
.ends quoterm_output_stage
