* The cells of bench loop
* ring, extracted by Magic
* bias
.subckt bias vbn vdd vss
.ends bias
