* ----------------------------------------------------------------------------
* quads.inc  Mixer quads alone, driven and loaded as in the macro
* ----------------------------------------------------------------------------
* The deck sets fif and flo before this file. The neighbours are those of the
* macro at tt: follower outputs of about 25 ohm, gates on the replica bias, and
* the limiter's input coupling on net sum.

.param vif=0.15 alo=0.25 vgate=1.05 vchan=0.45
.param tlo={1/flo} tedge={20p/0.6} tquart={0.25/fif}

VCH   VCH  0 {vchan}
VION  ION  0 1
VQON  QON  0 0
BIP   SIP  0 V = v(ION)*{vchan} + v(ION)*{vif}*sin(2*pi*{fif}*time)
BIN   SIN  0 V = v(ION)*{vchan} - v(ION)*{vif}*sin(2*pi*{fif}*time)
BQP   SQP  0 V = v(QON)*{vchan} + v(QON)*{vif}*sin(2*pi*{fif}*(time - {tquart}))
BQN   SQN  0 V = v(QON)*{vchan} - v(QON)*{vif}*sin(2*pi*{fif}*(time - {tquart}))
RIP   SIP  IP 25
RIN   SIN  IN 25
RQP   SQP  QP 25
RQN   SQN  QN 25

VLIP  SLIP 0 PWL(0 {vgate} {tedge/2} {vgate+alo} {tlo/2-tedge/2} {vgate+alo} {tlo/2+tedge/2}
+ {vgate-alo} {tlo-tedge/2} {vgate-alo} {tlo} {vgate}) r=0
VLIN  SLIN 0 PWL(0 {vgate} {tedge/2} {vgate-alo} {tlo/2-tedge/2} {vgate-alo} {tlo/2+tedge/2}
+ {vgate+alo} {tlo-tedge/2} {vgate+alo} {tlo} {vgate}) r=0
VLQP  SLQP 0 PWL(0 {vgate} {tedge/2} {vgate+alo} {tlo/2-tedge/2} {vgate+alo} {tlo/2+tedge/2}
+ {vgate-alo} {tlo-tedge/2} {vgate-alo} {tlo} {vgate}) r=0 td={tlo/4}
VLQN  SLQN 0 PWL(0 {vgate} {tedge/2} {vgate-alo} {tlo/2-tedge/2} {vgate-alo} {tlo/2+tedge/2}
+ {vgate+alo} {tlo-tedge/2} {vgate+alo} {tlo} {vgate}) r=0 td={tlo/4}
RLIP  SLIP LIP 50
RLIN  SLIN LIN 50
RLQP  SLQP LQP 50
RLQN  SLQN LQN 50

XDUT  IP IN QP QN LIP LIN LQP LQN SUMP SUMN VCH 0 mixer
CSP   SUMP SLP 0.42p
CSN   SUMN SLN 0.42p
RSP   SLP  VL  1.5k
RSN   SLN  VL  1.5k
VL    VL   0   2
