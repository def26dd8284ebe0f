.subckt obuf in oe strobe strobe_b vdd vss
Bx x vss v=v(vdd)*(v(in)>v(vdd)/2)*(v(oe)>v(vdd)/2)
Rx x strobe 100
Bxb xb vss v=v(vdd)-v(x)
Rxb xb strobe_b 100
.ends obuf
