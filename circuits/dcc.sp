.subckt dcc in out c0 c1 c2 c3 c4 vbn vdd vss

* Four inverters whose falling edges are starved. x and z fall on a rising input and carry the code
* capacitors (on while their bit is low), y and out fall on a falling input and carry a fixed copy of
* the code-16 load. Every timed edge is an NMOS current into NMOS capacitance, so the centre holds over
* corners.
*
* The starving stacks take their gates from vdd, not from vbn, which is left unconnected. The code
* capacitors are gate capacitance and grow 1.7 times from ss to ff with the oxide, while a device
* at vbn carries only 1.4 times more, so a step of 0.46 % of T at ss became 0.73 % at ff. A stack at
* full gate drive carries 2.0 times more and holds the step within 10 % over the corners.

* STAGE X
Nxp x in vdd vdd pmos_lvt l=20n nfin=1 m=6 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ strong, so the code load on a fast rise takes back little of the step, and split for its trip point under mismatch
Nxn x in xs vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ switch above the stack
Nxc1 xs vdd xc vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 32 uA at tt with x at vdd/2, a 60 nm stack of 2 fins split for mismatch
Nxc2 xc vdd xd vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ middle of the stack
Nxc3 xd vdd vss vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ lower end of the stack
Nxk0 c0 x c0 vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ unit, 0.62 to 0.68 % of T a code with both stages (dcc trial)
Nxk1 c1 x c1 vss nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=3.04e-07 pdej=3.04e-07 $ two units
Nxk2 c2 x c2 vss nmos_lvt l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=5.2e-07 pdej=5.2e-07 $ four units
Nxk3 c3 x c3 vss nmos_lvt l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=9.52e-07 pdej=9.52e-07 $ eight units
Nxk4 c4 x c4 vss nmos_lvt l=20n nfin=64 asej=7.616e-14 adej=7.616e-14 psej=1.816e-06 pdej=1.816e-06 $ sixteen units

* STAGE Y
Nyp y x vdd vdd pmos_lvt l=20n nfin=1 m=6 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxp
Nyn y x ys vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nxn
Nyc1 ys vdd yc vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxc1
Nyc2 yc vdd yd vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxc2
Nyc3 yd vdd vss vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxc3
Nyon vss y vss vss nmos_lvt l=20n nfin=66 asej=7.854e-14 adej=7.854e-14 psej=1.87e-06 pdej=1.87e-06 $ always on, the code-16 share of 60 fins and 6 that centre code 16 on the input duty
Nyoff vdd y vdd vss nmos_lvt l=20n nfin=64 asej=7.616e-14 adej=7.616e-14 psej=1.816e-06 pdej=1.816e-06 $ always off, the overlap of the code capacitors that are off at code 16

* STAGE Z
Nzp z y vdd vdd pmos_lvt l=20n nfin=1 m=6 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxp
Nzn z y zs vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nxn
Nzc1 zs vdd zc vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxc1
Nzc2 zc vdd zd vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxc2
Nzc3 zd vdd vss vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxc3
Nzk0 c0 z c0 vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ as Nxk0
Nzk1 c1 z c1 vss nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=3.04e-07 pdej=3.04e-07 $ as Nxk1
Nzk2 c2 z c2 vss nmos_lvt l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=5.2e-07 pdej=5.2e-07 $ as Nxk2
Nzk3 c3 z c3 vss nmos_lvt l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=9.52e-07 pdej=9.52e-07 $ as Nxk3
Nzk4 c4 z c4 vss nmos_lvt l=20n nfin=64 asej=7.616e-14 adej=7.616e-14 psej=1.816e-06 pdej=1.816e-06 $ as Nxk4

* STAGE W
Nwp out z vdd vdd pmos_lvt l=20n nfin=1 m=6 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxp
Nwn out z ws vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nxn
Nwc1 ws vdd wc vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxc1
Nwc2 wc vdd wd vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxc2
Nwc3 wd vdd vss vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxc3
Nwon vss out vss vss nmos_lvt l=20n nfin=66 asej=7.854e-14 adej=7.854e-14 psej=1.87e-06 pdej=1.87e-06 $ as Nyon
Nwoff vdd out vdd vss nmos_lvt l=20n nfin=64 asej=7.616e-14 adej=7.616e-14 psej=1.816e-06 pdej=1.816e-06 $ as Nyoff

* WIRE
Cx x vss 0.15f
Cxs xs vss 0.15f
Cxc xc vss 0.15f
Cxd xd vss 0.15f
Cy y vss 0.15f
Cys ys vss 0.15f
Cyc yc vss 0.15f
Cyd yd vss 0.15f
Cz z vss 0.15f
Czs zs vss 0.15f
Czc zc vss 0.15f
Czd zd vss 0.15f
Cout out vss 0.15f
Cws ws vss 0.15f
Cwc wc vss 0.15f
Cwd wd vss 0.15f
.ends
