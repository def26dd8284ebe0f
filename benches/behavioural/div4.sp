.subckt div4 ck q vdd vss
aclk [ck] [dck] behav_adc
afirst firstd dck NULL NULL first firstb behav_dff
asecond secondd dck NULL NULL second secondb behav_dff
* two-bit Johnson counter: divide by four with 50 % duty
abuf1 secondb firstd behav_buf
abuf2 first secondd behav_buf
aout [second] [qq] behav_dac
Bq q vss v=v(vdd)*v(qq)
.ends div4
