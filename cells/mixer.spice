* ----------------------------------------------------------------------------
* mixer.spice  quadrature passive switch mixer with summed outputs
* ----------------------------------------------------------------------------
.subckt mixer IP IN QP QN LIP LIN LQP LQN SUMP SUMN VCH VSS

* I input coupling and channel bias
XCIP  IP    XIP   cap_cmim w=33.65u l=33.65u     ; 1.7 pF, 1 ns at wcs with 450 ohm and the follower
XCIN  IN    XIN   cap_cmim w=33.65u l=33.65u
XRIP  XIP   VCH   VSS   rppd w=2u l=3.2u             ; 450 ohm, high against the 50 ohm follower
XRIN  XIN   VCH   VSS   rppd w=2u l=3.2u

* Q input coupling and channel bias
XCQP  QP    XQP   cap_cmim w=33.65u l=33.65u
XCQN  QN    XQN   cap_cmim w=33.65u l=33.65u
XRQP  XQP   VCH   VSS   rppd w=2u l=3.2u
XRQN  XQN   VCH   VSS   rppd w=2u l=3.2u

* I quad
XMI1  OIP   LIP   XIP   VSS sg13_lv_nmos w=10u l=0.13u ng=4 ; about 200 ohm on, gate 0.75 V above the channel
XMI2  OIN   LIP   XIN   VSS sg13_lv_nmos w=10u l=0.13u ng=4
XMI3  OIN   LIN   XIP   VSS sg13_lv_nmos w=10u l=0.13u ng=4
XMI4  OIP   LIN   XIN   VSS sg13_lv_nmos w=10u l=0.13u ng=4

* Q quad
XMQ1  OQP   LQP   XQP   VSS sg13_lv_nmos w=10u l=0.13u ng=4 ; same as the I quad, I and Q must match
XMQ2  OQN   LQP   XQN   VSS sg13_lv_nmos w=10u l=0.13u ng=4
XMQ3  OQN   LQN   XQP   VSS sg13_lv_nmos w=10u l=0.13u ng=4
XMQ4  OQP   LQN   XQN   VSS sg13_lv_nmos w=10u l=0.13u ng=4

* summing resistors
XRSIP OIP   SUMP  VSS   rppd w=2u l=0.5u             ; 100 ohm isolates the two quads at the sum
XRSIN OIN   SUMN  VSS   rppd w=2u l=0.5u
XRSQP OQP   SUMP  VSS   rppd w=2u l=0.5u
XRSQN OQN   SUMN  VSS   rppd w=2u l=0.5u

.ends mixer
