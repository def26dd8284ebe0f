.subckt pfd ref fb en up upb dn dnb early vdd vss

* INPUT INVERTERS
* The core takes falling edges, so ref and fb are inverted first.
NRinvp refb ref vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ split for UP-DN matching, 2 fins, equal load on both d2s copies
NRinvn refb ref vss vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Rinvp
NFinvp fbb fb vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Rinvp
NFinvn fbb fb vss vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Rinvp

* UP HALF
* Devices of two fins or more are written as single fins with m, so that each fin draws its own offset
* under mismatch. The one-fin latch devices stay single: doubling them would move the reset pulse.
NAup1 au refb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ input gate, arms on a falling input
NAup2 au upn vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Aup1
NAun1 au refb Aus1 vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ split for UP-DN matching, 2 fins, stack of two on the fast edge
NAun2 Aus1 upn vss vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Aun1
NBup1 bu au vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, minimum
NBup2 bu cu vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Bup1
NBun1 bu au Bus1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, minimum
NBun2 Bus1 cu vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, minimum
NCup1 cu bu vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, minimum
NCup2 cu rstb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Cup1
NCun1 cu bu Cus1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, minimum
NCun2 Cus1 rstb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, minimum
NOup1 upn au vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ split for UP-DN matching, output gate, drives the inverter, the pass gate and a flop
NOup2 upn bu vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Oup1
NOup3 upn rstb vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Oup1
NOun1 upn au Ous1 vss nmos_lvt l=20n nfin=1 m=3 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ split for UP-DN matching, 3 fins in a stack of three
NOun2 Ous1 bu Ous2 vss nmos_lvt l=20n nfin=1 m=3 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Oun1
NOun3 Ous2 rstb vss vss nmos_lvt l=20n nfin=1 m=3 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Oun1

* DN HALF
NAdp1 ad fbb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ input gate, arms on a falling input
NAdp2 ad dnn vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Aup1
NAdn1 ad fbb Ads1 vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ split for UP-DN matching, 2 fins, stack of two on the fast edge
NAdn2 Ads1 dnn vss vss nmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Aun1
NBdp1 bd ad vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, minimum
NBdp2 bd cd vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Bup1
NBdn1 bd ad Bds1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, minimum
NBdn2 Bds1 cd vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, minimum
NCdp1 cd bd vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, minimum
NCdp2 cd rstb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Cup1
NCdn1 cd bd Cds1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, minimum
NCdn2 Cds1 rstb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch, minimum
NOdp1 dnn ad vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ split for UP-DN matching, output gate, drives the inverter, the pass gate and a flop
NOdp2 dnn bd vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Oup1
NOdp3 dnn rstb vdd vdd pmos_lvt l=20n nfin=1 m=2 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Oup1
NOdn1 dnn ad Ods1 vss nmos_lvt l=20n nfin=1 m=3 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ split for UP-DN matching, 3 fins in a stack of three
NOdn2 Ods1 bd Ods2 vss nmos_lvt l=20n nfin=1 m=3 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Oun1
NOdn3 Ods2 rstb vss vss nmos_lvt l=20n nfin=1 m=3 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Oun1

* OUTPUTS
* up and dn go through one inverter, upb and dnb through an always-on pass gate that matches
* its delay. Each pair then crosses within 2 ps.
NUinvp up upn vdd vdd pmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ split for UP-DN matching, 4 fins into the 0.5 fF pump gate, fast enough to cross with upb
NUinvn up upn vss vss nmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Uinvp
NDinvp dn dnn vdd vdd pmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Uinvp
NDinvn dn dnn vss vss nmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Uinvp
NUpassn upb vdd upn vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ one fin with Upassp lags upn by about the Uinv delay
NUpassp upb vss upn vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Upassn
NDpassn dnb vdd dnn vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Upassn
NDpassp dnb vss dnn vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Upassn

* RESET
* rstb = not (up.dn + dis), taken from upn and dnn so that the output inverters carry only
* the pump. Two NOR gates, the output gate and the output inverter set how long both outputs
* stay high.
NBothp1 bothm upn vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ stacked pair, 2 fins
NBothp2 both dnn bothm vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Bothp1
NBothn1 both upn vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NBothn2 both dnn vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NRstp1 rstm dis vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ stacked pair, 2 fins
NRstp2 rstb both rstm vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Rstp1
NRstn1 rstb both rstn vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ two stacked single fins set the reset pulse near 62 ps at tt, 84 at ss, 50 at ff: the pump's charge a ps then spreads less over corners
NRstn1b rstn both vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Rstn1
NRstn2 rstb dis vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum, dis is static
* ENABLE FLOP
* Positive-edge TSPC on ref, dis = not en. Its pull-down is a weak stack into a large gate
* capacitance, so the reset lets go about 140 ps after the ref edge that took en. The first fb
* edge seen is then the one that belongs to the next ref edge for any span from that delay up
* to T plus that delay.
NEnp1 enm1 en vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum, en is static
NEnp2 enx ref enm1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NEnn1 enx en vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NEnp3 eny ref vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NEnn2 eny enx enm2 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NEnn3 enm2 ref vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NEnp4 dis eny vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ one fin, the disabling edge has no timing need
NEnn4 dis ref enm3 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ weak pull-down, one fin
NEnn5 enm3 eny enm4 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Enn4
NEnn6 enm4 vdd enm5 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ always on, lengthens the stack
NEnn7 enm5 vdd vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ always on, lengthens the stack
NEncap vss dis vss vss nmos_lvt l=20n nfin=64 asej=7.616e-14 adej=7.616e-14 psej=1.816e-06 pdej=1.816e-06 $ about 4 fF of gate, sets the release delay
* load on fb equal to the flop clock on ref
NFdump fdum fb vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ equals the two PMOS clock gates
NFdumn fdum fb vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ equals the two NMOS clock gates

* EARLY FLOP
* Negative-edge TSPC clocked by upn, so it samples dnn as up rises on a ref edge, with the
* same gate depth on both paths. early = DN at that instant. The output holds its level on its own
* capacitance while upn is high, so the clocked PMOS sits next to the output: with the data PMOS there,
* the stack's inner node shared its charge with a low output and held it near 0.45 vdd.
NEyn1 eyx dnn eym1 vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NEyp1 eyx dnn vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NEyn2 eym1 upn vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NEyp2 eym2 eyx vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NEyp3 eyy upn eym2 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NEyn3 eyy upn vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
NEyp4 eym3 eyy vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum, data device next to vdd
NEyp5 early upn eym3 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum, clocked device next to the output
NEyn4 early eyy vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
* load on dnn equal to the flop clock on upn
NDdump ddum dnn vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ with the data gates, two PMOS as on upn
NDdumn ddum dnn vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ with the data gates, two NMOS as on upn

* WIRE
Crefb refb vss 0.15f
Cfbb fbb vss 0.15f
CAus1 Aus1 vss 0.15f
CBus1 Bus1 vss 0.15f
CCus1 Cus1 vss 0.15f
COus1 Ous1 vss 0.15f
COus2 Ous2 vss 0.15f
Cau au vss 0.15f
Cbu bu vss 0.15f
Ccu cu vss 0.15f
Cupn upn vss 0.15f
CAds1 Ads1 vss 0.15f
CBds1 Bds1 vss 0.15f
CCds1 Cds1 vss 0.15f
COds1 Ods1 vss 0.15f
COds2 Ods2 vss 0.15f
Cad ad vss 0.15f
Cbd bd vss 0.15f
Ccd cd vss 0.15f
Cdnn dnn vss 0.15f
Cup up vss 0.15f
Cupb upb vss 0.15f
Cdn dn vss 0.15f
Cdnb dnb vss 0.15f
Cbothm bothm vss 0.15f
Cboth both vss 0.15f
Crstm rstm vss 0.15f
Crstb rstb vss 0.15f
Crstn rstn vss 0.15f
Cenm1 enm1 vss 0.15f
Cenx enx vss 0.15f
Ceny eny vss 0.15f
Cenm2 enm2 vss 0.15f
Cdis dis vss 0.15f
Cenm3 enm3 vss 0.15f
Cenm4 enm4 vss 0.15f
Cenm5 enm5 vss 0.15f
Cfdum fdum vss 0.15f
Ceyx eyx vss 0.15f
Ceym1 eym1 vss 0.15f
Ceym2 eym2 vss 0.15f
Ceyy eyy vss 0.15f
Ceym3 eym3 vss 0.15f
Cearly early vss 0.15f
Cddum ddum vss 0.15f
.ends
