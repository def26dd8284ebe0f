* Pump of fixed current onto Cf, common mode held by a conductance, presets as strong pulls.
* The switches follow up and dn through smooth steps, since hard thresholds lose charge at the time step.
.subckt cp up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd vss
.param icp=46u cf=400f vdmax=0.25
Cf capp capn {cf*cap_scale}
Bcode code vss v=(v(ps0)>0.35)+2*(v(ps1)>0.35)+4*(v(ps2)>0.35)
Btarget target vss v=(v(code)==1)*vdmax+(v(code)==2)*vdmax/2-(v(code)==4)*vdmax/2-(v(code)==5)*vdmax
Bpump vss capp i=(v(en)>0.35)*(v(code)<0.5)*icp*(tanh((v(up)-v(vdd)/2)/0.03)-tanh((v(dn)-v(vdd)/2)/0.03))/2+(v(code)>0.5)*1m*(v(target)-(v(capp)-v(capn)))
Bpumpn capn vss i=(v(en)>0.35)*(v(code)<0.5)*icp*(tanh((v(up)-v(vdd)/2)/0.03)-tanh((v(dn)-v(vdd)/2)/0.03))/2+(v(code)>0.5)*1m*(v(target)-(v(capp)-v(capn)))
Bcm vss capp i=10u*(0.35-(v(capp)+v(capn))/2)/0.1
Bcmn vss capn i=10u*(0.35-(v(capp)+v(capn))/2)/0.1
.ends cp
