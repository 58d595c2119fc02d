"""Cutoff, peaking and trim code from AC magnitude responses."""

import numpy as np

CUTOFF_DB = 3.0
TOP_CODE = 31


def _checked(freq, gain_db):
    freq, gain_db = np.asarray(freq, float), np.asarray(gain_db, float)
    if freq.ndim != 1 or freq.shape != gain_db.shape or len(freq) < 3:
        raise ValueError("a response needs matching frequency and gain vectors of three points or more")
    if not np.all(np.isfinite(gain_db)) or not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise ValueError("a response needs finite gains at rising positive frequencies")
    return freq, gain_db


def f3db(freq, gain_db):
    """The first frequency where the gain falls 3 dB below its value at the lowest frequency."""
    freq, gain_db = _checked(freq, gain_db)
    level = gain_db[0] - CUTOFF_DB
    below = np.nonzero(gain_db < level)[0]
    if not len(below) or below[0] == 0:
        raise ValueError("the response never falls 3 dB below its low-frequency gain")
    upper = below[0]
    lower = upper - 1
    share = (gain_db[lower] - level) / (gain_db[lower] - gain_db[upper])
    return float(np.exp(np.log(freq[lower]) + share * (np.log(freq[upper]) - np.log(freq[lower]))))


def peaking_db(freq, gain_db):
    """How far the response rises above its low-frequency gain."""
    freq, gain_db = _checked(freq, gain_db)
    return float(max(0.0, gain_db.max() - gain_db[0]))


def best_code(cutoffs, nominal):
    """The code whose cutoff lies nearest the nominal one; the lower code on a tie."""
    cutoffs = np.asarray(cutoffs, float)
    if len(cutoffs) != TOP_CODE + 1 or not np.all(np.isfinite(cutoffs)):
        raise ValueError(f"a trim needs {TOP_CODE + 1} finite cutoffs")
    return int(np.argmin(np.abs(cutoffs - nominal)))


def nearest_code(cutoffs, nominal):
    """Of the codes in {code: cutoff}, the one whose cutoff lies nearest the nominal one; the lower code on a tie."""
    if not cutoffs or not all(0 <= code <= TOP_CODE and np.isfinite(value) for code, value in cutoffs.items()):
        raise ValueError(f"a trim needs finite cutoffs at codes 0 to {TOP_CODE}")
    return min(cutoffs, key=lambda code: (abs(cutoffs[code] - nominal), code))


def search_code(evaluate, nominal):
    """The best code, found from a few cutoffs: evaluate(codes) returns {code: cutoff} for a list of codes.

    The ends come first, then the code that a geometric DAC would give and its neighbours, then further neighbours
    until the best code has both of its own. The cutoff must rise with the code over every code that was run, so
    that the nearest of all 32 codes is the one found. Returns the code and {code: cutoff} of the codes run."""
    known = {}

    def run(codes):
        wanted = sorted({code for code in codes if 0 <= code <= TOP_CODE} - set(known))
        if not wanted:
            return
        found = evaluate(wanted)
        if sorted(found) != wanted:
            raise ValueError(f"asked for the cutoffs of codes {wanted}, got {sorted(found)}")
        for code, value in found.items():
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"code {code} gave a cutoff of {value}")
            known[code] = float(value)

    run([0, TOP_CODE])
    low, high = known[0], known[TOP_CODE]
    if not high > low:
        raise ValueError(f"the cutoff falls from {low:.6g} Hz at code 0 to {high:.6g} Hz at code {TOP_CODE}")
    share = np.log(nominal / low) / np.log(high / low)
    guess = int(np.clip(round(TOP_CODE * share), 0, TOP_CODE))
    run([guess - 1, guess, guess + 1])
    for _ in range(TOP_CODE + 1):
        code = nearest_code(known, nominal)
        missing = [each for each in (code - 1, code + 1) if 0 <= each <= TOP_CODE and each not in known]
        if not missing:
            break
        run(missing)
    else:
        raise ValueError("the search ran every code without settling on one")

    codes = sorted(known)
    if any(known[upper] <= known[lower] for lower, upper in zip(codes, codes[1:])):
        raise ValueError("the cutoff does not rise with the code over the codes run: "
                         + ", ".join(f"{code}: {known[code]:.6g}" for code in codes))
    return nearest_code(known, nominal), known


def code_margin(code):
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} is outside 0 to {TOP_CODE}")
    return min(code, TOP_CODE - code)


def error_pct(value, nominal):
    return 100.0 * (value - nominal) / nominal


def larger_deviation_pct(values, reference):
    """Of the deviations of values from the reference, in percent of it, the one of the larger magnitude, signed.

    The first is kept on a tie of magnitudes."""
    values = np.asarray(values, float)
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)):
        raise ValueError("deviations need one or more finite values")
    if not np.isfinite(reference) or reference <= 0:
        raise ValueError(f"the reference {reference} must be a positive finite value")
    deviations = [error_pct(value, reference) for value in values]
    return max(deviations, key=abs)


def ideal_lowpass_db(freq, cutoff):
    """Gain of the ideal maximally flat second-order lowpass, relative to its passband."""
    if not (np.isfinite(freq) and np.isfinite(cutoff)) or freq <= 0 or cutoff <= 0:
        raise ValueError("the ideal lowpass needs positive finite frequencies")
    return float(20 * np.log10(1 / np.sqrt(1 + (freq / cutoff) ** 4)))


def stopband_error_db(gain_stop_db, gain_low_db, freq, cutoff):
    """How far the gain at freq, relative to the low-frequency gain, lies above the ideal second-order lowpass
    with the measured cutoff."""
    if not (np.isfinite(gain_stop_db) and np.isfinite(gain_low_db)):
        raise ValueError("the stopband error needs finite gains")
    return float(gain_stop_db - gain_low_db - ideal_lowpass_db(freq, cutoff))
