# ----------------------------------------------------------------------------
# gain_law.py  Gain-law bench: the model's gain trim from .ac and full drive
# ----------------------------------------------------------------------------
from . import characterise, deck, fit, model, spectrum

DEFAULT = deck.DEFAULT_CODE
CODES = list(range(16))


def body():
    header, netlist, folder = deck.environment()
    steps = characterise.GAIN_STEPS

    # .ac law at the attenuator node and both paths stepped through the gain codes
    jobs = {"stepped": characterise.stepped_deck(header, netlist, steps, gates=False),
            "ac": characterise.ac_deck(header, netlist, *characterise.TRIM_CONDITION, paths=False, phase=False)}
    values, _ = characterise.run_decks(jobs, folder)
    sums = characterise.read_stepped(folder, steps, gates=False)["sums"]
    laws = characterise.read_ac(values["ac"], *characterise.TRIM_CONDITION, paths=False, phase=False)

    # I's rotation from the gain steps themselves, since no path runs alone here
    iq = characterise.iq_errors(sums, characterise.rotation_from_gain_steps(sums, steps))
    params = dict(model.parameters())
    fit.gain_law(params, laws[characterise.TRIM_CONDITION]["gain"], {code: iq[(code, DEFAULT)] for code in (0, DEFAULT, 15)})
    params["kdrive"] = fit.drive_compression(params["gexp"], params["adrive"])

    # the model's I path over every gain code
    phasors = fit.model_phasors(params, folder, "law_i", "i", [(code, DEFAULT) for code in CODES])
    gain = [spectrum.db(abs(value / phasors[DEFAULT])) for value in phasors]
    return {
        "model_gain_dnl_lsb": fit.dnl(gain),
        "model_gain_step_db": max(abs(b - a) for a, b in zip(gain, gain[1:])),
        "model_gain_span_db": gain[0] - gain[-1],
        "gain_slope": params["gexp"],
        "gain_bend": params["gcurve"],
    }


if __name__ == "__main__":
    deck.main(body)
