* The cells of bench model
* ring, extracted by Magic
* bias
.subckt bias vbn vdd vss
.ends bias
