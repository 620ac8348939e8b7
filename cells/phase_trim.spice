* ----------------------------------------------------------------------------
* phase_trim.spice  4-bit switched cap_cmim phase trim on the LO follower bases
* ----------------------------------------------------------------------------
.subckt phase_trim AP AN B3 B2 B1 B0 H VDD VSS

* Every unit is a cap_cmim with an sg13_hv nmos to VSS, one per side. The
* switch is wide, because its on-resistance in series with the cap adds a loss
* that grows with the code and bends the phase steps. A long, always-on keeper
* holds each switch node at VSS while its switch is off. Left floating, that
* node would sit wherever the gate's charge put it and drift back over
* nanoseconds in simulation and milliseconds in silicon, and its junction
* capacitance, and with it the phase, would follow.

* bit 0 on AP
XC0P   AP    S0P   cap_cmim w=1.97u l=1.97u   ; 6.1 fF, about 0.7 degree at 9.6 GHz
XM0P   S0P   B0    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; 4u of switch per unit
XK0P   S0P   VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1 ; about 30 k, 0.2 ns on the switch node

* bit 1 on AP
XC1PA  AP    S1PA  cap_cmim w=1.97u l=1.97u
XM1PA  S1PA  B1    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK1PA  S1PA  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC1PB  AP    S1PB  cap_cmim w=1.97u l=1.97u
XM1PB  S1PB  B1    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK1PB  S1PB  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1

* bit 2 on AP
XC2PA  AP    S2PA  cap_cmim w=1.97u l=1.97u
XM2PA  S2PA  B2    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK2PA  S2PA  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC2PB  AP    S2PB  cap_cmim w=1.97u l=1.97u
XM2PB  S2PB  B2    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK2PB  S2PB  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC2PC  AP    S2PC  cap_cmim w=1.97u l=1.97u
XM2PC  S2PC  B2    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK2PC  S2PC  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC2PD  AP    S2PD  cap_cmim w=1.97u l=1.97u
XM2PD  S2PD  B2    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK2PD  S2PD  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1

* bit 3 on AP
XC3PA  AP    S3PA  cap_cmim w=1.97u l=1.97u
XM3PA  S3PA  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3PA  S3PA  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3PB  AP    S3PB  cap_cmim w=1.97u l=1.97u
XM3PB  S3PB  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3PB  S3PB  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3PC  AP    S3PC  cap_cmim w=1.97u l=1.97u
XM3PC  S3PC  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3PC  S3PC  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3PD  AP    S3PD  cap_cmim w=1.97u l=1.97u
XM3PD  S3PD  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3PD  S3PD  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3PE  AP    S3PE  cap_cmim w=1.97u l=1.97u
XM3PE  S3PE  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3PE  S3PE  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3PF  AP    S3PF  cap_cmim w=1.97u l=1.97u
XM3PF  S3PF  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3PF  S3PF  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3PG  AP    S3PG  cap_cmim w=1.97u l=1.97u
XM3PG  S3PG  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3PG  S3PG  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3PH  AP    S3PH  cap_cmim w=1.97u l=1.97u
XM3PH  S3PH  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3PH  S3PH  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1

* half unit on AP, two cells in series with the switch between them
XCHPA  AP    SHP   cap_cmim w=1.97u l=1.97u
XMHP   SHP   H     MHP   VSS sg13_hv_nmos w=4u l=0.45u ng=1
XKHPA  SHP   VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XKHPB  MHP   VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XCHPB  MHP   VSS   cap_cmim w=1.97u l=1.97u

* bit 0 on AN
XC0N   AN    S0N   cap_cmim w=1.97u l=1.97u
XM0N   S0N   B0    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK0N   S0N   VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1

* bit 1 on AN
XC1NA  AN    S1NA  cap_cmim w=1.97u l=1.97u
XM1NA  S1NA  B1    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK1NA  S1NA  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC1NB  AN    S1NB  cap_cmim w=1.97u l=1.97u
XM1NB  S1NB  B1    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK1NB  S1NB  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1

* bit 2 on AN
XC2NA  AN    S2NA  cap_cmim w=1.97u l=1.97u
XM2NA  S2NA  B2    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK2NA  S2NA  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC2NB  AN    S2NB  cap_cmim w=1.97u l=1.97u
XM2NB  S2NB  B2    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK2NB  S2NB  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC2NC  AN    S2NC  cap_cmim w=1.97u l=1.97u
XM2NC  S2NC  B2    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK2NC  S2NC  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC2ND  AN    S2ND  cap_cmim w=1.97u l=1.97u
XM2ND  S2ND  B2    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK2ND  S2ND  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1

* bit 3 on AN
XC3NA  AN    S3NA  cap_cmim w=1.97u l=1.97u
XM3NA  S3NA  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3NA  S3NA  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3NB  AN    S3NB  cap_cmim w=1.97u l=1.97u
XM3NB  S3NB  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3NB  S3NB  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3NC  AN    S3NC  cap_cmim w=1.97u l=1.97u
XM3NC  S3NC  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3NC  S3NC  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3ND  AN    S3ND  cap_cmim w=1.97u l=1.97u
XM3ND  S3ND  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3ND  S3ND  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3NE  AN    S3NE  cap_cmim w=1.97u l=1.97u
XM3NE  S3NE  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3NE  S3NE  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3NF  AN    S3NF  cap_cmim w=1.97u l=1.97u
XM3NF  S3NF  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3NF  S3NF  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3NG  AN    S3NG  cap_cmim w=1.97u l=1.97u
XM3NG  S3NG  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3NG  S3NG  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XC3NH  AN    S3NH  cap_cmim w=1.97u l=1.97u
XM3NH  S3NH  B3    VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XK3NH  S3NH  VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1

* half unit on AN, two cells in series with the switch between them
XCHNA  AN    SHN   cap_cmim w=1.97u l=1.97u
XMHN   SHN   H     MHN   VSS sg13_hv_nmos w=4u l=0.45u ng=1
XKHNA  SHN   VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XKHNB  MHN   VDD   VSS VSS sg13_hv_nmos w=0.35u l=1u ng=1
XCHNB  MHN   VSS   cap_cmim w=1.97u l=1.97u

.ends phase_trim
