* Pump benches: the pump with static switch inputs and vcp from a source, for DC sweeps

* STATIC INPUTS, VCP FROM A SOURCE
* Iup comes from the run with UP alone on, Idn from DN alone on, and the net Iup - Idn
* from both on.
vsup sup 0 {vdd}
vsupb supb 0 0
vsdn sdn 0 {vdd}
vsdnb sdnb 0 0
rsup sup supi 1k
rsupb supb supbi 1k
rsdn sdn sdni 1k
rsdnb sdnb sdnbi 1k
xdrv_dc supi supbi sdni sdnbi sup_o supb_o sdn_o sdnb_o vdrv 0 drivers
vdd_dc vdd_dc 0 {vdd}
vcp_dc vcp_dc 0 0.6
xpump_dc sup_o supb_o sdn_o sdnb_o vcp_dc vdd_dc 0 charge_pump
