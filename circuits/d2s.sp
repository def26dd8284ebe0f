.subckt d2s inp inn out vdd vss

* INPUT PAIR
* The ref and fb copies set most of the detector path's offset, and every tap carries a copy so that
* the cells stay equally loaded. Eight split fins a side and twice the tail current took the rise delay
* sigma from 3.1 to 1.1 ps (48 seeds, 7 mV/ps differential input, tt).
Nin1 amp inn src vss nmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 0.5 fF a side at the tap
Nin2 mir inp src vss nmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nin1

* TAIL
* The gates sit on vdd, so the current follows the tap high level, which is vdd.
Ntail1 src vdd stack vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ 37 uA at tt with the input steered, against 17 uA for the single-fin stack
Ntail2 stack vdd vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ lower half of the stack

* MIRROR LOAD
Nmir1 mir mir vdd vdd pmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ m=8 matched no better over 48 seeds and loads amp more
Nmir2 amp mir vdd vdd pmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nmir1

* OUTPUT INVERTERS
Ninv1p mid amp vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ 3:1 lifts the threshold to the middle of the amp swing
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
