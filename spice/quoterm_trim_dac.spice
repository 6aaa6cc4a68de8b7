* quoterm 5-bit offset trim DAC
.subckt quoterm_trim_dac o2p o2n trim0 trim1 trim2 trim3 trim4 vbn vbc vdd vss

* bit inverters
* near-minimum, static loads only
XINV0N bit0_n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XINV0P bit0_n trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBUF0N bit0 bit0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBUF0P bit0 bit0_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XINV1N bit1_n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XINV1P bit1_n trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBUF1N bit1 bit1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBUF1P bit1 bit1_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XINV2N bit2_n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XINV2P bit2_n trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBUF2N bit2 bit2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBUF2P bit2 bit2_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XINV3N bit3_n trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XINV3P bit3_n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBUF3N bit3 bit3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBUF3P bit3 bit3_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XINV4N bit4_n trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XINV4P bit4_n trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBUF4N bit4 bit4_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XBUF4P bit4 bit4_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit sources
* 8 um / 2 um at gm/Id 9: 0.9% sigma a unit, and Vdsat 0.18 V under the
* legs' 0.29 V at ss_cold
XU0_01 leg0 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU1_01 leg1 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU1_02 leg1 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU2_01 leg2 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU2_02 leg2 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU2_03 leg2 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU2_04 leg2 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU3_01 leg3 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU3_02 leg3 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU3_03 leg3 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU3_04 leg3 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU3_05 leg3 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU3_06 leg3 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU3_07 leg3 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU3_08 leg3 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_01 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_02 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_03 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_04 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_05 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_06 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_07 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_08 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_09 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_10 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_11 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_12 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_13 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_14 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_15 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XU4_16 leg4 unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XUF leg_fixed unit vss vss sg13_lv_nmos w=8u l=2u ng=2

* steering switches
* A high bit sends its units to o2p and moves the offset down. At code 16 the
* MSB's 16 units on o2p balance bits 0 to 3 and the fixed unit on o2n.
* One 0.5 um finger a unit keeps the legs near 0.4 V and adds little to o2.
XSP0 o2p bit0 leg0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSN0 o2n bit0_n leg0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSP1 o2p bit1 leg1 vss sg13_lv_nmos w=1u l=0.13u ng=2
XSN1 o2n bit1_n leg1 vss sg13_lv_nmos w=1u l=0.13u ng=2
XSP2 o2p bit2 leg2 vss sg13_lv_nmos w=2u l=0.13u ng=4
XSN2 o2n bit2_n leg2 vss sg13_lv_nmos w=2u l=0.13u ng=4
XSP3 o2p bit3 leg3 vss sg13_lv_nmos w=4u l=0.13u ng=8
XSN3 o2n bit3_n leg3 vss sg13_lv_nmos w=4u l=0.13u ng=8
XSP4 o2p bit4 leg4 vss sg13_lv_nmos w=8u l=0.13u ng=16
XSN4 o2n bit4_n leg4 vss sg13_lv_nmos w=8u l=0.13u ng=16
* fixed unit, always on o2n, with an off twin on o2p
XSPF o2p vss leg_fixed vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSNF o2n vdd leg_fixed vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* common-mode return
* 2 Iu per instance, 8 a side. L = 0.5 um keeps Vdsat near 0.2 V inside
* RL2's drop. Longer devices gained under 0.1 dB and cost up to 8% of bandwidth.
XPSP1 o2p pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSP2 o2p pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSP3 o2p pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSP4 o2p pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSP5 o2p pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSP6 o2p pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSP7 o2p pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSP8 o2p pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSN1 o2n pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSN2 o2n pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSN3 o2n pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSN4 o2n pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSN5 o2n pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSN6 o2n pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSN7 o2n pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSN8 o2n pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XPSD pgate pgate vdd vdd sg13_lv_pmos w=15u l=0.5u ng=3
XNSD1 pgate unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XNSD2 pgate unit vss vss sg13_lv_nmos w=8u l=2u ng=2

* unit reference
* The step 2 Iu/(A1 gm2) must hold over temperature and corners. One pair at
* L = 0.5 um, on a tracked tail, loses gm/Id about as fast as A1 gm2 does. Its
* drive is half tracked and half from the pin: a tracked drive alone made the
* step rise 7% at 100 C, and a constant one made it fall 4% there and move 5%
* with the resistor corners.
XRT vdd gate_high vss rppd w=1u l=13.5u ; 3.6 kohm sets the gates near 0.8 V
XRA gate_high gate_low vss rppd w=2u l=2.39u ; 340 ohm, 37 mV, sets 1.1 mV steps at typical
XMA gate_low vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; half bias unit, tracked
XMAC gate_low vbc vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; half of the pin's 100 uA

* replica pair
* 40 um / 0.5 um at 124 and 73 uA sits at gm/Id 15 to 18, near the signal
* pairs. Its 1.2 mV offset sigma is 3% of the 35 mV input.
XMRL drain_left gate_high ref_tail vss sg13_lv_nmos w=40u l=0.5u ng=8
XMRR drain_right gate_low ref_tail vss sg13_lv_nmos w=40u l=0.5u ng=8
XMRT ref_tail vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ; two bias units, 200 uA

* difference current
* Both pair drains sit on PMOS diodes, so the pair's Vds stays matched.
* 80 um / 1 um: Vsg 0.54 V leaves the pair 0.2 V at ss_hot, 0.25 mV sigma.
XPL drain_left drain_left vdd vdd sg13_lv_pmos w=80u l=1u ng=16
XPLO unit drain_left vdd vdd sg13_lv_pmos w=80u l=1u ng=16
XPR drain_right drain_right vdd vdd sg13_lv_pmos w=80u l=1u ng=16
XPRO mirror_right drain_right vdd vdd sg13_lv_pmos w=80u l=1u ng=16
* 10 um / 2 um holds its diode within 0.1 V of the unit gate
XNR mirror_right mirror_right vss vss sg13_lv_nmos w=10u l=2u ng=2
XNRO unit mirror_right vss vss sg13_lv_nmos w=10u l=2u ng=2
* two units take the difference, 2 Iu
XUD1 unit unit vss vss sg13_lv_nmos w=8u l=2u ng=2
XUD2 unit unit vss vss sg13_lv_nmos w=8u l=2u ng=2

* decoupling
* 0.6 pF each keeps reference noise off o2 at the end codes
XCU unit vss cap_cmim w=20u l=20u
XCP pgate vdd cap_cmim w=20u l=20u

* wire loads
XCW1 o2p vss cparasitic c=10f
XCW2 o2n vss cparasitic c=10f
XCW3 unit vss cparasitic c=20f
XCW4 pgate vss cparasitic c=10f
.ends quoterm_trim_dac
