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
* 24 um / 4 um at gm/Id 10: 0.4% sigma a unit, so the MSB step's own sigma is
* 2.3%, and Vdsat 0.24 V under the legs' 0.29 V at ss_hot, 100 C
XU0_01 leg0 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU1_01 leg1 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU1_02 leg1 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU2_01 leg2 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU2_02 leg2 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU2_03 leg2 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU2_04 leg2 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU3_01 leg3 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU3_02 leg3 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU3_03 leg3 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU3_04 leg3 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU3_05 leg3 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU3_06 leg3 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU3_07 leg3 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU3_08 leg3 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_01 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_02 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_03 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_04 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_05 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_06 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_07 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_08 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_09 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_10 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_11 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_12 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_13 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_14 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_15 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XU4_16 leg4 unit vss vss sg13_lv_nmos w=24u l=4u ng=6

* steering switches
* A high bit sends its units to o2p and moves the offset down. The 31 units
* split 16 against 15 at codes 15 and 16, so the untrimmed zero lies halfway
* between them. One 0.5 um finger a unit keeps the legs near 0.4 V and adds
* little to o2.
XSP0 o2p bit0 leg0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSP1 o2p bit1 leg1 vss sg13_lv_nmos w=1u l=0.13u ng=2
XSP2 o2p bit2 leg2 vss sg13_lv_nmos w=2u l=0.13u ng=4
XSP3 o2p bit3 leg3 vss sg13_lv_nmos w=4u l=0.13u ng=8
XSP4 o2p bit4 leg4 vss sg13_lv_nmos w=8u l=0.13u ng=16
XSN0 o2n bit0_n leg0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSN1 o2n bit1_n leg1 vss sg13_lv_nmos w=1u l=0.13u ng=2
XSN2 o2n bit2_n leg2 vss sg13_lv_nmos w=2u l=0.13u ng=4
XSN3 o2n bit3_n leg3 vss sg13_lv_nmos w=4u l=0.13u ng=8
XSN4 o2n bit4_n leg4 vss sg13_lv_nmos w=8u l=0.13u ng=16

* common-mode return
* 2 Iu per instance, 8 a side. L = 0.5 um keeps Vdsat near 0.2 V inside
* RL2's drop. Longer devices gained under 0.1 dB and cost up to 8% of bandwidth.
* The 32 Iu are one more than the units sink, which lifts o2 by about 3 mV.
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
XNSD1 pgate unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XNSD2 pgate unit vss vss sg13_lv_nmos w=24u l=4u ng=6

* drive
* The step 2 Iu/(A1 gm2) must hold over temperature and corners. At ss the
* short signal pairs gain gm/Id where the long reference pair does not, so the
* drive follows the MOS corner: it is a fixed fraction of a diode's Vgs, which
* carries Vt. A current drive (half tracked, half from the pin) left the step
* 12% low at ss.
XNB1 drive_bias vbc vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; four half pin units, 200 uA from vbc
XNB2 drive_bias vbc vss vss sg13_lv_nmos w=5u l=0.5u ng=1
XNB3 drive_bias vbc vss vss sg13_lv_nmos w=5u l=0.5u ng=1
XNB4 drive_bias vbc vss vss sg13_lv_nmos w=5u l=0.5u ng=1
XPB1 drive_bias drive_bias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; four diodes share the 200 uA
XPB2 drive_bias drive_bias vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XPB3 drive_bias drive_bias vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XPB4 drive_bias drive_bias vdd vdd sg13_lv_pmos w=20u l=1u ng=4
XPA1 gate_high drive_bias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ; five quarter copies, 125 uA into the diode
XPA2 gate_high drive_bias vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XPA3 gate_high drive_bias vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XPA4 gate_high drive_bias vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XPA5 gate_high drive_bias vdd vdd sg13_lv_pmos w=10u l=1u ng=2
* 12 um / 1 um at 107 uA: Vgs 0.49 V at gm/Id 8, 45 mV higher at ss
XMG1 gate_high gate_high drive_source vss sg13_lv_nmos w=12u l=1u ng=2
* The divider returns 0.35 kohm below the source, so about 40 mV of the lift
* (pin current in rppd) adds to the span. This takes 1.6% off the step at
* ss_hot for 0.35% at ss_cold.
XRS drive_source drive_tap vss rppd w=2u l=2.6u
XRST drive_tap vss vss rppd w=2u l=9.73u ; 1.6 kohm with XRS lifts the gates 0.21 V, so the tail keeps 0.15 V over Vdsat at ss_hot
* With a fixed fraction the step sits 8% high at -20 C and 5% low at 100 C,
* so 300 ohm of rsil (+3100 ppm/K) in the upper leg and 1.5 kohm of rhigh
* (-2300 ppm/K) in the lower one make the fraction rise about 1100 ppm/K.
* Their shares are set so both legs move 11.2% over the resistor corners (rsil
* 14%, rhigh 25%, rppd 10%), and the fraction holds at bcs and wcs. The kit
* models no mismatch for rsil.
XRAS gate_high drive_mid vss rsil w=1u l=43u
XRA drive_mid gate_low vss rppd w=2u l=5.11u ; sets 1.14 mV steps at typical
XRB gate_low drive_low vss rppd w=1u l=63.3u ; 18 kohm with XRBH: the pair sees 26 mV of the diode's 0.49 V
XRBH drive_low drive_tap vss rhigh w=2u l=2.16u

* pair
* Four instances of 80 um / 1 um a side at 134 and 74 uA sit at gm/Id 23. The
* 0.31 mV offset sigma is 1.2% of the drive, where 40 um / 0.5 um gave 3%.
XMRL1 drain_left gate_high ref_tail vss sg13_lv_nmos w=80u l=1u ng=16
XMRL2 drain_left gate_high ref_tail vss sg13_lv_nmos w=80u l=1u ng=16
XMRL3 drain_left gate_high ref_tail vss sg13_lv_nmos w=80u l=1u ng=16
XMRL4 drain_left gate_high ref_tail vss sg13_lv_nmos w=80u l=1u ng=16
XMRR1 drain_right gate_low ref_tail vss sg13_lv_nmos w=80u l=1u ng=16
XMRR2 drain_right gate_low ref_tail vss sg13_lv_nmos w=80u l=1u ng=16
XMRR3 drain_right gate_low ref_tail vss sg13_lv_nmos w=80u l=1u ng=16
XMRR4 drain_right gate_low ref_tail vss sg13_lv_nmos w=80u l=1u ng=16
XMRT1 ref_tail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ; two bias units, 200 uA, as two instances to average the length draw
XMRT2 ref_tail vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2

* difference current
* Both pair drains sit on PMOS diodes, so the pair's Vds stays matched. The
* difference multiplies the mirrors' current error by about 2.2 (134 uA on
* each side of a 60 uA difference), so they run at L = 2 um: four instances
* of 80 um / 2 um a device took the range's sigma over 30 samples from 2.7% to
* 2.6%, and leave the pair 0.21 V at ss_cold, 100 C.
XPL1 drain_left drain_left vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPL2 drain_left drain_left vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPL3 drain_left drain_left vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPL4 drain_left drain_left vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPLO1 unit drain_left vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPLO2 unit drain_left vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPLO3 unit drain_left vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPLO4 unit drain_left vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPR1 drain_right drain_right vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPR2 drain_right drain_right vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPR3 drain_right drain_right vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPR4 drain_right drain_right vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPRO1 mirror_right drain_right vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPRO2 mirror_right drain_right vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPRO3 mirror_right drain_right vdd vdd sg13_lv_pmos w=80u l=2u ng=16
XPRO4 mirror_right drain_right vdd vdd sg13_lv_pmos w=80u l=2u ng=16
* 20 um / 4 um, two instances: 0.4% sigma, diode within 0.04 V of the unit gate
XNR1 mirror_right mirror_right vss vss sg13_lv_nmos w=20u l=4u ng=4
XNR2 mirror_right mirror_right vss vss sg13_lv_nmos w=20u l=4u ng=4
XNRO1 unit mirror_right vss vss sg13_lv_nmos w=20u l=4u ng=4
XNRO2 unit mirror_right vss vss sg13_lv_nmos w=20u l=4u ng=4
* two units take the difference, 2 Iu
XUD1 unit unit vss vss sg13_lv_nmos w=24u l=4u ng=6
XUD2 unit unit vss vss sg13_lv_nmos w=24u l=4u ng=6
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

