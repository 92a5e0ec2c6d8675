* Isolated p-well junction

* The kit's pw2dn diode carries a series resistance of about 1e-11 ohm at these areas, and
* the round-off across that internal node makes false currents of a few microamperes in a
* transient. This junction takes the kit's pw2dn figures and its corner parameters without the
* series resistance, which is far below any wire in the well.

.subckt well_junction well deep area=1 perim=1
dwell well deep well_junction_model area={area} pj={perim}
.model well_junction_model d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30
.ends well_junction
