# =============================================================================
# convergence.py        time-step study of the RF transient benches
# =============================================================================

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from gadtest.table import MeasureError

REFERENCE_STEP = 2e-12
TOLERANCE      = 0.01
SETTINGS       = ("max_step", "xtrtol", "gear", "reltol")
JUDGED         = {"testmode": ("rise_mv", "pass_flag"),
                  "autotone": ("rise_mv", "pass_flag"),
                  "chain":    ("gain_db",)}
GROUPS         = {"test sequences": ("testmode", "autotone"), "chain": ("chain",)}
CORNERS        = ("tt", "ss_hot", "ss_cold", "ff_cold")
EXPECTED       = [("testmode", "tt"), ("testmode", "ss_hot"), ("testmode", "ff_cold"),
                  ("autotone", "tt"), ("chain", "tt")]
# the setting of each bench before the study, which the references refine
FORMER         = {"testmode": {"max_step": 0.0, "xtrtol": 1.0, "gear": 0.0, "reltol": 1e-3},
                  "autotone": {"max_step": 0.0, "xtrtol": 1.0, "gear": 0.0, "reltol": 1e-3},
                  "chain":    {"max_step": 0.0, "xtrtol": 1.0, "gear": 1.0, "reltol": 1e-4}}
USAGE          = ("Transient iterations", "Transient load time", "Transient factor time",
                  "Transient solve time", "Transient trunc time")
SUFFIXES       = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix.startswith("meg"):
        return value * 1e6
    return value * SUFFIXES.get(suffix[:1], 1.0) if suffix else value


def deck_settings(deck_text, defaults=None):
    """Solver parameters of a deck; a later .param overrides an earlier one.

    A deck written before a parameter existed takes it from defaults."""
    settings = dict(defaults or {})
    for line in deck_text.splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match and match.group(1).lower() in SETTINGS:
            settings[match.group(1).lower()] = spice_number(match.group(2))
    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise MeasureError(f"the deck sets no {', '.join(missing)}")
    return settings


def log_number(text, label):
    match = re.search(rf"^{re.escape(label)}\s*=\s*(\S+)", text, re.MULTILINE)
    return float(match.group(1)) if match else None


def read_run(folder):
    """Bench, corner, setting, cost and figures of one signoff sim run folder."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{folder}: no run.sp")
    text = deck.read_text()
    if not text.startswith("* run at "):
        raise MeasureError(f"{deck}: not a signoff sim deck")
    corner = next((name for name in CORNERS if folder.name == name or folder.name.startswith(name + "_")),
                  None)
    if corner is None:
        raise MeasureError(f"{folder}: no corner in the run's name")

    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    run = {"folder": str(folder), "bench": folder.parent.name, "corner": corner,
           "setting": deck_settings(text, FORMER.get(folder.parent.name)), "cpu_s": log_number(log, "Total analysis time (seconds)"),
           "accepted": log_number(log, "Accepted timepoints"),
           "rejected": log_number(log, "Rejected timepoints"),
           "usage": {label: log_number(log, label) for label in USAGE},
           "figures": {}, "failure": None}

    if "Timestep too small" in log:
        run["failure"] = "timestep too small"
    elif run["cpu_s"] is None:
        run["failure"] = "no transient finished"
    post = folder / "post.log"
    if post.is_file():
        for line in post.read_text().splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                run["figures"][match.group(1)] = float(match.group(2))
    missing = [name for name in JUDGED.get(run["bench"], ()) if name not in run["figures"]]
    if missing and not run["failure"]:
        run["failure"] = f"no {', '.join(missing)}"
    return run


def find_runs(folders):
    runs = []
    for folder in folders:
        decks = sorted(Path(folder).glob("spec/*/*/run.sp"))
        if not decks:
            raise MeasureError(f"{folder}: no signoff sim runs")
        runs += [read_run(deck.parent) for deck in decks]
    return runs


# -----------------------------------------------------------------------------
# Comparison and choice
# -----------------------------------------------------------------------------

def is_reference(setting, former):
    return setting["max_step"] == REFERENCE_STEP and \
        all(setting[name] == former[name] for name in SETTINGS if name != "max_step")


def error_of(name, value, reference):
    """Relative error; a gain in dB is compared as a voltage ratio."""
    if name.endswith("_flag"):
        return 0.0 if value == reference else math.inf
    if name.endswith("_db"):
        return abs(10 ** ((value - reference) / 20) - 1)
    if reference == 0:
        raise MeasureError(f"reference {name} is zero")
    return abs(value - reference) / abs(reference)


def compare(run, reference):
    if run["failure"]:
        return None
    return {name: error_of(name, run["figures"][name], reference["figures"][name])
            for name in JUDGED[run["bench"]]}


def key_of(setting):
    return tuple(setting[name] for name in SETTINGS)


def name_of(setting):
    tolerance = setting["xtrtol"]
    parts = ["gear" if setting["gear"] > 0.5 else "trapezoidal",
             f"trtol {tolerance:g}" if tolerance < 1 else f"xtrtol {tolerance:g}",
             f"reltol {setting['reltol']:g}"]
    parts.append(f"max step {setting['max_step'] * 1e12:g} ps" if setting["max_step"] > 0
                 else "max step of the tran line")
    return ", ".join(parts)


def study(runs, former):
    """References, trials with their errors, and the choice of each group.

    former maps each bench to its setting before the study."""
    references = {}
    for run in runs:
        if is_reference(run["setting"], former[run["bench"]]) and not run["failure"]:
            references[(run["bench"], run["corner"])] = run

    trials = []
    for run in runs:
        if is_reference(run["setting"], former[run["bench"]]):
            continue
        reference = references.get((run["bench"], run["corner"]))
        errors = compare(run, reference) if reference else None
        held = errors is not None and all(error <= TOLERANCE for error in errors.values())
        trials.append({**run, "errors": errors, "held": held, "compared": reference is not None})

    choices = {}
    for group, benches in GROUPS.items():
        judged = [key for key in references if key[0] in benches]
        candidates = {}
        for trial in trials:
            if trial["bench"] in benches and trial["compared"]:
                candidates.setdefault(key_of(trial["setting"]), []).append(trial)
        # each setting is costed by its run of the group's first bench at tt
        def cost_of(members):
            return next((member["cpu_s"] for member in members
                         if member["bench"] == benches[0] and member["corner"] == "tt"), None)

        eligible = []
        for key, members in candidates.items():
            covered = {(member["bench"], member["corner"]) for member in members}
            cost = cost_of(members)
            if all(member["held"] for member in members) and covered >= set(judged) and cost:
                eligible.append((cost, key))
        former_cost = cost_of(candidates.get(key_of(former[benches[0]]), []))
        # the setting with the smallest worst error, for the record of a miss
        def worst_error(members):
            return max(max(member["errors"].values()) if member["errors"] else math.inf
                       for member in members)

        closest = min(candidates, key=lambda key: worst_error(candidates[key]), default=None)
        flags_agree = all(error == 0.0 for members in candidates.values() for member in members
                          if member["errors"] for name, error in member["errors"].items()
                          if name.endswith("_flag"))
        choice = {"setting": None, "judged": sorted(judged), "former_cost": former_cost,
                  "flags_agree": flags_agree, "direction": None}
        signs = set()
        for members in candidates.values():
            for member in members:
                if member["failure"]:
                    continue
                reference = references[(member["bench"], member["corner"])]
                for name in JUDGED[member["bench"]]:
                    if not name.endswith("_flag"):
                        signs.add((name, member["figures"][name] < reference["figures"][name]))
        if len(signs) == 1:
            name, below = signs.pop()
            choice["direction"] = f"{name} below its reference" if below else f"{name} above its reference"
        if closest is not None:
            choice.update(closest=dict(zip(SETTINGS, closest)),
                          closest_error=worst_error(candidates[closest]),
                          closest_cost=cost_of(candidates[closest]))
        if eligible:
            cost, key = min(eligible)
            choice.update(setting=dict(zip(SETTINGS, key)), cost=cost)
        choices[group] = choice
    return references, trials, choices


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def figure_text(run):
    if run["failure"]:
        return f"failed ({run['failure']})"
    return ", ".join(f"{name} {run['figures'][name]:.4g}" for name in JUDGED[run["bench"]])


def points_text(run):
    if run["accepted"] is None:
        return "-"
    return f"{run['accepted']:.0f} / {run['rejected']:.0f}"


def record(runs, former, command, commit):
    references, trials, choices = study(runs, former)
    lines = [f"# Convergence of the RF transient benches", "",
             f"Generated by `{command}` at commit {commit} from the signoff sim runs named in "
             f"the tables; `make convergence` reruns them. Do not edit by hand.", "",
             "Every run simulates the extracted core (`lna`, `bias` and `buffer` from their "
             "extraction, the detector and the comparator from their schematics). The reference "
             "of each bench and corner keeps the setting that the bench held before this study "
             "(trapezoidal integration, xtrtol 1 and reltol 1e-3 for the test sequences, gear, "
             "xtrtol 1 and reltol 1e-4 for `chain`) and fixes the maximum step at 2 ps over the whole run. Integration order, "
             "tolerances and the deck are otherwise the bench's own. "
             "A setting holds where its rise or gain lies within 1% of "
             "the reference (a gain in dB as a voltage ratio) and every flag equals the "
             "reference's. The CPU time is ngspice's own analysis time of one run on one core. "
             "The runs shared a loaded machine, where the CPU time of one deck varied by up to a "
             "third between runs; the counts of accepted and rejected points do not vary.",
             "", "## 1. References", "",
             "The table below gives each reference run.", "",
             "| Bench | Corner | CPU (s) | Accepted / rejected points | Figures | Run |",
             "|---|---|---|---|---|---|"]
    for key in EXPECTED:
        run = references.get(key)
        if run:
            lines.append(f"| {key[0]} | {key[1]} | {run['cpu_s']:.0f} | {points_text(run)} | "
                         f"{figure_text(run)} | `{run['folder']}` |")
        else:
            lines.append(f"| {key[0]} | {key[1]} | - | - | not run or not finished | - |")

    lines += ["", "## 2. Settings tried", "",
              "The table below gives every other run, its errors against the reference at the "
              "same corner, and its CPU time against that of the setting held before the study (marked "
              "former) at that corner.", "",
              "| Bench | Corner | Setting | CPU (s) | CPU against former | Accepted / rejected "
              "points | Figures | Error | Holds |",
              "|---|---|---|---|---|---|---|---|---|"]
    former_cpu = {(trial["bench"], trial["corner"]): trial["cpu_s"] for trial in trials
                   if key_of(trial["setting"]) == key_of(former[trial["bench"]])
                   and not trial["failure"]}
    order = sorted(trials, key=lambda trial: (trial["bench"], trial["corner"],
                                               trial["cpu_s"] or math.inf))
    for trial in order:
        base = former_cpu.get((trial["bench"], trial["corner"]))
        ratio = f"{trial['cpu_s'] / base:.2f}" if base and trial["cpu_s"] else "-"
        cpu = f"{trial['cpu_s']:.0f}" if trial["cpu_s"] else "-"
        if trial["errors"] is None:
            error = "no reference" if not trial["compared"] else "-"
        else:
            error = ", ".join(f"{name} {'same' if value == 0 else 'differs'}" if name.endswith("_flag")
                              else f"{name} {value * 100:.2f}%"
                              for name, value in trial["errors"].items())
        holds = "yes" if trial["held"] else ("-" if not trial["compared"] else "no")
        former_mark = " (former)" if key_of(trial["setting"]) == key_of(former[trial["bench"]]) else ""
        lines.append(f"| {trial['bench']} | {trial['corner']} | {name_of(trial['setting'])}"
                     f"{former_mark} | {cpu} | {ratio} | {points_text(trial)} | "
                     f"{figure_text(trial)} | {error} | {holds} |")

    lines += ["", "## 3. Choice", "",
              "A setting is chosen for a group of benches only where it holds at every reference "
              "of that group, and the cheapest such setting is taken; if none holds, the former "
              "setting stays.", ""]
    for group, choice in choices.items():
        judged = ", ".join(f"{bench} at {corner}" for bench, corner in choice["judged"]) or "none"
        if choice["setting"] is None:
            text = (f"- {group.capitalize()}: no setting tried holds at every reference "
                    f"({judged}), so the former setting stays.")
            if choice.get("closest") and math.isfinite(choice["closest_error"]):
                cost = (f" at {choice['closest_cost'] / choice['former_cost']:.2f} of the former "
                        f"setting's CPU time" if choice["closest_cost"] and choice["former_cost"]
                        else "")
                text += (f" The closest was {name_of(choice['closest'])}, off by up to "
                         f"{choice['closest_error'] * 100:.1f}% where it was run{cost}.")
            if choice["flags_agree"]:
                text += " Every flag of every run agrees with its reference."
            if choice.get("direction"):
                text += f" Every run reads {choice['direction']}."
            lines.append(text)
        else:
            saving = (f", {choice['cost'] / choice['former_cost']:.2f} of the former "
                      f"setting's CPU time there" if choice["former_cost"] else "")
            lines.append(f"- {group.capitalize()}: {name_of(choice['setting'])}, the cheapest "
                         f"setting that holds at {judged}{saving}.")
    missing = [f"{bench} at {corner}" for bench, corner in EXPECTED if (bench, corner) not in references]
    if missing:
        lines += ["", "No reference was finished for " + ", ".join(missing) +
                  ", so no setting is judged there."]

    lines += ["", "## 4. Solver counters", "",
              "The table below gives ngspice's `rusage all` counters of every run, times in "
              "seconds.", "",
              "| Bench | Corner | Setting | " + " | ".join(USAGE) + " |",
              "|---|---|---|" + "---|" * len(USAGE)]
    for run in sorted(runs, key=lambda run: (run["bench"], run["corner"], run["cpu_s"] or math.inf)):
        values = " | ".join("-" if run["usage"][label] is None else f"{run['usage'][label]:.6g}"
                            for label in USAGE)
        lines.append(f"| {run['bench']} | {run['corner']} | {name_of(run['setting'])} | {values} |")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gadtest.convergence")
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders")
    args = parser.parse_args(argv)

    try:
        runs = [run for run in find_runs(args.folders) if run["bench"] in JUDGED]
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True).stdout.strip() or "unknown"
        command = "python3 -m gadtest.convergence " + " ".join(args.folders)
        sys.stdout.write(record(runs, FORMER, command, commit))
    except MeasureError as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
