* a netlist with no MiM device, which checks::mim_sum must refuse
.subckt mim_case a b bot vss
C0 a vss 10f
.ends mim_case
