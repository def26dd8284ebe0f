.subckt rbias vctrl vbn vdd vss

* REPLICA HALF CELL
Nrin rep vdd rtail vss nmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ dcell input device, held on
Nrtail1 rtail vbn rstack vss nmos_lvt l=20n nfin=2 m=8 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ dcell tail
Nrtail2 rstack vbn vss vss nmos_lvt l=20n nfin=2 m=8 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ dcell tail
Nrdiode1 rd rep vdd vdd pmos_lvt l=20n nfin=1 m=9 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ dcell load
Nrdiode2 rep rep rd vdd pmos_lvt l=20n nfin=1 m=9 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ dcell load
Nrtriode1 rt vctrl vdd vdd pmos_lvt l=20n nfin=1 m=9 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ dcell load
Nrtriode2 rep vctrl rt vdd pmos_lvt l=20n nfin=1 m=9 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ dcell load

* AMPLIFIER
* The tail takes its gate from vctrl, so the amplifier carries current whatever vbn is and the
* zero-current state of the replica cannot hold.
Natail com vctrl vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 12 uA at Vsg 0.405 V (tt), so it tracks the cell current
Nainp d1 vctrl com vdd pmos_lvt l=20n nfin=2 m=4 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ 0.75 uA a fin at gm/ID 24, so com sits 0.25 V above vctrl and the tail keeps its headroom
Nainn d2 rep com vdd pmos_lvt l=20n nfin=2 m=4 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ matched to Nainp
Namir1 d1 d1 vss vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 3 uA a fin (devices tt)
Namir2 d2 d2 vss vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Namir1
Namir3 up d1 vss vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ mirror of Namir1, unity
Nasink vbn d2 vss vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ mirror of Namir2, unity
Napmir up up vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ folds the vctrl side up to the output
Nasrc vbn up vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ output source, vbn up to VDD - 0.15 V; gain 23 with Nasink at 6 uA

* WIRE
Crep rep vss 0.15f
Crtail rtail vss 0.15f
Crstack rstack vss 0.15f
Crd rd vss 0.15f
Crt rt vss 0.15f
Ccom com vss 0.15f
Cd1 d1 vss 0.15f
Cd2 d2 vss 0.15f
Cup up vss 0.15f
Cvbn vbn vss 0.15f
.ends
