* Delay cell as a first-order lag whose time constant follows the swing as the transistor cell does
* (about swing^-3 near 0.4 V, tau in ps) and whose capacitance grows 12 % a band step.
.subckt dcell inp inn outp outn vctrl vbn b0 b1 b2 vdd vss
.param tau0=50 cnode=10f
Bsel s vss v=tanh((v(inp)-v(inn))/0.05)
Bsw sw vss v=max(v(vdd)-v(vctrl),0.2)
Bband band vss v=(v(b0)<0.35)+2*(v(b1)<0.35)+4*(v(b2)<0.35)
Btau tau vss v=tau0*(0.4/v(sw))^3*(1+0.12*v(band))
Bp vss outp i=cnode*(v(vdd)-v(sw)*(1-v(s))/2-v(outp))/(v(tau)*1e-12)
Bn vss outn i=cnode*(v(vdd)-v(sw)*(1+v(s))/2-v(outn))/(v(tau)*1e-12)
Cp outp vss {cnode}
Cn outn vss {cnode}
.ends dcell
