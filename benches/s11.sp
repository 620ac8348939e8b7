FRISK IF input reflection
* ----------------------------------------------------------------------------
* s11.sp  IF input reflection of pad and amplifier
* ----------------------------------------------------------------------------

* supply and bias
VDD    vdd 0 {vdd}
IBIAS  vdd nb 100u
XMBIAS nb nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2

* port, 50 ohm
VPORT  src 0 dc 0 ac 1
RPORT  src pad 50

* pad, amplifier and trim at the default code
XPAD   pad in vdd 0 if_pad
XAMP   in outp outn lp ln nb vdd 0 if_amp
XTRIM  lp ln vdd 0 0 0 vdd vdd 0 gain_trim

* mixer input, estimate
* Each follower output is AC-coupled by 2 pF into 500 ohm returned to a 0.4 V channel bias.
XCMP   outp mp cap_cmim w=36.5u l=36.5u
XCMN   outn mn cap_cmim w=36.5u l=36.5u
XRMP   mp vch 0 rppd w=2u l=3.7u
XRMN   mn vch 0 rppd w=2u l=3.7u
VCH    vch 0 0.4

.options method=gear reltol=1e-4

* ============================================================================
* Reflection from port voltage and current
* ============================================================================
.control
ac lin 101 0.5e9 1.5e9
let zin = v(pad)/(-i(vport))
let s11 = (zin-50)/(zin+50)
let s11db = db(s11)
meas ac s11_db max s11db from=0.5e9 to=1.5e9
meas ac s11_at_1g_db find s11db at=1e9

* A measure that finds nothing leaves no vector, so this line stops the run.
let found = s11_db + s11_at_1g_db
.endc
.end
