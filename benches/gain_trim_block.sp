FRISK gain trim array on its attenuator node
* ----------------------------------------------------------------------------
* gain_trim_block.sp  gain array LSB on the attenuator node, every code
* ----------------------------------------------------------------------------

* supply
VDD    vdd 0 {vdd}

* attenuator source, the pad's 28 ohm and the amplifier's 33 ohm series resistor
VSRC   src 0 dc 0 ac 1
RSRC   src t 61

* amplifier input, estimate
* 0.5 pF of coupling into 1.5 k of base bias, with the base's own capacitance
XCC    b t cap_cmim w=18.3u l=18.3u
RB     b 0 1.5k
CB     b 0 60f

* array under test, trimmed copy with its half cell on
XDUT   t b3 b2 b1 b0 vdd 0 gain_trim
VB3    b3 0 0
VB2    b2 0 0
VB1    b1 0 0
VB0    b0 0 0

.options method=gear reltol=1e-4

* ============================================================================
* Attenuation at 1.2 GHz over the codes
* ============================================================================
* A bit at VDD closes its units, so the level at t falls as the code rises.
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
  ac lin 1 1.2e9 1.2e9
  let gain = db(v(t))
  if $code eq 0
    set first = "$&gain"
  else
    let step = $previous - gain
    let widest = $largest
    if step gt widest
      set largest = "$&step"
    end
  end
  set previous = "$&gain"
  set last = "$&gain"
end
let lsb = ($first - $last)/15
echo "array_lsb_db = $&lsb"
echo "array_step_db = $largest"
.endc
.end
