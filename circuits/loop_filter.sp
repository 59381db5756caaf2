.subckt loop_filter vcp vss
xr1 vcp z vss rppd w=2u l=46.2u  ; 6k, same rppd as the pump's current reference

* C1, 80 pF in twelve plates
xc1a z vss cap_cmim w=66.7u l=66.7u  ; 6.7 pF each at 1.5 fF/um2
xc1b z vss cap_cmim w=66.7u l=66.7u  ; one twelfth of C1
xc1c z vss cap_cmim w=66.7u l=66.7u  ; one twelfth of C1
xc1d z vss cap_cmim w=66.7u l=66.7u  ; one twelfth of C1
xc1e z vss cap_cmim w=66.7u l=66.7u  ; one twelfth of C1
xc1f z vss cap_cmim w=66.7u l=66.7u  ; one twelfth of C1
xc1g z vss cap_cmim w=66.7u l=66.7u  ; one twelfth of C1
xc1h z vss cap_cmim w=66.7u l=66.7u  ; one twelfth of C1
xc1i z vss cap_cmim w=66.7u l=66.7u  ; one twelfth of C1
xc1j z vss cap_cmim w=66.7u l=66.7u  ; one twelfth of C1
xc1k z vss cap_cmim w=66.7u l=66.7u  ; one twelfth of C1
xc1l z vss cap_cmim w=66.7u l=66.7u  ; one twelfth of C1

* C2
xc2 vcp vss cap_cmim w=51.6u l=51.6u  ; 4 pF

* WIRE LOADS
cw1 vcp vss 20f
cw2 z vss 40f
.ends loop_filter
