.subckt dcsense strobe strobe_b avgp avgn vss
Rp strobe avgp {117k*res_scale}
Cp avgp vss {800f*cap_scale}
Rn strobe_b avgn {117k*res_scale}
Cn avgn vss {800f*cap_scale}
.ends dcsense
