* a cell that does not exist, so ngspice can not build the circuit
.subckt rect8 rf vin vout vss
xmissing rf vout no_such_model_here
.ends rect8
