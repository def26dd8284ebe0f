.subckt d2s inp inn out vdd vss

* INPUT PAIR
Nin1 amp inn src vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 0.1 fF a side at the tap, m=2 halves the offset variance; more fins would load every tap
Nin2 mir inp src vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nin1

* TAIL
* The gates sit on vdd, so the current follows the tap high level, which is vdd. A stack of two
* single fins holds it near 11 uA, because every tap carries a copy.
Ntail1 src vdd stack vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 11 uA at tt, a third of the 37.7 uA full current of a fin (devices_summary tt)
Ntail2 stack vdd vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ lower half of the stack

* MIRROR LOAD
Nmir1 mir mir vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ slews amp at the full tail current both ways; a split stack of two at m=4 made the d2s 6 ps slower
Nmir2 amp mir vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nmir1

* OUTPUT INVERTERS
Ninv1p mid amp vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ 3:1 lifts the threshold to the middle of the amp swing, duty within 0.3 % at every corner
Ninv1n mid amp vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum, light load on amp
Ninv2p out mid vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ drives about 1 fF (pfd input or div4 clock)
Ninv2n out mid vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ninv2p

* WIRE
Camp amp vss 0.15f
Cmir mir vss 0.15f
Csrc src vss 0.15f
Cstack stack vss 0.15f
Cmid mid vss 0.15f
Cout out vss 0.15f
.ends
