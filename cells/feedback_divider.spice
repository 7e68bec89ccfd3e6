* Trimmed feedback divider with 16 graded taps, a tap tree and level shifters
.subckt feedback_divider VSNS VSS VFB VIN VOUT TRIM0 TRIM1 TRIM2 TRIM3 PGS

* String above the taps
* The string is 1.2 Mohm in about 3,400 um2 of rhigh, 2 um wide, for 0.3 % of ratio mismatch
* at 3 sigma. A 2 um instance simulates as 80 ohm + 708.3 ohm/um x l at tt, the 80 ohm being
* the model's heads and contacts, and every length here was sized with it.
XRT0 VSNS top1 VSS rhigh w=2u l=95.77u  $ 67.9 kohm each, ten pieces under 100 um
XRT1 top1 top2 VSS rhigh w=2u l=95.77u
XRT2 top2 top3 VSS rhigh w=2u l=95.77u
XRT3 top3 top4 VSS rhigh w=2u l=95.77u
XRT4 top4 top5 VSS rhigh w=2u l=95.77u
XRT5 top5 top6 VSS rhigh w=2u l=95.77u
XRT6 top6 top7 VSS rhigh w=2u l=95.77u
XRT7 top7 top8 VSS rhigh w=2u l=95.77u
XRT8 top8 top9 VSS rhigh w=2u l=95.77u
XRT9 top9 PGS VSS rhigh w=2u l=71.38u
XRT9L PGS tap_m8 VSS rhigh w=2u l=24.28u

* Tap segments
* Graded for equal output steps of 0.5 %, so a segment shrinks as the code rises.
XRSM7 tap_m8 tap_m7 VSS rhigh w=2u l=3.70u  $ 2.70 kohm, 6.0 mV of VOUT per step
XRSM6 tap_m7 tap_m6 VSS rhigh w=2u l=3.66u
XRSM5 tap_m6 tap_m5 VSS rhigh w=2u l=3.62u
XRSM4 tap_m5 tap_m4 VSS rhigh w=2u l=3.58u
XRSM3 tap_m4 tap_m3 VSS rhigh w=2u l=3.54u
XRSM2 tap_m3 tap_m2 VSS rhigh w=2u l=3.51u
XRSM1 tap_m2 tap_m1 VSS rhigh w=2u l=3.47u
XRSP0 tap_m1 tap_0 VSS rhigh w=2u l=3.43u
XRSP1 tap_0 tap_p1 VSS rhigh w=2u l=3.40u
XRSP2 tap_p1 tap_p2 VSS rhigh w=2u l=3.36u
XRSP3 tap_p2 tap_p3 VSS rhigh w=2u l=3.33u
XRSP4 tap_p3 tap_p4 VSS rhigh w=2u l=3.30u
XRSP5 tap_p4 tap_p5 VSS rhigh w=2u l=3.26u
XRSP6 tap_p5 tap_p6 VSS rhigh w=2u l=3.23u
XRSP7 tap_p6 tap_p7 VSS rhigh w=2u l=3.20u  $ 2.35 kohm

* Speed-up divider
* The string carries about 0.4 pF of its own to the substrate, which alone would put the
* tap's -3 dB point near 1.7 MHz with 33 degrees of lag at 1 MHz. These capacitors take over
* above a few hundred kHz, and both bottom plates sit on low-impedance nodes. XCB is sized
* from start-up runs rather than from the ratio: at 0.88 pF the tap lagged VOUT by about 10 %
* on a fast rise, and with the input pair's larger gates the start-up peak reached 1.355 V.
XCT tap_0 VSNS cap_cmim w=22.5u l=22.5u  $ 0.76 pF
XCB tap_0 VSS cap_cmim w=20.5u l=20.5u  $ 0.64 pF, so the tap tracks VOUT on a fast rise

* String below the taps
XRB0 tap_p7 bot1 VSS rhigh w=2u l=85.14u  $ 60.4 kohm each, eight pieces
XRB1 bot1 bot2 VSS rhigh w=2u l=85.14u
XRB2 bot2 bot3 VSS rhigh w=2u l=85.14u
XRB3 bot3 bot4 VSS rhigh w=2u l=85.14u
XRB4 bot4 bot5 VSS rhigh w=2u l=85.14u
XRB5 bot5 bot6 VSS rhigh w=2u l=85.14u
XRB6 bot6 bot7 VSS rhigh w=2u l=85.14u
XRB7 bot7 VSS VSS rhigh w=2u l=85.14u

* Tap tree
* TRIM3..TRIM0 read as an unsigned index u select tap c = u for u < 8 and c = u - 16 above.
* Every tree node always follows some tap, so no node floats whatever the code.
* First level, TRIM0
XMA0L tap_0 bit0_n sel0_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ 1.7 kohm on at tt, 7.4 kohm at slow, fA off
XMA0H tap_p1 bit0 sel0_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA1L tap_p2 bit0_n sel0_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA1H tap_p3 bit0 sel0_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA2L tap_p4 bit0_n sel0_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA2H tap_p5 bit0 sel0_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA3L tap_p6 bit0_n sel0_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA3H tap_p7 bit0 sel0_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA4L tap_m8 bit0_n sel0_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA4H tap_m7 bit0 sel0_4 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA5L tap_m6 bit0_n sel0_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA5H tap_m5 bit0 sel0_5 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA6L tap_m4 bit0_n sel0_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA6H tap_m3 bit0 sel0_6 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA7L tap_m2 bit0_n sel0_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMA7H tap_m1 bit0 sel0_7 VSS sg13_hv_nmos w=1u l=0.45u ng=1
* Second level, TRIM1
XMB0L sel0_0 bit1_n sel1_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB0H sel0_1 bit1 sel1_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB1L sel0_2 bit1_n sel1_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB1H sel0_3 bit1 sel1_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB2L sel0_4 bit1_n sel1_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB2H sel0_5 bit1 sel1_2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB3L sel0_6 bit1_n sel1_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB3H sel0_7 bit1 sel1_3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
* Third level, TRIM2
XMC0L sel1_0 bit2_n sel2_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMC0H sel1_1 bit2 sel2_0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMC1L sel1_2 bit2_n sel2_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMC1H sel1_3 bit2 sel2_1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
* Last level, TRIM3
XMDL sel2_0 bit3_n VFB VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMDH sel2_1 bit3 VFB VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Level shifters
* power-up preset
* Each latch would otherwise resolve mid-ramp, once VOUT is near 0.65 V, and
* move VFB by up to 0.8 V in a few ns. A small coupling from VIN to bitK_n
* makes every latch come up at 0, the state the pins hold while the rail is
* down, so code 0 needs no flip at all. It draws nothing once VIN is steady.
XCP0 VIN bit0_n cap_cmim w=6u l=6u  $ about 54 fF against about 20 fF of switch gates
XCP1 VIN bit1_n cap_cmim w=6u l=6u
XCP2 VIN bit2_n cap_cmim w=6u l=6u
XCP3 VIN bit3_n cap_cmim w=6u l=6u

XMI0P trim0_n TRIM0 VOUT VOUT sg13_hv_pmos w=0.5u l=0.45u ng=1  $ complement in the 1.2 V domain
XMI0N trim0_n TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XML0P bit0_n bit0 VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1  $ long and narrow to lose the fight
XMR0P bit0 bit0_n VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1
XML0N bit0_n TRIM0 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ still flips at 0.8 V of gate, sf, -20 C, 3.3 V
XMR0N bit0 trim0_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

XMI1P trim1_n TRIM1 VOUT VOUT sg13_hv_pmos w=0.5u l=0.45u ng=1
XMI1N trim1_n TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XML1P bit1_n bit1 VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1
XMR1P bit1 bit1_n VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1
XML1N bit1_n TRIM1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMR1N bit1 trim1_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

XMI2P trim2_n TRIM2 VOUT VOUT sg13_hv_pmos w=0.5u l=0.45u ng=1
XMI2N trim2_n TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XML2P bit2_n bit2 VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1
XMR2P bit2 bit2_n VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1
XML2N bit2_n TRIM2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMR2N bit2 trim2_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

XMI3P trim3_n TRIM3 VOUT VOUT sg13_hv_pmos w=0.5u l=0.45u ng=1
XMI3N trim3_n TRIM3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XML3P bit3_n bit3 VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1
XMR3P bit3 bit3_n VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1
XML3N bit3_n TRIM3 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMR3N bit3 trim3_n VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

.ends feedback_divider
