.subckt dcc in out c0 c1 c2 c3 c4 vbn vdd vss

* Four inverters whose falling edges are starved from the line's vbn. x and z fall on a rising
* input and carry the code capacitors (on while their bit is low), y and out fall on a falling
* input and carry a fixed copy of the code-16 load. Every timed edge is an NMOS current into NMOS
* capacitance, so the centre holds over corners and the step follows the line's tail current.

* STAGE X
Nxp x in vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ fast rise, trips high on the starved fall before it
Nxn x in xs vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ switch above the current source
Nxc xs vbn vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ 22 uA at vbn 0.37 V, 7.4 uA a fin (devices.csv tt)
Nxk0 c0 x c0 vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ unit, 0.63 % of T a code at tt with both stages (output bench)
Nxk1 c1 x c1 vss nmos_lvt l=20n nfin=7 asej=8.33e-15 adej=8.33e-15 psej=2.77e-07 pdej=2.77e-07 $ twice Nxk0, rounded
Nxk2 c2 x c2 vss nmos_lvt l=20n nfin=14 asej=1.666e-14 adej=1.666e-14 psej=4.66e-07 pdej=4.66e-07 $ four units
Nxk3 c3 x c3 vss nmos_lvt l=20n nfin=27 asej=3.213e-14 adej=3.213e-14 psej=8.17e-07 pdej=8.17e-07 $ eight units
Nxk4 c4 x c4 vss nmos_lvt l=20n nfin=54 asej=6.426e-14 adej=6.426e-14 psej=1.546e-06 pdej=1.546e-06 $ sixteen units

* STAGE Y
Nyp y x vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ fast rise, trips high on the starved fall before it
Nyn y x ys vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ switch above the current source
Nyc ys vbn vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ 22 uA at vbn 0.37 V, 7.4 uA a fin (devices.csv tt)
Nyon vss y vss vss nmos_lvt l=20n nfin=62 asej=7.378e-14 adej=7.378e-14 psej=1.762e-06 pdej=1.762e-06 $ always on, the code-16 share plus the wiring difference to x
Nyoff vdd y vdd vss nmos_lvt l=20n nfin=54 asej=6.426e-14 adej=6.426e-14 psej=1.546e-06 pdej=1.546e-06 $ always off, the overlap of the code capacitors that are off at code 16

* STAGE Z
Nzp z y vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ fast rise, trips high on the starved fall before it
Nzn z y zs vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ switch above the current source
Nzc zs vbn vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ 22 uA at vbn 0.37 V, 7.4 uA a fin (devices.csv tt)
Nzk0 c0 z c0 vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ as Nxk0
Nzk1 c1 z c1 vss nmos_lvt l=20n nfin=7 asej=8.33e-15 adej=8.33e-15 psej=2.77e-07 pdej=2.77e-07 $ as Nxk1
Nzk2 c2 z c2 vss nmos_lvt l=20n nfin=14 asej=1.666e-14 adej=1.666e-14 psej=4.66e-07 pdej=4.66e-07 $ as Nxk2
Nzk3 c3 z c3 vss nmos_lvt l=20n nfin=27 asej=3.213e-14 adej=3.213e-14 psej=8.17e-07 pdej=8.17e-07 $ as Nxk3
Nzk4 c4 z c4 vss nmos_lvt l=20n nfin=54 asej=6.426e-14 adej=6.426e-14 psej=1.546e-06 pdej=1.546e-06 $ as Nxk4

* STAGE W
Nwp out z vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ fast rise, trips high on the starved fall before it
Nwn out z ws vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ switch above the current source
Nwc ws vbn vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ 22 uA at vbn 0.37 V, 7.4 uA a fin (devices.csv tt)
Nwon vss out vss vss nmos_lvt l=20n nfin=62 asej=7.378e-14 adej=7.378e-14 psej=1.762e-06 pdej=1.762e-06 $ always on, the code-16 share plus the wiring difference to x
Nwoff vdd out vdd vss nmos_lvt l=20n nfin=54 asej=6.426e-14 adej=6.426e-14 psej=1.546e-06 pdej=1.546e-06 $ always off, the overlap of the code capacitors that are off at code 16

* WIRE
Cx x vss 0.15f
Cxs xs vss 0.15f
Cy y vss 0.15f
Cys ys vss 0.15f
Cz z vss 0.15f
Czs zs vss 0.15f
Cout out vss 0.15f
Cws ws vss 0.15f
.ends
