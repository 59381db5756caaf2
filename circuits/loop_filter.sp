.subckt loop_filter vcp vss
xr1 vcp z vss rppd w=2u l=7.82u  ; 1.04k, same rppd as the pump's current reference

* C1, 509 pF in 76 plates. The PFD and pump give three to six times Icp of charge gain within
* 10 ps of lock over the corners, and the oscillator's control path adds its lag, so R is
* 0.85 of the earlier 1.2k and both capacitors 1/0.85 of theirs: the same zero and pole, and
* slow's highest bandwidth under 4 MHz.
xc1_1 z vss cap_cmim w=66.7u l=66.7u  ; 6.7 pF each at 1.5 fF/um2
xc1_2 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_3 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_4 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_5 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_6 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_7 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_8 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_9 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_10 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_11 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_12 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_13 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_14 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_15 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_16 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_17 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_18 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_19 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_20 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_21 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_22 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_23 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_24 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_25 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_26 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_27 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_28 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_29 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_30 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_31 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_32 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_33 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_34 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_35 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_36 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_37 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_38 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_39 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_40 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_41 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_42 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_43 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_44 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_45 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_46 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_47 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_48 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_49 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_50 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_51 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_52 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_53 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_54 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_55 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_56 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_57 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_58 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_59 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_60 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_61 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_62 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_63 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_64 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_65 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_66 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_67 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_68 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_69 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_70 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_71 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_72 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_73 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_74 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_75 z vss cap_cmim w=66.7u l=66.7u  ; one of 76
xc1_76 z vss cap_cmim w=66.7u l=66.7u  ; one of 76

* C2, 18.4 pF
xc2a vcp vss cap_cmim w=78.2u l=78.2u  ; 9.2 pF
xc2b vcp vss cap_cmim w=78.2u l=78.2u  ; 9.2 pF

* WIRE LOADS
cw1 vcp vss 40f  ; the larger plates' route
cw2 z vss 230f  ; route along 76 plates
.ends loop_filter
