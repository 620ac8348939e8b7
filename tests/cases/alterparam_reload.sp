alterparam reload keeps the mismatch draw
.lib {kit}/cornerMOSlv.lib mos_tt_mismatch
.lib {kit}/cornerRES.lib res_typ_mismatch
.option seed=1
.param rl=4u
Vdd VDD 0 2.5
Vb B 0 1.0
XM1 D1 B 0 0 sg13_lv_nmos w=1u l=0.13u
XM2 D2 B 0 0 sg13_lv_nmos w=1u l=0.13u
XR1 VDD D1 0 rppd w=1u l={rl}
XR2 VDD D2 0 rppd w=1u l=4u
.control
op
let before = 1e6*(v(d1) - v(d2))
print before
alterparam rl=4.1u
reset
op
let altered = 1e6*(v(d1) - v(d2))
print altered
alterparam rl=4u
reset
op
let after = 1e6*(v(d1) - v(d2))
print after
.endc
.end
