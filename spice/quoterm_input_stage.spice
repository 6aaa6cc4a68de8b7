* quoterm input stage: shunt-feedback matched differential pair
.subckt quoterm_input_stage inp inn o1p o1n vctl vbn pd vdd vss

* input pair
* 32 instances of 20 um a side: 640 um at 4 mA sits near gm/Id 14.5 (58 mS).
* Separate instances divide the kit's 40 ohm rgo down to 1.25 ohm and average
* the per-instance length draw. Never merge them into one m= device.
XM1A01 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A02 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A03 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A04 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A05 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A06 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A07 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A08 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A09 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A10 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A11 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A12 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A13 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A14 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A15 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A16 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A17 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A18 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A19 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A20 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A21 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A22 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A23 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A24 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A25 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A26 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A27 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A28 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A29 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A30 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A31 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1A32 o1n inp tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B01 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B02 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B03 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B04 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B05 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B06 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B07 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B08 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B09 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B10 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B11 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B12 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B13 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B14 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B15 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B16 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B17 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B18 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B19 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B20 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B21 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B22 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B23 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B24 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B25 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B26 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B27 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B28 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B29 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B30 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B31 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
XM1B32 o1p inn tail vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1

* loads
* 75 ohm: 4 mA drops 0.3 V, so o1 sits at 0.9 V at typical
XRL1A top o1n vss rppd w=10u l=2.615u
XRL1B top o1p vss rppd w=10u l=2.615u

* header
* Opens in power-down, so a DC-coupled source that stays on draws nothing
* through RL1 and RF. It carries only the common-mode current: 1920 um is
* about 1.4 ohm at ss, 1.14 V, 100 C, some 13 mV at 9.5 mA.
XMH1 top header_off vdd vdd sg13_lv_pmos w=480u l=0.13u ng=48
XMH2 top header_off vdd vdd sg13_lv_pmos w=480u l=0.13u ng=48
XMH3 top header_off vdd vdd sg13_lv_pmos w=480u l=0.13u ng=48
XMH4 top header_off vdd vdd sg13_lv_pmos w=480u l=0.13u ng=48

* feedback
* 270 ohm: with RL1 and the pair's own 230 ohm drain resistance, Rin is about
* 76 ohm a side, which keeps Sdd11 near -13 dB while leaving stage 1 its gain
XRFA o1n inp vss rppd w=4u l=3.885u
XRFB o1p inn vss rppd w=4u l=3.885u

* tail
* fixed part: 60 bias units (6 mA), the CMFB trims the rest
XMTF tail vbn vss vss sg13_lv_nmos w=600u l=0.5u ng=120
* controlled part: 2 mA at vctl near 0.5 V, 20 uA/um keeps its gain to the CMFB high
XMTC tail vctl vss vss sg13_lv_nmos w=100u l=0.5u ng=20

* power-down buffer
* The long first inverter keeps its crowbar current small with pd at 0.3 or
* 0.7 vdd. The second drives the header's 2.5 pF gate in a few ns.
XPDN pd_n pd vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XPDP pd_n pd vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XHDN header_off pd_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XHDP header_off pd_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
.ends quoterm_input_stage
