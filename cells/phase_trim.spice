* ----------------------------------------------------------------------------
* phase_trim.spice  switched capacitor delay trim on the LO nodes
* ----------------------------------------------------------------------------
.subckt phase_trim CP CN B3 B2 B1 B0 H VSS

* The upper bits use slightly smaller cells, because the step across code 7
* to 8 came out about 0.1 LSB large with equal cells. All cells are 0.86 of the
* block bench's area, because the whole macro reads a larger LSB at net sum.

* bit 0 on CP
XC0P   CP    S0P   cap_cmim w=1.82u l=1.82u        ; one unit, about 0.65 degree at 9.6 GHz
XM0P   S0P   B0    VSS   VSS sg13_hv_nmos w=2u l=0.45u ng=2 ; 2u of switch per unit keeps the switch loss even

* bit 1 on CP
XC1PA  CP    S1P   cap_cmim w=1.811u l=1.811u        ; two units
XC1PB  CP    S1P   cap_cmim w=1.811u l=1.811u
XM1P   S1P   B1    VSS   VSS sg13_hv_nmos w=4u l=0.45u ng=2

* bit 2 on CP
XC2PA  CP    S2P   cap_cmim w=1.787u l=1.787u          ; four units
XC2PB  CP    S2P   cap_cmim w=1.787u l=1.787u
XC2PC  CP    S2P   cap_cmim w=1.787u l=1.787u
XC2PD  CP    S2P   cap_cmim w=1.787u l=1.787u
XM2P   S2P   B2    VSS   VSS sg13_hv_nmos w=8u l=0.45u ng=4

* bit 3 on CP
XC3PA  CP    S3P   cap_cmim w=1.769u l=1.769u        ; eight units
XC3PB  CP    S3P   cap_cmim w=1.769u l=1.769u
XC3PC  CP    S3P   cap_cmim w=1.769u l=1.769u
XC3PD  CP    S3P   cap_cmim w=1.769u l=1.769u
XC3PE  CP    S3P   cap_cmim w=1.769u l=1.769u
XC3PF  CP    S3P   cap_cmim w=1.769u l=1.769u
XC3PG  CP    S3P   cap_cmim w=1.769u l=1.769u
XC3PH  CP    S3P   cap_cmim w=1.769u l=1.769u
XM3P   S3P   B3    VSS   VSS sg13_hv_nmos w=16u l=0.45u ng=8

* half unit on CP
* The switch sits between the two cells so that no node is left with
* capacitors alone.
XCHPA  CP    SHP   cap_cmim w=1.82u l=1.82u   ; two bit-0 cells in series, half a unit
XMHP   SHP   H     MHP   VSS sg13_hv_nmos w=2u l=0.45u ; between the cells, so no node holds only capacitance
XCHPB  MHP   VSS   cap_cmim w=1.82u l=1.82u

* bit 0 on CN
XC0N   CN    S0N   cap_cmim w=1.82u l=1.82u
XM0N   S0N   B0    VSS   VSS sg13_hv_nmos w=2u l=0.45u ng=2

* bit 1 on CN
XC1NA  CN    S1N   cap_cmim w=1.811u l=1.811u
XC1NB  CN    S1N   cap_cmim w=1.811u l=1.811u
XM1N   S1N   B1    VSS   VSS sg13_hv_nmos w=4u l=0.45u ng=2

* bit 2 on CN
XC2NA  CN    S2N   cap_cmim w=1.787u l=1.787u
XC2NB  CN    S2N   cap_cmim w=1.787u l=1.787u
XC2NC  CN    S2N   cap_cmim w=1.787u l=1.787u
XC2ND  CN    S2N   cap_cmim w=1.787u l=1.787u
XM2N   S2N   B2    VSS   VSS sg13_hv_nmos w=8u l=0.45u ng=4

* bit 3 on CN
XC3NA  CN    S3N   cap_cmim w=1.769u l=1.769u
XC3NB  CN    S3N   cap_cmim w=1.769u l=1.769u
XC3NC  CN    S3N   cap_cmim w=1.769u l=1.769u
XC3ND  CN    S3N   cap_cmim w=1.769u l=1.769u
XC3NE  CN    S3N   cap_cmim w=1.769u l=1.769u
XC3NF  CN    S3N   cap_cmim w=1.769u l=1.769u
XC3NG  CN    S3N   cap_cmim w=1.769u l=1.769u
XC3NH  CN    S3N   cap_cmim w=1.769u l=1.769u
XM3N   S3N   B3    VSS   VSS sg13_hv_nmos w=16u l=0.45u ng=8

* half unit on CN
XCHNA  CN    SHN   cap_cmim w=1.82u l=1.82u
XMHN   SHN   H     MHN   VSS sg13_hv_nmos w=2u l=0.45u
XCHNB  MHN   VSS   cap_cmim w=1.82u l=1.82u

.ends phase_trim
