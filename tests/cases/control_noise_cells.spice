* bias and ring stand-ins with known noise on the ring's two control nodes

.subckt bias vbn vbp vbt vdd vss
vvbn vbn vss 0.6
vvbp vbp vss 1.2
vvbt vbt vss 1.1
.ends bias

.subckt ring ctl band0 band1 band2 band3 p1 p2 p3 vbt vdd vss
* control node
* The diode is a noiseless conductance, so the 1 Mohm resistor to a fixed
* level is the node's only noise.
gdiode ctl vss ctl vss 1m
rtest ctl level 1meg
vlevel level vss 0.8
* pmos-side mirror, its only noise a 2 Mohm resistor from vpg to the supply
gmirror vpg vss ctl vss 1m
gpd vdd vpg vdd vpg 1m
rvpg vpg vdd 2meg
* stage nodes
g2 p2 vss p2 vss 1m
g3 p3 vss p3 vss 1m
.ends ring
