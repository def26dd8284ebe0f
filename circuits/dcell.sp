.subckt dcell inp inn outp outn vctrl vbn b0 b1 b2 vdd vss

* INPUT PAIR
Nin1 outn inp tail vss nmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 4 uA a fin at 64 uA, m=16 for a cell delay sigma under 1 ps
Nin2 outp inn tail vss nmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nin1

* TAIL
Ntail1 tail vbn stack vss nmos_lvt l=20n nfin=2 m=8 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ stacked for supply rejection, vbn 0.33 to 0.45 V for 40 to 122 uA between the rail-trip swings (dcell_delay_summary)
Ntail2 stack vbn vss vss nmos_lvt l=20n nfin=2 m=8 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ lower half of the stack

* SYMMETRIC LOADS
* Each load is a two-device stack with m=9, so 18 devices average its threshold mismatch at the current of four single ones.
Ndiodep1 dp outp vdd vdd pmos_lvt l=20n nfin=1 m=9 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 0.46 of a single device's 7.4 uA a fin at Vsg 0.40 V (devices tt), 63 uA a cell at 400 mV swing (dcell_delay_summary tt)
Ndiodep2 outp outp dp vdd pmos_lvt l=20n nfin=1 m=9 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ lower half
Ntriodep1 tp vctrl vdd vdd pmos_lvt l=20n nfin=1 m=9 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ equal to the diode so the load is symmetric about mid-swing
Ntriodep2 outp vctrl tp vdd pmos_lvt l=20n nfin=1 m=9 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ lower half
Ndioden1 dn outn vdd vdd pmos_lvt l=20n nfin=1 m=9 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Ndiodep1
Ndioden2 outn outn dn vdd pmos_lvt l=20n nfin=1 m=9 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Ndiodep2
Ntrioden1 tn vctrl vdd vdd pmos_lvt l=20n nfin=1 m=9 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Ntriodep1
Ntrioden2 outn vctrl tn vdd pmos_lvt l=20n nfin=1 m=9 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Ntriodep2

* BAND CAPACITORS
* On when the bit is low. Binary 14/28/56 fins step the delay by 8 % at band 0 down to 6 % at band 7 (dcell_delay_summary tt).
Ncap0p b0 outp b0 vss nmos_lvt l=20n nfin=14 asej=1.666e-14 adej=1.666e-14 psej=4.66e-07 pdej=4.66e-07 $ unit, 14 x 35 aF from off to on (devices tt)
Ncap1p b1 outp b1 vss nmos_lvt l=20n nfin=28 asej=3.332e-14 adej=3.332e-14 psej=8.44e-07 pdej=8.44e-07 $ two units
Ncap2p b2 outp b2 vss nmos_lvt l=20n nfin=56 asej=6.664e-14 adej=6.664e-14 psej=1.6e-06 pdej=1.6e-06 $ four units
Ncap0n b0 outn b0 vss nmos_lvt l=20n nfin=14 asej=1.666e-14 adej=1.666e-14 psej=4.66e-07 pdej=4.66e-07 $ as Ncap0p
Ncap1n b1 outn b1 vss nmos_lvt l=20n nfin=28 asej=3.332e-14 adej=3.332e-14 psej=8.44e-07 pdej=8.44e-07 $ as Ncap1p
Ncap2n b2 outn b2 vss nmos_lvt l=20n nfin=56 asej=6.664e-14 adej=6.664e-14 psej=1.6e-06 pdej=1.6e-06 $ as Ncap2p

* WIRE
* The outputs are line nets and take their wire in line.sp.
Ctail tail vss {0.15f*wire_scale}
Cstack stack vss {0.15f*wire_scale}
Cdp dp vss {0.15f*wire_scale}
Ctp tp vss {0.15f*wire_scale}
Cdn dn vss {0.15f*wire_scale}
Ctn tn vss {0.15f*wire_scale}
.ends
