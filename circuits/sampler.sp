.subckt sampler inp inn ck q vdd vss

* SENSE STAGE
Ntail cs ck vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ decides about 10 ps after ck at tt
Nin1 x1 inp cs vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ one fin keeps the tap load near 0.06 fF and the kickback small, so it cannot be split
Nin2 x2 inn cs vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nin1
Ncross1 o1 o2 x1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum, regenerates within 20 ps at tt; at m=2 the latch made the aperture 2 ps later
Ncross2 o2 o1 x2 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Ncross1
Nhold1 o1 o2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ holds the losing side high
Nhold2 o2 o1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nhold1
Nprech1 o1 ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum, 1.25 ns to precharge
Nprech2 o2 ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nprech1

* CLOCK-PHASE COMPENSATION
* The input devices carry a channel while ck is high and hardly any while it is low. These gate
* capacitors have their channel on ck, so they are on while ck is low, and the tap sees the
* same load in both phases.
Ncomp1 ck inp ck vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ one fin cancels the 0.2 ps phase shift of a tap crossing
Ncomp2 ck inn ck vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Ncomp1

* OUTPUT LATCH
* A low o1 sets q and a low o2 clears it. The weak cross-coupled pair holds q while both are
* precharged.
Nset1 q o1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ 2 fins overcome the one-fin keeper at every corner
Nset2 qb o2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nset1
Nkeep1p q qb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum keeper
Nkeep1n q qb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum keeper, also drives the synchroniser
Nkeep2p qb q vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum keeper
Nkeep2n qb q vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum keeper

* WIRE
Ccs cs vss 0.15f
Cx1 x1 vss 0.15f
Cx2 x2 vss 0.15f
Co1 o1 vss 0.15f
Co2 o2 vss 0.15f
Cq q vss 0.15f
Cqb qb vss 0.15f
.ends
