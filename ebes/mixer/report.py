import argparse
import subprocess
import sys

from ebes import sized
from ebes.errors import EbesError

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")

FIGURES = (
    ("cg_db", "CG (dB)", "{:.2f}"),
    ("iip3_dbm", "IIP3 (dBm)", "{:.1f}"),
    ("p1db_dbm", "P1dB (dBm)", "{:.1f}"),
    ("idd_ma", "current (mA)", "{:.2f}"),
    ("if_cm_v", "IF common mode (V)", "{:.3f}"),
    ("nf_dsb_db", "NF DSB (dB)", "{:.1f}"),
)

HELD = (
    ("idd_ma", "current, LO held (mA)", "{:.2f}"),
    ("if_cm_v", "IF common mode, LO held (V)", "{:.3f}"),
)

MARGINS = ("M1", "M3", "MR1", "MR3")

POINT = (
    ("input_current_ma", "M1 current (mA)", "{:.3f}"),
    ("current_ratio", "M1 current over IBIAS", "{:.2f}"),
    ("gm_id", "M1 gm/ID (1/V)", "{:.1f}"),
    ("gm_rs", "M1 gm Rs", "{:.2f}"),
    ("switching_efficiency", "switching efficiency", "{:.3f}"),
    ("bias_rf_v", "RF bias (V)", "{:.3f}"),
    ("bias_lo_v", "LO bias at IBIAS (V)", "{:.3f}"),
    ("ibias_compliance_v", "VDD less V(IBIAS) (V)", "{:.3f}"),
    ("rs_ohm", "Rs (ohm)", "{:.2f}"),
    ("rl_ohm", "RL (ohm)", "{:.1f}"),
    ("if_conductance_ms", "switches at each IF pin (mS)", "{:.3f}"),
    ("loaded_rl_ohm", "RL beside the switches (ohm)", "{:.1f}"),
    ("input_gate_ohm", "M1 gate poly (ohm)", "{:.2f}"),
    ("rf_gate_ohm", "RG1 (ohm)", "{:.1f}"),
)

TIMES = (
    ("rf_differential", "RF gates, differential (ns)", "{:.2f}"),
    ("lo_differential", "LO gates, differential (ns)", "{:.2f}"),
    ("common_mode_slowest_ns", "bias network, slowest mode (ns)", "{:.0f}"),
    ("common_mode_slowest_q", "bias network, Q of that mode", "{:.2f}"),
)


def _table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def _value(figures, key, form, where):
    if key not in figures:
        raise EbesError(f"the sized json has no {key} in {where}")
    return form.format(figures[key])


def _devices(design):
    rows = []
    for device in design["devices"]:
        if device.get("dummy_of"):
            continue
        kind = device["kind"]
        if kind in ("nmos", "pmos"):
            size = f"{device['fingers']} x {device['finger_w_um']:g} um, L = {device['l_um']:g} um"
        elif "units" in device:
            size = f"{device['units']} x {device['w_um']:g} by {device['l_um']:g} um"
        else:
            size = f"{device['segments']} x w = {device['w_um']:g} um, l = {device['l_um']:g} um"
        nets = ", ".join(f"{pin} {net}" for pin, net in device["pins"].items())
        rows.append((device["name"], kind, size, nets))
    return rows


def section(design, commit):
    """An rst section with a design's sizes and its predicted figures at every corner."""
    kit = design["kit"]
    predicted = design.get("predicted")
    if not isinstance(predicted, dict) or sorted(predicted) != sorted(CORNERS):
        raise EbesError(f"the sized json of {kit} does not predict the corners {', '.join(CORNERS)}")
    title = f"{kit.upper()}"
    lines = [title, "-" * len(title), ""]
    lines.append(f"Sized by ``{design['sized_by']}`` at commit {commit} from ``{design['specification']['design']}``"
                 f" and ``{design['specification']['limits']}``. M1 is sized for {design['bias']['replica_ratio']} times"
                 f" IBIAS of {design['bias']['ibias_ua']:g} uA, and the divider has"
                 f" {design['bias']['divider_units'][0]} upper and {design['bias']['divider_units'][1]} lower units.")
    lines.append("")
    lines += _table(f"Devices of mixer_{kit} (dummies left out)", ("device", "kind", "size", "pins"), _devices(design))

    def block(title, entries, source):
        rows = []
        for key, label, form in entries:
            rows.append((label, *(_value(source(corner), key, form, corner) for corner in CORNERS)))
        return _table(title, ("figure", *CORNERS), rows)

    lines += block(f"Predicted figures of mixer_{kit}", FIGURES, lambda c: predicted[c])
    lines += block(f"Supply current and IF common mode of mixer_{kit} with the LO held", HELD,
                   lambda c: predicted[c]["held_lo"])
    lines += block(f"VDS less VDSAT of mixer_{kit} with the LO held (mV)",
                   [(name, name, "{:.0f}") for name in MARGINS], lambda c: predicted[c]["margins_mv"])
    lines += block(f"Operating point of mixer_{kit} with the LO held", POINT, lambda c: predicted[c]["operating_point"])
    lines += block(f"Time constants of the gate bias of mixer_{kit}", TIMES, lambda c: predicted[c]["time_constants_ns"])

    rows = []
    for name, entry in design["limit_margins"].items():
        kind = "stretch" if entry["stretch"] else "binding"
        rows.append((name, kind, f"{entry['limit']:g}", f"{entry['value']:g}", entry["corner"], f"{entry['margin']:g}"))
    lines += _table(f"Worst predicted figure of mixer_{kit} against the specification",
                    ("row", "kind", "limit", "worst prediction", "corner", "margin"), rows)

    misses = [m for m in design["misses"] if m["kind"] == "target"]
    if misses:
        rows = [(m["row"], m["corner"], f"{m['value']:g}", f"{m['limit']:g}") for m in misses]
        lines += _table(f"Targets of designs/mixer.toml that mixer_{kit} misses", ("target", "corner", "prediction",
                                                                                   "target value"), rows)
    return lines


def commit_name():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        raise EbesError("git cannot name the commit that the designs were sized at")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the predicted figures of sized mixers as rst tables.")
    parser.add_argument("sized", nargs="+", help="sized json files")
    parser.add_argument("--out", required=True, help="rst file to write")
    arguments = parser.parse_args(argv)
    try:
        commit = commit_name()
        lines = [f".. generated by python -m ebes.mixer.report from {' '.join(arguments.sized)}; do not edit", ""]
        for path in arguments.sized:
            lines += section(sized.load(path), commit)
        with open(arguments.out, "w") as handle:
            handle.write("\n".join(lines))
    except (EbesError, OSError, KeyError) as error:
        print(f"ebes.mixer.report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
