* Tri-state phase detector: UP on ref, DN on fb, both cleared 45 ps after both are set;
* en retimed on ref; early is DN sampled on ref
.subckt pfd ref fb en up upb dn dnb early vdd vss
aref [ref fb en] [dref dfb den] behav_adc
aone one behav_one
aensync den dref NULL NULL enq enqb behav_dff
aupff one dref NULL clear dup dupb behav_dff
adnff one dfb NULL clear ddn ddnb behav_dff
aboth [dup ddn] both behav_and
adelay both bothd behav_reset_delay
aclear [bothd enqb] clear behav_or
aearly ddn dref NULL NULL dearly dearlyb behav_dff
aout [dup ddn dearly] [uu dd ee] behav_dac
Bup up vss v=v(vdd)*v(uu)
Bupb upb vss v=v(vdd)*(1-v(uu))
Bdn dn vss v=v(vdd)*v(dd)
Bdnb dnb vss v=v(vdd)*(1-v(dd))
Bearly early vss v=v(vdd)*v(ee)
.ends pfd
