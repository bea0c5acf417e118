* rdac
.subckt rdac vsw vss out fb vcm s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14

* Every rf piece is nine series copies of the rhigh instance used once in rs, and every rs switch is nine
* copies of the rf switch of its segment, so rf/rs stays 9 with the heads and switches at every corner.
* Closed switches at code 15, slow_cold, vcm 1.5 V: rf 15 x 0.90 kohm = 13.5 kohm (1.5% of 900 kohm, budget
* 18 kohm), rs 15 x 0.10 kohm = 1.5 kohm. Typical gives 15 x 0.68 = 10.2 kohm and 1.13 kohm.

* fixed rf at out
XRF_fixed1 out rf_fixed1 vss rhigh w=1u l=67.53u ; 100 kohm, 1 um wide to halve the mismatch that sets the top-code gain
XRF_fixed2 rf_fixed1 rf_fixed2 vss rhigh w=1u l=67.53u ; copy of rs fixed piece
XRF_fixed3 rf_fixed2 rf_fixed3 vss rhigh w=1u l=67.53u ; copy of rs fixed piece
XRF_fixed4 rf_fixed3 rf_fixed4 vss rhigh w=1u l=67.53u ; copy of rs fixed piece
XRF_fixed5 rf_fixed4 rf_fixed5 vss rhigh w=1u l=67.53u ; copy of rs fixed piece
XRF_fixed6 rf_fixed5 rf_fixed6 vss rhigh w=1u l=67.53u ; copy of rs fixed piece
XRF_fixed7 rf_fixed6 rf_fixed7 vss rhigh w=1u l=67.53u ; copy of rs fixed piece
XRF_fixed8 rf_fixed7 rf_fixed8 vss rhigh w=1u l=67.53u ; copy of rs fixed piece
XRF_fixed9 rf_fixed8 rf_top vss rhigh w=1u l=67.53u ; copy of rs fixed piece

* switched rf, segment 0 at fb
* The switched part sits at fb, so a closed gate sees only the feedback swing and not the output swing.
* Every pmos well and both gates of a switch sit on vsw, the filtered copy of vdd, because a ripple
* on them couples into the Mohm strings and appears at fb as an input.
XRF14_1 rf_top rf14_1 vss rhigh w=0.5u l=5.47u ; 18.0 kohm, one ninth of segment
XRF14_2 rf14_1 rf14_2 vss rhigh w=0.5u l=5.47u ; copy
XRF14_3 rf14_2 rf14_3 vss rhigh w=0.5u l=5.47u ; copy
XRF14_4 rf14_3 rf14_4 vss rhigh w=0.5u l=5.47u ; copy
XRF14_5 rf14_4 rf14_5 vss rhigh w=0.5u l=5.47u ; copy
XRF14_6 rf14_5 rf14_6 vss rhigh w=0.5u l=5.47u ; copy
XRF14_7 rf14_6 rf14_7 vss rhigh w=0.5u l=5.47u ; copy
XRF14_8 rf14_7 rf14_8 vss rhigh w=0.5u l=5.47u ; copy
XRF14_9 rf14_8 rf14 vss rhigh w=0.5u l=5.47u ; copy
XSF14n rf_top s14 rf14 vss sg13_hv_nmos w=5u l=0.5u ; with pmos, 0.9 kohm at 1.5 V slow_cold
XSF14p rf_top sb14 rf14 vsw sg13_hv_pmos w=10u l=0.5u ; twice nmos width

XRF13_1 rf14 rf13_1 vss rhigh w=0.5u l=6.47u ; 21.3 kohm, one ninth of segment
XRF13_2 rf13_1 rf13_2 vss rhigh w=0.5u l=6.47u ; copy
XRF13_3 rf13_2 rf13_3 vss rhigh w=0.5u l=6.47u ; copy
XRF13_4 rf13_3 rf13_4 vss rhigh w=0.5u l=6.47u ; copy
XRF13_5 rf13_4 rf13_5 vss rhigh w=0.5u l=6.47u ; copy
XRF13_6 rf13_5 rf13_6 vss rhigh w=0.5u l=6.47u ; copy
XRF13_7 rf13_6 rf13_7 vss rhigh w=0.5u l=6.47u ; copy
XRF13_8 rf13_7 rf13_8 vss rhigh w=0.5u l=6.47u ; copy
XRF13_9 rf13_8 rf13 vss rhigh w=0.5u l=6.47u ; copy
XSF13n rf14 s13 rf13 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF13p rf14 sb13 rf13 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF12_1 rf13 rf12_1 vss rhigh w=0.5u l=7.65u ; 25.1 kohm, one ninth of segment
XRF12_2 rf12_1 rf12_2 vss rhigh w=0.5u l=7.65u ; copy
XRF12_3 rf12_2 rf12_3 vss rhigh w=0.5u l=7.65u ; copy
XRF12_4 rf12_3 rf12_4 vss rhigh w=0.5u l=7.65u ; copy
XRF12_5 rf12_4 rf12_5 vss rhigh w=0.5u l=7.65u ; copy
XRF12_6 rf12_5 rf12_6 vss rhigh w=0.5u l=7.65u ; copy
XRF12_7 rf12_6 rf12_7 vss rhigh w=0.5u l=7.65u ; copy
XRF12_8 rf12_7 rf12_8 vss rhigh w=0.5u l=7.65u ; copy
XRF12_9 rf12_8 rf12 vss rhigh w=0.5u l=7.65u ; copy
XSF12n rf13 s12 rf12 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF12p rf13 sb12 rf12 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF11_1 rf12 rf11_1 vss rhigh w=0.5u l=9.05u ; 29.6 kohm, one ninth of segment
XRF11_2 rf11_1 rf11_2 vss rhigh w=0.5u l=9.05u ; copy
XRF11_3 rf11_2 rf11_3 vss rhigh w=0.5u l=9.05u ; copy
XRF11_4 rf11_3 rf11_4 vss rhigh w=0.5u l=9.05u ; copy
XRF11_5 rf11_4 rf11_5 vss rhigh w=0.5u l=9.05u ; copy
XRF11_6 rf11_5 rf11_6 vss rhigh w=0.5u l=9.05u ; copy
XRF11_7 rf11_6 rf11_7 vss rhigh w=0.5u l=9.05u ; copy
XRF11_8 rf11_7 rf11_8 vss rhigh w=0.5u l=9.05u ; copy
XRF11_9 rf11_8 rf11 vss rhigh w=0.5u l=9.05u ; copy
XSF11n rf12 s11 rf11 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF11p rf12 sb11 rf11 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF10_1 rf11 rf10_1 vss rhigh w=0.5u l=10.70u ; 35.0 kohm, one ninth of segment
XRF10_2 rf10_1 rf10_2 vss rhigh w=0.5u l=10.70u ; copy
XRF10_3 rf10_2 rf10_3 vss rhigh w=0.5u l=10.70u ; copy
XRF10_4 rf10_3 rf10_4 vss rhigh w=0.5u l=10.70u ; copy
XRF10_5 rf10_4 rf10_5 vss rhigh w=0.5u l=10.70u ; copy
XRF10_6 rf10_5 rf10_6 vss rhigh w=0.5u l=10.70u ; copy
XRF10_7 rf10_6 rf10_7 vss rhigh w=0.5u l=10.70u ; copy
XRF10_8 rf10_7 rf10_8 vss rhigh w=0.5u l=10.70u ; copy
XRF10_9 rf10_8 rf10 vss rhigh w=0.5u l=10.70u ; copy
XSF10n rf11 s10 rf10 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF10p rf11 sb10 rf10 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF9_1 rf10 rf9_1 vss rhigh w=0.5u l=12.64u ; 41.2 kohm, one ninth of segment
XRF9_2 rf9_1 rf9_2 vss rhigh w=0.5u l=12.64u ; copy
XRF9_3 rf9_2 rf9_3 vss rhigh w=0.5u l=12.64u ; copy
XRF9_4 rf9_3 rf9_4 vss rhigh w=0.5u l=12.64u ; copy
XRF9_5 rf9_4 rf9_5 vss rhigh w=0.5u l=12.64u ; copy
XRF9_6 rf9_5 rf9_6 vss rhigh w=0.5u l=12.64u ; copy
XRF9_7 rf9_6 rf9_7 vss rhigh w=0.5u l=12.64u ; copy
XRF9_8 rf9_7 rf9_8 vss rhigh w=0.5u l=12.64u ; copy
XRF9_9 rf9_8 rf9 vss rhigh w=0.5u l=12.64u ; copy
XSF9n rf10 s9 rf9 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF9p rf10 sb9 rf9 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF8_1 rf9 rf8_1 vss rhigh w=0.5u l=14.94u ; 48.7 kohm, one ninth of segment
XRF8_2 rf8_1 rf8_2 vss rhigh w=0.5u l=14.94u ; copy
XRF8_3 rf8_2 rf8_3 vss rhigh w=0.5u l=14.94u ; copy
XRF8_4 rf8_3 rf8_4 vss rhigh w=0.5u l=14.94u ; copy
XRF8_5 rf8_4 rf8_5 vss rhigh w=0.5u l=14.94u ; copy
XRF8_6 rf8_5 rf8_6 vss rhigh w=0.5u l=14.94u ; copy
XRF8_7 rf8_6 rf8_7 vss rhigh w=0.5u l=14.94u ; copy
XRF8_8 rf8_7 rf8_8 vss rhigh w=0.5u l=14.94u ; copy
XRF8_9 rf8_8 rf8 vss rhigh w=0.5u l=14.94u ; copy
XSF8n rf9 s8 rf8 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF8p rf9 sb8 rf8 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF7_1 rf8 rf7_1 vss rhigh w=0.5u l=17.64u ; 57.5 kohm, one ninth of segment
XRF7_2 rf7_1 rf7_2 vss rhigh w=0.5u l=17.64u ; copy
XRF7_3 rf7_2 rf7_3 vss rhigh w=0.5u l=17.64u ; copy
XRF7_4 rf7_3 rf7_4 vss rhigh w=0.5u l=17.64u ; copy
XRF7_5 rf7_4 rf7_5 vss rhigh w=0.5u l=17.64u ; copy
XRF7_6 rf7_5 rf7_6 vss rhigh w=0.5u l=17.64u ; copy
XRF7_7 rf7_6 rf7_7 vss rhigh w=0.5u l=17.64u ; copy
XRF7_8 rf7_7 rf7_8 vss rhigh w=0.5u l=17.64u ; copy
XRF7_9 rf7_8 rf7 vss rhigh w=0.5u l=17.64u ; copy
XSF7n rf8 s7 rf7 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF7p rf8 sb7 rf7 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF6_1 rf7 rf6_1 vss rhigh w=0.5u l=20.84u ; 67.8 kohm, one ninth of segment
XRF6_2 rf6_1 rf6_2 vss rhigh w=0.5u l=20.84u ; copy
XRF6_3 rf6_2 rf6_3 vss rhigh w=0.5u l=20.84u ; copy
XRF6_4 rf6_3 rf6_4 vss rhigh w=0.5u l=20.84u ; copy
XRF6_5 rf6_4 rf6_5 vss rhigh w=0.5u l=20.84u ; copy
XRF6_6 rf6_5 rf6_6 vss rhigh w=0.5u l=20.84u ; copy
XRF6_7 rf6_6 rf6_7 vss rhigh w=0.5u l=20.84u ; copy
XRF6_8 rf6_7 rf6_8 vss rhigh w=0.5u l=20.84u ; copy
XRF6_9 rf6_8 rf6 vss rhigh w=0.5u l=20.84u ; copy
XSF6n rf7 s6 rf6 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF6p rf7 sb6 rf6 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF5_1 rf6 rf5_1 vss rhigh w=0.5u l=24.61u ; 80.0 kohm, one ninth of segment
XRF5_2 rf5_1 rf5_2 vss rhigh w=0.5u l=24.61u ; copy
XRF5_3 rf5_2 rf5_3 vss rhigh w=0.5u l=24.61u ; copy
XRF5_4 rf5_3 rf5_4 vss rhigh w=0.5u l=24.61u ; copy
XRF5_5 rf5_4 rf5_5 vss rhigh w=0.5u l=24.61u ; copy
XRF5_6 rf5_5 rf5_6 vss rhigh w=0.5u l=24.61u ; copy
XRF5_7 rf5_6 rf5_7 vss rhigh w=0.5u l=24.61u ; copy
XRF5_8 rf5_7 rf5_8 vss rhigh w=0.5u l=24.61u ; copy
XRF5_9 rf5_8 rf5 vss rhigh w=0.5u l=24.61u ; copy
XSF5n rf6 s5 rf5 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF5p rf6 sb5 rf5 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF4_1 rf5 rf4_1 vss rhigh w=0.5u l=29.07u ; 94.4 kohm, one ninth of segment
XRF4_2 rf4_1 rf4_2 vss rhigh w=0.5u l=29.07u ; copy
XRF4_3 rf4_2 rf4_3 vss rhigh w=0.5u l=29.07u ; copy
XRF4_4 rf4_3 rf4_4 vss rhigh w=0.5u l=29.07u ; copy
XRF4_5 rf4_4 rf4_5 vss rhigh w=0.5u l=29.07u ; copy
XRF4_6 rf4_5 rf4_6 vss rhigh w=0.5u l=29.07u ; copy
XRF4_7 rf4_6 rf4_7 vss rhigh w=0.5u l=29.07u ; copy
XRF4_8 rf4_7 rf4_8 vss rhigh w=0.5u l=29.07u ; copy
XRF4_9 rf4_8 rf4 vss rhigh w=0.5u l=29.07u ; copy
XSF4n rf5 s4 rf4 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF4p rf5 sb4 rf4 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF3_1 rf4 rf3_1 vss rhigh w=0.5u l=34.32u ; 111.5 kohm, one ninth of segment
XRF3_2 rf3_1 rf3_2 vss rhigh w=0.5u l=34.32u ; copy
XRF3_3 rf3_2 rf3_3 vss rhigh w=0.5u l=34.32u ; copy
XRF3_4 rf3_3 rf3_4 vss rhigh w=0.5u l=34.32u ; copy
XRF3_5 rf3_4 rf3_5 vss rhigh w=0.5u l=34.32u ; copy
XRF3_6 rf3_5 rf3_6 vss rhigh w=0.5u l=34.32u ; copy
XRF3_7 rf3_6 rf3_7 vss rhigh w=0.5u l=34.32u ; copy
XRF3_8 rf3_7 rf3_8 vss rhigh w=0.5u l=34.32u ; copy
XRF3_9 rf3_8 rf3 vss rhigh w=0.5u l=34.32u ; copy
XSF3n rf4 s3 rf3 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF3p rf4 sb3 rf3 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF2_1 rf3 rf2_1 vss rhigh w=0.5u l=40.52u ; 131.5 kohm, one ninth of segment
XRF2_2 rf2_1 rf2_2 vss rhigh w=0.5u l=40.52u ; copy
XRF2_3 rf2_2 rf2_3 vss rhigh w=0.5u l=40.52u ; copy
XRF2_4 rf2_3 rf2_4 vss rhigh w=0.5u l=40.52u ; copy
XRF2_5 rf2_4 rf2_5 vss rhigh w=0.5u l=40.52u ; copy
XRF2_6 rf2_5 rf2_6 vss rhigh w=0.5u l=40.52u ; copy
XRF2_7 rf2_6 rf2_7 vss rhigh w=0.5u l=40.52u ; copy
XRF2_8 rf2_7 rf2_8 vss rhigh w=0.5u l=40.52u ; copy
XRF2_9 rf2_8 rf2 vss rhigh w=0.5u l=40.52u ; copy
XSF2n rf3 s2 rf2 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF2p rf3 sb2 rf2 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF1_1 rf2 rf1_1 vss rhigh w=0.5u l=47.84u ; 155.2 kohm, one ninth of segment
XRF1_2 rf1_1 rf1_2 vss rhigh w=0.5u l=47.84u ; copy
XRF1_3 rf1_2 rf1_3 vss rhigh w=0.5u l=47.84u ; copy
XRF1_4 rf1_3 rf1_4 vss rhigh w=0.5u l=47.84u ; copy
XRF1_5 rf1_4 rf1_5 vss rhigh w=0.5u l=47.84u ; copy
XRF1_6 rf1_5 rf1_6 vss rhigh w=0.5u l=47.84u ; copy
XRF1_7 rf1_6 rf1_7 vss rhigh w=0.5u l=47.84u ; copy
XRF1_8 rf1_7 rf1_8 vss rhigh w=0.5u l=47.84u ; copy
XRF1_9 rf1_8 rf1 vss rhigh w=0.5u l=47.84u ; copy
XSF1n rf2 s1 rf1 vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF1p rf2 sb1 rf1 vsw sg13_hv_pmos w=10u l=0.5u ; same switch

XRF0_1 rf1 rf0_1 vss rhigh w=0.5u l=56.48u ; 183.2 kohm, one ninth of segment
XRF0_2 rf0_1 rf0_2 vss rhigh w=0.5u l=56.48u ; copy
XRF0_3 rf0_2 rf0_3 vss rhigh w=0.5u l=56.48u ; copy
XRF0_4 rf0_3 rf0_4 vss rhigh w=0.5u l=56.48u ; copy
XRF0_5 rf0_4 rf0_5 vss rhigh w=0.5u l=56.48u ; copy
XRF0_6 rf0_5 rf0_6 vss rhigh w=0.5u l=56.48u ; copy
XRF0_7 rf0_6 rf0_7 vss rhigh w=0.5u l=56.48u ; copy
XRF0_8 rf0_7 rf0_8 vss rhigh w=0.5u l=56.48u ; copy
XRF0_9 rf0_8 fb vss rhigh w=0.5u l=56.48u ; copy
XSF0n rf1 s0 fb vss sg13_hv_nmos w=5u l=0.5u ; same switch
XSF0p rf1 sb0 fb vsw sg13_hv_pmos w=10u l=0.5u ; same switch

* switched rs, segment 0 at fb
XRS0 fb rs1 vss rhigh w=0.5u l=56.48u ; 183.2 kohm unit of segment 0
XSS0n fb s0 rs1 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS0p fb sb0 rs1 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS1 rs1 rs2 vss rhigh w=0.5u l=47.84u ; 155.2 kohm unit of segment 1
XSS1n rs1 s1 rs2 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS1p rs1 sb1 rs2 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS2 rs2 rs3 vss rhigh w=0.5u l=40.52u ; 131.5 kohm unit of segment 2
XSS2n rs2 s2 rs3 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS2p rs2 sb2 rs3 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS3 rs3 rs4 vss rhigh w=0.5u l=34.32u ; 111.5 kohm unit of segment 3
XSS3n rs3 s3 rs4 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS3p rs3 sb3 rs4 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS4 rs4 rs5 vss rhigh w=0.5u l=29.07u ; 94.4 kohm unit of segment 4
XSS4n rs4 s4 rs5 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS4p rs4 sb4 rs5 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS5 rs5 rs6 vss rhigh w=0.5u l=24.61u ; 80.0 kohm unit of segment 5
XSS5n rs5 s5 rs6 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS5p rs5 sb5 rs6 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS6 rs6 rs7 vss rhigh w=0.5u l=20.84u ; 67.8 kohm unit of segment 6
XSS6n rs6 s6 rs7 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS6p rs6 sb6 rs7 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS7 rs7 rs8 vss rhigh w=0.5u l=17.64u ; 57.5 kohm unit of segment 7
XSS7n rs7 s7 rs8 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS7p rs7 sb7 rs8 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS8 rs8 rs9 vss rhigh w=0.5u l=14.94u ; 48.7 kohm unit of segment 8
XSS8n rs8 s8 rs9 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS8p rs8 sb8 rs9 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS9 rs9 rs10 vss rhigh w=0.5u l=12.64u ; 41.2 kohm unit of segment 9
XSS9n rs9 s9 rs10 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS9p rs9 sb9 rs10 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS10 rs10 rs11 vss rhigh w=0.5u l=10.70u ; 35.0 kohm unit of segment 10
XSS10n rs10 s10 rs11 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS10p rs10 sb10 rs11 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS11 rs11 rs12 vss rhigh w=0.5u l=9.05u ; 29.6 kohm unit of segment 11
XSS11n rs11 s11 rs12 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS11p rs11 sb11 rs12 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS12 rs12 rs13 vss rhigh w=0.5u l=7.65u ; 25.1 kohm unit of segment 12
XSS12n rs12 s12 rs13 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS12p rs12 sb12 rs13 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS13 rs13 rs14 vss rhigh w=0.5u l=6.47u ; 21.3 kohm unit of segment 13
XSS13n rs13 s13 rs14 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS13p rs13 sb13 rs14 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

XRS14 rs14 rs15 vss rhigh w=0.5u l=5.47u ; 18.0 kohm unit of segment 14
XSS14n rs14 s14 rs15 vss sg13_hv_nmos w=5u l=0.5u m=9 ; nine rf switches
XSS14p rs14 sb14 rs15 vsw sg13_hv_pmos w=10u l=0.5u m=9 ; nine rf switches

* fixed rs at vcm
XRS_fixed rs15 vcm vss rhigh w=1u l=67.53u ; 100 kohm, as each rf fixed piece

* cf across rf
XCF1 fb out cap_cmim w=60.5u l=60.5u ; 5.5 pF, eight make 44 pF, each under the 5625 um2 limit of one mim
XCF2 fb out cap_cmim w=60.5u l=60.5u ; 5.5 pF
XCF3 fb out cap_cmim w=60.5u l=60.5u ; 5.5 pF
XCF4 fb out cap_cmim w=60.5u l=60.5u ; 5.5 pF
XCF5 fb out cap_cmim w=60.5u l=60.5u ; 5.5 pF
XCF6 fb out cap_cmim w=60.5u l=60.5u ; 5.5 pF
XCF7 fb out cap_cmim w=60.5u l=60.5u ; 5.5 pF
XCF8 fb out cap_cmim w=60.5u l=60.5u ; 5.5 pF

* wire loads
XCwire_fb fb vss cparasitic c=60f
XCwire_out out vss cparasitic c=40f
XCwire_vcm vcm vss cparasitic c=40f
.ends rdac
