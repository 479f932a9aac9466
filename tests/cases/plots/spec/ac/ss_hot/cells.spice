* The cells of bench ac
* seigm_core, extracted by Magic
.subckt seigm_core vdd vss
.ends
