import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError, sampled_loop

SUMMARY = re.compile(r"^tb_igla_model: (\d+) checks, (\d+) failures$", re.M)
FIGURE = re.compile(r"^figure (\w+) (\S+)$")

# The integral path of the filter is kp / 32 of the proportional one in the tracking gear
INTEGRAL_SHARE = 1 / 32

# The code of reference edge k moves fine on rising edge k + LOOP_LATENCY
LOOP_LATENCY = 2

# Limits of the closed-loop bandwidth row, for picking the worst of two
BANDWIDTH_LOW_MHZ = 2.5
BANDWIDTH_HIGH_MHZ = 4.0

# A simulated 2 tau step must stay within half a TDC step of the sampled loop, since
# the TDC's dead zone alone allows that much
STEP_ERROR_LIMIT_PCT = 25.0


def parse_log(text):
    """Figures, failed checks and the summary of one case run."""
    summary = SUMMARY.findall(text)
    if len(summary) != 1:
        raise MeasureError("the case printed no summary line, so it did not finish")
    checks, failures = (int(value) for value in summary[0])
    fail_lines = [line for line in text.splitlines() if line.startswith("FAIL")]
    if len(fail_lines) < failures:
        raise MeasureError(f"the summary counts {failures} failures but {len(fail_lines)} FAIL lines were printed")
    figures = {}
    for line in text.splitlines():
        if line.startswith("figure"):
            match = FIGURE.match(line)
            if not match:
                raise MeasureError(f"garbled figure line: {line!r}")
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"garbled figure line: {line!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"figure {match[1]} is not finite")
            figures.setdefault(match[1], []).append(value)
    return {"checks": checks, "failures": len(fail_lines), "fail_lines": fail_lines, "figures": figures}


def last(result, name):
    values = result["figures"].get(name)
    if not values:
        raise MeasureError(f"the case printed no {name}")
    return values[-1]


def worst(values):
    """Largest of the values, which must not be empty."""
    values = list(values)
    if not values:
        raise MeasureError("no value to take the worst of")
    return max(values)


def loop_alpha(result):
    """Proportional gain per cycle from the Kp read back, the local DCO gain and tau."""
    kp = last(result, "kp_code") / 64
    gain = last(result, "kdco_hz_per_lsb")
    frequency = last(result, "f_dco_hz")
    period = last(result, "ref_period_s")
    tau = last(result, "tau_s")
    if min(kp, gain, frequency, period, tau) <= 0:
        raise MeasureError("the loop figures must all be positive")
    return kp * gain / frequency * period / tau


def bandwidth_mhz(result):
    alpha = loop_alpha(result)
    return sampled_loop.bandwidth_hz(alpha, alpha * INTEGRAL_SHARE, last(result, "ref_period_s"), LOOP_LATENCY) / 1e6


def worst_bandwidth(values_mhz):
    """The bandwidth with the least margin to either limit of the row."""
    values = list(values_mhz)
    if not values:
        raise MeasureError("no bandwidth to take the worst of")
    return min(values, key=lambda value: min(value - BANDWIDTH_LOW_MHZ, BANDWIDTH_HIGH_MHZ - value))


def read_series(path):
    """(header fields, errors in seconds) of a phase error file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines or not lines[0].startswith("#"):
        raise MeasureError(f"{path} has no header line")
    header = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
    errors = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            value = float(line)
        except ValueError:
            raise MeasureError(f"{path} line {number} is garbled: {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path} line {number} is not finite")
        errors.append(value)
    if not errors:
        raise MeasureError(f"{path} holds no samples")
    return header, np.array(errors)


def step_lead_steps(errors_s, step_sample, tau_s):
    """Lead of the feedback edge after the step, in TDC steps, from the sample before it."""
    if not 0 < step_sample < len(errors_s):
        raise MeasureError(f"the step at sample {step_sample} lies outside the {len(errors_s)} samples")
    errors = np.asarray(errors_s, dtype=float)
    return -(errors[step_sample:] - errors[step_sample - 1]) / tau_s


def step_error_pct(lead_steps, alpha, step_steps=2.0, latency_cycles=None):
    """Largest difference from the sampled loop, over the cycles up to its first zero
    crossing, as a share of the step."""
    return mean_step_error_pct([lead_steps], [alpha], step_steps, latency_cycles)


def mean_step_error_pct(leads_steps, alphas, step_steps=2.0, latency_cycles=None):
    """step_error_pct of the mean of several steps' leads, against the mean of their
    sampled loops, each at its own loop gain, over the samples that all of them hold."""
    latency = LOOP_LATENCY if latency_cycles is None else latency_cycles
    if not leads_steps or len(leads_steps) != len(alphas):
        raise MeasureError("each step needs its lead and its loop gain")
    length = min(len(lead) for lead in leads_steps)
    ideal = np.mean([sampled_loop.step_response(alpha, alpha * INTEGRAL_SHARE, step_steps, length, latency)
                     for alpha in alphas], axis=0)
    lead = np.mean([np.asarray(lead[:length], dtype=float) for lead in leads_steps], axis=0)
    crossing = np.nonzero(ideal <= 0)[0]
    end = int(crossing[0]) if crossing.size else len(ideal)
    if end < 4:
        raise MeasureError("the step response is too short to compare")
    return float(np.max(np.abs(lead[:end] - ideal[:end])) / step_steps * 100)


def worst_of(results, kind, name, problems):
    """Largest value of a figure over the cases of a kind, or None when a case lacks it."""
    chosen = [result for result in results if result["kind"] == kind]
    missing = [result["name"] for result in chosen if name not in result["figures"]]
    if not chosen or missing:
        problems.append(f"no {name} from {', '.join(missing) or 'any case'}")
        return None
    return worst(last(result, name) for result in chosen)


def ratio(result):
    divide = result.get("divide")
    if not isinstance(divide, int) or not 6 <= divide <= 10:
        raise MeasureError(f"case {result.get('name', '?')} carries no valid ratio")
    return divide


def case_figures(results, folder, divides=(6, 10)):
    """Bench figures from the case results, each of which carries the ratio it asked for
    (divide). A figure that some case could not give is None, with the reason in the
    problems."""
    folder = Path(folder)
    problems = []
    failures = sum(result["failures"] for result in results)
    figures = {"cases": len(results)}

    # Worst over every ratio, then the worst at each
    for kind, name in (("coldstart", "coldstart_us"), ("relock", "relock_us")):
        figures[name] = worst_of(results, kind, name, problems)
        chosen = [result for result in results if result["kind"] == kind]
        for divide in sorted({ratio(result) for result in chosen}):
            at_ratio = [result for result in chosen if ratio(result) == divide]
            figures[f"{kind}_n{divide}_us"] = worst_of(at_ratio, kind, name, [])

    # Both error references must raise the search error and never track
    errors = [result for result in results if result["kind"] == "out_of_range"]
    figures["search_error"] = int(len(errors) == 2 and all(
        result["figures"].get("search_error", [0])[-1] == 1 for result in errors))

    # Bandwidth from the plain cold starts at each N
    bandwidths = {}
    for result in results:
        if result["kind"] == "coldstart" and result["name"].endswith("_p0") and "kp_code" in result["figures"]:
            bandwidths[int(last(result, "div_n"))] = bandwidth_mhz(result)
    for divide, value in sorted(bandwidths.items()):
        figures[f"bandwidth_n{divide}_mhz"] = value
    if set(bandwidths) == set(divides):
        figures["bandwidth_mhz"] = worst_bandwidth(bandwidths.values())
    else:
        figures["bandwidth_mhz"] = None
        problems.append("a cold start gave no loop figures for the bandwidth")

    # The 2 tau step against the sampled loop, as the mean response of every step case
    leads, alphas = [], []
    for result in results:
        if result["kind"] != "step":
            continue
        path = folder / result["output"]
        if not path.is_file() or "kp_code" not in result["figures"]:
            failures += 1
            problems.append(f"the step case {result.get('name', '?')} wrote no step response")
            continue
        header, errors_s = read_series(path)
        try:
            leads.append(step_lead_steps(errors_s, int(header["step_sample"]), float(header["tau_s"])))
        except (KeyError, ValueError):
            raise MeasureError(f"{path} lacks step_sample or tau_s in its header") from None
        alphas.append(loop_alpha(result))
    if leads and len(leads) == sum(result["kind"] == "step" for result in results):
        figures["step_error_pct"] = mean_step_error_pct(leads, alphas)
        # for the record, not judged: the worst of the steps alone
        figures["step_error_single_max_pct"] = max(step_error_pct(lead, alpha) for lead, alpha in zip(leads, alphas))
        if figures["step_error_pct"] > STEP_ERROR_LIMIT_PCT:
            failures += 1
            problems.append(f"the mean 2 tau step differs from the sampled loop by {figures['step_error_pct']:.1f} % of the step")

    figures["failures"] = failures
    return figures, problems
