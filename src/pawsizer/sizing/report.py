"""Sizing reports"""

import json
import os
import subprocess
from pathlib import Path

from .array import UV
from .key import sealed

FEMTO = 1e15


def commit(folder):
    """Short commit of the checkout, marked when it holds changes."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=folder,
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def _device(mos):
    return {"kind": mos.kind, "fingers": mos.fingers, "finger_um": mos.finger_um,
            "length_um": mos.length_um}


def groups(sizing):
    array = sizing.array
    state = array.corners[sizing.nominal]
    weights = state.weights_lsb()
    msb = array.group_units(array.bits - 1)
    switches = sizing.models.switches(sizing.counts)
    rows = []
    for k in reversed(range(array.bits)):
        units = array.group_units(k)
        node = array.group_node(k)
        rows.append({"group": k, "node": node, "units": units,
                     "weight_lsb": weights[k], "ideal_lsb": 2 ** k,
                     "scale": units / msb,
                     "devices": {role: _device(mos) for role, mos in switches.group(k).items()}})
    return rows


# Drawn devices outside the groups, by role
def devices(sizing):
    spec = sizing.spec
    sized = sizing.models.devices_of(sizing.counts)
    found = {role: _device(sized[role]) for role in ("m1_n", "m1_p")}
    found["inverter_n"] = {"kind": "n", "fingers": 1, "finger_um": spec.drivers.n_um,
                           "length_um": 0.15}
    found["inverter_p"] = {"kind": "p", "fingers": 1, "finger_um": spec.drivers.p_um,
                           "length_um": 0.15}
    return found


DEVICE_LABELS = {"m1, m1l, reset": "M1, M1L and the reset", "m2, m3": "M2/M3", "m4": "M4",
                 "m5": "M5", "m6": "M6"}

# Rows whose figure sets a device, and the device it sets
SETS = {
    "settling.error_lsb": ("m1",),
    "settling.top_peak_v": ("m1",),
    "hold.lost_lsb": ("m1",),
    "thd.thd_dbc": ("m2, m3",),
    "msb.error_lsb": ("m5", "m6", "m4"),
}


# What the M1 bound names, by the row's figure
M1_ROWS = {"settling.error_lsb": "settling", "settling.top_peak_v": "top-plate peak",
           "hold.lost_lsb": "hold leak"}


def row_binding(sizing, row):
    """What the row set at this corner, or an empty string."""
    if row["stretch"] or row["samples"]:
        return ""
    if row["figure"] == "noise.noise_uvrms":
        return "unit MiM" if sizing.unit_binding == f"noise at {row['corner']}" else ""
    names = []
    for key in SETS.get(row["figure"], ()):
        bound = sizing.bounds.get(key)
        if bound is None or bound.corner != row["corner"]:
            continue
        if key == "m4" and bound.constraint != "return of the MSB step":
            continue
        if key == "m1" and bound.constraint != M1_ROWS[row["figure"]]:
            continue
        names.append(DEVICE_LABELS[bound.device])
    return ", ".join(names)


def soft_entry(sizing):
    """The devices that turn the input gate on, and the edges they give at every corner."""
    spec = sizing.spec
    found = sizing.models.soft(sizing.counts)
    return {"turn_on_s": spec.drivers.turn_on,
            "on": {"kind": "p", "fingers": found.on, "finger_um": spec.drivers.p_um,
                   "length_um": 0.15},
            "off": {"kind": "n", "fingers": found.off, "finger_um": spec.drivers.n_um,
                    "length_um": 0.15},
            "edges_s": found.edges}


def to_dict(sizing, command, revision):
    spec, array = sizing.spec, sizing.array
    noise_row = spec.row("noise.noise_uvrms")
    return {
        "generated": command,
        "commit": revision,
        "name": spec.name,
        "spec": str(spec.path),
        "limits": str(spec.limits),
        "corners": [corner.name for corner in spec.corners],
        "nominal": sizing.nominal,
        "bits": array.bits,
        "m": array.m,
        "unit": {"w_um": array.unit.w_um, "l_um": array.unit.l_um,
                 "binding": sizing.unit_binding,
                 "farads": {name: state.unit for name, state in array.corners.items()}},
        "msb_units": array.msb_units,
        "lsb_units": array.lsb_units,
        "bridge": {"w_um": array.bridge.w_um, "l_um": array.bridge.l_um,
                   "target_farads": array.bridge_target,
                   "farads": {name: state.bridge for name, state in array.corners.items()},
                   "error_lsb": {name: array.bridge_error_lsb(name) for name in array.corners}},
        "top_parasitic_farads": {name: s.top_parasitic for name, s in array.corners.items()},
        "lsb_parasitic_farads": {name: s.lsb_parasitic for name, s in array.corners.items()},
        "sampled_farads": {name: s.sampled for name, s in array.corners.items()},
        "top_farads": {name: s.total for name, s in array.corners.items()},
        "noise_uvrms": {name: array.corners[name].noise / UV for name in noise_row.corners},
        "msb_sigma_lsb": array.msb_sigma_lsb(spec.capacitor.mismatch_um),
        "groups": groups(sizing),
        "area_um2": {"arrays": sizing.area.arrays, "guard_ring": sizing.area.guard_ring,
                     "switches": sizing.area.switches, "total": sizing.area.total,
                     "columns": sizing.area.columns, "rows": sizing.area.rows,
                     "units": sizing.area.units, "dummies": sizing.area.dummies,
                     "width_um": sizing.area.width_um, "height_um": sizing.area.height_um},
        "split_points": {str(m): {"unit_um": a.unit.w_um, "arrays_um2": p.arrays}
                         for m, (a, p) in sorted(sizing.candidates.items())},
        "cells_area_um2": sizing.cells,
        "slice_bank_um2": sizing.bank,
        "drivers": {role: {"corner": corner, "load_farads": chain.load,
                           "input_farads": chain.input, "stages": chain.stages,
                           "last_fanout": chain.last_fanout,
                           "widths_um": chain.widths(spec.drivers.n_um, spec.drivers.p_um)}
                    for role, (corner, chain) in sizing.drivers.items()},
        "fanout": spec.drivers.fanout,
        "devices": devices(sizing),
        "reset_s": sizing.counts.reset,
        "reset_stage": {"cap_l_um": round(sizing.models.reset_length(sizing.counts.reset), 2),
                        "seconds": sizing.models.resets(sizing.counts.reset)},
        "soft": soft_entry(sizing),
        "bounds": [{"device": b.device, "constraint": b.constraint, "corner": b.corner,
                    "fingers": b.fingers} for b in sizing.bounds.values()],
        "predicted": sizing.predicted,
        "rows": [dict(row, binding=row_binding(sizing, row)) for row in sizing.rows],
        "constraints": [{"name": c.name, "value": c.value, "limit": c.limit, "unit": c.unit,
                         "sense": c.sense, "margin": c.margin, "binding": c.binding,
                         "note": c.note} for c in sizing.constraints],
    }


def _margin(item):
    return f"{item['margin'] * 100:.1f} %"


def _find(data, prefix):
    for item in data["constraints"]:
        if item["name"].startswith(prefix):
            return item
    return None


def summary(data):
    """One line a result, with the constraint that set it and its margin."""
    nominal = data["nominal"]
    unit = data["unit"]
    binding = _find(data, unit["binding"])
    arrays = _find(data, "arrays area")
    bridge = _find(data, "bridge error")
    noise = max((c for c in data["constraints"] if c["name"].startswith("noise at")),
                key=lambda c: c["value"])
    lines = [
        f"| unit MiM | {unit['w_um']:g} x {unit['l_um']:g} um, "
        f"{unit['farads'][nominal] * FEMTO:.2f} fF at {nominal} | {binding['name']} | "
        f"{_margin(binding)} |",
        f"| split point | m = {data['m']}, {data['msb_units']} + {data['lsb_units']} units "
        f"and a bridge a side | least arrays area of every m | {_margin(arrays)} to the "
        f"arrays line |",
        f"| bridge MiM | {data['bridge']['w_um']:g} x {data['bridge']['l_um']:g} um | "
        f"LSB array worth one unit at {nominal}, worst error {bridge['value']:.3f} LSB | "
        f"{_margin(bridge)} |",
        f"| noise | {noise['value']:.1f} uVrms at {noise['name'][len('noise at '):]} | "
        f"noise row, at most {noise['limit']:g} uVrms | {_margin(noise)} |",
    ]
    block = _find(data, "block area")
    area = data["area_um2"]
    if block:
        lines.append(f"| area | {area['total']:.0f} um2 | area row, at most "
                     f"{block['limit']:g} um2 | {_margin(block)} |")
    else:
        lines.append(f"| area | {area['total']:.0f} um2 | arrays line of the budget | "
                     f"{_margin(arrays)} |")
    stages = [chain["stages"] for chain in data["drivers"].values()]
    lines.append(f"| drivers | {min(stages)} to {max(stages)} stages | fan-out of at most "
                 f"{data['fanout']:g} a stage | |")
    bounds = {item["device"]: item for item in data["bounds"]}
    sized = data["devices"]
    msb = data["groups"][0]["devices"]
    for label, key, widths in (
            ("M1 and M1L", "m1, m1l, reset", [("NMOS", sized["m1_n"]), ("PMOS", sized["m1_p"])]),
            ("M2/M3 of the MSB group", "m2, m3", [("NMOS", msb["m2"]), ("PMOS", msb["m3"])]),
            ("M4 of the MSB group", "m4", [("NMOS", msb["m4_n"]), ("PMOS", msb["m4_p"])]),
            ("M5 of the MSB group", "m5", [("PMOS", msb["m5"])]),
            ("M6 of the MSB group", "m6", [("NMOS", msb["m6"])])):
        bound = bounds[key]
        text = ", ".join(f"{kind} {_fingers(device)}" for kind, device in widths)
        lines.append(f"| {label} | {text} | {bound['constraint']} at {bound['corner']} | "
                     f"{_row_margin(data, bound)} |")
    bound = bounds["m1, m1l, reset"]
    lines.append(f"| reset | {data['reset_s'] * 1e9:g} ns | {bound['constraint']} at "
                 f"{bound['corner']} | |")
    return lines


def _fingers(device):
    return (f"{device['fingers']} x {device['finger_um']:g} / {device['length_um']:g} um")


# Row whose margin each bound reports
BOUND_ROWS = {"m2, m3": "thd", "m4": "msb_settling", "m5": "msb_settling",
              "m6": "msb_settling"}
M1_BOUND_ROWS = {"settling": "settling", "top-plate peak": "top_peak", "hold leak": "hold_leak"}


def _row_margin(data, bound):
    name = BOUND_ROWS.get(bound["device"]) or M1_BOUND_ROWS.get(bound["constraint"])
    for row in data["rows"]:
        if row["row"] == name and row["corner"] == bound["corner"]:
            return row["margin_text"]
    return ""


def markdown(data):
    spec_name = data["name"]
    lines = [
        f"<!-- Generated by `{data['generated']}` (pawsizer.sizing.report) at commit "
        f"{data['commit']}. Do not edit. -->",
        f"# {spec_name} sizing",
        "",
        f"This page was written by `{data['generated']}` at commit {data['commit']}. It holds "
        f"the capacitor array, the switches, the reset, the drivers and the area that the "
        f"engine derives from the specification and the device data at the corners of the "
        f"limits file ({', '.join(data['corners'])}), and the figure that the engine "
        f"predicts for every row. The bridge is solved at {data['nominal']}.",
        "",
        "## Summary",
        "",
        "| result | value | binding constraint | margin |",
        "|---|---|---|---|",
        *summary(data),
        "",
        "## Capacitor array",
        "",
        f"Each side has an MSB sub-array of m = {data['m']} binary groups "
        f"({data['msb_units']} units) on the top plate and an LSB sub-array of "
        f"{data['bits'] - data['m']} groups with its termination unit "
        f"({data['lsb_units']} units) behind the bridge.",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| unit MiM | {data['unit']['w_um']:g} x {data['unit']['l_um']:g} um, "
        f"{data['unit']['farads'][data['nominal']] * FEMTO:.2f} fF at {data['nominal']} |",
        f"| unit set by | {data['unit']['binding']} |",
        f"| units a side | {data['msb_units']} + {data['lsb_units']} and the bridge |",
        f"| bridge MiM | {data['bridge']['w_um']:g} x {data['bridge']['l_um']:g} um, "
        f"{data['bridge']['farads'][data['nominal']] * FEMTO:.2f} fF at {data['nominal']} "
        f"(solved {data['bridge']['target_farads'] * FEMTO:.2f} fF) |",
        f"| sampling capacitance at {data['nominal']} | "
        f"{data['sampled_farads'][data['nominal']] * 1e12:.3f} pF a side |",
        f"| top-node capacitance at {data['nominal']} | "
        f"{data['top_farads'][data['nominal']] * 1e12:.3f} pF a side |",
        f"| top-node parasitic at {data['nominal']} | "
        f"{data['top_parasitic_farads'][data['nominal']] * FEMTO:.1f} fF |",
        f"| LSB-node parasitic at {data['nominal']} | "
        f"{data['lsb_parasitic_farads'][data['nominal']] * FEMTO:.1f} fF |",
        f"| MSB transition sigma from unit mismatch | {data['msb_sigma_lsb']:.2f} LSB |",
        "",
        "The MSB transition sigma is printed for information. No row of the specification "
        "bounds linearity, so it is not a constraint of the sizing.",
        "",
        "## Constraints",
        "",
        "A margin is the part of the limit left free. The binding constraint set the unit size.",
        "",
        "| constraint | predicted | limit | margin | binding | note |",
        "|---|---|---|---|---|---|",
    ]
    for item in data["constraints"]:
        bound = "at most" if item["sense"] == "max" else "at least"
        lines.append(f"| {item['name']} | {item['value']:.4g} {item['unit']} | {bound} "
                     f"{item['limit']:.4g} {item['unit']} | {_margin(item)} | "
                     f"{'yes' if item['binding'] else ''} | {item['note']} |")

    lines += ["", "## Noise", "",
              "The predicted noise is sqrt(2kT C_T)/C_msb, with C_T the whole top-node "
              "capacitance and C_msb the sampling capacitance at each corner.", "",
              "| corner | noise |", "|---|---|"]
    for corner, value in data["noise_uvrms"].items():
        lines.append(f"| {corner} | {value:.1f} uVrms |")

    lines += ["", "## Groups", "",
              f"Weights are in LSB of the converter at {data['nominal']}. The scale is each "
              "group's capacitance over the MSB group's, which scales its switches once they "
              "are sized, down to the width floor.", "",
              "| group | node | units | weight | ideal | scale |", "|---|---|---|---|---|---|"]
    for group in data["groups"]:
        lines.append(f"| {group['group']} | {group['node']} | {group['units']} | "
                     f"{group['weight_lsb']:.4f} | {group['ideal_lsb']} | "
                     f"{group['scale']:.4g} |")

    area = data["area_um2"]
    lines += ["", "## Area", "",
              f"The arrays sit side by side in {area['columns']} columns and {area['rows']} "
              f"rows a side, inside one ring of dummy units. The block holds "
              f"{area['units']} unit slots in use and {area['dummies']} dummies, in "
              f"{area['width_um']:.1f} x {area['height_um']:.1f} um.", "",
              "| line | predicted |", "|---|---|",
              f"| capacitor arrays with dummies | {area['arrays']:.0f} um2 |",
              f"| guard ring | {area['guard_ring']:.0f} um2 |",
              f"| switches, drivers, phase generator (budget line, the top cell is not drawn "
              f"yet) | "
              f"{area['switches']:.0f} um2 |",
              f"| total | {area['total']:.0f} um2 |",
              "", f"The switches and drivers of both sides, drawn as one `group_slice` a group "
              f"as the cells draw them today, would take {data['slice_bank_um2']:.0f} um2 "
              f"against the {area['switches']:.0f} um2 line. "
              + ("The total above keeps the line, so the switch bank of the top cell must be "
                 "packed more densely than the slices."
                 if data["slice_bank_um2"] > area["switches"] else "They fit the line."),
              "", "Arrays area at each split point:", "",
              "| m | unit side | arrays |", "|---|---|---|"]
    for m, point in data["split_points"].items():
        lines.append(f"| {m} | {point['unit_um']:g} um | {point['arrays_um2']:.0f} um2 |")

    lines += ["", "## Drivers", "",
              "Each chain starts from the minimum inverter and grows by the fan-out. The loads "
              "are the gates of the sized switches of the MSB group and of M1.", "",
              "| gate | corner | load | stages | last fan-out | NMOS widths (um) |",
              "|---|---|---|---|---|---|"]
    for role, chain in data["drivers"].items():
        widths = ", ".join(f"{n:g}" for n, _ in chain["widths_um"])
        lines.append(f"| {role} | {chain['corner']} | {chain['load_farads'] * FEMTO:.2f} fF | "
                     f"{chain['stages']} | {chain['last_fanout']:.2f} | {widths} |")

    lines += switch_section(data) + row_section(data)
    return "\n".join(lines)


def switch_section(data):
    sized = data["devices"]
    lines = ["", "## Switches", "",
             "Every switch is drawn as fingers of one width per device class. M1L is drawn "
             "like M1. The groups scale with their capacitance in whole fingers of the MSB "
             "group's finger, down to one finger at the 0.42 um floor. The LSB groups stay "
             "on vcm during track and have no input gate.", "",
             "| device | fingers x finger / length | width |", "|---|---|---|"]
    for role, label in (("m1_n", "M1, M1L NMOS"), ("m1_p", "M1, M1L PMOS"),
                        ("inverter_n", "minimum inverter NMOS"),
                        ("inverter_p", "minimum inverter PMOS")):
        device = sized[role]
        lines.append(f"| {label} | {_fingers(device)} | "
                     f"{device['fingers'] * device['finger_um']:g} um |")
    soft, stage = data["soft"], data["reset_stage"]
    lines += ["", f"The reset is {data['reset_s'] * 1e9:g} ns long at {data['nominal']}. The "
              f"phase generator's reset stage charges a MOS capacitor of "
              f"{stage['cap_l_um']:g} um length, and the other corners take its reset there. "
              f"The last stage of each input-gate driver turns its half on through "
              f"{_fingers(soft['on'])} (PMOS, for the NMOS halves) and "
              f"{_fingers(soft['off'])} (NMOS, for the PMOS halves), aiming at a 10-90 % edge "
              f"of at least {soft['turn_on_s'] * 1e9:g} ns.", "",
              "| corner | reset | M2 gate edge | M3 gate edge |", "|---|---|---|---|"]
    for corner, seconds in stage["seconds"].items():
        edges = soft["edges_s"][corner]
        lines.append(f"| {corner} | {seconds * 1e9:.1f} ns | {edges['m2'] * 1e9:.2f} ns | "
                     f"{edges['m3'] * 1e9:.2f} ns |")
    lines += ["", "| group | units | M2 | M3 | M4 NMOS | M4 PMOS | M5 | M6 |",
              "|---|---|---|---|---|---|---|---|"]
    for group in data["groups"]:
        cells = " | ".join(_fingers(group["devices"][role]) if role in group["devices"]
                           else "none" for role in ("m2", "m3", "m4_n", "m4_p", "m5", "m6"))
        lines.append(f"| {group['group']} ({group['node']}) | {group['units']} | {cells} |")
    lines += ["", "| device | set by | corner | fingers asked |", "|---|---|---|---|"]
    for bound in data["bounds"]:
        lines.append(f"| {DEVICE_LABELS[bound['device']]} | {bound['constraint']} | "
                     f"{bound['corner']} | {bound['fingers']} |")
    return lines


def _value(row):
    """A figure with its unit, where a settled error below 1e-9 reads as such."""
    if row["unit"] in ("LSB", "mV") and abs(row["value"]) < 1e-9:
        return f"< 1e-9 {row['unit']}"
    return f"{row['value']:.4g} {row['unit']}"


def row_section(data):
    lines = ["", "## Predicted figures", "",
             "Each row of the limits file is predicted at each of its corners. Settling and "
             "the MSB step are integrated with the drain-current tables, THD with the tracking "
             "model and the on-resistance curve of the input gate, and the hold leak with the "
             "off-current tables along a full-scale conversion. The pedestal model holds the "
             "channel charge and feedthrough of M1 at the top plate's voltage at the sampling "
             "edge, so its span shows only what the settling leaves. The mismatch row is "
             "predicted without mismatch, at the nominal corner. The binding column names the "
             "device that the row set at that corner.", "",
             "| row | corner | predicted | limit | margin | binding |",
             "|---|---|---|---|---|---|"]
    for row in data["rows"]:
        name = row["row"] + (" (stretch)" if row["stretch"] else "")
        lines.append(f"| {name} | {row['corner']} | {_value(row)} | "
                     f"{row['limit_text']} | {row['margin_text']} | {row['binding']} |")
    return lines


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".tmp")
    temporary.write_text(text + "\n")
    os.replace(temporary, path)


def write(sizing, command, json_path, doc_path, key=None):
    """Write the JSON and the report of a sizing, the JSON with its key when one is given."""
    revision = commit(Path(sizing.spec.path).parent)
    data = to_dict(sizing, command, revision)
    if key is not None:
        data = {"key": sealed(key, data), **data}
    _write(json_path, json.dumps(data, indent=1))
    _write(doc_path, markdown(data))
    return data


def write_doc(data, doc_path):
    """The report of a sizing JSON as loaded, such as one kept from an earlier run."""
    _write(doc_path, markdown(data))
