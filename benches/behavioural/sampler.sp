.subckt sampler inp inn ck q vdd vss
Bdiff d vss v=0.7*(v(inp)>v(inn))
ain [d ck] [dd dck] behav_adc
aff dd dck NULL NULL qd qdb behav_dff
aout [qd] [qq] behav_dac
Bq q vss v=v(vdd)*v(qq)
.ends sampler
