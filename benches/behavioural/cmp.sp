.subckt cmp inp inn swap ck q vdd vss
Bd d vss v=0.7*((v(inp)>v(inn)) != (v(swap)>v(vdd)/2))
ain [d ck] [dd dck] behav_adc
aff dd dck NULL NULL qd qdb behav_dff
aout [qd] [qq] behav_dac
Bq q vss v=v(vdd)*v(qq)
.ends cmp
