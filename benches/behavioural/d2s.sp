.subckt d2s inp inn out vdd vss
Bx x vss v=v(vdd)*0.5*(1+tanh((v(inp)-v(inn))/0.02))
Rx x out 1k
Cx out vss 5f
.ends d2s
