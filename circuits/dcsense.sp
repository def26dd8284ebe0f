.subckt dcsense strobe strobe_b avgp avgn vss

* AVERAGERS
* 118k x 800f is 94.4 ns, so the fast corner (0.8 x 0.8) still gives 60.4 ns.
Rp strobe avgp {118k*res_scale}
Cp avgp vss {800f*cap_scale}
Rn strobe_b avgn {118k*res_scale}
Cn avgn vss {800f*cap_scale}

* WIRE
Cwp avgp vss 0.15f
Cwn avgn vss 0.15f
.ends
