.subckt dcc in out c0 c1 c2 c3 c4 vbn vdd vss
Bx x vss v=v(vdd)*(v(in)>v(vdd)/2)
Rx x out 1k
Cx out vss 5f
.ends dcc
