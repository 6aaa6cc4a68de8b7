* quoterm output stage with 50 ohm back-termination
.subckt quoterm_output_stage i3p i3n outp outn vbn vdd vss

* pair
* 10 instances of 25 um a side: 250 um at 2.65 mA sits near gm/Id 12 (33 mS).
* Twelve gave 35 mS, but their gates on o2 held ss_cold to 1.21 GHz. Ten
* reach 1.30 GHz for 0.4 dB of gain.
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

* degeneration
* 8 ohm between the split tails: gm R/2 of about 0.13 keeps the pair linear
* until one side cuts off, for 1.2 dB of A3. No quiescent current flows in
* it, so it costs no headroom.
XRS srca srcb vss rppd w=35u l=0.8u

* tails
* 26.5 bias units a side, 5.3 mA in all: the output common mode stays at
* 0.99 V at ss_hot, and the swing limit into 25 ohm is I3 x 25 ohm, 133 mV
XMTA srca vbn vss vss sg13_lv_nmos w=265u l=0.5u ng=53
XMTB srcb vbn vss vss sg13_lv_nmos w=265u l=0.5u ng=53

* back-termination
* 50 ohm to vdd per side also sets the output common mode near 1.06 V
* The length sits on the 5 nm drawing grid that DRC asks of the layout.
XRBA vdd outn vss rppd w=12u l=2.04u
XRBB vdd outp vss rppd w=12u l=2.04u

.ends quoterm_output_stage
