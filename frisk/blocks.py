# ----------------------------------------------------------------------------
# blocks.py  Mixer block bench: I/Q conversion-gain balance of the quads
# ----------------------------------------------------------------------------
import math
import os

from . import deck, spectrum

POINT = deck.TRIM_POINT
WINDOW_START = 4e-9
RECORD = 1 / POINT["fif"]

# The quads' neighbours, as the macro biases and drives them at tt: follower
# outputs of about 25 ohm, gates AC-coupled onto the replica bias, and the
# limiter's input coupling on net sum.
SOURCES = """
.param fif={fif} flo={flo} vif=0.15 alo=0.25 vgate=1.05 vchan=0.45
.param tlo={{1/flo}} tedge={{20p/0.6}} tquart={{0.25/fif}}

VCH   VCH  0 {{vchan}}
VION  ION  0 1
VQON  QON  0 0
BIP   SIP  0 V = v(ION)*{{vchan}} + v(ION)*{{vif}}*sin(2*pi*{{fif}}*time)
BIN   SIN  0 V = v(ION)*{{vchan}} - v(ION)*{{vif}}*sin(2*pi*{{fif}}*time)
BQP   SQP  0 V = v(QON)*{{vchan}} + v(QON)*{{vif}}*sin(2*pi*{{fif}}*(time - {{tquart}}))
BQN   SQN  0 V = v(QON)*{{vchan}} - v(QON)*{{vif}}*sin(2*pi*{{fif}}*(time - {{tquart}}))
RIP   SIP  IP 25
RIN   SIN  IN 25
RQP   SQP  QP 25
RQN   SQN  QN 25

VLIP  SLIP 0 PWL(0 {{vgate}} {{tedge/2}} {{vgate+alo}} {{tlo/2-tedge/2}} {{vgate+alo}} {{tlo/2+tedge/2}}
+ {{vgate-alo}} {{tlo-tedge/2}} {{vgate-alo}} {{tlo}} {{vgate}}) r=0
VLIN  SLIN 0 PWL(0 {{vgate}} {{tedge/2}} {{vgate-alo}} {{tlo/2-tedge/2}} {{vgate-alo}} {{tlo/2+tedge/2}}
+ {{vgate+alo}} {{tlo-tedge/2}} {{vgate+alo}} {{tlo}} {{vgate}}) r=0
VLQP  SLQP 0 PWL(0 {{vgate}} {{tedge/2}} {{vgate+alo}} {{tlo/2-tedge/2}} {{vgate+alo}} {{tlo/2+tedge/2}}
+ {{vgate-alo}} {{tlo-tedge/2}} {{vgate-alo}} {{tlo}} {{vgate}}) r=0 td={{tlo/4}}
VLQN  SLQN 0 PWL(0 {{vgate}} {{tedge/2}} {{vgate-alo}} {{tlo/2-tedge/2}} {{vgate-alo}} {{tlo/2+tedge/2}}
+ {{vgate+alo}} {{tlo-tedge/2}} {{vgate+alo}} {{tlo}} {{vgate}}) r=0 td={{tlo/4}}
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
"""


def control(stop):
    lines = [".control", "save v(sump) v(sumn)"]
    for path in ("i", "q"):
        lines += [f"alter vion {1 if path == 'i' else 0}", f"alter vqon {1 if path == 'q' else 0}",
                  f"tran 1p {stop:g} 0 1p", "let vsum = v(sump) - v(sumn)", f"wrdata sum_{path}.txt vsum"]
    return lines + [".endc", ".end"]


def body():
    header_path, netlist_path, folder = deck.environment()
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    stop = WINDOW_START + RECORD + deck.RECORD_MARGIN
    text = "\n".join([f"FRISK mixer quads alone at {temp:g} C", deck.header(header_path, temp, vdd).rstrip(),
                      f".include {netlist_path}", SOURCES.format(fif=POINT["fif"], flo=POINT["flo"])]
                     + control(stop)) + "\n"
    deck.run("mixer_block", text, folder)
    wanted = POINT["flo"] - POINT["fif"]
    phasors = {}
    for path in ("i", "q"):
        time, (summed,) = spectrum.read_wave(folder / f"sum_{path}.txt")
        phasors[path] = spectrum.tones(time, summed, WINDOW_START, RECORD, [wanted])[0]
    gain, phase = spectrum.iq_error(phasors["i"], phasors["q"])
    return {"iq_gain_db": abs(gain), "iq_phase_deg": abs(phase), "wanted_mv": 1e3 * abs(phasors["i"])}


if __name__ == "__main__":
    deck.main(body)
