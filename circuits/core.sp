.subckt core ckp ckn pfd_en cp_en ps0 ps1 ps2 b0 b1 b2 s0 s1 s2 s3 c0 c1 c2 c3 c4 oe swap
+ early rail q0 q4 q8 q12 clk_div4 cmp_q strobe strobe_b vdd vss

* LINE AND BIAS
xline ckp ckn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n vctrl vbn b0 b1 b2 vdd vss line
xrbias vctrl vbn vdd vss rbias
xdda capp capn vctrl rail vdd vss dda
xcp up upb dn dnb clk_div4 cp_en ps0 ps1 ps2 vctrl capp capn vdd vss cp

* PHASE DETECTOR
xref t0p t0n ref vdd vss d2s
xfb t16p t16n fb vdd vss d2s
xpfd ref fb pfd_en up upb dn dnb early vdd vss pfd

* LOGIC CLOCK AND LOCK SAMPLERS
* The divider takes t0 through a d2s of its own. From t1 the samplers fired 22.7 % of T after t0 at
* ss and 2.0 GHz, past the 20 % edge of the lock-pattern window.
xdivck t0p t0n divck vdd vss d2s
xdiv divck clk_div4 vdd vss div4
xsample0 t0p t0n clk_div4 q0 vdd vss sampler
xsample1 t1p t1n clk_div4 dummy_q1 vdd vss sampler
xsample2 t2p t2n clk_div4 dummy_q2 vdd vss sampler
xsample3 t3p t3n clk_div4 dummy_q3 vdd vss sampler
xsample4 t4p t4n clk_div4 q4 vdd vss sampler
xsample5 t5p t5n clk_div4 dummy_q5 vdd vss sampler
xsample6 t6p t6n clk_div4 dummy_q6 vdd vss sampler
xsample7 t7p t7n clk_div4 dummy_q7 vdd vss sampler
xsample8 t8p t8n clk_div4 q8 vdd vss sampler
xsample9 t9p t9n clk_div4 dummy_q9 vdd vss sampler
xsample10 t10p t10n clk_div4 dummy_q10 vdd vss sampler
xsample11 t11p t11n clk_div4 dummy_q11 vdd vss sampler
xsample12 t12p t12n clk_div4 q12 vdd vss sampler
xsample13 t13p t13n clk_div4 dummy_q13 vdd vss sampler
xsample14 t14p t14n clk_div4 dummy_q14 vdd vss sampler
xsample15 t15p t15n clk_div4 dummy_q15 vdd vss sampler
xsample16 t16p t16n clk_div4 dummy_q16 vdd vss sampler

* Taps 1 to 15 carry a d2s that drives nothing, so cells 1 to 16 see the same load as t16 does
xd2sload1 t1p t1n dummy_d1 vdd vss d2s
xd2sload2 t2p t2n dummy_d2 vdd vss d2s
xd2sload3 t3p t3n dummy_d3 vdd vss d2s
xd2sload4 t4p t4n dummy_d4 vdd vss d2s
xd2sload5 t5p t5n dummy_d5 vdd vss d2s
xd2sload6 t6p t6n dummy_d6 vdd vss d2s
xd2sload7 t7p t7n dummy_d7 vdd vss d2s
xd2sload8 t8p t8n dummy_d8 vdd vss d2s
xd2sload9 t9p t9n dummy_d9 vdd vss d2s
xd2sload10 t10p t10n dummy_d10 vdd vss d2s
xd2sload11 t11p t11n dummy_d11 vdd vss d2s
xd2sload12 t12p t12n dummy_d12 vdd vss d2s
xd2sload13 t13p t13n dummy_d13 vdd vss d2s
xd2sload14 t14p t14n dummy_d14 vdd vss d2s
xd2sload15 t15p t15n dummy_d15 vdd vss d2s

* OUTPUT PATH
xmux t0p t1p t2p t3p t4p t5p t6p t7p t8p t9p t10p t11p t12p t13p t14p t15p t16p
+ t0n t1n t2n t3n t4n t5n t6n t7n t8n t9n t10n t11n t12n t13n t14n t15n t16n
+ s0 s1 s2 s3 muxp muxn vdd vss tgmux
xout muxp muxn outck vdd vss d2s
xdcc outck dccout c0 c1 c2 c3 c4 vbn vdd vss dcc
xobuf dccout oe strobe strobe_b vdd vss obuf
xsense strobe strobe_b avgp avgn vss dcsense
xcmp avgp avgn swap clk_div4 cmp_q vdd vss cmp
.ends core
