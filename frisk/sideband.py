# ----------------------------------------------------------------------------
# sideband.py  Sideband bench: model fit, trim and trimmed rejection
# ----------------------------------------------------------------------------
import json
import os
from concurrent.futures import ThreadPoolExecutor

from . import characterise, deck, fit, procedure, spectrum, tester

POINT = deck.TRIM_POINT
BAND_WINDOW = 6e-9
# the source error turns on over the stimulus's 1 ns ramp, with the first agreement code
ERROR_SETTLE = 2e-9
# known source error of the agreement runs: Q IF 2 dB low and 10 degrees late
SOURCE_ERROR = {"qgain": 10 ** (-2 / 20), "qlag": 10.0}
AGREEMENT_WINDOW = (15.0, 30.0)
AGREEMENT_TARGETS = (18.0, 22.5, 27.0)
# codes that the stepped characterisation never visits, so nothing is fitted where judged
AGREEMENT_CODES = (0, 4, 12, 15)
AGREEMENT_CANDIDATES = [(gain, phase) for gain in AGREEMENT_CODES for phase in AGREEMENT_CODES]
BAND_LO = [8.5e9, 9.0e9, 9.5e9, 10.0e9, 10.5e9, 11.0e9]
BAND_IF = [0.95e9, 1.2e9, 1.45e9]
BAND_RECORD = 20e-9


# ============================================================================
# Transistor runs
# ============================================================================

def band_run(name, point, temp, vdd, codes, folder, header, netlist):
    """One band point at the chosen code, read at the output and the sum in a Blackman-Harris
    window, and at the mixer gates."""
    stop = deck.WINDOW_START + BAND_WINDOW + deck.RECORD_MARGIN
    lines = [".control"] + deck.fingerprint_control(temp, vdd)
    lines += deck.set_code("g", codes[0], vdd) + deck.set_code("p", codes[1], vdd)
    lines += ["save v(outp) v(outn) v(xdut.sump) v(xdut.sumn) " + characterise.gate_saves(), deck.transient(stop),
              "let vout = v(outp) - v(outn)", "let vsum = v(xdut.sump) - v(xdut.sumn)"]
    lines += characterise.gate_lines() + [f"wrdata {name}.txt vout vsum gate_i gate_q", ".endc", ".end"]
    text = deck.circuit(header, netlist, point, temp, vdd, gcode=codes[0], pcode=codes[1])
    values = deck.run(name, text + "\n".join(lines) + "\n", folder)
    time, (output, summed, gate_i, gate_q) = spectrum.read_wave(folder / f"{name}.txt", 4)
    figures = spectrum.sideband(time, output, point["flo"], point["fif"], deck.WINDOW_START, BAND_WINDOW, False)
    wanted, image, _ = characterise.sum_tones(time, summed, deck.WINDOW_START, BAND_WINDOW, point, "bh")
    figures["sum_rejection_db"] = spectrum.db(abs(wanted) / abs(image))
    gates = characterise.gate_ratio(time, gate_i, gate_q, point["flo"], deck.WINDOW_START, BAND_WINDOW, name)
    return figures, gates, deck.fingerprint(values, name)


def checked_run(codes, code_sets, folder, header, netlist):
    """Both paths at the trim point with the chosen code, then the known source error turned
    on and the agreement codes stepped through, in one run read at the output and the sum.

    The chosen code is read first, in the same window as the stepped run's default code, so
    that it sees the start that the procedure's own characterisation saw.
    """
    name = "checked"
    error_on = deck.WINDOW_START + characterise.FIRST
    starts = [error_on + ERROR_SETTLE + index * (characterise.SETTLE + characterise.RECORD)
              for index in range(len(code_sets))]
    schedule = [(0.0, codes), (error_on, code_sets[0])]
    schedule += [(start - characterise.SETTLE, code_set) for start, code_set in zip(starts[1:], code_sets[1:])]
    pins = deck.code_set_pins(schedule, 2.5)
    stop = starts[-1] + characterise.RECORD + deck.RECORD_MARGIN
    lines = [".control"] + deck.fingerprint_control(27, 2.5)
    lines += deck.set_code("g", codes[0], 2.5) + deck.set_code("p", codes[1], 2.5)
    lines += ["save v(outp) v(outn) v(xdut.sump) v(xdut.sumn)", deck.transient(stop),
              "let vout = v(outp) - v(outn)", "let vsum = v(xdut.sump) - v(xdut.sumn)",
              f"wrdata {name}.txt vout vsum", ".endc", ".end"]
    text = deck.circuit(header, netlist, POINT, 27, 2.5, pins=pins, terr=error_on, **SOURCE_ERROR)
    values = deck.run(name, text + "\n".join(lines) + "\n", folder)
    time, (output, summed) = spectrum.read_wave(folder / f"{name}.txt", 2)

    trim_point = spectrum.sideband(time, output, POINT["flo"], POINT["fif"], deck.WINDOW_START, characterise.FIRST,
                                   coherent=True)
    wanted, image, _ = characterise.sum_tones(time, summed, deck.WINDOW_START, characterise.FIRST)
    at_output, at_sum = ([rejection for rejection, _ in
                          fit.window_rejections(time, wave, starts, characterise.RECORD, POINT)]
                         for wave in (output, summed))
    return {"trim_point": trim_point, "trim_point_sum_db": spectrum.db(abs(wanted) / abs(image)),
            "output": at_output, "sum": at_sum, "fingerprint": deck.fingerprint(values, name)}


# ============================================================================
# Model steps
# ============================================================================

def agreement_codes(params, folder):
    """Three codes whose model rejection with the source error spreads over the window."""
    predicted = fit.output_rejection(params, folder, "agreement_search", AGREEMENT_CANDIDATES, **SOURCE_ERROR)
    low, high = AGREEMENT_WINDOW
    usable = [(codes, rejection) for codes, (rejection, _) in zip(AGREEMENT_CANDIDATES, predicted)
              if low + 1 <= rejection <= high - 1]
    chosen = []
    for target in AGREEMENT_TARGETS:
        left = [pair for pair in usable if pair[0] not in chosen]
        if not left:
            break
        chosen.append(min(left, key=lambda pair: abs(pair[1] - target))[0])
    if len(chosen) < 3:
        raise spectrum.MeasurementError(f"the model finds only {len(chosen)} codes between "
                                        f"{low + 1:g} and {high - 1:g} dB with the source error")
    return chosen


def check_agreement(transistor):
    """Fail unless three transistor rejections fall inside the agreement window."""
    low, high = AGREEMENT_WINDOW
    inside = [value for value in transistor if low <= value <= high]
    if len(inside) < 3:
        raise spectrum.MeasurementError(
            f"only {len(inside)} of the agreement runs fall between {low:g} and {high:g} dB "
            f"({', '.join(f'{value:.1f}' for value in transistor)} dB)")


def judge_agreement(modelled, transistor_output):
    """The largest difference of the model's output rejection from the transistors' at the
    agreement codes; modelled holds the model's (output, sum) rejection per code."""
    return max(abs(out - target) for (out, _), target in zip(modelled, transistor_output))


def model_band(params, folder, codes, temp, vdd):
    """The model's rejection at the output and at the sum with the chosen code over the band
    grid, in coherent records.

    Limiter products such as 2 f_LO - 5 f_IF pass within 50 MHz of the unwanted tone at
    some grid points, too close for a 6 ns window. Every grid frequency is a multiple of
    50 MHz, so a 20 ns record holds each product in a bin of its own.
    """
    at_output, at_sum = {}, {}
    for flo in BAND_LO:
        for fif in BAND_IF:
            point = {"flo": flo, "fif": fif}
            if not spectrum.is_coherent(BAND_RECORD, [flo, fif]):
                raise spectrum.MeasurementError(f"LO {flo:g} Hz and IF {fif:g} Hz are not coherent in the record")
            name = f"band_{flo / 1e9:g}_{fif / 1e9:g}"
            (out, total), = fit.rejections(params, folder, name, [codes], point, temp, vdd, record=BAND_RECORD)
            at_output[(flo, fif)], at_sum[(flo, fif)] = out, total
    return at_output, at_sum


# ============================================================================
# One sample
# ============================================================================

def body():
    header, netlist, folder = deck.environment()
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    common = dict(folder=folder, header=header, netlist=netlist)

    # block measurements and the model at the trim point, LO shape at its default
    measured = characterise.measure(folder, header, netlist, temp, vdd)
    params, checks = fit.fit(measured, folder)

    # the model, complete before any later run, draws the agreement codes and trims as a
    # tester would
    code_sets = agreement_codes(params, folder)
    trim_folder = folder / "procedure"
    codes = procedure.run(tester.measure_with(dict(params), trim_folder), trim_folder, folder / "code.txt")

    # on transistors: the chosen code at the trim point, then the agreement codes with the
    # known source error, and the chosen code at both band points at the corner's conditions
    with ThreadPoolExecutor(max_workers=3) as pool:
        checked_job = pool.submit(checked_run, codes, code_sets, **common)
        low_job = pool.submit(band_run, "low_band", deck.LOW_BAND, temp, vdd, codes, **common)
        high_job = pool.submit(band_run, "high_band", deck.HIGH_BAND, temp, vdd, codes, **common)
        checked = checked_job.result()
        (low_band, low_gates, low_print), (high_band, high_gates, high_print) = low_job.result(), high_job.result()
    deck.compare_fingerprints({**measured["fingerprints"], "checked": checked["fingerprint"],
                               "low_band": low_print, "high_band": high_print})
    transistor, transistor_sum = checked["output"], checked["sum"]
    check_agreement(transistor)

    # the model that the procedure ran on is compared with the transistors' output
    modelled = fit.rejections(params, folder, "agreement_model", code_sets, **SOURCE_ERROR)
    (model_untrimmed, _), = fit.output_rejection(params, folder, "model_default", [characterise.DEFAULT])
    trim_point = checked["trim_point"]

    # the model over the band at the corner's conditions, LO refitted from the band gates
    band_gates = {deck.LOW_BAND["flo"]: low_gates, deck.HIGH_BAND["flo"]: high_gates}
    corner_params, lo_checks = fit.at_corner(params, measured, temp, vdd, band_gates, codes[1])
    for name, values in (("model_trim_point.json", params), ("model_corner.json", corner_params)):
        (folder / name).write_text(json.dumps({key: float(value) for key, value in values.items()}, indent=1) + "\n")
    band, band_sum = model_band(corner_params, folder, codes, temp, vdd)
    worst = spectrum.worst([low_band, high_band])
    rows = [f"{flo:g},{fif:g},{value:.4f},model" for (flo, fif), value in band.items()]
    rows += [f"{point['flo']:g},{point['fif']:g},{figures['rejection_db']:.4f},transistors"
             for point, figures in ((deck.LOW_BAND, low_band), (deck.HIGH_BAND, high_band))]
    (folder / "band.csv").write_text("flo_hz,fif_hz,rejection_db,source\n" + "\n".join(rows) + "\n")

    low, high = ((point["flo"], point["fif"]) for point in (deck.LOW_BAND, deck.HIGH_BAND))
    figures = {
        "rejection_db": worst["rejection_db"],
        "lo_leakage_dbc": worst["lo_dbc"],
        "model_band_db": min(band.values()),
        "model_error_db": judge_agreement(modelled, transistor),
        "untrimmed_db": measured["untrimmed"]["rejection_db"],
        "untrimmed_lo_dbc": measured["untrimmed"]["lo_dbc"],
        "model_untrimmed_db": model_untrimmed,
        "trim_point_db": trim_point["rejection_db"],
        "trim_point_sum_db": checked["trim_point_sum_db"],
        "trim_point_lo_dbc": trim_point["lo_dbc"],
        "gtrim": codes[0],
        "ptrim": codes[1],
        "iq_gain_db": spectrum.db(abs(measured["iq"][characterise.DEFAULT])),
        "iq_phase_deg": characterise.angle(measured["iq"][characterise.DEFAULT]),
        "low_rejection_db": low_band["rejection_db"],
        "high_rejection_db": high_band["rejection_db"],
        "model_low_rejection_db": band[low],
        "model_high_rejection_db": band[high],
        "low_sum_rejection_db": low_band["sum_rejection_db"],
        "high_sum_rejection_db": high_band["sum_rejection_db"],
        "model_low_sum_rejection_db": band_sum[low],
        "model_high_sum_rejection_db": band_sum[high],
        "low_lo_dbc": low_band["lo_dbc"],
        "high_lo_dbc": high_band["lo_dbc"],
        "low_settle_db": low_band["settle_db"],
        "high_settle_db": high_band["settle_db"],
        "fingerprint_amp_i_uv": measured["fingerprints"]["stepped"]["fp_amp_i"],
    }
    for index, (codes_set, value, total, (model_value, model_total)) in enumerate(
            zip(code_sets, transistor, transistor_sum, modelled), 1):
        figures.update({f"agreement{index}_gtrim": codes_set[0], f"agreement{index}_ptrim": codes_set[1],
                        f"agreement{index}_transistor_db": value, f"agreement{index}_model_db": model_value,
                        f"agreement{index}_sum_transistor_db": total, f"agreement{index}_sum_model_db": model_total})
    figures.update(checks)
    figures.update(lo_checks)
    return figures


if __name__ == "__main__":
    deck.main(body)
