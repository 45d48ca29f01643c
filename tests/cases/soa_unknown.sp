* soa test netlist: an instance of a subcircuit that is not defined
Xa a b c missing_cell
.end
