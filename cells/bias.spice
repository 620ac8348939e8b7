* ----------------------------------------------------------------------------
* bias.spice  reference diode and mixer bias dividers
* ----------------------------------------------------------------------------
.subckt bias IBIAS NB VCH VG VDD VSS

* reference diode
XRF   IBIAS NB    VSS   rppd w=1u l=4u               ; 1 k isolates the pin capacitance from NB
XMD   NB    NB    VSS   VSS sg13_hv_nmos w=10u l=0.5u ng=2 ; the unit every sink mirrors, 100 uA
XCF   NB    VSS   cap_cmim w=20u l=20u               ; 0.6 pF holds NB against tail kickback

* gate and channel divider, 0.9 mA
* VG sits only 0.52 V above VCH, near the switch threshold. A larger gap lets
* both switches of a pair conduct through the LO crossings when hot, which cost
* 40 percent of the wanted tone at fast_hot with 0.68 V.
XRG1  VDD   VG1   VSS   rppd w=4u l=12u              ; the string draws 0.9 mA and scales with VDD
XRG2  VG1   VG    VSS   rppd w=4u l=12u
XRG3  VG    VC1   VSS   rppd w=4u l=6.5u
XRC1  VC1   VCH   VSS   rppd w=4u l=1u
XRC2  VCH   VSS   VSS   rppd w=4u l=6u               ; VCH about 0.4 V, channels low for the 1.5 V rule

* decoupling
XCG   VG    VSS   cap_cmim w=30u l=30u               ; 1.35 pF decoupling
XCC   VCH   VSS   cap_cmim w=30u l=30u

.ends bias
