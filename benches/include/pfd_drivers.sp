* PFD output drivers for the pump benches: the pump's real source impedance

.subckt drive a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; as the PFD's xout and xoutb
xmn y a vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends drive

.subckt drivers upi upbi dni dnbi up upb dn dnb vdd vss
xd1 upi up vdd vss drive
xd2 upbi upb vdd vss drive
xd3 dni dn vdd vss drive
xd4 dnbi dnb vdd vss drive
.ends drivers
