* The cells of bench dc
* bias
.subckt bias iref vb gnd
.ends bias
