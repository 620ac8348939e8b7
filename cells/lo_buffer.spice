* ----------------------------------------------------------------------------
* lo_buffer.spice  CML LO buffer driving the mixer gates
* ----------------------------------------------------------------------------
.subckt lo_buffer INP INN OUTP OUTN CP CN VG NB VDD VSS

* base bias
* The base sits a fixed drop below VDD, not at a fraction of it, so the
* off-side Vce and the on-side base-collector bias hold over the supply range.
XRB   VDD   VB    VSS   rppd w=1u l=11.5u       ; 100 uA and the base current set VB 0.36 V below VDD
XMB   VB    NB    VSS   VSS sg13_hv_nmos w=10u l=0.5u ng=2 ; 100 uA for the base-bias drop
XCB   VB    VDD   cap_cmim w=20u l=20u               ; 0.6 pF holds VB to VDD at the LO
XRBP  VB    BP    VSS   rppd w=0.5u l=4u             ; about 2 k, high against the 50 ohm LO source
XRBN  VB    BN    VSS   rppd w=0.5u l=4u

* input coupling
* The coupling is kept small on purpose. It passes about 0.1 V of the 0.15 V
* per side, which trims the base-collector bias at slow_cold.
XCIP  INP   BP    cap_cmim w=10u l=10u               ; 0.15 pF, see the note above
XCIN  INN   BN    cap_cmim w=10u l=10u

* switching pair
XQP   CN    BP    TAIL  VSS npn13G2 Nx=4         ; 1.25 mA per finger when fully on
XQN   CP    BN    TAIL  VSS npn13G2 Nx=4
XMT   TAIL  NB    VSS   VSS sg13_hv_nmos w=500u l=0.5u ng=100 ; 5 mA tail

* loads
XRLP  VDD   CP    VSS   rppd w=4u l=1.22u        ; 96 ohm gives 0.5 V per side at 5 mA
XRLN  VDD   CN    VSS   rppd w=4u l=1.22u

* gate coupling and bias
XCOP  CP    OUTP  cap_cmim w=22u l=22u           ; 0.73 pF keeps the gate divider near 0.9
XCON  CN    OUTN  cap_cmim w=22u l=22u
XRGP  VG    OUTP  VSS   rppd w=0.5u l=8u             ; about 4.3 k gate bias from VG
XRGN  VG    OUTN  VSS   rppd w=0.5u l=8u

.ends lo_buffer
