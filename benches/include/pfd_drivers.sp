* PFD output drivers for the pump benches: the pump's real source impedance

.subckt drive a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends drive

.subckt drivers upi upbi dni dnbi up upb dn dnb vdd vss
xd1 upi up vdd vss drive
xd2 upbi upb vdd vss drive
xd3 dni dn vdd vss drive
xd4 dnbi dnb vdd vss drive
.ends drivers
