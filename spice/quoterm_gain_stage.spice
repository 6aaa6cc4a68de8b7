* quoterm gain stage
.subckt quoterm_gain_stage i2p i2n o2p o2n vbn vdd vss

* pair
* 8 instances of 30 um a side: 1.5 mA at gm/Id 15 gives 22 mS. The low current
* density lets RL2 rise for gain at the same drop. Eight length draws per side
* keep this pair's offset near 0.6 mV at the input.
XM2A1 o2n i2p tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2A2 o2n i2p tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2A3 o2n i2p tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2A4 o2n i2p tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2A5 o2n i2p tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2A6 o2n i2p tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2A7 o2n i2p tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2A8 o2n i2p tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2B1 o2p i2n tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2B2 o2p i2n tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2B3 o2p i2n tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2B4 o2p i2n tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2B5 o2p i2n tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2B6 o2p i2n tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2B7 o2p i2n tail vss sg13_lv_nmos w=30u l=0.13u ng=6
XM2B8 o2p i2n tail vss sg13_lv_nmos w=30u l=0.13u ng=6

* loads
* 170 ohm drops 0.255 V, which leaves the DAC's PMOS sources their headroom
* The length sits on the 5 nm drawing grid that DRC asks of the layout.
XRL2A vdd o2n vss rppd w=6u l=3.655u
XRL2B vdd o2p vss rppd w=6u l=3.655u

* tail
XMT tail vbn vss vss sg13_lv_nmos w=300u l=0.5u ng=60 ; 30 bias units, 3 mA

.ends quoterm_gain_stage
