limiter edge into the detector load
* ----------------------------------------------------------------------------
* edge.sp  limiter differential edge into the detector load
* ----------------------------------------------------------------------------

* ============================================================================
* Supply and bias
* ============================================================================
VDD   VDD   0  {vdd}
VDDD  VDDD  0  {vdd}
IB    VDD   NB 100u
XMB   NB    NB 0 0 sg13_hv_nmos w=10u l=0.5u ng=2

* ============================================================================
* Source
* ============================================================================
* 10.05 GHz sine, 150 mV peak differential, raised-cosine start over 1 ns.
* The 0.4 V common level stands in for the summing node and is blocked by the
* limiter input coupling.
.param freq = 10.05g  amplitude = 0.15  ramp = 1n  level = 0.4
BSP  SP  0  V = level + 0.5*amplitude*(time < ramp ? 0.5*(1 - cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)
BSN  SN  0  V = level - 0.5*amplitude*(time < ramp ? 0.5*(1 - cos(pi*time/ramp)) : 1)*sin(2*pi*freq*time)

* mixer output resistance, 500 ohm per side (estimate from the mixer bench at slow_cold)
XRSP  SP  INP  0  rppd w=2u l=3.72u
XRSN  SN  INN  0  rppd w=2u l=3.72u

* ============================================================================
* Limiter and detector load
* ============================================================================
XDUT  INP INN OUTP OUTN NB VDD 0 limiter
.include benches/detector.inc
XLOAD OUTP OUTN VDDD 0 detector

.options method=gear reltol=1e-4

* ============================================================================
* Measurement
* ============================================================================
* Four rising and four falling edges are read from 4 ns, 3 ns after the
* ramp. Every 80 % crossing is searched from its own 20 % crossing, and each
* result is preset to -1 because a failed meas keeps the previous value.
.control
save v(OUTP) v(OUTN) i(VDD)
tran 0.25p 4.5n 0 0.5p

let vd = v(OUTP) - v(OUTN)
meas tran vtop  max vd     from=4n to=4.5n
meas tran vbot  min vd     from=4n to=4.5n
meas tran idd   avg i(VDD) from=4n to=4.5n
let swing = vtop - vbot
let low   = vbot + 0.2*swing
let high  = vbot + 0.8*swing

let failed = 0
let rise_worst = 0
let fall_worst = 0
let edge = 1
while edge le 4
  let t_start = -1
  let t_end = -1
  meas tran t_start when vd=$&low  rise=$&edge td=4n
  meas tran t_end   when vd=$&high rise=1      td=$&t_start
  if t_start lt 0 or t_end lt t_start
    let failed = failed + 1
  else
    if t_end - t_start gt rise_worst
      let rise_worst = t_end - t_start
    end
  end
  let t_start = -1
  let t_end = -1
  meas tran t_start when vd=$&high fall=$&edge td=4n
  meas tran t_end   when vd=$&low  fall=1      td=$&t_start
  if t_start lt 0 or t_end lt t_start
    let failed = failed + 1
  else
    if t_end - t_start gt fall_worst
      let fall_worst = t_end - t_start
    end
  end
  let edge = edge + 1
end

if failed eq 0
  let rise_ps  = rise_worst*1e12
  let fall_ps  = fall_worst*1e12
  let swing_mv = swing*1e3
  let idd_ma   = -idd*1e3
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "swing_mv = $&swing_mv"
  echo "idd_ma = $&idd_ma"
else
  echo "edge: $&failed edge measures found no crossing"
end
.endc

.end
