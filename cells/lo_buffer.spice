* ----------------------------------------------------------------------------
* lo_buffer.spice  LO input network, followers and CML pair to the mixer gates
* ----------------------------------------------------------------------------
.subckt lo_buffer INP INN OUTP OUTN AP AN VG NB VDD VSS

* ============================================================================
* Input network and phase trim node
* ============================================================================
* The phase trim hangs on AP and AN, the follower bases. Their source is the
* 50 ohm LO driver and RS, nearly real, and the follower hides the pair's large
* input capacitance, so the trim delays the LO with little change of amplitude,
* and the pair strips most of what is left. What remains of the 0.6 dB by which
* codes 0 and 15 move the trim node's amplitude still moves the Q gain that the
* image sees with both paths running, so the follower and pair are sized to pass
* as little of it as the phase step allows.

* series resistors and coupling
XRSP  INP   XP    VSS   rppd w=4u l=0.3u             ; 37 ohm, sets the trim node's source with the driver
XRSN  INN   XN    VSS   rppd w=4u l=0.3u
XCIP  AP    XP    cap_cmim w=31.6u l=31.6u           ; 1.5 pF, a large series cap keeps the phase steps even
XCIN  AN    XN    cap_cmim w=31.6u l=31.6u
XRBP  VDD   AP    VSS   rppd w=1u l=2.05u            ; 600 ohm straight to VDD, 0.9 ns with the coupling
XRBN  VDD   AN    VSS   rppd w=1u l=2.05u

* ============================================================================
* Followers
* ============================================================================
XQFP  VDD   AP    FP    VSS npn13G2 Nx=2             ; two fingers keep the 1.3 to 3.1 mA swing under high injection
XQFN  VDD   AN    FN    VSS npn13G2 Nx=2
XMFP  FP    NB    VSS   VSS sg13_hv_nmos w=200u l=0.5u ng=40 ; 2 mA pulls the pair's input down on falling edges
XMFN  FN    NB    VSS   VSS sg13_hv_nmos w=200u l=0.5u ng=40

* ============================================================================
* Switching pair
* ============================================================================
* The pair keeps the old level plan, its base a fixed drop below VDD, so the
* off-side Vce and the on-side base-collector bias hold over the supply range.

* base bias and coupling from the followers
XRB   VDD   VB    VSS   rppd w=1u l=11.5u            ; 100 uA and the base current set VB 0.36 V below VDD
XMB   VB    NB    VSS   VSS sg13_hv_nmos w=10u l=0.5u ng=2
XCB   VB    VDD   cap_cmim w=20u l=20u
XCPP  BP    FP    cap_cmim w=32.895u l=32.895u       ; 1.63 pF, 1 ns at wcs with the base bias and the follower
XCPN  BN    FN    cap_cmim w=32.895u l=32.895u
XRPP  VB    BP    VSS   rppd w=1u l=1.5u             ; 460 ohm
XRPN  VB    BN    VSS   rppd w=1u l=1.5u

* pair
XQP   CN    BP    TAIL  VSS npn13G2 Nx=6             ; 0.83 mA a finger limits harder, so less trim-node amplitude reaches the gates
XQN   CP    BN    TAIL  VSS npn13G2 Nx=6
XMT   TAIL  NB    VSS   VSS sg13_hv_nmos w=500u l=0.5u ng=100 ; 5 mA tail

* loads
XRLP  VDD   CP    VSS   rppd w=4u l=1.22u            ; 96 ohm gives 0.5 V per side at 5 mA
XRLN  VDD   CN    VSS   rppd w=4u l=1.22u

* ============================================================================
* Gate coupling and bias
* ============================================================================
XCOP  OUTP  CP    cap_cmim w=16u l=16u               ; 0.39 pF against about 50 fF of gates
XCON  OUTN  CN    cap_cmim w=16u l=16u
XRGP  VG    OUTP  VSS   rppd w=0.5u l=3u             ; 1.7 k, 0.65 ns, was the slowest node at 3.1 ns
XRGN  VG    OUTN  VSS   rppd w=0.5u l=3u

.ends lo_buffer
