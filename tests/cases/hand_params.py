#!/usr/bin/env python3
# Writes tests/cases/params_tt_hand.json, a hand-made typical-corner parameter set
# for the model, from the schematic figures of the dco, tdc and refbuf benches in
# doc/notes. Interior fine codes follow f = f(0) * (1 + 0.815 * fine / 2047) ** p,
# with p fitted to each band's two measured ends (the DAC adds 0.815 of the base
# current at full scale). Values that no bench has measured yet are the plan's
# targets, and say so in "source".
import json
import math
from pathlib import Path

BAND_ENDS_MHZ = [
    (1142, 1509), (1018, 1377), (916, 1265), (832, 1169), (762, 1086), (703, 1014), (653, 950), (609, 894),
    (571, 844), (537, 799), (507, 758), (480, 722), (456, 688), (435, 658), (415, 630), (397, 605),
]
DAC_SPAN = 0.815
FINE_POINTS = list(range(0, 2048, 128)) + [2047]
THRESHOLD_PS = [-107.6, -77.6, -50.1, -22.7, 2.4, 29.8, 55.0, 82.5]
CODE4_CENTRE_PS = -10.2
TAU_S = 1 / (1675e6 * 21.9)


def band_hz(low_mhz, high_mhz, fine):
    power = math.log(high_mhz / low_mhz) / math.log(1 + DAC_SPAN)
    return low_mhz * 1e6 * (1 + DAC_SPAN * fine / 2047) ** power


def code_changes():
    # a tracking step, an acquisition step and the mid-scale carry, each up and down, at no cost
    changes = []
    for name, low, high in (("tracking", 1027, 1028), ("acquisition", 1027, 1035), ("carry1024", 1023, 1024)):
        for direction, codes in (("up", [low, high]), ("down", [high, low])):
            changes.append({"name": f"{name}_{direction}", "codes": codes, "order": "segments_late",
                            "hz": [1.0e9, 1.0e9], "partial_s": 0.0, "cost_s": 0.0, "glitch_s": 0.0})
    return changes


def parameters():
    return {
        "corner": "tt", "process": "tt", "vdd": 1.8, "vdda": 1.8, "temp": 27,
        "source": ("hand-made from the schematic figures of the dco, tdc and refbuf benches (tests/cases/hand_params.py); "
                   "temperature coefficient, carries, slow start, bias start and divider latency are the plan's targets, "
                   "and the DCO has no start drift and follows a code step within a period with no glitch"),
        "dco": {
            "fine_points": FINE_POINTS,
            "hz": [[band_hz(low, high, fine) for fine in FINE_POINTS] for low, high in BAND_ENDS_MHZ],
            "local": [],
            "temp_coeff_ppm_per_c": 276.0,
            "carry_tracking_lsb": [0.75, 1.25],
            "carry_other_lsb": [0.0, 2.0],
            "start_delay_s": 0.6e-9,
            "start_periods_s": [1.12e-9, 1.06e-9, 1.03e-9, 1.01e-9, 1.0e-9],
            "transient": {"cycle_s": 10e-9, "start_drift": [0.0], "step_codes": [1027, 1035], "step_share": [0.0, 0.0],
                          "step_response": [1.0], "step_glitch": [0.0], "code_changes": code_changes()},
        },
        "divider": {"first_edge": {"6": 6, "10": 10}, "latency_s": 0.75e-9},
        "tdc": {
            "tau_s": TAU_S,
            "thresholds_steps": [round((ps - CODE4_CENTRE_PS) * 1e-12 / TAU_S, 3) for ps in THRESHOLD_PS],
            "offset_s": CODE4_CENTRE_PS * 1e-12,
            "latch_delay_s": 0.73e-9,
        },
        "ring": {"hz": 1675e6, "period_steps": 21.9, "prescale": 32},
        "bias": {"start_s": 0.3e-6},
        "refbuf": {"ref_clk_delay_s": 219e-12, "ref_tdc_delay_s": 186e-12},
        "retimer": {"delay_s": 0.3e-9},
    }


if __name__ == "__main__":
    target = Path(__file__).with_name("params_tt_hand.json")
    target.write_text(json.dumps(parameters(), indent=1) + "\n")
    print(f"wrote {target}")
