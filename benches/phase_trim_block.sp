FRISK phase trim array on the LO follower bases
* ----------------------------------------------------------------------------
* phase_trim_block.sp  phase array LSB on the follower base, every code
* ----------------------------------------------------------------------------

* supply
VDD    vdd 0 {vdd}

* The array's node as in the macro, written out here because signoff holds a
* row of an analog configuration to drawn cells only: the LO buffer's input
* network and one of its followers with its sink, each device as in
* cells/lo_buffer.spice. The follower's emitter is left without the pair.

* LO source, 50 ohm driver, series resistor, coupling and base bias
VSRC   src 0 dc 0 ac 1
RDRV   src x 50
XRS    x xs 0 rppd w=4u l=0.3u
XCI    ap xs cap_cmim w=31.6u l=31.6u
XRB    vdd ap 0 rppd w=1u l=2.05u

* follower, its 2 mA sink and the bias cell's reference diode at 100 uA
XQF    vdd ap fp 0 npn13G2 Nx=2
XMF    fp nb 0 0 sg13_hv_nmos w=200u l=0.5u ng=40
XMD    nb nb 0 0 sg13_hv_nmos w=10u l=0.5u ng=2
IREF   vdd nb 100u

* array under test, trimmed copy with its half cell on; the N side idles at AC ground
XDUT   ap 0 b3 b2 b1 b0 vdd vdd 0 phase_trim
VB3    b3 0 0
VB2    b2 0 0
VB1    b1 0 0
VB0    b0 0 0

.options method=gear reltol=1e-4

* ============================================================================
* Delay at 9.6 GHz over the codes
* ============================================================================
* A bit at VDD closes its units, so the follower base lags more as the code rises.
.control
op
let supply = v(vdd)
set supply = "$&supply"
set first = 0
set last = 0
set largest = 0
set previous = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $supply*floor($code/8)
  alter vb3 $&level
  let level = $supply*(floor($code/4) - 2*floor($code/8))
  alter vb2 $&level
  let level = $supply*(floor($code/2) - 2*floor($code/4))
  alter vb1 $&level
  let level = $supply*($code - 2*floor($code/2))
  alter vb0 $&level
  ac lin 1 9.6e9 9.6e9
  let phase = 180/pi*cph(v(ap))
  if $code eq 0
    set first = "$&phase"
  else
    let step = $previous - phase
    let widest = $largest
    if step gt widest
      set largest = "$&step"
    end
  end
  set previous = "$&phase"
  set last = "$&phase"
end
let lsb = ($first - $last)/15
echo "array_lsb_deg = $&lsb"
echo "array_step_deg = $largest"
.endc
.end
