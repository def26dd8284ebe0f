.subckt tgmux t0p t1p t2p t3p t4p t5p t6p t7p t8p t9p t10p t11p t12p t13p t14p t15p
+ t0n t1n t2n t3n t4n t5n t6n t7n t8n t9n t10n t11n t12n t13n t14n t15n s0 s1 s2 s3 outp outn vdd vss
Bcode code vss v=(v(s0)>0.35)+2*(v(s1)>0.35)+4*(v(s2)>0.35)+8*(v(s3)>0.35)
Bp outp vss v=(v(code)<0.5)*v(t0p)+(abs(v(code)-1)<0.5)*v(t1p)+(abs(v(code)-2)<0.5)*v(t2p)+(abs(v(code)-3)<0.5)*v(t3p)+(abs(v(code)-4)<0.5)*v(t4p)+(abs(v(code)-5)<0.5)*v(t5p)+(abs(v(code)-6)<0.5)*v(t6p)+(abs(v(code)-7)<0.5)*v(t7p)+(abs(v(code)-8)<0.5)*v(t8p)+(abs(v(code)-9)<0.5)*v(t9p)+(abs(v(code)-10)<0.5)*v(t10p)+(abs(v(code)-11)<0.5)*v(t11p)+(abs(v(code)-12)<0.5)*v(t12p)+(abs(v(code)-13)<0.5)*v(t13p)+(abs(v(code)-14)<0.5)*v(t14p)+(v(code)>14.5)*v(t15p)
Bn outn vss v=(v(code)<0.5)*v(t0n)+(abs(v(code)-1)<0.5)*v(t1n)+(abs(v(code)-2)<0.5)*v(t2n)+(abs(v(code)-3)<0.5)*v(t3n)+(abs(v(code)-4)<0.5)*v(t4n)+(abs(v(code)-5)<0.5)*v(t5n)+(abs(v(code)-6)<0.5)*v(t6n)+(abs(v(code)-7)<0.5)*v(t7n)+(abs(v(code)-8)<0.5)*v(t8n)+(abs(v(code)-9)<0.5)*v(t9n)+(abs(v(code)-10)<0.5)*v(t10n)+(abs(v(code)-11)<0.5)*v(t11n)+(abs(v(code)-12)<0.5)*v(t12n)+(abs(v(code)-13)<0.5)*v(t13n)+(abs(v(code)-14)<0.5)*v(t14n)+(v(code)>14.5)*v(t15n)
.ends tgmux
