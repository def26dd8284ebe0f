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
* Two comparators weigh capp - capn against a share of the swing, taken from a resistor string between
* vdd and vctrl, so the trips follow V0 and A and no device corner. In the first stage two equal PMOS
* pairs share resistor loads: pair A takes capp and capn, pair B vctrl and a tap. At the fast trip both
* pairs see the same gate voltages, so their tanh shapes cancel. The taps sit 0.1105 (fast) and 0.1406
* (slow) of the swing above vctrl, which puts the trips near +-50 mV of capp - capn; the DDA's own
* offset and the spread of V0 reach them divided by about 8.
* Mismatch sets the stage order. A current mirror fed by both pairs runs at gm/ID near 25 with twice the
* pair current, and at this common mode it cannot be degenerated, so the first two stages have resistor
* loads (gain about 3 and 5) and the mirror comes third, where its offset is divided by about 15.
Rstrfast vctrl tapfast {331.5k*res_scale}
Rstrslow tapfast tapslow {202.5k*res_scale}
Rstrtop tapslow vdd {2466k*res_scale}
* The pair B gates take vctrl through a resistor, and the taps and that node are held to vdd by gate
* capacitors. Their pair gates see nodes that do not follow the supply, and without the capacitors they
* fed supply ripple back into vctrl through the string (0.61 mV against 0.38 mV at 300 MHz, tt).
Rrvctrl vctrl vcsense {600k*res_scale}
Nrcapfast vdd tapfast vdd vdd pmos_lvt l=20n nfin=256 asej=3.046e-13 adej=3.046e-13 psej=7.2e-06 pdej=7.2e-06 $ about 16 fF to vdd
Nrcapslow vdd tapslow vdd vdd pmos_lvt l=20n nfin=256 asej=3.046e-13 adej=3.046e-13 psej=7.2e-06 pdej=7.2e-06 $ as Nrcapfast
Nrcapvc vdd vcsense vdd vdd pmos_lvt l=20n nfin=256 asej=3.046e-13 adej=3.046e-13 psej=7.2e-06 pdej=7.2e-06 $ as Nrcapfast
* FAST COMPARATOR
Nrtfa1 tfa1 vss vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ six series fins with the gate on vss, 5 uA at tt and gm/ID near 3, because each tail's error scales the 50 mV of pair B
Nrtfa2 tfa2 vss tfa1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtfa3 tfa3 vss tfa2 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtfa4 tfa4 vss tfa3 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtfa5 tfa5 vss tfa4 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtfa6 tailfa vss tfa5 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtfb1 tfb1 vss vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrtfa1
Nrtfb2 tfb2 vss tfb1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtfb3 tfb3 vss tfb2 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtfb4 tfb4 vss tfb3 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtfb5 tfb5 vss tfb4 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtfb6 tailfb vss tfb5 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrfa1 xf capp tailfa vdd pmos_lvt l=20n nfin=1 m=64 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ m=64, the four pair halves set most of the trip sigma
Nrfa2 yf capn tailfa vdd pmos_lvt l=20n nfin=1 m=64 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nrfa1
Nrfb1 xf vcsense tailfb vdd pmos_lvt l=20n nfin=1 m=64 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nrfa1
Nrfb2 yf tapfast tailfb vdd pmos_lvt l=20n nfin=1 m=64 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nrfa1
Rrfx xf vss {38k*res_scale} $ 0.19 V at tt, the headroom left under the pairs at ss
Rrfy yf vss {38k*res_scale}
Nrft2 tailf2 vref vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 2 uA at vsg = V0
Nrfc1 pf xf tailf2 vdd pmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ m=32, divided by the first stage's gain
Nrfc2 qf yf tailf2 vdd pmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nrfc1
Rrfp pf vss {50k*res_scale}
Rrfq qf vss {50k*res_scale}
Nrft3 tailf3 vref vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrft2
Nrfe1 df pf tailf3 vdd pmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ third stage, its offset divided by about 15
Nrfe2 of qf tailf3 vdd pmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nrfe1
Nrfd1 df df fds vss nmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ stacked diode
Nrfd2 fds df vss vss nmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrfd3 of df fos vss nmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nrfd1
Nrfd4 fos df vss vss nmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrfg1 ftrip of fgs vss nmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ twice the diode, so it carries the load current when the third stage balances
Nrfg2 fgs of vss vss nmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrfl ftrip vref vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrft2
* SLOW COMPARATOR
Nrtsa1 tsa1 vss vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrtfa1
Nrtsa2 tsa2 vss tsa1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtsa3 tsa3 vss tsa2 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtsa4 tsa4 vss tsa3 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtsa5 tsa5 vss tsa4 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtsa6 tailsa vss tsa5 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtsb1 tsb1 vss vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrtfa1
Nrtsb2 tsb2 vss tsb1 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtsb3 tsb3 vss tsb2 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtsb4 tsb4 vss tsb3 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtsb5 tsb5 vss tsb4 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrtsb6 tailsb vss tsb5 vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrsa1 xs capn tailsa vdd pmos_lvt l=20n nfin=1 m=64 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrfa1
Nrsa2 ys capp tailsa vdd pmos_lvt l=20n nfin=1 m=64 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nrsa1
Nrsb1 xs vcsense tailsb vdd pmos_lvt l=20n nfin=1 m=64 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nrsa1
Nrsb2 ys tapslow tailsb vdd pmos_lvt l=20n nfin=1 m=64 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nrsa1
Rrsx xs vss {38k*res_scale}
Rrsy ys vss {38k*res_scale}
Nrst2 tails2 vref vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrft2
Nrsc1 ps xs tails2 vdd pmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrfc1
Nrsc2 qs ys tails2 vdd pmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nrsc1
Rrsp ps vss {50k*res_scale}
Rrsq qs vss {50k*res_scale}
Nrst3 tails3 vref vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrft2
Nrse1 ds ps tails3 vdd pmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrfe1
Nrse2 os qs tails3 vdd pmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nrse1
Nrsd1 ds ds sds vss nmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrfd1
Nrsd2 sds ds vss vss nmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrsd3 os ds sos vss nmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nrsd1
Nrsd4 sos ds vss vss nmos_lvt l=20n nfin=1 m=4 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrsg1 strip os sgs vss nmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrfg1
Nrsg2 sgs os vss vss nmos_lvt l=20n nfin=1 m=8 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nrsl strip vref vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrft2
* OUTPUT
* ftrip and strip fall when their side trips, so rail is their NAND.
Nrailp1 rail ftrip vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum, rail feeds a synchroniser
Nrailp2 rail strip vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrailp1
Nrailn1 rail ftrip railm vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrailp1
Nrailn2 railm strip vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nrailp1
Ctapfast tapfast vss 0.15f
Ctapslow tapslow vss 0.15f
Cvcsense vcsense vss 0.15f
Ctfa1 tfa1 vss 0.15f
Ctfa2 tfa2 vss 0.15f
Ctfa3 tfa3 vss 0.15f
Ctfa4 tfa4 vss 0.15f
Ctfa5 tfa5 vss 0.15f
Ctailfa tailfa vss 0.15f
Ctfb1 tfb1 vss 0.15f
Ctfb2 tfb2 vss 0.15f
Ctfb3 tfb3 vss 0.15f
Ctfb4 tfb4 vss 0.15f
Ctfb5 tfb5 vss 0.15f
Ctailfb tailfb vss 0.15f
Cxf xf vss 0.15f
Cyf yf vss 0.15f
Ctailf2 tailf2 vss 0.15f
Cpf pf vss 0.15f
Cqf qf vss 0.15f
Ctailf3 tailf3 vss 0.15f
Cdf df vss 0.15f
Cof of vss 0.15f
Cfds fds vss 0.15f
Cfos fos vss 0.15f
Cfgs fgs vss 0.15f
Cftrip ftrip vss 0.15f
Ctsa1 tsa1 vss 0.15f
Ctsa2 tsa2 vss 0.15f
Ctsa3 tsa3 vss 0.15f
Ctsa4 tsa4 vss 0.15f
Ctsa5 tsa5 vss 0.15f
Ctailsa tailsa vss 0.15f
Ctsb1 tsb1 vss 0.15f
Ctsb2 tsb2 vss 0.15f
Ctsb3 tsb3 vss 0.15f
Ctsb4 tsb4 vss 0.15f
Ctsb5 tsb5 vss 0.15f
Ctailsb tailsb vss 0.15f
Cxs xs vss 0.15f
Cys ys vss 0.15f
Ctails2 tails2 vss 0.15f
Cps ps vss 0.15f
Cqs qs vss 0.15f
Ctails3 tails3 vss 0.15f
Cds ds vss 0.15f
Cos os vss 0.15f
Csds sds vss 0.15f
Csos sos vss 0.15f
Csgs sgs vss 0.15f
Cstrip strip vss 0.15f
Crailm railm vss 0.15f
Crail rail vss 0.15f

.ends dda
