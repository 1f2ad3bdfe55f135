"""Common-mode reach and tail headroom of a trim run"""

import json
import sys

from runlog import RunError, SIZING, least_idd_ma, post, printed, run_log

CODES = [(tail, icm) for tail in range(4) for icm in range(4)]


def nominal_codes(path=SIZING):
    try:
        nominal = json.loads(path.read_text())["nominal"]
        return int(nominal["trim_tail"]), int(nominal["trim_icm"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise RunError(f"trim: {path} gives no nominal codes: {error}") from None


def reach(levels, nominal):
    """The smaller of the upward and downward reach of the output common mode from the nominal codes, in V"""
    middle = levels[nominal]
    return min(max(levels.values()) - middle, middle - min(levels.values()))


def judge(log, least, nominal):
    """The figures of a run over the 16 code pairs, and the line that says why a run is dead"""
    values = printed(log)
    figures = {}
    for name in ("cm", "idd", "tail_vsd", "drop"):
        figures[name] = {}
        for tail, icm in CODES:
            key = f"{name}_{tail}{icm}"
            if key not in values:
                raise RunError(f"trim: the run printed no {key}")
            figures[name][tail, icm] = values[key]
    for code in CODES:
        if figures["drop"][code] < 0.5 or figures["idd"][code] < least / 2:
            return {"cm_range_mv": 0.0}, (f"trim: codes {code[0]}/{code[1]} are dead (an output {figures['drop'][code]:.3f} V "
                                          f"under vdd, {figures['idd'][code]:.3f} mA of supply), so the reach fails its row")
    top = max(CODES, key=lambda code: figures["cm"][code])
    return {"cm_range_mv": reach(figures["cm"], nominal) * 1e3, "top_tail_code": top[0], "top_icm_code": top[1],
            "tail_vsd_mv": figures["tail_vsd"][top] * 1e3}, ""


def main():
    return post("trim", lambda folder: judge(run_log(folder), least_idd_ma(), nominal_codes()))


if __name__ == "__main__":
    sys.exit(main())
