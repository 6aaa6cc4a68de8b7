* quoterm 5-bit offset trim DAC
.subckt quoterm_trim_dac o1p o1n trim0 trim1 trim2 trim3 trim4 vbn vbc pd vdd vss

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
* 33.6 um / 4 um at 45 uA: Vdsat 0.24 V under the legs' 0.29 V at ss_hot,
* 100 C, and 0.34% sigma a unit, so the MSB step's own sigma is 1.9%
XU0_01 leg0 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU1_01 leg1 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU1_02 leg1 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU2_01 leg2 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU2_02 leg2 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU2_03 leg2 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU2_04 leg2 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU3_01 leg3 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU3_02 leg3 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU3_03 leg3 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU3_04 leg3 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU3_05 leg3 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU3_06 leg3 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU3_07 leg3 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU3_08 leg3 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_01 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_02 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_03 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_04 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_05 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_06 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_07 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_08 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_09 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_10 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_11 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_12 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_13 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_14 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_15 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XU4_16 leg4 unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6

* steering switches
* A high bit sends its units to o1p and moves the offset down. The 31 units
* split 16 against 15 at codes 15 and 16, so the untrimmed zero lies halfway
* between them. The DAC steers into o1 rather than o2 because each code's null
* then leaves o1 balanced and the second pair linear. On o2 the end codes'
* steps read 4% over the mean. One 0.7 um finger a unit keeps the legs near
* 0.39 V at typical.
XSP0 o1p bit0 leg0 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XSP1 o1p bit1 leg1 vss sg13_lv_nmos w=1.4u l=0.13u ng=2
XSP2 o1p bit2 leg2 vss sg13_lv_nmos w=2.8u l=0.13u ng=4
XSP3 o1p bit3 leg3 vss sg13_lv_nmos w=5.6u l=0.13u ng=8
XSP4 o1p bit4 leg4 vss sg13_lv_nmos w=11.2u l=0.13u ng=16
XSN0 o1n bit0_n leg0 vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XSN1 o1n bit1_n leg1 vss sg13_lv_nmos w=1.4u l=0.13u ng=2
XSN2 o1n bit2_n leg2 vss sg13_lv_nmos w=2.8u l=0.13u ng=4
XSN3 o1n bit3_n leg3 vss sg13_lv_nmos w=5.6u l=0.13u ng=8
XSN4 o1n bit4_n leg4 vss sg13_lv_nmos w=11.2u l=0.13u ng=16

* common-mode return
* 2 Iu per instance, 8 a side. 21 um / 0.5 um keeps Vdsat at 0.19 V under the
* 0.25 V between vdd and o1 at ss_cold, -20 C (0.26 under 0.34 V at ss_hot,
* 100 C). The 32 Iu are one more than the units sink, so RL1 carries none of
* the DAC's current and the CMFB's tail takes the extra unit.
XPSP1 o1p pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSP2 o1p pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSP3 o1p pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSP4 o1p pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSP5 o1p pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSP6 o1p pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSP7 o1p pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSP8 o1p pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSN1 o1n pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSN2 o1n pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSN3 o1n pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSN4 o1n pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSN5 o1n pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSN6 o1n pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSN7 o1n pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSN8 o1n pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XPSD pgate pgate vdd vdd sg13_lv_pmos w=21u l=0.5u ng=3
XNSD1 pgate unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XNSD2 pgate unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6

* drive
* The pair's drive is a fixed fraction of a diode's Vgs, which carries Vt, so
* the step follows the MOS corner. Every resistor here is rppd, so the fraction
* holds with the sheets apart. The temperature slope comes from the diode's
* current: three quarters of it is the tracked current, which raises the
* diode's Vgs and its lift in XRS as the step needs (drive 38.2, 39.6 and
* 42.5 mV at -20, 27 and 100 C at typical).
XNB1 drive_bias vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ; a bias unit and a half, 155 uA tracked
XNB2 drive_bias vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1
XNB3 drive_bias vbc vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; half a pin unit, 50 uA
XPB1 drive_bias drive_bias vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ; four diodes share the 220 uA
XPB2 drive_bias drive_bias vdd vdd sg13_lv_pmos w=40u l=2u ng=8
XPB3 drive_bias drive_bias vdd vdd sg13_lv_pmos w=40u l=2u ng=8
XPB4 drive_bias drive_bias vdd vdd sg13_lv_pmos w=40u l=2u ng=8
XPA1 gate_high drive_bias vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ; five quarter copies, 138 uA into the diode
XPA2 gate_high drive_bias vdd vdd sg13_lv_pmos w=20u l=2u ng=4
XPA3 gate_high drive_bias vdd vdd sg13_lv_pmos w=20u l=2u ng=4
XPA4 gate_high drive_bias vdd vdd sg13_lv_pmos w=20u l=2u ng=4
XPA5 gate_high drive_bias vdd vdd sg13_lv_pmos w=20u l=2u ng=4
* 12 um / 1 um at 107 uA: Vgs 0.49 V at gm/Id 8, 45 mV higher at ss
XMG1 gate_high gate_high drive_source vss sg13_lv_nmos w=12u l=1u ng=2
XRS drive_source drive_tap vss rppd w=2u l=2.6u ; 0.36 kohm, a 39 mV lift in the span
XRST drive_tap vss vss rppd w=2u l=9.73u ; 1.6 kohm with XRS lifts the gates 0.21 V, so the tail keeps 0.15 V over Vdsat at ss_hot
XRA gate_high gate_low vss rppd w=2u l=9.85u ; 1.3 kohm sets 1.14 mV steps at typical
XRB gate_low drive_tap vss rppd w=1u l=63.7u ; 16.5 kohm
* A seventh of the lower leg's conductance returns to drive_bias, one PMOS Vsg
* below vdd. The vbn copies' current rises 9% from 1.14 to 1.26 V with their
* drains, and this return cancels that in the drive. It also lifts the drive at
* ss, where stage 1's gm rises.
XRC1 gate_low return1 vss rppd w=1u l=98.2u ; four of 25 kohm
XRC2 return1 return2 vss rppd w=1u l=98.2u
XRC3 return2 return3 vss rppd w=1u l=98.2u
XRC4 return3 return4 vss rppd w=1u l=98.2u
* A transmission gate opens the leg in power-down, where the leg alone drew
* about 11 uA through the drive's mirrors. Both halves are needed because the
* leg sits near 0.6 V: at ss_cold and 1.14 V the NMOS alone was barely on, and
* the source_cm bench's operating point failed there.
XRCS drive_bias pd_n return4 vss sg13_lv_nmos w=10u l=0.13u ng=2
XRCSP drive_bias pd_on return4 vdd sg13_lv_pmos w=10u l=0.13u ng=2

* pair
* Four instances of 80 um / 1 um a side at 148 and 60 uA sit at gm/Id 22. The
* 0.31 mV offset sigma is 0.8% of the 40 mV drive, where 40 um / 0.5 um gave 3%
* of 27 mV.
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
* difference multiplies the mirrors' current error by about 1.7 (148 uA for an
* 88 uA difference), so they run at L = 2 um: four instances of 80 um / 2 um a
* device, which leave the pair 0.18 V at ss_hot, 100 C.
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
XUD1 unit unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
XUD2 unit unit vss vss sg13_lv_nmos w=33.6u l=4u ng=6
* decoupling
* 0.6 pF each keeps reference noise off o1 at the end codes
XCU unit vss cap_cmim w=20u l=20u
XCP pgate vdd cap_cmim w=20u l=20u

* power-down
* On o1 the return sees the header's open top, so a leaking pgate would drive
* its current through RF into the source. In power-down pgate, the drive's
* mirrors and the pair's diodes go to vdd and the unit gate to vss. The long
* first inverter keeps its crowbar current small with pd at 0.3 or 0.7 vdd.
XPDN pd_n pd vss vss sg13_lv_nmos w=0.5u l=2u ng=1
XPDP pd_n pd vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XPBN pd_on pd_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPBP pd_on pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOFFP pgate pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOFFB drive_bias pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOFFL drain_left pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOFFR drain_right pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XOFFU unit pd_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends quoterm_trim_dac

