.subckt obuf in oe strobe strobe_b vdd vss

* INPUT SHAPING
* The corrector's last edge is starved and slow. The gate and the latch both take the squared-up
* copy, so the latch opens only after the gate has seen the input low.
Nibp inb in vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nibn inb in vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nidp ind inb vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ drives the gate and the latch clock
Nidn ind inb vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nidp
Nicp indb ind vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch clock, minimum
Nicn indb ind vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ latch clock, minimum

* ENABLE LATCH
* Transparent only while ind is low, so en changes only between strobe pulses.
Nl1 lp oe vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nl2 lb ind lp vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nl3 lb indb ln vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nl4 ln oe vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nkp en lb vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nkn en lb vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ minimum
Nf1 fp en vdd vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ keeper, minimum
Nf2 lb indb fp vdd pmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ keeper, minimum
Nf3 lb ind fn vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ keeper, minimum
Nf4 fn en vss vss nmos_lvt l=20n nfin=1 asej=1.19e-15 adej=1.19e-15 psej=1.15e-07 pdej=1.15e-07 $ keeper, minimum

* GATE AND DRIVER
Ng1 gb ind vdd vdd pmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=2.50e-07 pdej=2.50e-07 $ drives the 40-fin driver, taper 1:7
Ng2 gb en vdd vdd pmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=2.50e-07 pdej=2.50e-07 $ as Ng1
Ng3 gb ind gx vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=2.50e-07 pdej=2.50e-07 $ late input next to the output
Ng4 gx en vss vss nmos_lvt l=20n nfin=6 asej=7.14e-15 adej=7.14e-15 psej=2.50e-07 pdej=2.50e-07 $ as Ng3
Ndp strobe gb vdd vdd pmos_lvt l=20n nfin=20 asej=2.38e-14 adej=2.38e-14 psej=6.28e-07 pdej=6.28e-07 $ about 21 fF of fanout and wire, 28 ps edges 20-80 % at tt (obuf trial)
Ndn strobe gb vss vss nmos_lvt l=20n nfin=20 asej=2.38e-14 adej=2.38e-14 psej=6.28e-07 pdej=6.28e-07 $ as Ndp
Nbp strobe_b strobe vdd vdd pmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ drives the averager resistor, 2 fins keep its time constant near the strobe side
Nbn strobe_b strobe vss vss nmos_lvt l=20n nfin=2 asej=2.38e-15 adej=2.38e-15 psej=1.42e-07 pdej=1.42e-07 $ as Nbp

* WIRE
Cinb inb vss 0.15f
Cind ind vss 0.15f
Cindb indb vss 0.15f
Clp lp vss 0.15f
Clb lb vss 0.15f
Cln ln vss 0.15f
Cen en vss 0.15f
Cfp fp vss 0.15f
Cfn fn vss 0.15f
Cgb gb vss 0.15f
Cgx gx vss 0.15f
Cstrobe strobe vss 0.15f
Cstrobe_b strobe_b vss 0.15f
.ends
