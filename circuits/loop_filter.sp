.subckt loop_filter vcp vss
xr1 vcp z vss rppd w=2u l=15.4u  ; 2k, same rppd as the pump's current reference

* C1, 240 pF in 36 plates. R a third and C1, C2 three times the first plan's, because the
* PFD and pump give about three times Icp of charge gain within 10 ps of lock.
xc1_1 z vss cap_cmim w=66.7u l=66.7u  ; 6.7 pF each at 1.5 fF/um2
xc1_2 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_3 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_4 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_5 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_6 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_7 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_8 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_9 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_10 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_11 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_12 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_13 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_14 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_15 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_16 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_17 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_18 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_19 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_20 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_21 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_22 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_23 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_24 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_25 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_26 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_27 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_28 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_29 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_30 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_31 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_32 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_33 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_34 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_35 z vss cap_cmim w=66.7u l=66.7u  ; one of 36
xc1_36 z vss cap_cmim w=66.7u l=66.7u  ; one of 36

* C2
xc2 vcp vss cap_cmim w=89.4u l=89.4u  ; 12 pF

* WIRE LOADS
cw1 vcp vss 40f  ; the larger plates' route
cw2 z vss 120f
.ends loop_filter
