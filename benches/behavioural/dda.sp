* vctrl = VDD - (V0 + A*(capp - capn)), clipped to the control range; rail within 20 mV of an end
.subckt dda capp capn vctrl rail vdd vss
.param v0=0.405 again=0.26
Bsw sw vss v=min(max(v0+again*(v(capp)-v(capn)),0.34),0.47)
Bout vctrl vss v=v(vdd)-v(sw)
Brail rail vss v=v(vdd)*((v(sw)>0.45)+(v(sw)<0.36))
.ends dda
