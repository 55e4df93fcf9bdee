* The cells of bench amp
* att_array, extracted by the project
* att_array
.subckt att_array att gnd
.ends att_array

* pd3
.subckt pd3 in out gnd
.ends pd3
