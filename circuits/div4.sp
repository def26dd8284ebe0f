.subckt div4 ck q vdd vss

* Two positive-edge TSPC flops in a twisted ring. The state (u, v) steps 00, 01, 11, 10 and
* every one of the four states lies on that cycle, which is why the divider has no reset.

* FLOP A: u = not q
Nap1 am1 q vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum, input latch
Nap2 ax ck am1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nan1 ax q vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nap3 ay ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ precharge, minimum
Nan2 ay ax am2 vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ 3 fins discharge ay before the output stage can glitch
Nan3 am2 ck vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ as Nan2
Nap4 u ay vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ output stage, 2 fins
Nan4 u ck am3 vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ output stage, 2 fins
Nan5 am3 ay vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nan4

* FLOP B: v = not u
Nbp1 bm1 u vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nap1
Nbp2 bx ck bm1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nap2
Nbn1 bx u vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nan1
Nbp3 by ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nap3
Nbn2 by bx bm2 vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ as Nan2
Nbn3 bm2 ck vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ as Nan2
Nbp4 v by vdd vdd pmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ 3 fins into the large output driver
Nbn4 v ck bm3 vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ q rises one stage after this pull-down, 3 fins
Nbn5 bm3 by vss vss nmos_lvt l=20n nfin=3 asej=3.57e-15 adej=3.57e-15 psej=1.69e-07 pdej=1.69e-07 $ as Nbn4

* OUTPUT
* v dips by about 0.2 V when it holds high through a ck edge. The driver threshold keeps q clean.
Nqp q v vdd vdd pmos_lvt l=20n nfin=10 asej=1.19e-14 adej=1.19e-14 psej=3.58e-07 pdej=3.58e-07 $ the rising edge fires the samplers: 10 fins into 17 sampler clocks and the logic, about 7 fF
Nqn q v vss vss nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=3.04e-07 pdej=3.04e-07 $ 8 fins keep the duty near 50 %

* WIRE
Cam1 am1 vss 0.15f
Cax ax vss 0.15f
Cay ay vss 0.15f
Cam2 am2 vss 0.15f
Cam3 am3 vss 0.15f
Cu u vss 0.15f
Cbm1 bm1 vss 0.15f
Cbx bx vss 0.15f
Cby by vss 0.15f
Cbm2 bm2 vss 0.15f
Cbm3 bm3 vss 0.15f
Cv v vss 0.15f
Cq q vss 0.15f
.ends
