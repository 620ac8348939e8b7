* ----------------------------------------------------------------------------
* bias.spice  reference diode, channel divider and replica gate bias
* ----------------------------------------------------------------------------
.subckt bias IBIAS NB VCH VG VDD VSS

* reference diode
XRF   IBIAS NB    VSS   rppd w=1u l=4u               ; 1 k isolates the pin capacitance from NB
XMD   NB    NB    VSS   VSS sg13_hv_nmos w=10u l=0.5u ng=2 ; the unit every sink mirrors, 100 uA
XCF   NB    VSS   cap_cmim w=20u l=20u               ; 0.6 pF holds NB against tail kickback

* channel divider, 0.9 mA
XRC1  VDD   VCH   VSS   rppd w=4u l=30u              ; VCH about 0.4 V, channels low for the 1.5 V rule
XRC2  VCH   VSS   VSS   rppd w=4u l=6u

* replica gate bias
* VG sits one switch Vgs above VCH, from a replica of one switch finger at
* about 70 uA. It follows the threshold, so the switches overlap by the same
* amount at the LO crossings at every corner. A fixed divider left them weak
* when cold, where the mixer's phase then moved with the IF amplitude, and
* both on through the crossings when hot.
XRR   VDD   VG    VSS   rppd w=1u l=150u             ; 40 k feeds the replica
XMR   VG    VG    VCH   VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ; one finger of a quad switch

* decoupling
XCG   VG    VSS   cap_cmim w=30u l=30u               ; 1.35 pF decoupling
XCC   VCH   VSS   cap_cmim w=30u l=30u

.ends bias
