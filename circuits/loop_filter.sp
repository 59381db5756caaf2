.subckt loop_filter vcp vss
xr1 vcp z vss rppd w=2u l=22.17u  ; 2.90k, same rppd as the pump's current reference

* C1, 200 pF in 30 plates. The PFD and pump's charge gain near lock is 1.36 to 1.41 times
* their gain beyond 150 ps over the corners, so R alone sets a bandwidth of 1.7 to 2.9 MHz
* over every band, N and corner, more than 10% inside 1 and 4 MHz. C1 and C2 at 45 to 1 put
* the zero and pole for 67 degrees with the oscillator's control path and the reference
* sampling delay.
xc1_1 z vss cap_cmim w=66.7u l=66.7u  ; 6.7 pF each at 1.5 fF/um2
xc1_2 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_3 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_4 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_5 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_6 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_7 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_8 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_9 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_10 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_11 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_12 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_13 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_14 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_15 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_16 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_17 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_18 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_19 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_20 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_21 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_22 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_23 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_24 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_25 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_26 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_27 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_28 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_29 z vss cap_cmim w=66.7u l=66.7u  ; one of 30
xc1_30 z vss cap_cmim w=66.7u l=66.7u  ; one of 30

* C2, 4.4 pF; the oscillator's 0.87 pF lead on vcp adds to it
xc2 vcp vss cap_cmim w=54.2u l=54.2u  ; 4.4 pF

* WIRE LOADS
cw1 vcp vss 20f  ; the C2 plate's route
cw2 z vss 90f  ; route along 30 plates
.ends loop_filter
