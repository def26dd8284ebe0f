.subckt rbias vctrl vbn vdd vss
Bvbn vbn vss v=0.4
.ends rbias
