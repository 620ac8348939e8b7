FRISK IF input reflection
* ----------------------------------------------------------------------------
* s11.sp  IF input reflection of pad, attenuator and amplifier
* ----------------------------------------------------------------------------

* supply and bias
VDD    vdd 0 {vdd}
IBIAS  vdd nb 100u
XMBIAS nb nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2

* port, 50 ohm
VPORT  src 0 dc 0 ac 1
RPORT  src pad 50

* pad, amplifier and gain array, stepped through every code below
XPAD   pad vdd 0 if_pad
XAMP   pad t outp outn nb vdd 0 if_amp
XTRIM  t b3 b2 b1 b0 vdd 0 gain_trim
VB3    b3 0 0
VB2    b2 0 0
VB1    b1 0 0
VB0    b0 0 0

* mixer input, estimate
* Each follower output is AC-coupled by 1.7 pF into 450 ohm returned to a 0.4 V channel bias.
XCMP   outp mp cap_cmim w=33.65u l=33.65u
XCMN   outn mn cap_cmim w=33.65u l=33.65u
XRMP   mp vch 0 rppd w=2u l=3.2u
XRMN   mn vch 0 rppd w=2u l=3.2u
VCH    vch 0 0.4

.options method=gear reltol=1e-4

* ============================================================================
* Reflection from port voltage and current, worst over the codes
* ============================================================================
* The gain array loads the pad through the attenuator, so the match moves with
* the code. The fixed Q array sits at one of these codes.
.control
op
let supply = v(vdd)
set supply = "$&supply"
set worst = -1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $supply*floor($code/8)
  alter vb3 $&level
  let level = $supply*(floor($code/4) - 2*floor($code/8))
  alter vb2 $&level
  let level = $supply*(floor($code/2) - 2*floor($code/4))
  alter vb1 $&level
  let level = $supply*($code - 2*floor($code/2))
  alter vb0 $&level
  ac lin 101 0.5e9 1.5e9
  let zin = v(pad)/(-i(vport))
  let s11 = db((zin-50)/(zin+50))
  let peak = vecmax(s11)
  let prior = $worst
  if peak gt prior
    set worst = "$&peak"
  end
end
echo "s11_db = $worst"
.endc
.end
