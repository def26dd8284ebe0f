.subckt cmp inp inn swap ck q vdd vss

* INPUT SWAP
* The inputs sit near VDD/2, where a single NMOS passes them; they settle over many cycles.
Nswp swapb swap vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ static, minimum
Nswn swapb swap vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ static, minimum
Ns1 ip swapb inp vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 fins keep the settling well inside a clk_div4 cycle
Ns2 im swapb inn vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ns1
Ns3 ip swap inn vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ns1
Ns4 im swap inp vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Ns1

* SENSE AMPLIFIER
Ntl tail ck vss vss nmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ fast start of the decision
Nip dx ip tail vss nmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ m=16 for offset, 2.5 mV sigma a side at 10 mV a device
Nim dy im tail vss nmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nip
Nxa on op dx vss nmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, m=4 for offset
Nxb op on dy vss nmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nxa
Npa on op vdd vdd pmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, m=4 for offset
Npb op on vdd vdd pmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Npa
Nra on ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ reset, minimum
Nrb op ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nra

* OUTPUT LATCH
* on and op drive the grounded NMOS of each NAND, so their load does not depend on the held state
* and the latch leaves no memory in the next decision.
Nq1 q on vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nq2 q qb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nq3 q qb qx vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nq4 qx on vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nr1 qb op vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nr2 qb q vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nr3 qb q rx vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nr4 rx op vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum

* WIRE
Cswapb swapb vss 0.15f
Cip ip vss 0.15f
Cim im vss 0.15f
Ctail tail vss 0.15f
Cdx dx vss 0.15f
Cdy dy vss 0.15f
Con on vss 0.15f
Cop op vss 0.15f
Cq q vss 0.15f
Cqx qx vss 0.15f
Cqb qb vss 0.15f
Crx rx vss 0.15f
.ends
