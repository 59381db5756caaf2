.subckt spe_monitor up dn chop int_en rst dac_en dac_side cmp_clk cmp_out vdd vss
xint up dn chop int_en rst vint_p vint_n pbias dump vdd vss spe_integrator
xdac dac_en dac_side vint_p vint_n pbias dump vdd vss spe_dac
xcmp vint_p vint_n cmp_clk cmp_out pbias vdd vss spe_comparator

* routes between the blocks
cwvp vint_p vss 10f
cwvn vint_n vss 10f
cwbias pbias vss 20f
cwdump dump vss 10f
.ends spe_monitor
