.subckt cp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd vss

* LOOP CAPACITOR
Cf capp capn {300f*cap_scale}

* SWITCHED-CAPACITOR REFERENCE
* Each ck cycle Cref is reset with both plates at vdd, then connected to sense, which the amplifier holds
* at shifttop, a load threshold and a fixed 60 mV above vctrl. The sink therefore carries
* Cref*(vdd - vctrl - Vsg - 60 mV)*f_ck on average, where Vsg is that of a stacked load-like PMOS at a low
* current. The line's gain at lock goes as one over the load's overdrive, so the pump current follows it
* over temperature and process; Vsg alone covers 1.24 of the 1.34 that ss needs against tt, and the 60 mV
* the rest. Rzero puts a zero in
* the loop, so it settles in about 10 ns, and the mirror takes its gate from gatehold, where the packet
* ripple is filtered.
Cref vdd plate {25f*cap_scale} $ sets the loop bandwidth near 34 MHz at ss and 55 MHz at ff (loop bench step decay)
Nplatereset plate resetgate vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ resets 25 fF well within half a ck cycle
Nplatetransfer sense transfergate plate vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ PMOS, because sense sits only 0.15 V below vdd; 4 fins settle the packet to under 1 % in half a ck cycle at ss
Csense sense vss {36f*cap_scale}
Notatail otatail obias vdd vdd pmos_lvt l=20n nfin=1 m=64 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ twice the bias leg
Notasense otadiode lsense otatail vdd pmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ m=32 for the offset on sense, which sets Icp
Notactrl refgate lshift otatail vdd pmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to the sense input
Notadiode otadiode otadiode vss vss nmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ mirror load, m=32 as the pair
Notaout refgate otadiode vss vss nmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ mirror load output
Nsink1 sense refgate sinkmid vss nmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 1.8 uA reference at tt; stacked and m=32 because its ratio to the mirror sets Icp
Nsink2 sinkmid refgate vss vss nmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ lower half
Rzero refgate gatehold {17k*res_scale}
Cgate gatehold vss {0.2p*cap_scale}
Cplate plate vss 0.15f
Cotatail otatail vss 0.15f
Cotadiode otadiode vss 0.15f
Crefgate refgate vss {40f*cap_scale} $ with Rzero, cuts the ripple that the sink would rectify against the mirror

* THRESHOLD SHIFT
* shift sits one load Vsg above vctrl, and shifttop 60 mV higher, the bias leg's current in Rshift. Two
* matched NMOS followers bring shifttop and sense down to the amplifier's input range, so their Vgs cancel.
Nshiftsource shifttop obias vdd vdd pmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 1 uA, a copy of the bias leg; m=32 because its current sets the 60 mV
Nshift1 shift vctrl shiftmid vdd pmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ stacked as the cell's loads, 75 nA a fin so Vsg falls with the load's threshold; m=16 for its offset
Nshift2 shiftmid vctrl vss vdd pmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ lower half of the stack
Rshift shifttop shift {46k*res_scale} $ 60 mV at every corner, since the bias current goes as one over res_scale
Nlsshift vdd shifttop lshift vss nmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ level shift, m=32 for its offset
Nlsshiftsink lshift nobias vss vss nmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 1 uA, m=32 because it sets the follower's Vgs
Nlssense vdd sense lsense vss nmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nlsshift
Nlssensesink lsense nobias vss vss nmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to Nlsshiftsink
Cshift shift vss 0.15f
Cshifttop shifttop vss 0.15f
Csinkmid sinkmid vss 0.15f
Cmirrormid mirrormid vss 0.15f
Cshiftmid shiftmid vss 0.15f
Clshift lshift vss 0.15f
Clsense lsense vss 0.15f

* SWITCH PHASES
* Reset and transfer never overlap: transfer needs ck and its delayed copy high, reset needs both low.
Nckinvp ckb ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nckinvn ckb ck vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nckdelp ckd ckb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nckdeln ckd ckb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Ntransferp1 transfergate ck vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Ntransferp2 transfergate ckd vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Ntransfern1 transfergate ck transferstack vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07
Ntransfern2 transferstack ckd vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07
Nidlep1 idlestack ck vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07
Nidlep2 idlephase ckd idlestack vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07
Nidlen1 idlephase ck vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nidlen2 idlephase ckd vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nresetinvp resetgate idlephase vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nresetinvn resetgate idlephase vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Cckb ckb vss 0.15f
Cckd ckd vss 0.15f
Ctransfergate transfergate vss 0.15f
Ctransferstack transferstack vss 0.15f
Cidlestack idlestack vss 0.15f
Cidlephase idlephase vss 0.15f
Cresetgate resetgate vss 0.15f

* AMPLIFIER BIAS
* The amplifier has its own bias, so the reference runs whatever en and the preset do, and it starts on
* its own as soon as ck runs.
Nobias obias obias vdd vdd pmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ about 1 uA from Robias; m=32 for the copy into Rshift
Robias obias vss {390k*res_scale}
Nnobiassource nobias obias vdd vdd pmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ copy of the bias leg for the level-shift sinks
Nnobias nobias nobias vss vss nmos_lvt l=20n nfin=1 m=32 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ 1:1 with each sink
Cobias obias vss 0.15f
Cnobias nobias vss 0.15f

* REFERENCE PRE-BIAS
* With ck static there is no packet, so the reference would carry no current at a DC operating point. While
* ck is static, quiet sits at vdd, loud at vss, and Rprebias feeds sense with about the current of the
* running reference; the first ck cycles pump quiet to vss and cut the leg off.
Nbucketreset bucket ckb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ empties the bucket while ck is low
Nbucketpump quiet ck bucket vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ shares it with quiet while ck is high
Cbucket bucket vss {2f*cap_scale}
Rquiet vdd quiet {10meg*res_scale}
Cquiet quiet vss {1f*cap_scale}
Nloudp loud quiet vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nloudn loud quiet vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nprebias sense loud prebias vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ fully off once loud is high
Rprebias vdd prebias {70k*res_scale}
Cloud loud vss 0.15f

* PUMP BIAS
* The NMOS sinks take their gate from the common-mode amplifier, whose branch into nbias carries the
* pump current when capn equals vctrl. With pbias at vdd that amplifier's tail is off and nbias drains to vss
* through its own diode, so one pull-up disables both halves of the pump during a preset.
Nmirror1 pbias gatehold mirrormid vss nmos_lvt l=20n nfin=7 m=32 asej=8.33e-15 adej=8.33e-15 psej=2.77e-07 pdej=2.77e-07 $ 1:7 copy of the sink at about the same fin current, stacked and m=32 as the sink
Nmirror2 mirrormid gatehold vss vss nmos_lvt l=20n nfin=7 m=32 asej=8.33e-15 adej=8.33e-15 psej=2.77e-07 pdej=2.77e-07 $ lower half
Npdiode pbias pbias vdd vdd pmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ reference for the sources, 1:1, m=16
Ncmtail cmtail pbias vdd vdd pmos_lvt l=20n nfin=32 asej=3.808e-14 adej=3.808e-14 psej=9.52e-07 pdej=9.52e-07 $ twice the pump current, half of it reaches nbias in balance
Ncmsense vss capn cmtail vdd pmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ holds capn at vctrl, so the dda input pairs share one common mode
Ncmref nbias vctrl cmtail vdd pmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ matched to the sense input
Nndiode nbias nbias vss vss nmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ reference for the sinks, 1:1, m=16
Noffpreset pbias idle vdd vdd pmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=3.04e-07 pdej=3.04e-07 $ preset active: pump off whatever up and dn do, strong against the 10 uA of the mirror
Cpbias pbias vss 0.15f
Cnbias nbias vss 0.15f
Ccmtail cmtail vss 0.15f

* PUMP ENABLE
* en low opens a switch between every source or sink and its drain switch, so the reference and the bias
* lines keep running while the pump is off.
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07
Cenb enb vss 0.15f

* PUMP
* Drain switches: each of UP and DN turns on one source and one sink, one on each side of Cf, so a common
* PMOS-to-NMOS error adds equally to both directions.
Nupsource upsrc pbias vdd vdd pmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ about 9 uA at tt, m=16 for the UP/DN balance and the gain
Nupenable upon enb upsrc vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ pump enable, fully on
Nupswitch capp upb upon vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ small for little injection, fully on within 20 ps
Nupsink upsnk nbias vss vss nmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ from capn during UP, m=16 as the sources
Nupenablen upsnkon en upsnk vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ pump enable
Nupswitchn capn up upsnkon vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as the PMOS switch
Ndnsource dnsrc pbias vdd vdd pmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ into capn during DN
Ndnenable dnon enb dnsrc vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ pump enable
Ndnswitch capn dnb dnon vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as the UP switch
Ndnsink dnsnk nbias vss vss nmos_lvt l=20n nfin=1 m=16 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ from capp during DN
Ndnenablen dnsnkon en dnsnk vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ pump enable
Ndnswitchn capp dn dnsnkon vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as the UP switch
Cupsrc upsrc vss 0.15f
Cupon upon vss 0.15f
Cupsnk upsnk vss 0.15f
Cupsnkon upsnkon vss 0.15f
Cdnsrc dnsrc vss 0.15f
Cdnon dnon vss 0.15f
Cdnsnk dnsnk vss 0.15f
Cdnsnkon dnsnkon vss 0.15f

* COMMON-MODE CAPACITANCE
* Returned to vdd, so that the common mode of capp and capn follows supply ripple like the dda's
* reference. It also slows the common-mode steps of the pump pulses and of a preset release, where the
* divider bottoms switch off a few picoseconds after the tops.
Ncmcapp vdd capp vdd vdd pmos_lvt l=20n nfin=400 asej=4.76e-13 adej=4.76e-13 psej=1.089e-05 pdej=1.089e-05 $ about 20 fF, matched to capn
Ncmcapn vdd capn vdd vdd pmos_lvt l=20n nfin=400 asej=4.76e-13 adej=4.76e-13 psej=1.089e-05 pdej=1.089e-05 $ about 20 fF, matched to capp

* PRESET DECODE
Nidleload idle vss vdd vdd pmos_lvt l=20n nfin=4 asej=4.76e-15 adej=4.76e-15 psej=1.96e-07 pdej=1.96e-07 $ pseudo-NMOS load, strong enough that idle rises within a few ps of the bits
Nidle0 idle ps0 vss vss nmos_lvt l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=5.2e-07 pdej=5.2e-07 $ idle low level below 0.1 V against the 4-fin load
Nidle1 idle ps1 vss vss nmos_lvt l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=5.2e-07 pdej=5.2e-07 $ as ps0
Nidle2 idle ps2 vss vss nmos_lvt l=20n nfin=16 asej=1.904e-14 adej=1.904e-14 psej=5.2e-07 pdej=5.2e-07 $ as ps0
Nactivep active idle vdd vdd pmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=3.04e-07 pdej=3.04e-07 $ fast, so the divider bottoms switch off close to the tops
Nactiven active idle vss vss nmos_lvt l=20n nfin=8 asej=9.52e-15 adej=9.52e-15 psej=3.04e-07 pdej=3.04e-07 $ inverter
Cidle idle vss 0.15f
Cactive active vss 0.15f

* PRESET DIVIDERS
* capp and capn are the taps of two PMOS-over-NMOS dividers. Segments at the vdd end are shorted by PMOS
* networks of the preset bits: capp is lowered by segment A when (ps0 and ps1) or ps2 and by segment B when
* (ps0 and ps2) or ps1, capn by segment C when ps1 and by segment D when ps0 or ps1. The sizes place
* capp - capn at +-67 mV, +-33.5 mV and 0 with the 1/R shape of the taps included. Every top element is PMOS,
* so the levels hold over the corners; the sizes were fitted at tt, ss and ff together. The dividers and
* the decode draw about 1 mA at tt (1.5 mA at ff), only while a preset is active.
Npsega vdd vss pseg1 vdd pmos_lvt l=20n nfin=48 asej=5.712e-14 adej=5.712e-14 psej=1.384e-06 pdej=1.384e-06 $ segment A, fitted
Npshorta1 pshorta ps0 vdd vdd pmos_lvt l=20n nfin=40 asej=4.76e-14 adej=4.76e-14 psej=1.168e-06 pdej=1.168e-06 $ wide so that a shorted segment leaves little resistance
Npshorta2 pshorta ps1 vdd vdd pmos_lvt l=20n nfin=40 asej=4.76e-14 adej=4.76e-14 psej=1.168e-06 pdej=1.168e-06 $ as above
Npshorta3 pseg1 ps2 pshorta vdd pmos_lvt l=20n nfin=40 asej=4.76e-14 adej=4.76e-14 psej=1.168e-06 pdej=1.168e-06 $ as above
Npsegb pseg1 vss pseg2 vdd pmos_lvt l=20n nfin=30 asej=3.57e-14 adej=3.57e-14 psej=8.98e-07 pdej=8.98e-07 $ segment B, fitted
Npshortb1 pshortb ps0 pseg1 vdd pmos_lvt l=20n nfin=40 asej=4.76e-14 adej=4.76e-14 psej=1.168e-06 pdej=1.168e-06 $ as above
Npshortb2 pshortb ps2 pseg1 vdd pmos_lvt l=20n nfin=40 asej=4.76e-14 adej=4.76e-14 psej=1.168e-06 pdej=1.168e-06 $ as above
Npshortb3 pseg2 ps1 pshortb vdd pmos_lvt l=20n nfin=40 asej=4.76e-14 adej=4.76e-14 psej=1.168e-06 pdej=1.168e-06 $ as above
Nptop capp idle pseg2 vdd pmos_lvt l=20n nfin=44 asej=5.236e-14 adej=5.236e-14 psej=1.276e-06 pdej=1.276e-06 $ fitted, off when no preset is active
Npbottom capp active vss vss nmos_lvt l=20n nfin=13 asej=1.547e-14 adej=1.547e-14 psej=4.39e-07 pdej=4.39e-07 $ tap near 0.3 V, source resistance about 0.9 kOhm for 5 ns settling
Nnsegc vdd vss nseg1 vdd pmos_lvt l=20n nfin=43 asej=5.117e-14 adej=5.117e-14 psej=1.249e-06 pdej=1.249e-06 $ segment C, fitted
Nnshortc nseg1 ps1 vdd vdd pmos_lvt l=20n nfin=40 asej=4.76e-14 adej=4.76e-14 psej=1.168e-06 pdej=1.168e-06 $ as above
Nnsegd nseg1 vss nseg2 vdd pmos_lvt l=20n nfin=42 asej=4.998e-14 adej=4.998e-14 psej=1.222e-06 pdej=1.222e-06 $ segment D, fitted
Nnshortd1 nshortd ps0 nseg1 vdd pmos_lvt l=20n nfin=40 asej=4.76e-14 adej=4.76e-14 psej=1.168e-06 pdej=1.168e-06 $ as above
Nnshortd2 nseg2 ps1 nshortd vdd pmos_lvt l=20n nfin=40 asej=4.76e-14 adej=4.76e-14 psej=1.168e-06 pdej=1.168e-06 $ as above
Nntop capn idle nseg2 vdd pmos_lvt l=20n nfin=34 asej=4.046e-14 adej=4.046e-14 psej=1.006e-06 pdej=1.006e-06 $ fitted, off when no preset is active
Nnbottom capn active vss vss nmos_lvt l=20n nfin=13 asej=1.547e-14 adej=1.547e-14 psej=4.39e-07 pdej=4.39e-07 $ as the capp divider
Cpseg1 pseg1 vss 0.15f
Cpseg2 pseg2 vss 0.15f
Cpshorta pshorta vss 0.15f
Cpshortb pshortb vss 0.15f
Cnseg1 nseg1 vss 0.15f
Cnseg2 nseg2 vss 0.15f
Cnshortd nshortd vss 0.15f
Ccapp capp vss 0.15f
Ccapn capn vss 0.15f

.ends cp
