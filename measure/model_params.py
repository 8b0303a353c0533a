import json
import math
from pathlib import Path

from measure import MeasureError

BANDS = 16
FINE_POINTS = (0, 256, 1024, 1792, 2047)
FINE_MAX = 2047
CARRY_SPACING = 8
SEGMENT_WEIGHT = 64
NOMINAL_ORDER = "segments_late"
CHANGE_CLASSES = ("tracking", "acquisition", "carry")


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{where} is not a number: {value!r}")
    if positive and value <= 0:
        raise MeasureError(f"{where} must be positive: {value!r}")
    return float(value)


def _pair(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise MeasureError(f"{where} must be [LOW, HIGH]")
    low, high = (_number(item, where) for item in value)
    if low > high:
        raise MeasureError(f"{where} has LOW above HIGH")
    return low, high


def _field(block, key, where):
    if not isinstance(block, dict) or key not in block:
        raise MeasureError(f"the parameters lack {where}.{key}")
    return block[key]


def read(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    check(params)
    return params


def dco_points(params):
    """Every measured (band, fine, hz) point, the local ones merged in, sorted.

    A local point on a carry (a code that is a multiple of CARRY_SPACING) is left out,
    since the model puts the worst measured carry step there itself."""
    dco = _field(params, "dco", "")
    fine_points = _field(dco, "fine_points", "dco")
    table = _field(dco, "hz", "dco")
    if not isinstance(fine_points, list) or not set(FINE_POINTS) <= set(fine_points):
        raise MeasureError(f"dco.fine_points must hold at least {list(FINE_POINTS)}")
    if not isinstance(table, list) or len(table) != BANDS:
        raise MeasureError(f"dco.hz must hold {BANDS} bands")
    points = {}
    for band, row in enumerate(table):
        if not isinstance(row, list) or len(row) != len(fine_points):
            raise MeasureError(f"dco.hz band {band} must hold one value for each fine point")
        for code, hz in zip(fine_points, row):
            points[(band, int(code))] = _number(hz, f"dco.hz band {band} fine {code}", positive=True)
    for entry in _field(dco, "local", "dco"):
        band = _field(entry, "band", "dco.local")
        codes, values = _field(entry, "fine", "dco.local"), _field(entry, "hz", "dco.local")
        if not isinstance(band, int) or not 0 <= band < BANDS or len(codes) != len(values):
            raise MeasureError(f"dco.local entry for band {band!r} is malformed")
        for code, hz in zip(codes, values):
            value = _number(hz, f"dco.local band {band} fine {code}", positive=True)
            if not 0 <= int(code) <= FINE_MAX:
                raise MeasureError(f"dco.local point at fine {code} is outside 0 to {FINE_MAX}")
            if int(code) % CARRY_SPACING and (band, int(code)) not in points:
                points[(band, int(code))] = value
    for band, code in points:
        if not 0 <= code <= FINE_MAX:
            raise MeasureError(f"dco point at fine {code} is outside 0 to {FINE_MAX}")
    return sorted((band, code, hz) for (band, code), hz in points.items())


def change_class(old, new):
    """tracking when only fine[2:0] change, carry when the segment lines do, else acquisition"""
    if old == new:
        raise MeasureError(f"the code change {old} to {new} changes nothing")
    if old // SEGMENT_WEIGHT != new // SEGMENT_WEIGHT:
        return "carry"
    return "tracking" if (old ^ new) < CARRY_SPACING else "acquisition"


def _code_changes(transient):
    # Every change the model uses needs a measured cost, in both directions
    changes = _field(transient, "code_changes", "dco.transient")
    if not isinstance(changes, list):
        raise MeasureError("dco.transient.code_changes must be a list")
    found = set()
    for change in changes:
        codes = _field(change, "codes", "dco.transient.code_changes")
        if (not isinstance(codes, list) or len(codes) != 2 or
                not all(isinstance(code, int) and not isinstance(code, bool) and 0 <= code <= FINE_MAX for code in codes)):
            raise MeasureError(f"dco.transient.code_changes codes {codes!r} must be two fine codes")
        if not isinstance(_field(change, "order", "dco.transient.code_changes"), str):
            raise MeasureError("dco.transient.code_changes order must be a name")
        for key in ("cost_s", "glitch_s"):
            _number(_field(change, key, "dco.transient.code_changes"), f"dco.transient.code_changes.{key}")
        if change["order"] == NOMINAL_ORDER:
            found.add((change_class(*codes), codes[1] > codes[0]))
    missing = [f"{kind} {'up' if up else 'down'}" for kind in CHANGE_CLASSES for up in (True, False)
               if (kind, up) not in found]
    if missing:
        raise MeasureError(f"dco.transient.code_changes lacks a {', a '.join(missing)} change")
    return [change for change in changes if change["order"] == NOMINAL_ORDER]


def wake(params):
    """The wake from held gates, or None for a set made before it was measured."""
    block = params["dco"].get("wake")
    if block is None:
        return None
    standby = _number(_field(block, "standby_s", "dco.wake"), "dco.wake.standby_s", positive=True)
    drift = _field(block, "drift", "dco.wake")
    if not isinstance(drift, list) or not drift:
        raise MeasureError("dco.wake.drift must list at least one value")
    return standby, [_number(value, "dco.wake.drift") for value in drift]


def check(params):
    if not isinstance(params, dict):
        raise MeasureError("the parameters are not a JSON object")
    for key in ("corner", "process", "source"):
        if not isinstance(params.get(key), str):
            raise MeasureError(f"the parameters lack {key}")
    for key in ("vdd", "vdda", "temp"):
        _number(_field(params, key, ""), key)
    dco_points(params)
    dco = params["dco"]
    _number(_field(dco, "temp_coeff_ppm_per_c", "dco"), "dco.temp_coeff_ppm_per_c")
    _pair(_field(dco, "carry_tracking_lsb", "dco"), "dco.carry_tracking_lsb")
    _pair(_field(dco, "carry_other_lsb", "dco"), "dco.carry_other_lsb")
    _number(_field(dco, "start_delay_s", "dco"), "dco.start_delay_s", positive=True)
    periods = _field(dco, "start_periods_s", "dco")
    if not isinstance(periods, list) or not periods:
        raise MeasureError("dco.start_periods_s must list at least one period")
    for period in periods:
        _number(period, "dco.start_periods_s", positive=True)
    transient = _field(dco, "transient", "dco")
    _number(_field(transient, "cycle_s", "dco.transient"), "dco.transient.cycle_s", positive=True)
    for key in ("start_drift", "step_response"):
        values = _field(transient, key, "dco.transient")
        if not isinstance(values, list) or not values:
            raise MeasureError(f"dco.transient.{key} must list at least one value")
        for value in values:
            _number(value, f"dco.transient.{key}")
    _code_changes(transient)
    wake(params)
    divider = _field(params, "divider", "")
    first = _field(divider, "first_edge", "divider")
    if not isinstance(first, dict) or set(first) != {"6", "10"}:
        raise MeasureError("divider.first_edge must give N = 6 and 10")
    for ratio, edge in first.items():
        if not isinstance(edge, int) or edge < 1:
            raise MeasureError(f"divider.first_edge for N = {ratio} must be a positive integer")
    _number(_field(divider, "latency_s", "divider"), "divider.latency_s", positive=True)
    tdc = _field(params, "tdc", "")
    _number(_field(tdc, "tau_s", "tdc"), "tdc.tau_s", positive=True)
    thresholds = _field(tdc, "thresholds_steps", "tdc")
    if not isinstance(thresholds, list) or len(thresholds) != 8:
        raise MeasureError("tdc.thresholds_steps must hold 8 values")
    for value in thresholds:
        _number(value, "tdc.thresholds_steps")
    _number(_field(tdc, "offset_s", "tdc"), "tdc.offset_s")
    _number(_field(tdc, "latch_delay_s", "tdc"), "tdc.latch_delay_s", positive=True)
    ring = _field(params, "ring", "")
    _number(_field(ring, "hz", "ring"), "ring.hz", positive=True)
    _number(_field(ring, "period_steps", "ring"), "ring.period_steps", positive=True)
    _number(_field(ring, "prescale", "ring"), "ring.prescale", positive=True)
    _number(_field(_field(params, "bias", ""), "start_s", "bias"), "bias.start_s", positive=True)
    refbuf = _field(params, "refbuf", "")
    _number(_field(refbuf, "ref_clk_delay_s", "refbuf"), "refbuf.ref_clk_delay_s", positive=True)
    _number(_field(refbuf, "ref_tdc_delay_s", "refbuf"), "refbuf.ref_tdc_delay_s", positive=True)
    _number(_field(_field(params, "retimer", ""), "delay_s", "retimer"), "retimer.delay_s", positive=True)


def flat_lines(params):
    check(params)
    dco, divider, tdc = params["dco"], params["divider"], params["tdc"]
    lines = [f"corner {params['corner']}", f"temp_c {float(params['temp']):.6g}"]
    lines += [f"dco_hz {band} {code} {hz:.9e}" for band, code, hz in dco_points(params)]
    lines.append(f"dco_temp_coeff_ppm {float(dco['temp_coeff_ppm_per_c']):.6g}")
    lines.append("dco_carry_tracking {:.6g} {:.6g}".format(*dco["carry_tracking_lsb"]))
    lines.append("dco_carry_other {:.6g} {:.6g}".format(*dco["carry_other_lsb"]))
    lines.append(f"dco_start_delay_s {float(dco['start_delay_s']):.6e}")
    lines += [f"dco_start_period_s {float(period):.6e}" for period in dco["start_periods_s"]]
    transient = dco["transient"]
    lines.append(f"dco_drift_cycle_s {float(transient['cycle_s']):.6e}")
    lines += [f"dco_start_drift {float(value):.6e}" for value in transient["start_drift"]]
    lines += [f"dco_step_response {float(value):.6g}" for value in transient["step_response"]]
    held = wake(params)
    lines.append(f"dco_wake_standby_s {held[0] if held else 0.0:.6e}")
    lines += [f"dco_wake_drift {value:.6e}" for value in (held[1] if held else [])]
    lines += [f"dco_change_glitch {change['codes'][0]} {change['codes'][1]} {float(change['glitch_s']):.6e}"
              for change in _code_changes(transient)]
    lines += [f"div_first_edge {ratio} {divider['first_edge'][ratio]}" for ratio in ("6", "10")]
    lines.append(f"div_latency_s {float(divider['latency_s']):.6e}")
    lines.append(f"tdc_tau_s {float(tdc['tau_s']):.6e}")
    lines += [f"tdc_threshold {index} {float(value):.6g}" for index, value in enumerate(tdc["thresholds_steps"])]
    lines.append(f"tdc_offset_s {float(tdc['offset_s']):.6e}")
    lines.append(f"tdc_latch_delay_s {float(tdc['latch_delay_s']):.6e}")
    ring = params["ring"]
    lines.append(f"ring_hz {float(ring['hz']):.9e}")
    lines.append(f"ring_period_steps {float(ring['period_steps']):.6g}")
    lines.append(f"ring_prescale {int(ring['prescale'])}")
    lines.append(f"bias_start_s {float(params['bias']['start_s']):.6e}")
    lines.append(f"ref_clk_delay_s {float(params['refbuf']['ref_clk_delay_s']):.6e}")
    lines.append(f"ref_tdc_delay_s {float(params['refbuf']['ref_tdc_delay_s']):.6e}")
    lines.append(f"retimer_delay_s {float(params['retimer']['delay_s']):.6e}")
    return lines


def write_flat(params, path):
    Path(path).write_text("\n".join(flat_lines(params)) + "\n")
    return Path(path)


def top_hz(params):
    return max(hz for _, _, hz in dco_points(params))
