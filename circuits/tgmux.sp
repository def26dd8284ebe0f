.subckt tgmux t0p t1p t2p t3p t4p t5p t6p t7p t8p t9p t10p t11p t12p t13p t14p t15p t16p
+ t0n t1n t2n t3n t4n t5n t6n t7n t8n t9n t10n t11n t12n t13n t14n t15n t16n s0 s1 s2 s3 outp outn vdd vss

* FIRST STAGE
* PMOS pass devices only: with the taps between VDD - 0.47 V and VDD, the NMOS half of a
* transmission gate stays below threshold around the crossing and would add load, not speed.
Na0p g0p a0b t0p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ single fin, mux path sigma 0.36 ps (output bench, six seeds at tt)
Na0n g0n a0b t0n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na1p g0p a1b t1p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na1n g0n a1b t1n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na2p g0p a2b t2p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na2n g0n a2b t2n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na3p g0p a3b t3p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na3n g0n a3b t3n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na4p g1p a0b t4p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na4n g1n a0b t4n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na5p g1p a1b t5p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na5n g1n a1b t5n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na6p g1p a2b t6p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na6n g1n a2b t6n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na7p g1p a3b t7p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na7n g1n a3b t7n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na8p g2p a0b t8p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na8n g2n a0b t8n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na9p g2p a1b t9p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na9n g2n a1b t9n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na10p g2p a2b t10p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na10n g2n a2b t10n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na11p g2p a3b t11p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na11n g2n a3b t11n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na12p g3p a0b t12p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na12n g3n a0b t12n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na13p g3p a1b t13p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na13n g3n a1b t13n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na14p g3p a2b t14p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na14n g3n a2b t14n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na15p g3p a3b t15p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p
Na15n g3n a3b t15n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p

* TAP LOAD MATCHING
* Source and drain sit on the active-high select line, so each capacitor is on exactly while its
* tap's pass device is off and stands in for the group net that the selected tap drives.
Nd0p a0 t0p a0 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ balances the group net seen through Na0p on a line tap, span moves 0.06, 0.12 and 0.48 ps at tt, ss, ff (line bench)
Nd0n a0 t0n a0 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd1p a1 t1p a1 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd1n a1 t1n a1 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd2p a2 t2p a2 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd2n a2 t2n a2 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd3p a3 t3p a3 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd3n a3 t3n a3 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd4p a0 t4p a0 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd4n a0 t4n a0 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd5p a1 t5p a1 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd5n a1 t5n a1 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd6p a2 t6p a2 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd6n a2 t6n a2 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd7p a3 t7p a3 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd7n a3 t7n a3 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd8p a0 t8p a0 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd8n a0 t8n a0 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd9p a1 t9p a1 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd9n a1 t9n a1 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd10p a2 t10p a2 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd10n a2 t10n a2 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd11p a3 t11p a3 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd11n a3 t11n a3 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd12p a0 t12p a0 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd12n a0 t12n a0 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd13p a1 t13p a1 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd13n a1 t13n a1 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd14p a2 t14p a2 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd14n a2 t14n a2 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd15p a3 t15p a3 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p
Nd15n a3 t15n a3 vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p

* SECOND STAGE
Nb0p outp b0b g0p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ single fin keeps the output net light
Nb0n outn b0b g0n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nb0p
Nb1p outp b1b g1p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nb0p
Nb1n outn b1b g1n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nb0p
Nb2p outp b2b g2p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nb0p
Nb2n outn b2b g2n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nb0p
Nb3p outp b3b g3p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nb0p
Nb3n outn b3b g3n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Nb0p

* GROUP LOAD MATCHING
* On while the group is deselected, in place of the output net and the d2s input.
Ne0p b0 g0p b0 vss nmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=4.12e-07 pdej=4.12e-07 $ matches the output net and d2s input seen through Nb0p
Ne0n b0 g0n b0 vss nmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=4.12e-07 pdej=4.12e-07 $ as Ne0p
Ne1p b1 g1p b1 vss nmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=4.12e-07 pdej=4.12e-07 $ as Ne0p
Ne1n b1 g1n b1 vss nmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=4.12e-07 pdej=4.12e-07 $ as Ne0p
Ne2p b2 g2p b2 vss nmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=4.12e-07 pdej=4.12e-07 $ as Ne0p
Ne2n b2 g2n b2 vss nmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=4.12e-07 pdej=4.12e-07 $ as Ne0p
Ne3p b3 g3p b3 vss nmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=4.12e-07 pdej=4.12e-07 $ as Ne0p
Ne3n b3 g3n b3 vss nmos_lvt l=20n nfin=12 asej=1.428e-14 adej=1.428e-14 psej=4.12e-07 pdej=4.12e-07 $ as Ne0p

* DECODER
Ns0bp s0b s0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ static select, minimum
Ns0bn s0b s0 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ static select, minimum
Ns1bp s1b s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ static select, minimum
Ns1bn s1b s1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ static select, minimum
Na0p1 a0b s0b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na0p2 a0b s1b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na0n1 a0b s0b a0x vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na0n2 a0x s1b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na0ip a0 a0b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na0in a0 a0b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na1p1 a1b s0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na1p2 a1b s1b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na1n1 a1b s0 a1x vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na1n2 a1x s1b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na1ip a1 a1b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na1in a1 a1b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na2p1 a2b s0b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na2p2 a2b s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na2n1 a2b s0b a2x vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na2n2 a2x s1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na2ip a2 a2b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na2in a2 a2b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na3p1 a3b s0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na3p2 a3b s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na3n1 a3b s0 a3x vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na3n2 a3x s1 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na3ip a3 a3b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Na3in a3 a3b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Ns2bp s2b s2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ static select, minimum
Ns2bn s2b s2 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ static select, minimum
Ns3bp s3b s3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ static select, minimum
Ns3bn s3b s3 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ static select, minimum
Nb0p1 b0b s2b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb0p2 b0b s3b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb0n1 b0b s2b b0x vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb0n2 b0x s3b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb0ip b0 b0b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb0in b0 b0b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb1p1 b1b s2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb1p2 b1b s3b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb1n1 b1b s2 b1x vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb1n2 b1x s3b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb1ip b1 b1b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb1in b1 b1b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb2p1 b2b s2b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb2p2 b2b s3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb2n1 b2b s2b b2x vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb2n2 b2x s3 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb2ip b2 b2b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb2in b2 b2b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb3p1 b3b s2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb3p2 b3b s3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb3n1 b3b s2 b3x vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb3n2 b3x s3 vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb3ip b3 b3b vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nb3in b3 b3b vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum

* TAP 16
* t16 is never selected. It carries a deselected tap's load, an off pass device and an on capacitor,
* so that cell 16 drives what cells 1 to 15 drive.
Na16p t16px vdd t16p vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p, held off
Na16n t16nx vdd t16n vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ as Na0p, held off
Nd16p vss t16p vss vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p, held on
Nd16n vss t16n vss vss nmos_lvt l=20n nfin=25 asej=2.975e-14 adej=2.975e-14 psej=7.63e-07 pdej=7.63e-07 $ as Nd0p, held on

* WIRE
Ct16px t16px vss {0.15f*wire_scale}
Ct16nx t16nx vss {0.15f*wire_scale}
Cg0p g0p vss {0.15f*wire_scale}
Cg0n g0n vss {0.15f*wire_scale}
Cg1p g1p vss {0.15f*wire_scale}
Cg1n g1n vss {0.15f*wire_scale}
Cg2p g2p vss {0.15f*wire_scale}
Cg2n g2n vss {0.15f*wire_scale}
Cg3p g3p vss {0.15f*wire_scale}
Cg3n g3n vss {0.15f*wire_scale}
Coutp outp vss {0.15f*wire_scale}
Coutn outn vss {0.15f*wire_scale}
Cs0b s0b vss {0.15f*wire_scale}
Cs1b s1b vss {0.15f*wire_scale}
Cs2b s2b vss {0.15f*wire_scale}
Cs3b s3b vss {0.15f*wire_scale}
Ca0b a0b vss {0.15f*wire_scale}
Ca1b a1b vss {0.15f*wire_scale}
Ca2b a2b vss {0.15f*wire_scale}
Ca3b a3b vss {0.15f*wire_scale}
Ca0x a0x vss {0.15f*wire_scale}
Ca1x a1x vss {0.15f*wire_scale}
Ca2x a2x vss {0.15f*wire_scale}
Ca3x a3x vss {0.15f*wire_scale}
Ca0 a0 vss {0.15f*wire_scale}
Ca1 a1 vss {0.15f*wire_scale}
Ca2 a2 vss {0.15f*wire_scale}
Ca3 a3 vss {0.15f*wire_scale}
Cb0b b0b vss {0.15f*wire_scale}
Cb1b b1b vss {0.15f*wire_scale}
Cb2b b2b vss {0.15f*wire_scale}
Cb3b b3b vss {0.15f*wire_scale}
Cb0x b0x vss {0.15f*wire_scale}
Cb1x b1x vss {0.15f*wire_scale}
Cb2x b2x vss {0.15f*wire_scale}
Cb3x b3x vss {0.15f*wire_scale}
Cb0 b0 vss {0.15f*wire_scale}
Cb1 b1 vss {0.15f*wire_scale}
Cb2 b2 vss {0.15f*wire_scale}
Cb3 b3 vss {0.15f*wire_scale}
.ends
