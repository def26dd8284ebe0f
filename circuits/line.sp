.subckt line ckp ckn t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n vctrl vbn b0 b1 b2 vdd vss

* CELLS
* The receiver takes the CMOS clock, whose crossing sits at half the supply where a cell's outputs cross
* near vdd - 0.2 V. Cell 0 takes the receiver's output, so t0 and every tap after it come from a cell
* driven by a cell (code 0 passed the multiplexer 1.1 ps behind the others when cell 0 took the clock).
Xcellr ckp ckn rxp rxn vctrl vbn b0 b1 b2 vdd vss dcell
Xcell0 rxp rxn t0p t0n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell1 t0p t0n t1p t1n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell2 t1p t1n t2p t2n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell3 t2p t2n t3p t3n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell4 t3p t3n t4p t4n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell5 t4p t4n t5p t5n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell6 t5p t5n t6p t6n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell7 t6p t6n t7p t7n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell8 t7p t7n t8p t8n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell9 t8p t8n t9p t9n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell10 t9p t9n t10p t10n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell11 t10p t10n t11p t11n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell12 t11p t11n t12p t12n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell13 t12p t12n t13p t13n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell14 t13p t13n t14p t14n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell15 t14p t14n t15p t15n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell16 t15p t15n t16p t16n vctrl vbn b0 b1 b2 vdd vss dcell
Xcell17 t16p t16n t17p t17n vctrl vbn b0 b1 b2 vdd vss dcell

* DUMMY LOAD ON THE LAST CELL
* Cell 17 loads t16 like every other tap. Its own outputs carry a gate load and the wire only.
Nload17p vss t17p vss vss nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=3.04e-07 pdej=3.04e-07 $ 8 fins, half a dcell input device
Nload17n vss t17n vss vss nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=3.04e-07 pdej=3.04e-07 $ as Nload17p

* TAP WIRE
Crxp rxp vss {0.15f*wire_scale}
Crxn rxn vss {0.15f*wire_scale}
Ct0p t0p vss {0.15f*wire_scale}
Ct0n t0n vss {0.15f*wire_scale}
Ct1p t1p vss {0.15f*wire_scale}
Ct1n t1n vss {0.15f*wire_scale}
Ct2p t2p vss {0.15f*wire_scale}
Ct2n t2n vss {0.15f*wire_scale}
Ct3p t3p vss {0.15f*wire_scale}
Ct3n t3n vss {0.15f*wire_scale}
Ct4p t4p vss {0.15f*wire_scale}
Ct4n t4n vss {0.15f*wire_scale}
Ct5p t5p vss {0.15f*wire_scale}
Ct5n t5n vss {0.15f*wire_scale}
Ct6p t6p vss {0.15f*wire_scale}
Ct6n t6n vss {0.15f*wire_scale}
Ct7p t7p vss {0.15f*wire_scale}
Ct7n t7n vss {0.15f*wire_scale}
Ct8p t8p vss {0.15f*wire_scale}
Ct8n t8n vss {0.15f*wire_scale}
Ct9p t9p vss {0.15f*wire_scale}
Ct9n t9n vss {0.15f*wire_scale}
Ct10p t10p vss {0.15f*wire_scale}
Ct10n t10n vss {0.15f*wire_scale}
Ct11p t11p vss {0.15f*wire_scale}
Ct11n t11n vss {0.15f*wire_scale}
Ct12p t12p vss {0.15f*wire_scale}
Ct12n t12n vss {0.15f*wire_scale}
Ct13p t13p vss {0.15f*wire_scale}
Ct13n t13n vss {0.15f*wire_scale}
Ct14p t14p vss {0.15f*wire_scale}
Ct14n t14n vss {0.15f*wire_scale}
Ct15p t15p vss {0.15f*wire_scale}
Ct15n t15n vss {0.15f*wire_scale}
Ct16p t16p vss {0.15f*wire_scale}
Ct16n t16n vss {0.15f*wire_scale}
Ct17p t17p vss {0.15f*wire_scale}
Ct17n t17n vss {0.15f*wire_scale}
.ends
