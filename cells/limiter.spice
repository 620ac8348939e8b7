* ----------------------------------------------------------------------------
* limiter.spice  three-stage HBT CML limiter with followers
* ----------------------------------------------------------------------------
.subckt limiter INP INN OUTP OUTN NB VDD VSS

* ============================================================================
* Base bias
* ============================================================================
* Every stage is AC-coupled and biased near VDD from its own divider. A
* directly coupled chain puts about 1.9 V across the off device at 2.625 V and
* -40 C, so each common emitter is held within 1.35 V of VDD instead.

* stage 1 divider, 0.85 VDD at 100 uA
XRT1  VDD  VB1  VSS rppd w=1u l=13.96u       ; 3.7 k
XRL1  VB1  VSS  VSS rppd w=1u l=81.65u       ; 21.3 k
XCB1  VB1  VSS  cap_cmim w=20u l=20u

* stage 2 divider, 0.835 VDD at 100 uA
XRT2  VDD  VB2  VSS rppd w=1u l=15.4u        ; 4.08 k
XRL2  VB2  VSS  VSS rppd w=1u l=80.21u       ; 20.92 k
XCB2  VB2  VSS  cap_cmim w=20u l=20u

* stage 3 divider, 0.84 VDD at 200 uA for the larger base current
XRT3  VDD  VB3  VSS rppd w=2u l=14.92u       ; 1.98 k
XRL3  VB3  VSS  VSS rppd w=2u l=80.69u       ; 10.52 k
XCB3  VB3  VSS  cap_cmim w=20u l=20u

* ============================================================================
* Stage 1
* ============================================================================

* input coupling, (1.5 k + 400 ohm source) x 0.42 pF = 0.8 ns
XCI1  INP  B1P  cap_cmim w=16.7u l=16.7u     ; 0.42 pF
XCI2  INN  B1N  cap_cmim w=16.7u l=16.7u
XRB1  VB1  B1P  VSS rppd w=1u l=5.5u         ; 1.5 k
XRB2  VB1  B1N  VSS rppd w=1u l=5.5u

* pair, 2 mA, 0.4 V per side
XQ1   C1N  B1P  E1   VSS npn13G2 Nx=4
XQ2   C1P  B1N  E1   VSS npn13G2 Nx=4
XRC1  VDD  C1P  VSS  rppd w=4u l=2.55u       ; 183 ohm
XRC2  VDD  C1N  VSS  rppd w=4u l=2.55u
XMS1  E1   NB   VSS  VSS sg13_hv_nmos w=200u l=0.5u ng=40

* Cross-coupled caps matched to Cbc cancel the Miller load on the bases.
* Without them the 400 ohm summing node loses a third of its signal here.
XCN1  C1P  B1P  cap_cmim w=2u l=2u           ; 6.3 fF
XCN2  C1N  B1N  cap_cmim w=2u l=2u

* followers, 1 mA each
* The follower collectors sit 0.2 V below VDD to hold their Vce under
* 1.35 V at 2.625 V and -40 C. Forward Vbc stays under 0.2 V.
XRF1  VDD  F1   VSS  rppd w=6u l=1.85u       ; 92 ohm
XCF1  F1   VSS  cap_cmim w=15u l=15u
XQ3   F1   C1P  O1P  VSS npn13G2 Nx=2
XQ4   F1   C1N  O1N  VSS npn13G2 Nx=2
XMS2  O1P  NB   VSS  VSS sg13_hv_nmos w=100u l=0.5u ng=20
XMS3  O1N  NB   VSS  VSS sg13_hv_nmos w=100u l=0.5u ng=20

* ============================================================================
* Stage 2
* ============================================================================

* coupling, (2.7 k + 47 ohm follower) x 0.3 pF, 1 ns at wcs
XCC1  O1P  B2P  cap_cmim w=14.1u l=14.1u     ; 0.3 pF
XCC2  O1N  B2N  cap_cmim w=14.1u l=14.1u
XRB3  VB2  B2P  VSS rppd w=1u l=10.25u       ; 2.7 k, the cap kept for drive into the base
XRB4  VB2  B2N  VSS rppd w=1u l=10.25u

* pair, 2 mA, 0.38 V per side
XQ5   C2N  B2P  E2   VSS npn13G2 Nx=4
XQ6   C2P  B2N  E2   VSS npn13G2 Nx=4
XRC3  VDD  C2P  VSS  rppd w=4u l=2.41u       ; 174 ohm
XRC4  VDD  C2N  VSS  rppd w=4u l=2.41u
XMS4  E2   NB   VSS  VSS sg13_hv_nmos w=200u l=0.5u ng=40
XCN3  C2P  B2P  cap_cmim w=2u l=2u           ; 6.3 fF, Miller cancelling
XCN4  C2N  B2N  cap_cmim w=2u l=2u

* followers, 1 mA each
XRF2  VDD  F2   VSS  rppd w=6u l=1.85u       ; 92 ohm
XCF2  F2   VSS  cap_cmim w=15u l=15u
XQ7   F2   C2P  O2P  VSS npn13G2 Nx=2
XQ8   F2   C2N  O2N  VSS npn13G2 Nx=2
XMS5  O2P  NB   VSS  VSS sg13_hv_nmos w=100u l=0.5u ng=20
XMS6  O2N  NB   VSS  VSS sg13_hv_nmos w=100u l=0.5u ng=20

* ============================================================================
* Stage 3
* ============================================================================

* coupling, (2.02 k + 47 ohm follower) x 0.4 pF, 1 ns at wcs
XCC3  O2P  B3P  cap_cmim w=16.3u l=16.3u     ; 0.4 pF
XCC4  O2N  B3N  cap_cmim w=16.3u l=16.3u
XRB5  VB3  B3P  VSS rppd w=1u l=7.6u         ; 2.02 k, the cap kept for drive into the base
XRB6  VB3  B3N  VSS rppd w=1u l=7.6u

* pair, 5 mA, 0.35 V per side, R x C 3.6 ps
XQ9   C3N  B3P  E3   VSS npn13G2 Nx=8        ; low re for small-signal gain
XQ10  C3P  B3N  E3   VSS npn13G2 Nx=8
XRC5  VDD  C3P  VSS  rppd w=10u l=2.35u      ; 68 ohm
XRC6  VDD  C3N  VSS  rppd w=10u l=2.35u
XMS7  E3   NB   VSS  VSS sg13_hv_nmos w=500u l=0.5u ng=100
XCN5  C3P  B3P  cap_cmim w=2.85u l=2.85u     ; 12.6 fF, Miller cancelling
XCN6  C3N  B3N  cap_cmim w=2.85u l=2.85u

* output followers, 2.5 mA each for wire and detector bases
XRF3  VDD  F3   VSS  rppd w=20u l=1.85u      ; 27.5 ohm
XCF3  F3   VSS  cap_cmim w=25u l=25u
XQ11  F3   C3P  OUTP VSS npn13G2 Nx=3
XQ12  F3   C3N  OUTN VSS npn13G2 Nx=3
XMS8  OUTP NB   VSS  VSS sg13_hv_nmos w=250u l=0.5u ng=50
XMS9  OUTN NB   VSS  VSS sg13_hv_nmos w=250u l=0.5u ng=50

.ends limiter
