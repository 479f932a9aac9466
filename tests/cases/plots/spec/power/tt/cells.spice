* The cells of bench power
.subckt seigm_core vdd vss
.ends
