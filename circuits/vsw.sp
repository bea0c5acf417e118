* vsw
.subckt vsw vdd vss vsw

* Sized at fast_hot, where rhigh falls to 0.655 of typical: 12.2 Mohm and 135 pF give RC 1.65 ms
* (pole 96 Hz, 20 dB at 1 kHz), 49 mV of drop for 4 nA of leakage and 111 mV of droop for the
* 15 pC that a code step of 15 to 0 draws. Typical is 18.7 Mohm and 136 pF.

* rhigh string from vdd
XR1 vdd r1 vss rhigh w=0.5u l=96u ; 311 kohm a unit, 60 in series
XR2 r1 r2 vss rhigh w=0.5u l=96u ; copy
XR3 r2 r3 vss rhigh w=0.5u l=96u ; copy
XR4 r3 r4 vss rhigh w=0.5u l=96u ; copy
XR5 r4 r5 vss rhigh w=0.5u l=96u ; copy
XR6 r5 r6 vss rhigh w=0.5u l=96u ; copy
XR7 r6 r7 vss rhigh w=0.5u l=96u ; copy
XR8 r7 r8 vss rhigh w=0.5u l=96u ; copy
XR9 r8 r9 vss rhigh w=0.5u l=96u ; copy
XR10 r9 r10 vss rhigh w=0.5u l=96u ; copy
XR11 r10 r11 vss rhigh w=0.5u l=96u ; copy
XR12 r11 r12 vss rhigh w=0.5u l=96u ; copy
XR13 r12 r13 vss rhigh w=0.5u l=96u ; copy
XR14 r13 r14 vss rhigh w=0.5u l=96u ; copy
XR15 r14 r15 vss rhigh w=0.5u l=96u ; copy
XR16 r15 r16 vss rhigh w=0.5u l=96u ; copy
XR17 r16 r17 vss rhigh w=0.5u l=96u ; copy
XR18 r17 r18 vss rhigh w=0.5u l=96u ; copy
XR19 r18 r19 vss rhigh w=0.5u l=96u ; copy
XR20 r19 r20 vss rhigh w=0.5u l=96u ; copy
XR21 r20 r21 vss rhigh w=0.5u l=96u ; copy
XR22 r21 r22 vss rhigh w=0.5u l=96u ; copy
XR23 r22 r23 vss rhigh w=0.5u l=96u ; copy
XR24 r23 r24 vss rhigh w=0.5u l=96u ; copy
XR25 r24 r25 vss rhigh w=0.5u l=96u ; copy
XR26 r25 r26 vss rhigh w=0.5u l=96u ; copy
XR27 r26 r27 vss rhigh w=0.5u l=96u ; copy
XR28 r27 r28 vss rhigh w=0.5u l=96u ; copy
XR29 r28 r29 vss rhigh w=0.5u l=96u ; copy
XR30 r29 r30 vss rhigh w=0.5u l=96u ; copy
XR31 r30 r31 vss rhigh w=0.5u l=96u ; copy
XR32 r31 r32 vss rhigh w=0.5u l=96u ; copy
XR33 r32 r33 vss rhigh w=0.5u l=96u ; copy
XR34 r33 r34 vss rhigh w=0.5u l=96u ; copy
XR35 r34 r35 vss rhigh w=0.5u l=96u ; copy
XR36 r35 r36 vss rhigh w=0.5u l=96u ; copy
XR37 r36 r37 vss rhigh w=0.5u l=96u ; copy
XR38 r37 r38 vss rhigh w=0.5u l=96u ; copy
XR39 r38 r39 vss rhigh w=0.5u l=96u ; copy
XR40 r39 r40 vss rhigh w=0.5u l=96u ; copy
XR41 r40 r41 vss rhigh w=0.5u l=96u ; copy
XR42 r41 r42 vss rhigh w=0.5u l=96u ; copy
XR43 r42 r43 vss rhigh w=0.5u l=96u ; copy
XR44 r43 r44 vss rhigh w=0.5u l=96u ; copy
XR45 r44 r45 vss rhigh w=0.5u l=96u ; copy
XR46 r45 r46 vss rhigh w=0.5u l=96u ; copy
XR47 r46 r47 vss rhigh w=0.5u l=96u ; copy
XR48 r47 r48 vss rhigh w=0.5u l=96u ; copy
XR49 r48 r49 vss rhigh w=0.5u l=96u ; copy
XR50 r49 r50 vss rhigh w=0.5u l=96u ; copy
XR51 r50 r51 vss rhigh w=0.5u l=96u ; copy
XR52 r51 r52 vss rhigh w=0.5u l=96u ; copy
XR53 r52 r53 vss rhigh w=0.5u l=96u ; copy
XR54 r53 r54 vss rhigh w=0.5u l=96u ; copy
XR55 r54 r55 vss rhigh w=0.5u l=96u ; copy
XR56 r55 r56 vss rhigh w=0.5u l=96u ; copy
XR57 r56 r57 vss rhigh w=0.5u l=96u ; copy
XR58 r57 r58 vss rhigh w=0.5u l=96u ; copy
XR59 r58 r59 vss rhigh w=0.5u l=96u ; copy
XR60 r59 vsw vss rhigh w=0.5u l=96u ; copy

* gate capacitors to vss
* Held in strong inversion by vsw, so each gives its full 4.4 fF/um2 of oxide.
XC1 vss vsw vss vss sg13_hv_nmos w=170u l=10u ng=10 ; 7.5 pF, 12 make 90 pF
XC2 vss vsw vss vss sg13_hv_nmos w=170u l=10u ng=10 ; copy
XC3 vss vsw vss vss sg13_hv_nmos w=170u l=10u ng=10 ; copy
XC4 vss vsw vss vss sg13_hv_nmos w=170u l=10u ng=10 ; copy
XC5 vss vsw vss vss sg13_hv_nmos w=170u l=10u ng=10 ; copy
XC6 vss vsw vss vss sg13_hv_nmos w=170u l=10u ng=10 ; copy
XC7 vss vsw vss vss sg13_hv_nmos w=170u l=10u ng=10 ; copy
XC8 vss vsw vss vss sg13_hv_nmos w=170u l=10u ng=10 ; copy
XC9 vss vsw vss vss sg13_hv_nmos w=170u l=10u ng=10 ; copy
XC10 vss vsw vss vss sg13_hv_nmos w=170u l=10u ng=10 ; copy
XC11 vss vsw vss vss sg13_hv_nmos w=170u l=10u ng=10 ; copy
XC12 vss vsw vss vss sg13_hv_nmos w=170u l=10u ng=10 ; copy

* mim above the gates and the string
XCM1 vsw vss cap_cmim w=68.5u l=74.5u ; 7.7 pF, under the 5625 um2 limit of one mim
XCM2 vsw vss cap_cmim w=68.5u l=74.5u ; copy
XCM3 vsw vss cap_cmim w=68.5u l=74.5u ; copy
XCM4 vsw vss cap_cmim w=68.5u l=74.5u ; copy
XCM5 vsw vss cap_cmim w=68.5u l=74.5u ; copy
XCM6 vsw vss cap_cmim w=68.5u l=74.5u ; copy

.ends vsw
