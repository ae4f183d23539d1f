* The cells of bench ring
* ring, extracted by Magic
.subckt ring ctl vdd vss
.ends ring
* bias
.subckt bias vbn vdd vss
.ends bias
