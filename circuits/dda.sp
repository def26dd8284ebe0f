.subckt dda capp capn vctrl rail vdd vss

* REFERENCE VREF = VDD - V0
* Two diode stacks split the supply at sub-microampere current; the large gate capacitor to vdd makes vref
* follow vdd above about 2 MHz, so supply ripple reaches V0 only through the divider below that.
Nrtop1 vdd vdd vreftop vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 0.17 uA deep below threshold, one fin sets V0 with the lower stack
Nrtop2 vreftop vreftop vref vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ second diode of the upper stack
Nrbot1 vref vref vrefbot vss nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=3.04e-07 pdej=3.04e-07 $ 8 fins against 1: V0 0.405 V at tt, flattest over the corners
Nrbot2 vrefbot vrefbot vss vss nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=3.04e-07 pdej=3.04e-07 $ second diode of the lower stack
Nrefcap vdd vref vdd vdd pmos_lvt l=20n nfin=30000 asej=3.57e-11 adej=3.57e-11 psej=8.101e-04 pdej=8.101e-04 $ about 1.5 pF to vdd, corner of the divider near 2 MHz
Cvref vref vss 0.15f
Cvreftop vreftop vss 0.15f
Cvrefbot vrefbot vss 0.15f

* INPUT STAGE
* Both pairs see the same differential signal in lock (capn is held at vctrl by the pump), so their
* tanh characteristics cancel and A is set by matching, not by gm.
Ntaila taila vref vdd vdd pmos_lvt l=20n nfin=2 m=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ 9 uA with vsg = V0, tracks vdd through vref
Ntailb tailb vref vdd vdd pmos_lvt l=20n nfin=2 m=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ equal to taila so that A = 1 by matching
Ncapp1 mirror capp capps taila vdd pmos_lvt l=20n nfin=4 m=2 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ 4.5 uA on 8 fins, gm/ID 21 (devices_summary tt, below 1.36 uA a fin)
Ncapp2 capps capp taila vdd pmos_lvt l=20n nfin=4 m=2 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ stacked for output resistance
Ncapn1 drive capn capns taila vdd pmos_lvt l=20n nfin=4 m=2 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ as capp pair half
Ncapn2 capns capn taila vdd pmos_lvt l=20n nfin=4 m=2 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ stacked for output resistance
Nref1 drive vref vrefs tailb vdd pmos_lvt l=20n nfin=4 m=2 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ copy of the capp pair for matching
Nref2 vrefs vref tailb vdd pmos_lvt l=20n nfin=4 m=2 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ stacked for output resistance
Nfb1 mirror vctrl fbs tailb vdd pmos_lvt l=20n nfin=4 m=2 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ feedback input, copy of the capp pair
Nfb2 fbs vctrl tailb vdd pmos_lvt l=20n nfin=4 m=2 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ stacked for output resistance
Nmirror mirror mirror vss vss nmos_lvt l=20n nfin=4 m=2 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ 9 uA on 8 fins, 1.1 uA a fin, gm/ID 20 (devices_summary tt)
Nmirrorout drive mirror vss vss nmos_lvt l=20n nfin=4 m=2 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ equal to the diode, keeps drive near mirror
Ndrivecap vss drive vss vss nmos_lvt l=20n nfin=3000 asej=3.57e-12 adej=3.57e-12 psej=8.109e-05 pdej=8.109e-05 $ dominant pole, closed-loop -3 dB 430 to 610 MHz
Ctaila taila vss 0.15f
Ctailb tailb vss 0.15f
Ccapps capps vss 0.15f
Ccapns capns vss 0.15f
Cvrefs vrefs vss 0.15f
Cfbs fbs vss 0.15f
Cmirror mirror vss 0.15f
Cdrive drive vss 0.15f

* OUTPUT STAGE
* The load is a diode-connected PMOS from vdd, so vctrl is referred to the supply like the cell loads.
Nout1 vctrl drive outs vss nmos_lvt l=20n nfin=20 asej=2.38e-14 adej=2.38e-14 psej=6.28e-07 pdej=6.28e-07 $ 16 uA at the density of the mirror so drive sits near mirror
Nout2 outs drive vss vss nmos_lvt l=20n nfin=20 asej=2.38e-14 adej=2.38e-14 psej=6.28e-07 pdej=6.28e-07 $ stacked so that vdd ripple on its drain draws little current
Nload vctrl vctrl vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ 16 uA at vsg 0.4 V, 1/gm about 7 kOhm to vdd
Couts outs vss 0.15f
Cvctrl vctrl vss 0.15f

* RAIL DETECTOR
* vctrl-gated sensors against copies of the tail current (both PMOS at vsg near V0), so the trip points
* sit a fixed step of swing from V0: rail rises when the swing passes about 0.44 V or falls below about
* 0.36 V at tt. The step follows the PMOS slope, so the high trip moves from 0.435 V (tt) to 0.464 V (ss).
Nsensehigh high vctrl vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 9 uA at the high trip
Nrefhigh1 high mirror highs vss nmos_lvt l=20n nfin=9 asej=1.071e-14 adej=1.071e-14 psej=3.31e-07 pdej=3.31e-07 $ stacked pair, about half the mirror diode
Nrefhigh2 highs mirror vss vss nmos_lvt l=20n nfin=9 asej=1.071e-14 adej=1.071e-14 psej=3.31e-07 pdej=3.31e-07 $ stacked for a finer ratio than whole fins give
Nsenselow low vctrl vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 5 uA at the low trip
Nreflow1 low mirror lows vss nmos_lvt l=20n nfin=5 asej=5.95e-15 adej=5.95e-15 psej=2.23e-07 pdej=2.23e-07 $ stacked pair, about a third of the mirror diode
Nreflow2 lows mirror vss vss nmos_lvt l=20n nfin=5 asej=5.95e-15 adej=5.95e-15 psej=2.23e-07 pdej=2.23e-07 $ stacked for a finer ratio than whole fins give
Nmerge low high vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ pulls low down when high trips, stronger than the 1-fin sensor
Nrailp rail low vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ output inverter
Nrailn rail low vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ output inverter
Chigh high vss 0.15f
Chighs highs vss 0.15f
Clows lows vss 0.15f
Clow low vss 0.15f
Crail rail vss 0.15f

.ends dda
